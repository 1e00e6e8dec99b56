ring frequency settling after power-up and after a band step 3 to 4
* run 1 (mode 0): vdd12 ramps up in 20 ns with bypass high, band 3
* run 2 (mode 1): band 3 to 4 at 20 ns with bypass high from 20 to 520 ns
* Frequency is read in windows of 20 cycles every 10 ns; settled means every later window is within
* 0.1 % of the last one, which is the resolution the band search counts to.

* SUPPLIES AND BIAS
V25 vdd25 0 {vdd25}
* STAND-IN for bgr: ideal 25 uA bias and an ideal VCM of 1.5 V
Ib vdd25 ibias 25u
Vcm vcm 0 1.5
Rvcp vcm vcp 1k
Rvcn vcm vcn 1k

* CONTROLS FOR BOTH RUNS
Vmode mode 0 0
Vhigh high 0 {vdd}
Vramp ramp 0 PWL(0 0 20n {vdd})
Vpulse pulse 0 PWL(0 0 20n 0 20.05n {vdd} 520n {vdd} 520.05n 0)
Vrise rise 0 PWL(0 0 20n 0 20.05n {vdd})
Vfall fall 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
Bvdd12 vdd12 0 V = V(mode) > 0.5 ? V(high) : V(ramp)
Bbypass bypass_source 0 V = V(mode) > 0.5 ? V(pulse) : V(high)
Bband2 band2_source 0 V = V(mode) > 0.5 ? V(rise) : 0
Bband1 band1_source 0 V = V(mode) > 0.5 ? V(fall) : V(high)
Rbypass bypass_source bypass 1k
Rband2 band2_source band2 1k
Rband1 band1_source band1 1k
Vpd pd 0 0

* RING AND LOAD ESTIMATES
* div2 follower inputs on stage 0, outbuf inputs on stage 1
Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band1 bypass ibias pd vdd12 vdd25 0 ring
Cdiv2_p op0 0 5f
Cdiv2_n on0 0 5f
Coutbuf_p op1 0 8f
Coutbuf_n on1 0 8f
Ikick 0 op0 PULSE(0 200u 10p 10p 10p 100p 1)
Bdiff diff 0 V = V(op0) - V(on0)
.option method=trap
.save v(diff) v(xring.vfilt)

.control
* POWER-UP, BYPASS HIGH
tran 4p 200n
let start = 180n
meas tran edge_first when v(diff)=0 rise=1 from=$&start
meas tran edge_last when v(diff)=0 rise=21 from=$&start
let final = 20 / (edge_last - edge_first)
let worst = 0
let start = 20n
while start < 171n
  meas tran edge_first when v(diff)=0 rise=1 from=$&start
  meas tran edge_last when v(diff)=0 rise=21 from=$&start
  let error = abs(20 / (edge_last - edge_first) / final - 1)
  if error > 1e-3
    let worst = edge_last
  end
  let start = start + 10n
end
let ring_settle_powerup_ns = worst / 1n
let ring_f_band3_ghz = final / 1e9
echo "ring_settle_powerup_ns = $&ring_settle_powerup_ns"
echo "ring_f_band3_ghz = $&ring_f_band3_ghz"

* BAND STEP, BYPASS PULSED
alter vmode = 1
tran 4p 560n
let start = 530n
meas tran edge_first when v(diff)=0 rise=1 from=$&start
meas tran edge_last when v(diff)=0 rise=21 from=$&start
let final = 20 / (edge_last - edge_first)
let worst = 20n
let start = 20n
while start < 521n
  meas tran edge_first when v(diff)=0 rise=1 from=$&start
  meas tran edge_last when v(diff)=0 rise=21 from=$&start
  let error = abs(20 / (edge_last - edge_first) / final - 1)
  if error > 1e-3
    let worst = edge_last
  end
  let start = start + 10n
end
let ring_settle_step_ns = (worst - 20n) / 1n
let ring_f_band4_ghz = final / 1e9
echo "ring_settle_step_ns = $&ring_settle_step_ns"
echo "ring_f_band4_ghz = $&ring_f_band4_ghz"
.endc
.end
