ring band-switch filter: vfilt settling after power-up and after a band step
* XA power-up, bypass high for 1 us      ring off, filter only
* XB power-up, bypass low                ring off, filter only
* XC band 3 to 4 at 2 us, bypass 0.5 us  ring off, filter only, and the filter's ac corner
* XF band 0 at vd = 0                    ring running, static vdd12 step
* The ring's own frequency settling is in ring_band_freq.sp.

* SUPPLIES AND BIAS
V25 vdd25 0 {vdd25}
* STAND-IN for bgr: ideal 25 uA bias currents and an ideal VCM of 1.5 V
Vcm vcm 0 1.5
Rvcp vcm vcp 1k
Rvcn vcm vcn 1k
IbA vdd25 ibA 25u
IbB vdd25 ibB 25u
IbC vdd25 ibC 25u
IbF vdd25 ibF 25u

* RAILS AND CONTROLS
VddA vdd12A 0 PWL(0 0 20n {vdd})
VddB vdd12B 0 PWL(0 0 20n {vdd})
VddC vdd12C 0 DC {vdd} AC 1
VddF vdd12F 0 {vdd}
VbyA byA 0 PWL(0 {vdd} 1u {vdd} 1.00005u 0)
VbyC byC 0 PWL(0 0 2u 0 2.00005u {vdd} 2.5u {vdd} 2.50005u 0)
Vlow low 0 0
Vhigh high 0 {vdd}
* band 3 is 011; the step to band 4 (100) turns bit 2 off and bits 1 and 0 on
VstC2 stC2 0 PWL(0 0 2u 0 2.00005u {vdd})
VstC1 stC1 0 PWL(0 {vdd} 2u {vdd} 2.00005u 0)
VpdA pdA 0 {vdd}
VpdF pdF 0 {vdd}
Rband_a stC2 stC2r 1k
Rband_b stC1 stC1r 1k

* RINGS
XA vcp vcn a0 a1 a2 an0 an1 an2 low high high byA ibA pdA vdd12A vdd25 0 ring
XB vcp vcn b0 b1 b2 bn0 bn1 bn2 low high high low ibB pdA vdd12B vdd25 0 ring
XC vcp vcn c0 c1 c2 cn0 cn1 cn2 stC2r stC1r stC1r byC ibC pdA vdd12C vdd25 0 ring
XF vcp vcn f0 f1 f2 fn0 fn1 fn2 low low low low ibF pdF vdd12F vdd25 0 ring

* LOAD ESTIMATES
* div2 follower inputs on stage 0, outbuf inputs on stage 1
CdF0 f0 0 5f
CdF1 fn0 0 5f
CoF0 f1 0 8f
CoF1 fn1 0 8f
IkickF 0 f0 PULSE(0 200u 10p 10p 10p 100p 1)
BdiffF diffF 0 V = V(f0) - V(fn0)
.option method=trap
.save v(xa.vfilt) v(xb.vfilt) v(xc.vfilt) v(difff) v(high)

.control
op
let level = v(high)
set vdd_level = "$&level"
let level = v(high) + 0.05
set vdd_plus = "$&level"
let level = v(high) - 0.05
set vdd_minus = "$&level"

* FILTER CORNER
ac dec 40 100 1meg
meas ac vfilt_corner_hz when vdb(xc.vfilt)=-3.0103

* FILTER SETTLING, RINGS OFF
tran 1n 3u 0 1n
let level_a = v(xa.vfilt)[length(time) - 1]
let late_a = abs(v(xa.vfilt) - level_a) gt (0.01 * level_a)
let vfilt_settle_bypass_us = vecmax(late_a * time) / 1u
let level_c = v(xc.vfilt)[length(time) - 1]
let after_c = time gt 2u
let late_c = (abs(v(xc.vfilt) - level_c) gt (0.01 * level_c)) * after_c
let settle_c = vecmax(late_c * time) - 2u
if settle_c < 0
  let settle_c = 0
end
let vfilt_settle_step_us = settle_c / 1u
let vfilt_step_dip_pct = 100 * (level_c - vecmin(v(xc.vfilt))) / level_c
let vfilt_level_v = level_a
echo "vfilt_level_v = $&vfilt_level_v"
echo "vfilt_settle_bypass_us = $&vfilt_settle_bypass_us"
echo "vfilt_settle_step_us = $&vfilt_settle_step_us"
echo "vfilt_step_dip_pct = $&vfilt_step_dip_pct"

tran 50n 300u 0 50n
let level_b = v(xb.vfilt)[length(time) - 1]
let late_b = abs(v(xb.vfilt) - level_b) gt (0.01 * level_b)
let vfilt_settle_nobypass_us = vecmax(late_b * time) / 1u
echo "vfilt_settle_nobypass_us = $&vfilt_settle_nobypass_us"

* STATIC VDD12 SENSITIVITY, BAND 0, FILTER SETTLED
* 14 ns holds thirteen periods of band 0 at slow (1.28 GHz)
alter vpdf = 0
alter vddf = $vdd_plus
tran 4p 14n
meas tran edge_first when v(diffF)=0 rise=1 from=2.5n
meas tran edge_last when v(diffF)=0 rise=13 from=2.5n
let f_plus = 12 / (edge_last - edge_first)
set f_plus = "$&f_plus"
alter vddf = $vdd_minus
tran 4p 14n
meas tran edge_first when v(diffF)=0 rise=1 from=2.5n
meas tran edge_last when v(diffF)=0 rise=13 from=2.5n
let f_minus = 12 / (edge_last - edge_first)
let f_plus = $f_plus
let ring_vdd12_static_ppm_v = 1e6 * (f_plus - f_minus) / 0.1 / (0.5 * (f_plus + f_minus))
echo "ring_vdd12_static_ppm_v = $&ring_vdd12_static_ppm_v"
.endc
.end
