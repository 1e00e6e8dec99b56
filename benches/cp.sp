* cp: pump current against trim, up/dn balance, output resistance, leakage and power
.option method=trap

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
* stand-in for bgr icp_ref, on its own 2.5 V source so the power figures are the pump's own
Vbgr vbgr 0 {vdd25}
Iref vbgr ibias 20u

* SWITCH DRIVES
* static levels here, the edges are exercised in cp_lock.sp
Vup up 0 0
Vupb upb 0 {vdd25}
Vdn dn 0 0
Vdnb dnb 0 {vdd25}

* LINES AND DUMMIES
* ideal bench sources hold both lines and both dummies at VCM
Vcp vcp 0 dc 1.2 ac 1
Vcn vcn 0 1.2
Vdmp dmp 0 1.2
Vdmn dmn 0 1.2

* TRIM AND POWER DOWN
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vpd pd 0 0

* DEVICE UNDER TEST
* cmc is left to the pump's own sink reference, so the sinks carry their nominal current
Xcp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 0 cp

.control
setplot new
set store = $curplot
op
let vv = v(vdd12)
let vhv = v(vdd25)
set got = "$&vv"
set gothv = "$&vhv"
setplot $store
let vh = $got
let vhv = $gothv

* TRIM SWEEP
* up on, so the source feeds vcp and the sink pulls from vcn
alter vup dc = $&vhv
alter vupb dc = 0
let isrc = vector(32)
let isnk = vector(32)
let vpin = vector(32)
let code = 0
while code < 32
  let bit = floor(code / 16) * vh
  alter vt4 dc = $&bit
  let bit = (floor(code / 8) - 2 * floor(code / 16)) * vh
  alter vt3 dc = $&bit
  let bit = (floor(code / 4) - 2 * floor(code / 8)) * vh
  alter vt2 dc = $&bit
  let bit = (floor(code / 2) - 2 * floor(code / 4)) * vh
  alter vt1 dc = $&bit
  let bit = (code - 2 * floor(code / 2)) * vh
  alter vt0 dc = $&bit
  op
  let got1 = i(vcp)
  let got2 = -i(vcn)
  let got3 = v(ibias)
  set got1 = "$&got1"
  set got2 = "$&got2"
  set got3 = "$&got3"
  setplot $store
  let isrc[code] = $got1
  let isnk[code] = $got2
  let vpin[code] = $got3
  let code = code + 1
end
let step_max = 0
let step_min = 1
let k = 1
while k < 32
  let ratio = isrc[k] / isrc[k - 1] - 1
  if ratio > step_max
    let step_max = ratio
  end
  if ratio < step_min
    let step_min = ratio
  end
  let k = k + 1
end
let icp0_ua = isrc[0] * 1e6
let icp8_ua = isrc[8] * 1e6
let icp16_ua = isrc[16] * 1e6
let icp24_ua = isrc[24] * 1e6
let icp31_ua = isrc[31] * 1e6
let isnk16_ua = isnk[16] * 1e6
let trim_range = isrc[31] / isrc[0]
let trim_step_max_pct = step_max * 100
let trim_step_min_pct = step_min * 100
let sink_source_pct = (isnk[16] / isrc[16] - 1) * 100
echo "icp0_ua = $&icp0_ua"
echo "icp8_ua = $&icp8_ua"
echo "icp16_ua = $&icp16_ua"
echo "icp24_ua = $&icp24_ua"
echo "icp31_ua = $&icp31_ua"
echo "isnk16_ua = $&isnk16_ua"
echo "trim_range = $&trim_range"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "sink_source_pct = $&sink_source_pct"
let ibias_pin_min_v = vecmin(vpin)
let ibias_pin_max_v = vecmax(vpin)
echo "ibias_pin_min_v = $&ibias_pin_min_v"
echo "ibias_pin_max_v = $&ibias_pin_max_v"
let code = 0
while code < 32
  let ua = isrc[code] * 1e6
  echo "code $&code: $&ua uA"
  let code = code + 1
end

* UP/DN BALANCE
* codes 4, 16 and 27; differential current with up alone against dn alone, lines at vd = 0 and
* +-0.4 V
let lines_p = vector(5)
let lines_n = vector(5)
let lines_p[0] = 1.2
let lines_n[0] = 1.2
let lines_p[1] = 1.4
let lines_n[1] = 1.0
let lines_p[2] = 1.0
let lines_n[2] = 1.4
let lines_p[3] = 1.7
let lines_n[3] = 1.3
let lines_p[4] = 0.9
let lines_n[4] = 1.3
let mis_max = 0
foreach code 4 16 27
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
  let mis_code = 0
  let idx = 0
  while idx < 5
    let lp = lines_p[idx]
    let ln = lines_n[idx]
    alter vcp dc = $&lp
    alter vcn dc = $&ln
    alter vdmp dc = $&lp
    alter vdmn dc = $&ln
    alter vup dc = $&vhv
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vhv
    op
    let got1 = (i(vcp) - i(vcn)) / 2
    set got1 = "$&got1"
    setplot $store
    alter vup dc = 0
    alter vupb dc = $&vhv
    alter vdn dc = $&vhv
    alter vdnb dc = 0
    op
    let got2 = (i(vcn) - i(vcp)) / 2
    set got2 = "$&got2"
    setplot $store
    let iup = $got1
    let idn = $got2
    let mis = abs(iup / idn - 1)
    if mis > mis_code
      let mis_code = mis
    end
    let idx = idx + 1
  end
  let pct = mis_code * 100
  echo "code $code: up/dn mismatch $&pct %"
  if mis_code > mis_max
    let mis_max = mis_code
  end
end
let updn_mismatch_pct = mis_max * 100
echo "updn_mismatch_pct = $&updn_mismatch_pct"
alter vdn dc = 0
alter vdnb dc = $&vhv

* OUTPUT RESISTANCE
* one path at a time on each line from 0.6 to 1.9 V, the other line at 1.2 V, codes 4 to 27
let rsrc_min = 1e12
let rsnk_min = 1e12
let rsrc_code = 0
let rsnk_code = 0
let code = 4
while code < 28
  let bit = floor(code / 16) * vh
  alter vt4 dc = $&bit
  let bit = (floor(code / 8) - 2 * floor(code / 16)) * vh
  alter vt3 dc = $&bit
  let bit = (floor(code / 4) - 2 * floor(code / 8)) * vh
  alter vt2 dc = $&bit
  let bit = (floor(code / 2) - 2 * floor(code / 4)) * vh
  alter vt1 dc = $&bit
  let bit = (code - 2 * floor(code / 2)) * vh
  alter vt0 dc = $&bit
  alter vcp dc = 1.2
  alter vcn dc = 1.2
  alter vdmp dc = 1.2
  alter vdmn dc = 1.2

  * up closed: source into vcp, sink from vcn
  alter vup dc = $&vhv
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vhv
  dc vcp 0.6 1.9 0.01
  let got = 1 / vecmax(abs(deriv(i(vcp))))
  set got1 = "$&got"
  setplot $store
  dc vcn 0.6 1.9 0.01
  let got = 1 / vecmax(abs(deriv(i(vcn))))
  set got2 = "$&got"
  setplot $store

  * dn closed: source into vcn, sink from vcp
  alter vup dc = 0
  alter vupb dc = $&vhv
  alter vdn dc = $&vhv
  alter vdnb dc = 0
  dc vcn 0.6 1.9 0.01
  let got = 1 / vecmax(abs(deriv(i(vcn))))
  set got3 = "$&got"
  setplot $store
  dc vcp 0.6 1.9 0.01
  let got = 1 / vecmax(abs(deriv(i(vcp))))
  set got4 = "$&got"
  setplot $store
  alter vdn dc = 0
  alter vdnb dc = $&vhv

  let rsrc = min($got1, $got3)
  let rsnk = min($got2, $got4)
  let rsrc_mohm = rsrc / 1e6
  let rsnk_mohm = rsnk / 1e6
  echo "code $&code: rout source $&rsrc_mohm MOhm, sink $&rsnk_mohm MOhm"
  if code = 16
    let rout_source_mohm = rsrc_mohm
    let rout_sink_mohm = rsnk_mohm
  end
  if rsrc < rsrc_min
    let rsrc_min = rsrc
    let rsrc_code = code
  end
  if rsnk < rsnk_min
    let rsnk_min = rsnk
    let rsnk_code = code
  end
  let code = code + 1
end
let rout_source_min_mohm = rsrc_min / 1e6
let rout_sink_min_mohm = rsnk_min / 1e6
echo "rout_source_mohm = $&rout_source_mohm"
echo "rout_sink_mohm = $&rout_sink_mohm"
echo "rout_source_min_mohm = $&rout_source_min_mohm"
echo "rout_source_min_code = $&rsrc_code"
echo "rout_sink_min_mohm = $&rout_sink_min_mohm"
echo "rout_sink_min_code = $&rsnk_code"

* back to code 16
alter vt4 dc = $&vh
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vcp dc = 1.2
alter vcn dc = 1.2

* LEAKAGE
* both switches off, dummies at the line voltage, codes 4, 16 and 27
alter vup dc = 0
alter vupb dc = $&vhv
alter vdn dc = 0
alter vdnb dc = $&vhv
let leak_max = 0
foreach code 4 16 27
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
  foreach level 0.6 1.2 1.9
    alter vcp dc = $level
    alter vcn dc = $level
    alter vdmp dc = $level
    alter vdmn dc = $level
    op
    let got1 = max(abs(i(vcp)), abs(i(vcn)))
    set got1 = "$&got1"
    setplot $store
    let leak = $got1
    if leak > leak_max
      let leak_max = leak
    end
  end
end
let leak_pa = leak_max * 1e12
echo "leak_pa = $&leak_pa"
alter vt4 dc = $&vh
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0

* LINE CAPACITANCE
* the pump's own load on vcp at 10 MHz, switches open and then up closed
alter vcp dc = 1.2
alter vcn dc = 1.2
alter vdmp dc = 1.2
alter vdmn dc = 1.2
ac lin 1 10meg 10meg
let got1 = abs(imag(i(vcp))) / (2 * pi * 1e7)
set got1 = "$&got1"
setplot $store
alter vup dc = $&vhv
alter vupb dc = 0
ac lin 1 10meg 10meg
let got2 = abs(imag(i(vcp))) / (2 * pi * 1e7)
set got2 = "$&got2"
setplot $store
alter vup dc = 0
alter vupb dc = $&vhv
let cline_idle_ff = $got1 * 1e15
let cline_on_ff = $got2 * 1e15
echo "cline_idle_ff = $&cline_idle_ff"
echo "cline_on_ff = $&cline_on_ff"

* POWER
* idle at code 16 and at code 31, then powered down
op
let got1 = -i(vdd25) * v(vdd25) - i(vdd12) * v(vdd12)
set got1 = "$&got1"
setplot $store
let power16_uw = $got1 * 1e6
alter vt3 dc = $&vh
alter vt2 dc = $&vh
alter vt1 dc = $&vh
alter vt0 dc = $&vh
op
let got1 = -i(vdd25) * v(vdd25) - i(vdd12) * v(vdd12)
set got1 = "$&got1"
setplot $store
let power31_uw = $got1 * 1e6

alter vpd dc = $&vh
op
let got1 = -i(vdd25)
let got2 = max(abs(i(vcp)), abs(i(vcn)))
set got1 = "$&got1"
set got2 = "$&got2"
setplot $store
let pd_idd25_ua = $got1 * 1e6
let pd_line_pa = $got2 * 1e12
echo "power16_uw = $&power16_uw"
echo "power31_uw = $&power31_uw"
echo "pd_idd25_ua = $&pd_idd25_ua"
echo "pd_line_pa = $&pd_line_pa"
.endc
.end
