fcount: edges of a 0.8 GHz clock over 32 reference periods, idle state and clear
.option method=trap

* SUPPLIES
Vdd vdd12 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLOCK
* kit buffer standing in for the cml2cmos ckb output, 0.8 GHz
Vckin ckin 0 pulse(0 {vdd} 0.11n 40p 40p 585p 1.25n)
Xckbuf ck ckin vdrv 0 sg13g2_buf_4

* LOGIC INPUTS
* en is high for 32 reference periods (320 ns). clr clears at the start and again after the read.
Venin enin 0 pwl(0 0 40n 0 40.04n {vdd} 360n {vdd} 360.04n 0)
Xenbuf en enin vdrv 0 sg13g2_buf_1
Vclrin clrin 0 pwl(0 {vdd} 5n {vdd} 5.04n 0 380n 0 380.04n {vdd})
Xclrbuf clr clrin vdrv 0 sg13g2_buf_1

Xdut ck en clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd12 0 fcount

* LOGIC LOAD
* stand-in for the sporl_ctrl inputs and their wires
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
Cq9 q9 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f

.control
let vnom = @vdd[dc]
let thr = vnom/2
let weight = vector(12)
let weight = 2^weight
let bits = vector(12)
let counts = vector(3)
let phase = 0
let i = 0
let k = 0
let level = 0

* two clock phases against the en edges
foreach delay 0.11n 0.71n
  alter @vckin[pulse] = [ 0 $&vnom $delay 40p 40p 585p 1.25n ]
  tran 20p 392n 0 20p

  * count after the window, again 13 ns later, and after clr
  let k = 0
  foreach when 366n 379n 390n
    let i = 0
    foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
      meas tran level find v($bit) at=$when > /dev/null
      let bits[i] = level gt thr
      let i = i + 1
    end
    let counts[k] = 12*mean(bits*weight)
    let k = k + 1
  end
  let count = counts[0]
  let drift = counts[1] - counts[0]
  let cleared = counts[2]

  * idle before the window: gated clock, outputs and supply
  meas tran gck_max max v(xdut.gck) from=10n to=39n > /dev/null
  meas tran q0_max max v(q0) from=10n to=39n > /dev/null
  meas tran idle_i avg i(vdd) from=10n to=39n > /dev/null
  meas tran run_i avg i(vdd) from=100n to=300n > /dev/null
  let gck_mv = gck_max*1e3
  let q0_mv = q0_max*1e3
  let idle_uw = -idle_i*vnom*1e6
  let run_uw = -run_i*vnom*1e6
  if phase = 0
    echo "fcount_count = $&count"
    echo "fcount_drift_after_window = $&drift"
    echo "fcount_count_after_clr = $&cleared"
    echo "fcount_idle_gck_max_mv = $&gck_mv"
    echo "fcount_idle_q0_max_mv = $&q0_mv"
    echo "fcount_idle_power_uw = $&idle_uw"
    echo "fcount_count_power_uw = $&run_uw"
  else
    echo "fcount_count_phase2 = $&count"
    echo "fcount_count_after_clr_phase2 = $&cleared"
  end
  let phase = phase + 1
end
.endc
.end
