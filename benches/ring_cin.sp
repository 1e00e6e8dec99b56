ring control-line load: capacitance of vcp and vcn at 10 MHz, headroom, currents and pd
* STAND-IN for bgr: a PTAT 75 uA at 27 C, VBG through the pin's 20 kOhm and VCM = 1.5 V
V25 vdd25 0 {vdd25}
Vbias bias_in ibias 0
Bbias vdd25 bias_in I = 75u*(temper+273.15)/300.15
Vvbg vbg_source 0 1.2
Rvbg vbg_source vsw 20k
Vcp vcp 0 DC 1.5 AC 1
Vcn vcn 0 DC 1.5
Vlow low 0 0
Vpd pd 0 0
Vhigh high 0 {vdd}
Xring vcp vcn op0 op1 op2 on0 on1 on2 low low low vsw ibias pd vdd25 0 ring
* div2 follower and outbuf input estimates
Cd0 op0 0 5f
Cd1 on0 0 5f
Co0 op1 0 8f
Co1 on1 0 8f

.control
ac lin 1 10meg 10meg
let line_cap_ff = -imag(i(vcp)) / (2 * pi * 10e6) / 1e-15
echo "vcp_line_cap_ff = $&line_cap_ff"
alter vcp dc = 1.3
alter vcn dc = 1.7
op
let steered_tail_vce_v = v(xring.sf0) - v(xring.ecf0)
echo "steered_tail_vce_v = $&steered_tail_vce_v"
alter vcp dc = 1.5
alter vcn dc = 1.5
op
let ring_idd25_ma = (-i(v25) - i(vbias)) * 1e3
let fast_tail_ma = @q.xring.xqtf0.qnpn13g2[ic] * 1e3
let slow_tail_ma = @q.xring.xqts0.qnpn13g2[ic] * 1e3
let steered_tail_ma = @q.xring.xqcf0.qnpn13g2[ic] * 1e3
let steering_vgs_v = v(vcp) - v(xring.sf0)
let ibias_v = v(ibias)
echo "ring_idd25_ma = $&ring_idd25_ma"
echo "fast_tail_ma = $&fast_tail_ma"
echo "slow_tail_ma = $&slow_tail_ma"
echo "steered_tail_ma = $&steered_tail_ma"
echo "steering_vgs_v = $&steering_vgs_v"
echo "ibias_v = $&ibias_v"
let level = v(high)
set pd_level = "$&level"
alter vpd = $pd_level
op
let pd_idd25_ua = (-i(v25) - i(vbias)) * 1e6
let pd_op0_v = v(op0)
echo "pd_idd25_ua = $&pd_idd25_ua"
echo "pd_op0_v = $&pd_op0_v"
.endc
.end
