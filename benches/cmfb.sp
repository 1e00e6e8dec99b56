* cmfb: common-mode loop gain and phase margin with the pump held on, static CM error
.option method=trap

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
* stand-ins for bgr: icp_ref, the cmfb and ugb bias currents and vcm
Iref vdd25 ibias 20u
Icm vdd25 ib_cmfb 25u
Iugp vdd25 ib_ugbp 25u
Iugn vdd25 ib_ugbn 25u
Vcm vcm 0 1.2

* SWITCH DRIVES
* up and dn both held on, the highest gain the CM loop sees
Vup up 0 {vdd25}
Vupb upb 0 0
Vdn dn 0 {vdd25}
Vdnb dnb 0 0

* TRIM AND POWER DOWN
Vt4 trim4 0 {vdd}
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
Vcmp vcmp 0 1.35
Vcmn vcmn 0 1.05
Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset
* the ring's steering gates, 385 fF a line at tt (ring_cin.sp)
Cloadp vcp 0 385f
Cloadn vcn 0 385f
* sets vd for the operating point and carries no common mode
Rdiff vcp vdiff 10meg
Vdiff vdiff vcn dc 0

* INPUT CAPACITANCE
* a second cmfb alone, inputs driven at VCM, output into a stand-in for the pump's cmc diode
Icm2 vdd25 ib_cmfb2 25u
Vin2 in2 0 dc 1.2 ac 1
Xcmfb2 in2 vcm_quiet vcm_quiet cmc2 0 ib_cmfb2 pd vdd25 0 cmfb
Vcm_quiet vcm_quiet 0 1.2
Xcmc2 cmc2 cmc2 0 0 sg13_hv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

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

* STATIC CM ERROR
* over vd = 0 and +-0.4 V at VCM = 1.2 V, and at the ends of the VCM range
let cm_max = 0
foreach level 1.0 1.2 1.5
  alter vcm dc = $level
  foreach vd -0.4 0 0.4
    alter vdiff dc = $vd
    op
    let got = ((v(vcp) + v(vcn)) / 2 - v(vcm)) * 1000
    set got1 = "$&got"
    setplot $store
    let err = $got1
    echo "vcm $level vd $vd: cm error $&err mV"
    if abs(err) > cm_max
      let cm_max = abs(err)
    end
  end
end
let cm_error_max_mv = cm_max
echo "cm_error_max_mv = $&cm_error_max_mv"
alter vcm dc = 1.2
alter vdiff dc = 0
op
let got = ((v(vcp) + v(vcn)) / 2 - v(vcm)) * 1000
let pw = -i(vdd25_cmfb) * v(vdd25_cmfb) * 1e6
set got1 = "$&got"
set got2 = "$&pw"
setplot $store
let cm_error_on_mv = $got1
let cmfb_power_uw = $got2
echo "cm_error_on_mv = $&cm_error_on_mv"
echo "cmfb_power_uw = $&cmfb_power_uw"

* LOOP GAIN
ac dec 50 1e3 1e10
let loop = -(v(vcp) + v(vcn)) / (v(sense_p) + v(sense_n))
let mag = db(loop)
let phase = 180 + cph(loop) * 180 / pi
let cin = abs(imag(i(vin2))) / (2 * pi * frequency)
meas ac cm_ugf_hz when mag=0
meas ac cm_pm_deg find phase when mag=0
meas ac cm_dc_gain_db find mag at=1e3
meas ac cmfb_cin_ff find cin at=1e7
let cmfb_cin_ff = cmfb_cin_ff * 1e15
echo "cmfb_cin_ff = $&cmfb_cin_ff"
.endc
.end
