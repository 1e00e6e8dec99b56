ring wake from a pd release, with no current kick
* The ring rests in pd with op0 held 50 mV below its rest by the initial condition, the only
* asymmetry in the deck; pd falls at t = 0 and the asymmetry has decayed to microvolts when the
* tails turn on. The frequency in windows of three periods is compared with the run's last 10 ns.
.option method=trap

* SUPPLIES
V25 vdd25 0 {vdd25}

* BIAS
* STAND-IN for bgr: a PTAT 75 uA at 27 C, VBG through the pin's 20 kOhm and VCM. With bgr in the
* deck the operating point fails in NaN, which the Python benches avoid by seeding bgr.
Bbias vdd25 ib_ring I = 75u*(temper+273.15)/300.15
Vvbg vbg_source 0 1.2
Rvbg vbg_source vbg 20k
Vvcm vcm 0 1.5

* CONTROL PAIR AND CODE
* band 4 at vd = 0, the lines fed into the filter's capacitor
Rvcp vcm vcp 50
Rvcn vcm vcn 50
Cvcp vcp 0 1.8p
Cvcn vcn 0 1.8p
Vhigh high 0 {vdd}
Rband2 high band2 1k
Vlow low 0 0
Rband1 low band1 1k
Rband0 low band0 1k
Vpd pd_source 0 PWL(0 {vdd} 50p 0)
Rpd pd_source pd 1k

* RING AND LOAD ESTIMATES
* div2 follower inputs on stage 0, outbuf inputs on stage 1
Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vbg ib_ring pd vdd25 0 ring
Cdiv2_p op0 0 5f
Cdiv2_n on0 0 5f
Coutbuf_p op1 0 8f
Coutbuf_n on1 0 8f
Bdiff diff 0 V = V(op0) - V(on0)
.ic v(op0)={vdd25-0.05}
.save v(diff)

.control
tran 1p 60.023n 0 4p
meas tran first_late when v(diff)=0 rise=1 from=50n
meas tran last_late when v(diff)=0 rise=10 from=50n
let reference = 9 / (last_late - first_late)
meas tran first_mid when v(diff)=0 rise=1 from=40n
meas tran last_mid when v(diff)=0 rise=10 from=40n
let ring_wake_drift_ppm = 1e6 * abs(9 / (last_mid - first_mid) / reference - 1)
meas tran ring_start when v(diff)=0.05 rise=1
let worst = ring_start
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79
  let tstart = ring_start + 0.5n*$step
  meas tran first_w{$step} when v(diff)=0 rise=1 from=$&tstart
  meas tran last_w{$step} when v(diff)=0 rise=4 from=$&tstart
  let window_end = last_w{$step}
  let window_error = abs(3 / (window_end - first_w{$step}) / reference - 1)
  if window_error > 1e-3
    let worst = window_end
  end
end
let ring_wake_ns = worst / 1n
let ring_wake_ghz = reference / 1e9
echo "ring_wake_ns = $&ring_wake_ns"
echo "ring_wake_ghz = $&ring_wake_ghz"
echo "ring_wake_drift_ppm = $&ring_wake_drift_ppm"
.endc
.end
