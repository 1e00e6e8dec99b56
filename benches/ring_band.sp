ring band switches: vdd12 and VBG sensitivity of every band, and a band step
* vdd12 is read band by band, each run from its own operating point, because a band change draws
* charge from vswf that takes microseconds to return. VBG steps through the bands in one run.
.option method=trap

* SUPPLIES AND BIAS
V25 vdd25 0 {vdd25}
* STAND-IN for bgr: a PTAT 75 uA at 27 C, and VBG through the pin's 20 kOhm
Bbias vdd25 ibias I = 75u*(temper+273.15)/300.15
Vvbg vbg_source 0 1.2
Rvbg vbg_source vsw 20k
Vcm vcm 0 1.5
Rvcp vcm vcp 1k
Rvcn vcm vcn 1k
Cvcp vcp 0 1.8p
Cvcn vcn 0 1.8p

* BAND INPUTS
* high is the logic's vdd12 level. mode 0 holds the code on code2..code0, 1 steps through the bands
* one every 3 ns from 2 ns, and 2 steps from band 3 to band 4 at 5 ns.
Vhigh high 0 DC {vdd} AC 0
Vmode mode 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
.func edge(t) {0.5*(1+tanh(t/16.7p))}
Bband0 band0_source 0 V = V(high)*((V(mode) < 0.5)*V(code0) + (V(mode) > 0.5)*(V(mode) < 1.5)*(edge(time-5n)
+ - edge(time-8n) + edge(time-11n) - edge(time-14n) + edge(time-17n) - edge(time-20n) + edge(time-23n))
+ + (V(mode) > 1.5)*(1 - edge(time-5n)))
Bband1 band1_source 0 V = V(high)*((V(mode) < 0.5)*V(code1) + (V(mode) > 0.5)*(V(mode) < 1.5)*(edge(time-8n)
+ - edge(time-14n) + edge(time-20n)) + (V(mode) > 1.5)*(1 - edge(time-5n)))
Bband2 band2_source 0 V = V(high)*((V(mode) < 0.5)*V(code2) + (V(mode) > 0.5)*(V(mode) < 1.5)*edge(time-14n)
+ + (V(mode) > 1.5)*edge(time-5n))
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Vpd pd 0 0

* RING AND LOAD ESTIMATES
* div2 follower inputs on stage 0, outbuf inputs on stage 1
Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vsw ibias pd vdd25 0 ring
Cdiv2_p op0 0 5f
Cdiv2_n on0 0 5f
Coutbuf_p op1 0 8f
Coutbuf_n on1 0 8f
Ikick 0 op0 PULSE(0 200u 10p 10p 10p 100p 1)
Bdiff diff 0 V = V(op0) - V(on0)
.save v(high) v(diff) v(xring.vswf) v(xring.gate0) v(xring.gate1) v(xring.gate2)

.control
op
let level = v(high)
set vdd_level = "$&level"
let level = v(high) + 0.05
set vdd_plus = "$&level"
let level = v(high) - 0.05
set vdd_minus = "$&level"
setplot const
let freq = vector(32) * 0
let gain = vector(8) * 0

* VDD12 TO THE SWITCH GATES AT 1 MHZ
* with every bit low and every bit high; the ring rests at its balanced point
alter vhigh ac = 1
ac lin 1 1meg 1meg
let const.gain[0] = mag(v(xring.gate0))
let const.gain[1] = mag(v(xring.gate1))
let const.gain[2] = mag(v(xring.gate2))
let const.gain[3] = mag(v(xring.vswf))
alter vcode0 = 1
alter vcode1 = 1
alter vcode2 = 1
op
ac lin 1 1meg 1meg
let const.gain[4] = mag(v(xring.gate0))
let const.gain[5] = mag(v(xring.gate1))
let const.gain[6] = mag(v(xring.gate2))
let const.gain[7] = mag(v(xring.vswf))
alter vhigh ac = 0

* VDD12, BAND BY BAND
* three periods read from 2 ns, at vdd12 +50 mV and then -50 mV
foreach band 0 1 2 3 4 5 6 7
  alter vcode0 = $band % 2
  alter vcode1 = floor($band / 2) % 2
  alter vcode2 = floor($band / 4)
  alter vhigh = $vdd_plus
  tran 1p 4.523n 0 4p
  meas tran first_plus_b{$band} when v(diff)=0 rise=1 from=2n
  meas tran last_plus_b{$band} when v(diff)=0 rise=4 from=2n
  let const.freq[$band] = 3 / (last_plus_b{$band} - first_plus_b{$band})
  alter vhigh = $vdd_minus
  tran 1p 4.523n 0 4p
  meas tran first_minus_b{$band} when v(diff)=0 rise=1 from=2n
  meas tran last_minus_b{$band} when v(diff)=0 rise=4 from=2n
  let const.freq[8 + $band] = 3 / (last_minus_b{$band} - first_minus_b{$band})
end
alter vhigh = $vdd_level

* VBG THROUGH THE BANDS
* VBG +50 mV, then -50 mV; three periods read 1 ns into each band
alter vmode = 1
foreach run 2 3
  if $run = 2
    alter vvbg = 1.25
  end
  if $run = 3
    alter vvbg = 1.15
  end
  tran 1p 26.023n 0 4p
  foreach band 0 1 2 3 4 5 6 7
    let tstart = 2n + 3n*$band + 1n*($band gt 0)
    meas tran first_vbg{$run}_b{$band} when v(diff)=0 rise=1 from=$&tstart
    meas tran last_vbg{$run}_b{$band} when v(diff)=0 rise=4 from=$&tstart
    let const.freq[8*$run + $band] = 3 / (last_vbg{$run}_b{$band} - first_vbg{$run}_b{$band})
  end
end
alter vvbg = 1.2

* FIGURES BY BAND
setplot const
let band = 0
let vdd12_worst = 0
let vsw_worst = 0
while band < 8
  let mid = 0.5 * (freq[band] + freq[8 + band])
  let ring_vdd12_static = 1e6 * (freq[band] - freq[8 + band]) / 0.1 / mid
  let ring_vsw = 1e6 * (freq[16 + band] - freq[24 + band]) / 0.1 / mid
  echo "ring_vdd12_static_b{$&band}_ppm_v = $&ring_vdd12_static"
  echo "ring_vsw_b{$&band}_ppm_v = $&ring_vsw"
  let vdd12_worst = vdd12_worst + (abs(ring_vdd12_static) - vdd12_worst) * (abs(ring_vdd12_static) gt vdd12_worst)
  let vsw_worst = vsw_worst + (abs(ring_vsw) - vsw_worst) * (abs(ring_vsw) gt vsw_worst)
  let band = band + 1
end
let ring_vdd12_static_ppm_v_max = vdd12_worst
let ring_vsw_ppm_v_max = vsw_worst
let vdd12_gate_1mhz = vecmax(gain)
* At 1 MHz vdd12 reaches the ring only through what it couples onto the switch gates and vswf,
* so the static figure plus the VBG sensitivity times that coupling bounds it.
let ring_vdd12_1mhz_ppm_v_max = ring_vdd12_static_ppm_v_max + ring_vsw_ppm_v_max * vdd12_gate_1mhz
echo "ring_vdd12_static_ppm_v_max = $&ring_vdd12_static_ppm_v_max"
echo "ring_vsw_ppm_v_max = $&ring_vsw_ppm_v_max"
echo "vdd12_gate_1mhz = $&vdd12_gate_1mhz"
echo "ring_vdd12_1mhz_ppm_v_max = $&ring_vdd12_1mhz_ppm_v_max"

* BAND STEP
* band 3 to band 4 at 5 ns; the step's error is read against band 4's frequency 30 ns later
alter vmode = 2
tran 1p 36.023n 0 4p
meas tran first_final when v(diff)=0 rise=1 from=33n
meas tran last_final when v(diff)=0 rise=4 from=33n
let final = 3 / (last_final - first_final)
let worst = 5n
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51
  let tstart = 5.1n + 0.5n*$step
  meas tran first_step{$step} when v(diff)=0 rise=1 from=$&tstart
  meas tran last_step{$step} when v(diff)=0 rise=4 from=$&tstart
  let step_end = last_step{$step}
  let step_error = abs(3 / (step_end - first_step{$step}) / final - 1)
  if step_error > 1e-3
    let worst = step_end
  end
end
let ring_band_step_settle_ns = (worst - 5n) / 1n
meas tran vswf_before find v(xring.vswf) at=4.9n
meas tran vswf_low min v(xring.vswf) from=5n to=36n
let vswf_step_dip_mv = 1e3 * (vswf_before - vswf_low)
echo "ring_band_step_settle_ns = $&ring_band_step_settle_ns"
echo "vswf_step_dip_mv = $&vswf_step_dip_mv"
.endc
.end
