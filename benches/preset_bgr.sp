preset: every move between vd = 0, +dV and -dV that the logic makes, with the levels from bgr
* 1 TOhm shunts: with the release dummies the operating point fails without them
.option method=trap rshunt=1e12

Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Vss vss 0 0

* SELECT INPUTS
* sel = 0 while bgr starts, then 1 at 3 us (from 2 V on C1), 2 at 3.5 us, 3 at 5 us, 2 at 6.5 us,
* 1 for 150 ns at 8 us (the logic's rest between the Kvco counts) before 3, 1 at 9.65 us, 3 at
* 10.15 us, 1 for 150 ns at 11.65 us before 2, and 1 at 13.3 us
Vsel1 sel1_src 0 pwl(0 0 3.5u 0 3.50004u {vdd} 8u {vdd} 8.00004u 0 8.15u 0 8.15004u {vdd}
+ 9.65u {vdd} 9.65004u 0 10.15u 0 10.15004u {vdd} 11.65u {vdd} 11.65004u 0 11.8u 0 11.80004u {vdd}
+ 13.3u {vdd} 13.30004u 0)
Vsel0 sel0_src 0 pwl(0 0 3u 0 3.00004u {vdd} 3.5u {vdd} 3.50004u 0 5u 0 5.00004u {vdd}
+ 6.5u {vdd} 6.50004u 0 8u 0 8.00004u {vdd} 11.8u {vdd} 11.80004u 0 13.3u 0 13.30004u {vdd})
Xbuf1 sel1 sel1_src vdd12 vss sg13g2_buf_1
Xbuf0 sel0 sel0_src vdd12 vss sg13g2_buf_1

Xlpf vcp vcn c1p c1n vss lpf
Xpre vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 vss preset
* stand-in for the pump, buffers, cmfb and ring on the lines (lines_ac.sp less the preset)
Cload_vcp vcp vss 0.56p
Cload_vcn vcn vss 0.56p

Xbgr vbg icp_ref ib0 ib1 ib2 ib3 ib4 ib5 ib6 vcm vcmp vcmn vdd25 vss bgr
* bgr's working point for Newton to start from, the nodes near vdd25 given below it
.nodeset v(xbgr.vref)=1.2 v(xbgr.base)=1.04 v(xbgr.k1)=0.76 v(xbgr.k2)=0.76 v(xbgr.ncasc)=1.47
+ v(xbgr.su)=0.01 v(xbgr.ntail)=0.91 v(xbgr.x)=1.2 v(xbgr.nbias)=0.91 v(xbgr.ltop)=1.2
+ v(xbgr.nptat)=0.91 v(xbgr.dpt3)=0.56 v(xbgr.c1)={vdd25-0.883} v(xbgr.c2)={vdd25-1.241}
+ v(xbgr.pbias)={vdd25-1.256} v(xbgr.vload)={vdd25-1.256} v(xbgr.pcasc)={vdd25-1.697}
+ v(xbgr.pcasc0)={vdd25-1.31} v(xbgr.pptat)={vdd25-1.0} v(xbgr.dpt1)={vdd25-0.581}
+ v(xbgr.db0)={vdd25-0.344} v(vcm)=1.5 v(vcmp)=1.65 v(vcmn)=1.35
* stand-ins for the bias inputs of the other blocks, each a diode device
Xdio_cp icp_ref icp_ref vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ib0 into a copy of the ring's npn reference and follower
XQr0 ib0 vbt0 er0 vss npn13G2 Nx=1
XRr0 er0 vss vss rppd w=1u l=6.4u
XQh0 vdd25 ib0 vbt0 vss npn13G2 Nx=1
XRh0 vbt0 vss vss rppd w=0.5u l=30u
Xdio_1 ib1 ib1 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdio_2 ib2 ib2 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdio_3 ib3 ib3 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdio_4 ib4 ib4 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdio_5 ib5 ib5 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdio_6 ib6 ib6 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C1 at +2 V, lines 1 V either side of the nominal VCM
.ic v(vcp)=2.2 v(c1p)=2.2 v(vcn)=0.2 v(c1n)=0.2

.control
tran 0.05n 13.8u 0 0.1n

* ERRORS
* targets are bgr's own levels at the end of each window
let vd = v(vcp)-v(vcn)
let c1d = v(c1p)-v(c1n)
let dv = v(vcmp)-v(vcmn)
meas tran dv_up find dv at=4.99u
meas tran dv_swap find dv at=6.49u
meas tran dv_back find dv at=7.99u
meas tran dv_mid find dv at=9.64u
meas tran dv_down find dv at=11.64u
meas tran dv_mid_up find dv at=13.29u
meas tran vcm_start find v(vcm) at=2.99u
let e_zero = max(abs(vd), abs(c1d))
let e_up = max(abs(vd-dv_up), abs(c1d-dv_up))
let e_swap = max(abs(vd+dv_swap), abs(c1d+dv_swap))
let e_back = max(abs(vd-dv_back), abs(c1d-dv_back))
let e_mid = max(abs(vd+dv_mid), abs(c1d+dv_mid))
let e_down = max(abs(vd+dv_down), abs(c1d+dv_down))
let e_mid_up = max(abs(vd-dv_mid_up), abs(c1d-dv_mid_up))
let cm_err = 0.5*(v(vcp)+v(vcn))-v(vcm)

* SELECT EDGES
meas tran t_zero when v(sel0)=0.6 rise=1
meas tran t_up when v(sel1)=0.6 rise=1
meas tran t_swap when v(sel0)=0.6 rise=2
meas tran t_back when v(sel0)=0.6 fall=2
meas tran t_mid when v(sel1)=0.6 rise=2
meas tran t_minus_zero when v(sel1)=0.6 fall=2
meas tran t_down when v(sel1)=0.6 rise=3
meas tran t_mid_up when v(sel0)=0.6 fall=3
meas tran t_plus_zero when v(sel0)=0.6 rise=4

* SETTLING
meas tran t_zero1 when e_zero=1m fall=last from=3u to=3.5u
meas tran t_up1 when e_up=1m fall=last from=3.5u to=5u
meas tran t_up3 when e_up=3m fall=last from=3.5u to=5u
meas tran t_swap1 when e_swap=1m fall=last from=5u to=6.5u
meas tran t_swap3 when e_swap=3m fall=last from=5u to=6.5u
meas tran t_back1 when e_back=1m fall=last from=6.5u to=8u
meas tran t_back3 when e_back=3m fall=last from=6.5u to=8u
meas tran t_mid1 when e_mid=1m fall=last from=8.15u to=9.65u
meas tran t_minus_zero1 when e_zero=1m fall=last from=9.65u to=10.15u
meas tran t_down1 when e_down=1m fall=last from=10.15u to=11.65u
meas tran t_mid_up1 when e_mid_up=1m fall=last from=11.8u to=13.3u
meas tran t_plus_zero1 when e_zero=1m fall=last from=13.3u to=13.8u
meas tran vcm_min min v(vcm) from=3u to=3.5u
meas tran vcm_max max v(vcm) from=3u to=3.5u
meas tran vcmp_min min v(vcmp) from=3.5u to=5u
meas tran vcmp_start find v(vcmp) at=3.49u
meas tran cm_zero find cm_err at=3.49u

* COMMON MODE AFTER THE MOVES TO VD = 0
* the last sample of the lines' common mode more than 1 mV from bgr's vcm; 0 when none is
let late = (time gt 9.65u)*(time lt 10.15u)*(abs(cm_err) gt 1m)
let cm_minus_zero = vecmax(time*late)
let cm_minus_zero = (cm_minus_zero-t_minus_zero)*(cm_minus_zero gt 0)
let late = (time gt 13.3u)*(abs(cm_err) gt 1m)
let cm_plus_zero = vecmax(time*late)
let cm_plus_zero = (cm_plus_zero-t_plus_zero)*(cm_plus_zero gt 0)

let preset_bgr_settle_ns = (t_zero1-t_zero)*1e9
let preset_bgr_up_ns = (t_up1-t_up)*1e9
let preset_bgr_up_3mv_ns = (t_up3-t_up)*1e9
let preset_bgr_swap_ns = (t_swap1-t_swap)*1e9
let preset_bgr_swap_3mv_ns = (t_swap3-t_swap)*1e9
let preset_bgr_back_ns = (t_back1-t_back)*1e9
let preset_bgr_back_3mv_ns = (t_back3-t_back)*1e9
let preset_bgr_mid_ns = (t_mid1-t_mid)*1e9
let preset_bgr_minus_zero_ns = (t_minus_zero1-t_minus_zero)*1e9
let preset_bgr_down_ns = (t_down1-t_down)*1e9
let preset_bgr_mid_up_ns = (t_mid_up1-t_mid_up)*1e9
let preset_bgr_plus_zero_ns = (t_plus_zero1-t_plus_zero)*1e9
let preset_bgr_minus_zero_cm_ns = cm_minus_zero*1e9
let preset_bgr_plus_zero_cm_ns = cm_plus_zero*1e9
let preset_bgr_dv_mv = dv_up*1e3
let preset_bgr_vcm_v = vcm_start
let preset_bgr_vcm_dip_mv = (vcm_start-vcm_min)*1e3
let preset_bgr_vcm_bump_mv = (vcm_max-vcm_start)*1e3
let preset_bgr_vcmp_dip_mv = (vcmp_start-vcmp_min)*1e3
let preset_bgr_cm_err_mv = cm_zero*1e3
echo "preset_bgr_settle_ns = $&preset_bgr_settle_ns"
echo "preset_bgr_up_ns = $&preset_bgr_up_ns"
echo "preset_bgr_up_3mv_ns = $&preset_bgr_up_3mv_ns"
echo "preset_bgr_swap_ns = $&preset_bgr_swap_ns"
echo "preset_bgr_swap_3mv_ns = $&preset_bgr_swap_3mv_ns"
echo "preset_bgr_back_ns = $&preset_bgr_back_ns"
echo "preset_bgr_back_3mv_ns = $&preset_bgr_back_3mv_ns"
echo "preset_bgr_mid_ns = $&preset_bgr_mid_ns"
echo "preset_bgr_minus_zero_ns = $&preset_bgr_minus_zero_ns"
echo "preset_bgr_down_ns = $&preset_bgr_down_ns"
echo "preset_bgr_mid_up_ns = $&preset_bgr_mid_up_ns"
echo "preset_bgr_plus_zero_ns = $&preset_bgr_plus_zero_ns"
echo "preset_bgr_minus_zero_cm_ns = $&preset_bgr_minus_zero_cm_ns"
echo "preset_bgr_plus_zero_cm_ns = $&preset_bgr_plus_zero_cm_ns"
echo "preset_bgr_dv_mv = $&preset_bgr_dv_mv"
echo "preset_bgr_vcm_v = $&preset_bgr_vcm_v"
echo "preset_bgr_vcm_dip_mv = $&preset_bgr_vcm_dip_mv"
echo "preset_bgr_vcm_bump_mv = $&preset_bgr_vcm_bump_mv"
echo "preset_bgr_vcmp_dip_mv = $&preset_bgr_vcmp_dip_mv"
echo "preset_bgr_cm_err_mv = $&preset_bgr_cm_err_mv"
wrdata preset_bgr_wave.txt vd c1d v(vcm) v(vcmp) v(vcmn) cm_err
.endc
.end
