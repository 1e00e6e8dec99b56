lpf_preset: small-signal impedance of the loop filter with the preset attached and off
.option method=trap

Xlpf vcp vcn c1p c1n vss lpf
Vss vss 0 0

* PRESET, sel = 0
Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Xpre vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 vss preset
Xbuf1 sel1 vss vdd12 vss sg13g2_buf_1
Xbuf0 sel0 vss vdd12 vss sg13g2_buf_1
* stand-in for bgr's level buffers
Vlcm lcm 0 1.2
Vlcmp lcmp 0 1.35
Vlcmn lcmn 0 1.05
Rcm lcm vcm 500
Rcmp lcmp vcmp 500
Rcmn lcmn vcmn 500

* DIFFERENTIAL DRIVE
* A 1 MH inductor holds each line at VCM at DC and is taken out of the admittance exactly. With
* 1 TOhm resistors in their place the operating point behind the open switches failed.
Vcm cm 0 1.2
Lhold_p vcp cm 1e6
Lhold_n vcn cm 1e6
Ip 0 vcp dc 0 ac 1
In vcn 0 dc 0 ac 1

.control
let lhold = 1e6

* C2 and R from the high-frequency admittance, where C1 is a short
ac lin 1 200meg 200meg
let w = 2*pi*frequency
let y = 2/(v(vcp)-v(vcn)) - 1/(j(w)*lhold)
let g = real(y)
let c2 = imag(y)/w
let r = 1/g
set c2val = "$&c2"
set rval = "$&r"
let lpf_preset_r_kohm = r/1e3
let lpf_preset_c2_pf = c2*1e12
echo "lpf_preset_r_kohm = $&lpf_preset_r_kohm"
echo "lpf_preset_c2_pf = $&lpf_preset_c2_pf"

* C1 from the low-frequency admittance, with C2 removed
ac lin 1 10k 10k
let w = 2*pi*frequency
let y = 2/(v(vcp)-v(vcn)) - 1/(j(w)*lhold)
let g = real(y)
let b = imag(y)-w*$c2val
let lpf_preset_c1_pf = 1e12*(g*g+b*b)/(w*b)
let lpf_preset_r_low_kohm = 1e-3*g/(g*g+b*b)
echo "lpf_preset_c1_pf = $&lpf_preset_c1_pf"
echo "lpf_preset_r_low_kohm = $&lpf_preset_r_low_kohm"

* ZERO AND POLE
let lpf_preset_zero_mhz = 1e-6/(2*pi*$rval*lpf_preset_c1_pf*1e-12)
let lpf_preset_pole_mhz = lpf_preset_zero_mhz*(lpf_preset_c1_pf+$c2val*1e12)/($c2val*1e12)
echo "lpf_preset_zero_mhz = $&lpf_preset_zero_mhz"
echo "lpf_preset_pole_mhz = $&lpf_preset_pole_mhz"
.endc
.end
