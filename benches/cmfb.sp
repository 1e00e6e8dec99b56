* cmfb: common-mode loop gain and phase margin with the pump held on at trim 4 and 27, static CM error
.option method=trap

* BIAS FROM BGR
* icp_ref as the pump bench reads it, the 25 uA outputs and vcm from bgr alone with diode
* loads, picked by the corner's vdd
.param icp_ref={vdd < 1.17 ? 18.08u : (vdd > 1.23 ? 22.51u : 20.15u)}
.param ib_bgr={vdd < 1.17 ? 22.38u : (vdd > 1.23 ? 27.95u : 24.99u)}
.param vcm_bgr={vdd < 1.17 ? 1.502 : (vdd > 1.23 ? 1.496 : 1.498)}

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Vbgr vbgr 0 {vdd25}
Iref vbgr ibias {icp_ref}
Icm vbgr ib_cmfb {ib_bgr}
Iugp vbgr ib_ugbp {ib_bgr}
Iugn vbgr ib_ugbn {ib_bgr}
Vcm vcm 0 {vcm_bgr}

* SWITCH DRIVES
* up and dn both held on, the highest gain the CM loop sees
Vup up 0 {vdd25}
Vupb upb 0 0
Vdn dn 0 {vdd25}
Vdnb dnb 0 0

* TRIM AND POWER DOWN
* the .control part sets the codes
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vpd pd 0 0

* PUMP AND BUFFERS
Xcp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 0 cp
Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb
Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb

* FILTER AND PRESET
* the preset is off, its levels held by bench sources; its release dummies load the plates
Xlpf vcp vcn c1p c1n 0 lpf
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vcmp vcmp 0 {vcm_bgr + 0.15}
Vcmn vcmn 0 {vcm_bgr - 0.15}
Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset
* the ring's steering gates, 385 fF a line at tt (ring_cin.sp)
Cloadp vcp 0 385f
Cloadn vcn 0 385f
* sets vd for the operating point and carries no common mode
Rdiff vcp vdiff 10meg
Vdiff vdiff vcn dc 0

* INPUT CAPACITANCE
* a second cmfb alone, inputs driven at VCM, output into a stand-in for the pump's cmc diode
Icm2 vbgr ib_cmfb2 {ib_bgr}
Vin2 in2 0 dc {vcm_bgr} ac 1
Xcmfb2 in2 vcm_quiet vcm_quiet cmc2 0 ib_cmfb2 pd vdd25 0 cmfb
Vcm_quiet vcm_quiet 0 {vcm_bgr}
Xcmc2 cmc2 cmc2 0 0 sg13_hv_nmos w=18u l=0.9u ng=3 as=4.92p ad=5.16p ps=25.4u pd=25.5u

* LOOP BREAK
* equal series sources at both cmfb inputs inject pure common mode
Vbrk_p sense_p vcp dc 0 ac 1
Vbrk_n sense_n vcn dc 0 ac 1
* own 2.5 V source, so its supply current is measured alone
Vdd25_cmfb vdd25_cmfb 0 {vdd25}
Xcmfb sense_p sense_n vcm cmc 0 ib_cmfb pd vdd25_cmfb 0 cmfb

.control
setplot new
set store = $curplot
op
let vh = v(vdd12)
let vcm_level = v(vcm)
set got1 = "$&vh"
set got2 = "$&vcm_level"
setplot $store
let vh = $got1
let vcm_level = $got2
let margin_min = 1000
let error_max = 0
let power_max = 0

foreach code 4 27
  setplot $store
  let bit = floor($code / 16) * vh
  alter vt4 dc = $&bit
  let bit = (floor($code / 8) - 2 * floor($code / 16)) * vh
  alter vt3 dc = $&bit
  let bit = (floor($code / 4) - 2 * floor($code / 8)) * vh
  alter vt2 dc = $&bit
  let bit = (floor($code / 2) - 2 * floor($code / 4)) * vh
  alter vt1 dc = $&bit
  let bit = ($code - 2 * floor($code / 2)) * vh
  alter vt0 dc = $&bit

  * STATIC CM ERROR
  * vd from -0.4 to +0.4 V over VCM from 1.0 to 1.5 V, each point started from the one before
  dc vdiff -0.4 0.4 0.4 vcm 1.0 1.5 0.1
  let err = abs((v(vcp) + v(vcn)) / 2 - v(vcm)) * 1000
  let worst = vecmax(err)
  set got1 = "$&worst"
  setplot $store
  let worst = $got1
  echo "cm_error_code{$code}_max_mv = $&worst"
  if worst > error_max
    let error_max = worst
  end

  * AT BGR'S VCM
  alter vcm dc = $&vcm_level
  alter vdiff dc = 0
  op
  let got = ((v(vcp) + v(vcn)) / 2 - v(vcm)) * 1000
  let pw = -i(vdd25_cmfb) * v(vdd25_cmfb) * 1e6
  let cmc_v = v(cmc)
  set got1 = "$&got"
  set got2 = "$&pw"
  set got3 = "$&cmc_v"
  setplot $store
  let got = $got1
  let pw = $got2
  let cmc_v = $got3
  echo "cm_error_on_code{$code}_mv = $&got"
  echo "cmc_code{$code}_v = $&cmc_v"
  if pw > power_max
    let power_max = pw
  end

  * LOOP GAIN
  * the phase is taken in (-360, 0], so a loop of the wrong sign reads a negative margin
  ac dec 50 1e3 1e10
  let loop = -(v(vcp) + v(vcn)) / (v(sense_p) + v(sense_n))
  let mag = db(loop)
  let lag = cph(loop) * 180 / pi
  let phase = 180 + lag + 360 * floor(-lag / 360)
  meas ac cm_ugf_code{$code}_hz when mag=0 fall=1
  meas ac cm_pm_code{$code}_deg find phase when mag=0 fall=1
  meas ac cm_dc_gain_code{$code}_db find mag at=1e3
  let pm = cm_pm_code{$code}_deg
  set got1 = "$&pm"
  if $code = 4
    let cin = abs(imag(i(vin2))) / (2 * pi * frequency) * 1e15
    meas ac cmfb_cin_ff find cin at=1e7
  end
  setplot $store
  let pm = $got1
  if pm < margin_min
    let margin_min = pm
  end
end

echo "vcm_v = $&vcm_level"
echo "cmfb_power_uw = $&power_max"
echo "cm_error_max_mv = $&error_max"
echo "cm_margin_min_deg = $&margin_min"
.endc
.end
