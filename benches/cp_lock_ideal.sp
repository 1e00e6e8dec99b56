* cp_lock_ideal: pump, buffers, cmfb and filter pulsed as in lock for 2 us from ideal drives
* tight tolerances: at the default ones the trapezoidal rule leaves a slow false gate current
* after each switch edge, worth about 1 ps of pump offset
.option method=trap reltol=1e-5 abstol=1e-15
.param period=10n width=300p edge=60p skew=5p pairskew=0

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
* stand-ins for bgr: icp_ref, the ugb and cmfb bias currents and vcm, on their own 2.5 V
* source so the power figure is the cells' own
Vbgr vbgr 0 {vdd25}
Iref vbgr ibias 20u
Iugp vbgr ib_ugbp 25u
Iugn vbgr ib_ugbn 25u
Icm vbgr ib_cmfb 25u
Vcm vcm 0 1.2

* SWITCH DRIVES
* ideal drives: 2.5 V pulses through 200 ohm with 60 ps edges; up is ahead of dn by the skew
* and both fall together as after the PFD reset. pairskew moves upb and dnb ahead of up and dn.
Vup_s up_s 0 pulse(0 {vdd25} 5n {edge} {edge} {width-edge} {period})
Vupb_s upb_s 0 pulse({vdd25} 0 {5n-pairskew} {edge} {edge} {width-edge} {period})
Vdn_s dn_s 0 pulse(0 {vdd25} {5n+skew} {edge} {edge} {width-edge-skew} {period})
Vdnb_s dnb_s 0 pulse({vdd25} 0 {5n+skew-pairskew} {edge} {edge} {width-edge-skew} {period})
Rup up_s up 200
Rupb upb_s upb 200
Rdn dn_s dn 200
Rdnb dnb_s dnb 200

* TRIM AND POWER DOWN
* trim 16
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vpd pd 0 0

* PUMP, BUFFERS AND CMFB
* zero-volt sources between the pump and the lines measure the pump charge
Xcp up upb dn dnb cp_p cp_n dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 0 cp
Vqp cp_p vcp 0
Vqn cp_n vcn 0
Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb
Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb
Xcmfb vcp vcn vcm cmc 0 ib_cmfb pd vdd25 0 cmfb

* FILTER
Xlpf vcp vcn c1p c1n 0 lpf
* stand-in for the ring's steering gates, the preset switches and their wiring, 0.3p per line
Cloadp vcp 0 0.3p
Cloadn vcn 0 0.3p

* START
* lines start 50 mV above vcm with vd = 0, so the CM loop has to pull them in
.ic v(vcp)=1.25 v(vcn)=1.25 v(c1p)=1.25 v(c1n)=1.25 v(dmp)=1.25 v(dmn)=1.25

.tran 5p 2u 0 20p

.control
run
let cm = ((v(vcp) + v(vcn)) / 2 - v(vcm)) * 1000
let offp = (v(dmp) - v(vcp)) * 1000
let offn = (v(dmn) - v(vcn)) * 1000
let idiff = (i(vqp) - i(vqn)) / 2
let icm = (i(vqp) + i(vqn)) / 2
meas tran cm_error_mv avg cm from=1.5u to=2u
meas tran cm_max_mv max cm from=1u to=2u
meas tran cm_min_mv min cm from=1u to=2u
meas tran cm_at_200n_mv find cm at=200n
meas tran cm_at_500n_mv find cm at=500n
meas tran buffer_offset_mv_p avg offp from=1.5u to=2u
meas tran buffer_offset_mv_n avg offn from=1.5u to=2u
meas tran buffer_offset_edge_mv_p find offp at=1.99499u
meas tran buffer_offset_edge_mv_n find offn at=1.99499u
meas tran buffer_offset_peak_mv_p max offp from=1.99u to=2u
meas tran buffer_offset_trough_mv_p min offp from=1.99u to=2u
meas tran qdiff_total integ idiff from=1.5u to=2u
meas tran qcm_total integ icm from=1.5u to=2u
let vd = (v(vcp) - v(vcn)) * 1000
meas tran vd_start_mv find vd at=1.5u
meas tran vd_end_mv find vd at=2u
let outside = abs(cm) gt 20
let cm_settle_20mv_ns = vecmax(outside * time) * 1e9
echo "cm_settle_20mv_ns = $&cm_settle_20mv_ns"
let pwr = -i(vdd25) * v(vdd25) - i(vdd12) * v(vdd12)
meas tran power_avg avg pwr from=1.5u to=2u
let power_mw = power_avg * 1000
echo "power_mw = $&power_mw"
let q_net_diff_fc = qdiff_total / 50 * 1e15
let q_net_cm_fc = qcm_total / 50 * 1e15
let icp = 47e-6
let t_net_ps = qdiff_total / 50 / icp * 1e12
let pump_offset_ps = t_net_ps - 5
echo "q_net_diff_fc = $&q_net_diff_fc"
echo "q_net_cm_fc = $&q_net_cm_fc"
echo "t_net_ps = $&t_net_ps"
echo "pump_offset_ps = $&pump_offset_ps"
.endc
.end
