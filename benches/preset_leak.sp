preset: off-state leakage and capacitance on the lines and plates
.option method=trap
.param vcmval=1.2

Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Vss vss 0 0

* SELECT INPUTS, sel = 0
Vsel1 sel1_src 0 0
Vsel0 sel0_src 0 0
Xbuf1 sel1 sel1_src vdd12 vss sg13g2_buf_1
Xbuf0 sel0 sel0_src vdd12 vss sg13g2_buf_1

Xpre vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 vss preset

* stand-in for bgr's level buffers
Vcm cm 0 {vcmval}
Vcmp cmp 0 {vcmval+0.15}
Vcmn cmn 0 {vcmval-0.15}
Rcm cm vcm 500
Rcmp cmp vcmp 500
Rcmn cmn vcmn 500

* LINES AND PLATES HELD AT THE ENDS OF THEIR LOCKED SWING
Vhold_vcp vcp 0 {vcmval+0.2} ac 0
Vhold_vcn vcn 0 {vcmval-0.2} ac 0
Vhold_c1p c1p 0 {vcmval+0.2} ac 0
Vhold_c1n c1n 0 {vcmval-0.2} ac 0

.control
* LEAKAGE
* largest current into any line or plate, for both polarities of the swing
op
let vcm0 = v(cm)
let vlow0 = v(vcn)
let vhigh0 = v(vcp)
set vcm0 = "$&vcm0"
set vlow = "$&vlow0"
set vhigh = "$&vhigh0"
let lines_1 = max(abs(i(vhold_vcp)), abs(i(vhold_vcn)))
let all_1 = max(lines_1, max(abs(i(vhold_c1p)), abs(i(vhold_c1n))))
set lines1 = "$&lines_1"
set all1 = "$&all_1"
alter vhold_vcp dc = $vlow
alter vhold_vcn dc = $vhigh
alter vhold_c1p dc = $vlow
alter vhold_c1n dc = $vhigh
op
let lines_2 = max(abs(i(vhold_vcp)), abs(i(vhold_vcn)))
let all_2 = max(lines_2, max(abs(i(vhold_c1p)), abs(i(vhold_c1n))))
let preset_leak_pa = 1e12*max($all1, all_2)
let preset_leak_line_pa = 1e12*max($lines1, lines_2)
echo "preset_leak_pa = $&preset_leak_pa"
echo "preset_leak_line_pa = $&preset_leak_line_pa"

* OFF CAPACITANCE
* each node driven alone at VCM, the others held
alter vhold_vcp dc = $vcm0
alter vhold_vcn dc = $vcm0
alter vhold_c1p dc = $vcm0
alter vhold_c1n dc = $vcm0
alter vhold_vcp ac = 1
ac lin 1 10meg 10meg
let preset_cap_vcp_ff = 1e15*abs(imag(i(vhold_vcp)))/(2*pi*frequency)
echo "preset_cap_vcp_ff = $&preset_cap_vcp_ff"
alter vhold_vcp ac = 0
alter vhold_vcn ac = 1
ac lin 1 10meg 10meg
let preset_cap_vcn_ff = 1e15*abs(imag(i(vhold_vcn)))/(2*pi*frequency)
echo "preset_cap_vcn_ff = $&preset_cap_vcn_ff"
alter vhold_vcn ac = 0
alter vhold_c1p ac = 1
ac lin 1 10meg 10meg
let preset_cap_c1p_ff = 1e15*abs(imag(i(vhold_c1p)))/(2*pi*frequency)
echo "preset_cap_c1p_ff = $&preset_cap_c1p_ff"
alter vhold_c1p ac = 0
alter vhold_c1n ac = 1
ac lin 1 10meg 10meg
let preset_cap_c1n_ff = 1e15*abs(imag(i(vhold_c1n)))/(2*pi*frequency)
echo "preset_cap_c1n_ff = $&preset_cap_c1n_ff"
alter vhold_c1n ac = 0

* LEAKAGE AT 125 C
* the same two points with this corner's process and supplies
option temp=125
alter vhold_vcp dc = $vhigh
alter vhold_vcn dc = $vlow
alter vhold_c1p dc = $vhigh
alter vhold_c1n dc = $vlow
op
let all_3 = max(max(abs(i(vhold_vcp)), abs(i(vhold_vcn))), max(abs(i(vhold_c1p)), abs(i(vhold_c1n))))
set all3 = "$&all_3"
alter vhold_vcp dc = $vlow
alter vhold_vcn dc = $vhigh
alter vhold_c1p dc = $vlow
alter vhold_c1n dc = $vhigh
op
let all_4 = max(max(abs(i(vhold_vcp)), abs(i(vhold_vcn))), max(abs(i(vhold_c1p)), abs(i(vhold_c1n))))
let preset_leak_125c_pa = 1e12*max($all3, all_4)
echo "preset_leak_125c_pa = $&preset_leak_125c_pa"
.endc
.end
