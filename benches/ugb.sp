* ugb: offset, input range, input capacitance, closed-loop response and load steps from the pump
* tight tolerances: at the default ones the trapezoidal rule leaves a slow false gate current
* after each switch edge
.option method=trap reltol=1e-5 abstol=1e-15
.param edge=60p

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
* stand-ins for bgr: the ugb bias and icp_ref
Iugb vdd25 ib_ugb 25u
Iref vdd25 ibias 20u

* INPUT
* the control line at VCM; the buffer input and the pump's vcp pin have separate ideal
* sources so the input sweep and the input capacitance see the buffer alone
Vin vin 0 dc 1.2 ac 1
Vline vcp 0 1.2

* BUFFER UNDER TEST
* own 2.5 V source, so its supply current is measured alone
Vdd25_ugb vdd25_ugb 0 {vdd25}
Xugb vin dmp ib_ugb pd vdd25_ugb 0 ugb
Vpd pd 0 0

* LOAD
* the real pump at trim 31 steers up to 2 x 88 uA through dmp; the vcn side is held by bench sources
Xcp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 0 cp
Vcn vcn 0 1.2
Vdmn dmn 0 1.2
Vt4 trim4 0 {vdd}
Vt3 trim3 0 {vdd}
Vt2 trim2 0 {vdd}
Vt1 trim1 0 {vdd}
Vt0 trim0 0 {vdd}

* SWITCH DRIVES
* 2.5 V through 200 ohm with 60 ps edges; idle until 5 ns, up alone until 20 ns, dn alone until
* 35 ns, then idle
Vup_s up_w 0 pwl(0 0 5n 0 {5n+edge} {vdd25} 20n {vdd25} {20n+edge} 0)
Vupb_s upb_w 0 pwl(0 {vdd25} 5n {vdd25} {5n+edge} 0 20n 0 {20n+edge} {vdd25})
Vdn_s dn_w 0 pwl(0 0 20n 0 {20n+edge} {vdd25} 35n {vdd25} {35n+edge} 0)
Vdnb_s dnb_w 0 pwl(0 {vdd25} 20n {vdd25} {20n+edge} 0 35n 0 {35n+edge} {vdd25})
* offsets hold a switch state for the small-signal runs, zero otherwise
Vup_o up_s up_w 0
Vupb_o upb_s upb_w 0
Vdn_o dn_s dn_w 0
Vdnb_o dnb_s dnb_w 0
Rup up_s up 200
Rupb upb_s upb 200
Rdn dn_s dn 200
Rdnb dnb_s dnb 200

.control
setplot new
set store = $curplot

* OFFSET AND RANGE
* pump idle, so dmp carries only the source-sink difference
op
let got = (v(dmp) - v(vin)) * 1000
let vv = v(vdd25)
let pw = -i(vdd25_ugb) * v(vdd25_ugb) * 1e6
set got1 = "$&got"
set got2 = "$&vv"
set got3 = "$&pw"
setplot $store
let ugb_offset_mv = $got1
let vhv = $got2
let ugb_power_uw = $got3
echo "ugb_power_uw = $&ugb_power_uw"
echo "ugb_offset_mv = $&ugb_offset_mv"
dc vin 0 2.5 0.01
let err = abs(v(dmp) - v(vin)) * 1000
let vlow = 0
let vhigh = 0
let k = 0
let n = length(err)
let inrange = 0
while k < n
  if err[k] <= 3
    if vlow = 0
      let vlow = v(vin)[k]
    end
    let vhigh = v(vin)[k]
  end
  let k = k + 1
end
set got1 = "$&vlow"
set got2 = "$&vhigh"
setplot $store
let ugb_range_low_v = $got1
let ugb_range_high_v = $got2
echo "ugb_range_low_v = $&ugb_range_low_v"
echo "ugb_range_high_v = $&ugb_range_high_v"

* INPUT CAPACITANCE AND CLOSED-LOOP RESPONSE
ac dec 20 1meg 10g
let gain = db(v(dmp) / v(vin))
let cin = abs(imag(i(vin))) / (2 * pi * frequency)
meas ac ugb_cin_ff find cin at=10meg
meas ac ugb_peaking_db max gain
meas ac ugb_bw_hz when gain=-3
let cin_ff = ugb_cin_ff * 1e15
echo "ugb_cin_ff = $&cin_ff"
setplot $store

* LOOP GAIN
* the feedback is the output itself, so the loop gain is H/(1 - H) of the closed-loop
* response H; pump idle at 0.6, 1.9 and 1.2 V, then sourcing and sinking 88 uA at 1.2 V
let in_level = vector(5)
let in_level[0] = 0.6
let in_level[1] = 1.9
let in_level[2] = 1.2
let in_level[3] = 1.2
let in_level[4] = 1.2
let up_state = vector(5) * 0
let up_state[3] = 1
let dn_state = vector(5) * 0
let dn_state[4] = 1
let pm_min = 180
let ugf_max = 0
let k = 0
while k < 5
  let level = in_level[k]
  let upv = up_state[k] * vhv
  let upbv = -up_state[k] * vhv
  let dnv = dn_state[k] * vhv
  let dnbv = -dn_state[k] * vhv
  alter vin dc = $&level
  alter vup_o dc = $&upv
  alter vupb_o dc = $&upbv
  alter vdn_o dc = $&dnv
  alter vdnb_o dc = $&dnbv
  ac dec 50 1meg 10g
  let h = v(dmp) / v(vin)
  let loop = h / (1 - h)
  let mag = db(loop)
  let phase = 180 + cph(loop) * 180 / pi
  meas ac case_ugf_hz when mag=0
  meas ac case_pm_deg find phase when mag=0
  set got1 = "$&case_pm_deg"
  set got2 = "$&case_ugf_hz"
  setplot $store
  let pm = $got1
  let ugf = $got2
  echo "case $&k: in $&level V, up $&upv, dn $&dnv: phase margin $&pm deg at $&ugf Hz"
  if pm < pm_min
    let pm_min = pm
  end
  if ugf > ugf_max
    let ugf_max = ugf
  end
  let k = k + 1
end
alter vin dc = 1.2
alter vup_o dc = 0
alter vupb_o dc = 0
alter vdn_o dc = 0
alter vdnb_o dc = 0
let ugb_pm_min_deg = pm_min
let ugb_ugf_max_hz = ugf_max
echo "ugb_pm_min_deg = $&ugb_pm_min_deg"
echo "ugb_ugf_max_hz = $&ugb_ugf_max_hz"

* LOAD STEPS
* 88 uA at 5 ns (up on), 176 uA at 20 ns (up off, dn on), 88 uA at 35 ns (dn off). The pump's
* dummy capacitor takes the edge, so the buffer sees the step spread over about 1 ns and its
* error may stay inside 3 mV; the settling figures are the last time outside 3 mV in each window.
tran 2p 50n 0 10p
let err = (v(dmp) - v(vin)) * 1000
let first = (time gt 5n) * (time lt 20n)
let second = (time gt 20n) * (time lt 35n)
let step88_peak_mv = vecmax(abs(err) * first)
let step176_peak_mv = vecmax(abs(err) * second)
echo "step88_peak_mv = $&step88_peak_mv"
echo "step176_peak_mv = $&step176_peak_mv"
meas tran step88_1ns_mv find err at=6n
meas tran step176_1ns_mv find err at=21n
meas tran step176_2ns_mv find err at=22n
let step88_settle_ns = vecmax((abs(err) gt 3) * first * time) * 1e9 - 5
let step176_settle_ns = vecmax((abs(err) gt 3) * second * time) * 1e9 - 20
echo "step88_settle_ns = $&step88_settle_ns"
echo "step176_settle_ns = $&step176_settle_ns"
meas tran step88_end_mv find err at=50n

* DUMMY NODE
* behind the pump's 1 kOhm, so a long one-sided pulse leaves Icp times 1 kOhm on it
let dummy = (v(xcp.dum_p) - v(vin)) * 1000
meas tran dummy88_300ps_mv find dummy at=5.33n
meas tran dummy88_1ns_mv find dummy at=6n
meas tran dummy88_end_mv find dummy at=19.9n
.endc
.end
