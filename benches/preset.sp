preset: settling of the filter from +-2 V on C1 to vd = 0, then to +dV and -dV
.option method=trap
.param vcmval=1.2

Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Vss vss 0 0

* SELECT INPUTS
* sel = 0, then 1 at 5 ns, 2 at 305 ns, 3 at 905 ns, 1 at 1505 ns and 0 at 1805 ns
Vsel1 sel1_src 0 pwl(0 0 305n 0 305.04n {vdd} 1505n {vdd} 1505.04n 0)
Vsel0 sel0_src 0 pwl(0 0 5n 0 5.04n {vdd} 305n {vdd} 305.04n 0 905n 0 905.04n {vdd} 1805n {vdd} 1805.04n 0)
Xbuf1 sel1 sel1_src vdd12 vss sg13g2_buf_1
Xbuf0 sel0 sel0_src vdd12 vss sg13g2_buf_1

* COPY A, C1 STARTS AT +2 V
Xlpf_a vcp_a vcn_a c1p_a c1n_a vss lpf
Xpre_a vcp_a vcn_a c1p_a c1n_a vcm_a vcmp_a vcmn_a sel1 sel0 vdd12 vdd25 vss preset
* stand-in for the pump, buffers, cmfb and ring on the lines (lines_ac.sp less the preset)
Cload_vcp_a vcp_a vss 0.56p
Cload_vcn_a vcn_a vss 0.56p
* stand-in for bgr's level buffers
Vcm_a cm_a 0 {vcmval}
Vcmp_a cmp_a 0 {vcmval+0.15}
Vcmn_a cmn_a 0 {vcmval-0.15}
Rcm_a cm_a vcm_a 500
Rcmp_a cmp_a vcmp_a 500
Rcmn_a cmn_a vcmn_a 500

* COPY B, C1 STARTS AT -2 V
Xlpf_b vcp_b vcn_b c1p_b c1n_b vss lpf
Xpre_b vcp_b vcn_b c1p_b c1n_b vcm_b vcmp_b vcmn_b sel1 sel0 vdd12 vdd25 vss preset
* stand-in for the pump, buffers, cmfb and ring on the lines (lines_ac.sp less the preset)
Cload_vcp_b vcp_b vss 0.56p
Cload_vcn_b vcn_b vss 0.56p
* stand-in for bgr's level buffers
Vcm_b cm_b 0 {vcmval}
Vcmp_b cmp_b 0 {vcmval+0.15}
Vcmn_b cmn_b 0 {vcmval-0.15}
Rcm_b cm_b vcm_b 500
Rcmp_b cmp_b vcmp_b 500
Rcmn_b cmn_b vcmn_b 500

.ic v(vcp_a)={vcmval+1} v(c1p_a)={vcmval+1} v(vcn_a)={vcmval-1} v(c1n_a)={vcmval-1}
.ic v(vcp_b)={vcmval-1} v(c1p_b)={vcmval-1} v(vcn_b)={vcmval+1} v(c1n_b)={vcmval+1}

.control
tran 0.05n 1905n 0 0.1n

* ERRORS
* each error is the larger of the line and the plate difference from its target; the dV
* targets are the level difference at the end of each window
let vd_a = v(vcp_a)-v(vcn_a)
let c1d_a = v(c1p_a)-v(c1n_a)
let vd_b = v(vcp_b)-v(vcn_b)
let c1d_b = v(c1p_b)-v(c1n_b)
let dv = v(vcmp_a)-v(vcmn_a)
meas tran dv_up find dv at=900n
meas tran dv_swap find dv at=1500n
let e_pos = max(abs(vd_a), abs(c1d_a))
let e_neg = max(abs(vd_b), abs(c1d_b))
let e_up = max(abs(vd_a-dv_up), abs(c1d_a-dv_up))
let e_swap = max(abs(vd_a+dv_swap), abs(c1d_a+dv_swap))
let cm_err = 0.5*(v(vcp_a)+v(vcn_a))-v(cm_a)
let i_vcm = abs(v(cm_a)-v(vcm_a))/500
let i_vcmp = abs(v(cmp_a)-v(vcmp_a))/500
let i_vcmn = abs(v(cmn_a)-v(vcmn_a))/500

* SELECT EDGES
meas tran t_zero when v(sel0)=0.6 rise=1
meas tran t_up when v(sel1)=0.6 rise=1
meas tran t_swap when v(sel0)=0.6 rise=2

* SWITCH GATES
* zero group's nmos gate crossing 1.2 V, from the sel edges that turn it on and off
meas tran t_gate_on when v(xpre_a.zero_on)=1.2 rise=1
meas tran t_gate_off when v(xpre_a.zero_on)=1.2 fall=1

* SETTLING
meas tran t_pos when e_pos=1m fall=last from=5n to=305n
meas tran t_neg when e_neg=1m fall=last from=5n to=305n
meas tran t_up1 when e_up=1m fall=last from=305n to=905n
meas tran t_up3 when e_up=3m fall=last from=305n to=905n
meas tran t_swap1 when e_swap=1m fall=last from=905n to=1505n
meas tran t_swap3 when e_swap=3m fall=last from=905n to=1505n
meas tran cm_zero find cm_err at=300n
meas tran e_zero find e_pos at=300n
meas tran e_up_end find e_up at=900n
meas tran e_swap_end find e_swap at=1500n

* RELEASE
* steps that the switches leave on the lines and plates when sel returns to 0
meas tran vd_held find vd_a at=1800n
meas tran vd_free find vd_a at=1900n
meas tran c1d_free find c1d_a at=1900n
meas tran cm_held find cm_err at=1800n
meas tran cm_free find cm_err at=1900n

* CURRENT FROM THE LEVEL SOURCES
meas tran i_vcm_zero max i_vcm from=5n to=305n
meas tran i_vcmp_up max i_vcmp from=305n to=905n
meas tran i_vcmn_up max i_vcmn from=305n to=905n
meas tran i_vcmp_swap max i_vcmp from=905n to=1505n
meas tran i_vcmn_swap max i_vcmn from=905n to=1505n

let preset_gate_on_ns = (t_gate_on-t_zero)*1e9
let preset_gate_off_ns = (t_gate_off-t_up)*1e9
let preset_settle_ns_pos = (t_pos-t_zero)*1e9
let preset_settle_ns_neg = (t_neg-t_zero)*1e9
let preset_up_ns = (t_up1-t_up)*1e9
let preset_up_3mv_ns = (t_up3-t_up)*1e9
let preset_swap_ns = (t_swap1-t_swap)*1e9
let preset_swap_3mv_ns = (t_swap3-t_swap)*1e9
let preset_cm_err_mv = cm_zero*1e3
let preset_vd_err_uv = e_zero*1e6
let preset_up_err_uv = e_up_end*1e6
let preset_swap_err_uv = e_swap_end*1e6
let preset_release_vd_uv = (vd_free-vd_held)*1e6
let preset_release_c1d_uv = c1d_free*1e6
let preset_release_cm_mv = (cm_free-cm_held)*1e3
let preset_ivcm_zero_ua = i_vcm_zero*1e6
let preset_ivcmp_up_ua = i_vcmp_up*1e6
let preset_ivcmn_up_ua = i_vcmn_up*1e6
let preset_ivcmp_swap_ua = i_vcmp_swap*1e6
let preset_ivcmn_swap_ua = i_vcmn_swap*1e6
echo "preset_gate_on_ns = $&preset_gate_on_ns"
echo "preset_gate_off_ns = $&preset_gate_off_ns"
echo "preset_settle_ns_pos = $&preset_settle_ns_pos"
echo "preset_settle_ns_neg = $&preset_settle_ns_neg"
echo "preset_up_ns = $&preset_up_ns"
echo "preset_up_3mv_ns = $&preset_up_3mv_ns"
echo "preset_swap_ns = $&preset_swap_ns"
echo "preset_swap_3mv_ns = $&preset_swap_3mv_ns"
echo "preset_cm_err_mv = $&preset_cm_err_mv"
echo "preset_vd_err_uv = $&preset_vd_err_uv"
echo "preset_up_err_uv = $&preset_up_err_uv"
echo "preset_swap_err_uv = $&preset_swap_err_uv"
echo "preset_release_vd_uv = $&preset_release_vd_uv"
echo "preset_release_c1d_uv = $&preset_release_c1d_uv"
echo "preset_release_cm_mv = $&preset_release_cm_mv"
echo "preset_ivcm_zero_ua = $&preset_ivcm_zero_ua"
echo "preset_ivcmp_up_ua = $&preset_ivcmp_up_ua"
echo "preset_ivcmn_up_ua = $&preset_ivcmn_up_ua"
echo "preset_ivcmp_swap_ua = $&preset_ivcmp_swap_ua"
echo "preset_ivcmn_swap_ua = $&preset_ivcmn_swap_ua"
wrdata preset_wave.txt vd_a c1d_a vd_b c1d_b v(vcp_a) v(vcn_a) v(c1p_a) v(c1n_a)
.endc
.end
