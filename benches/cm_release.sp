cm_release: the lines' common mode when the pump is released from hold with the preset
* tight tolerances, as in cp_lock.sp, and 1 TOhm shunts, without which the operating point fails at
* fast
.option method=trap reltol=1e-5 abstol=1e-15 rshunt=1e12

* SUPPLIES
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}

* STAND-INS FOR BGR
* bgr's currents and vcm for the corner as in cmfb.sp, the three levels behind 500 ohm as in
* preset.sp
.param icp_ref={vdd < 1.17 ? 18.08u : (vdd > 1.23 ? 22.51u : 20.15u)}
.param ib_bgr={vdd < 1.17 ? 22.38u : (vdd > 1.23 ? 27.95u : 24.99u)}
.param vcm_bgr={vdd < 1.17 ? 1.502 : (vdd > 1.23 ? 1.496 : 1.498)}
Iref vdd25 icp_ref {icp_ref}
Iugp vdd25 ib_ugbp {ib_bgr}
Iugn vdd25 ib_ugbn {ib_bgr}
Icm vdd25 ib_cmfb {ib_bgr}
Vcm_src cm_src 0 {vcm_bgr}
Vcmp_src cmp_src 0 {vcm_bgr + 0.15}
Vcmn_src cmn_src 0 {vcm_bgr - 0.15}
Rcm cm_src vcm 500
Rcmp cmp_src vcmp 500
Rcmn cmn_src vcmn 500

* CLOCKS AND CODES
* ref and fb together at 100 MHz from kit buffers; div_rst and sel = 1 fall together at 55 ns
Vref_src ref_src 0 pulse(0 {vdd} 5n 40p 40p 4.96n 10n)
Vfb_src fb_src 0 pulse(0 {vdd} 5n 40p 40p 4.96n 10n)
Vhold_src hold_src 0 pwl(0 {vdd} 55n {vdd} 55.05n 0)
Xbuf_ref ref ref_src vdd12 0 sg13g2_buf_1
Xbuf_fb fb fb_src vdd12 0 sg13g2_buf_1
Xbuf_rst div_rst hold_src vdd12 0 sg13g2_buf_1
Xbuf_sel sel0 hold_src vdd12 0 sg13g2_buf_1
Vsel1 sel1 0 0
.param code=16
Vt4 trim4 0 {vdd * floor(code / 16)}
Vt3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Vpd pd 0 0

* PHASE DETECTOR AND SHIFTERS
Xpfd ref fb up upb dn dnb lkd div_rst vdd12 0 pfd
Clkd lkd 0 5f
Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift
Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift

* PUMP, BUFFERS, CM AMPLIFIER, FILTER AND PRESET
Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc vdd12 vdd25 0 cp
Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb
Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb
Xcmfb vcp vcn vcm cmc div_rst ib_cmfb pd vdd25 0 cmfb
Xlpf vcp vcn c1p c1n 0 lpf
Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset
* the ring's steering gates, 385 fF a line at tt (ring_cin.sp)
Cring_p vcp 0 385f
Cring_n vcn 0 385f

.ic v(vcp)={vcm_bgr} v(vcn)={vcm_bgr} v(c1p)={vcm_bgr} v(c1n)={vcm_bgr} v(dmp)={vcm_bgr} v(dmn)={vcm_bgr}
* about five time constants of the CM loop in lock, which acts only during the reset pulse
.tran 5p 1.56u 0 50p

.control
run
let cm = ((v(vcp) + v(vcn)) / 2 - v(vcm)) * 1000

* HOLD AND RELEASE
* The switches' own edges give a spike of about 1 ns, and the gates take up to 4.4 ns to open at
* slow. The step is read after that and before the first pump pulse at 65 ns, and the lock
* figures as means over whole reference cycles.
meas tran cm_hold_mv avg cm from=35n to=55n
meas tran cm_spike_mv min cm from=55n to=62n
meas tran cm_free_mv avg cm from=62n to=64.5n
let cm_step_mv = cm_free_mv - cm_hold_mv
echo "cm_step_mv = $&cm_step_mv"

* CYCLES IN LOCK
let worst = 0
let start = 65n
while start < 1.55u
  let stop = start + 10n
  meas tran cycle avg cm from=$&start to=$&stop
  if abs(cycle) > abs(worst)
    let worst = cycle
  end
  let start = stop
end
let cm_cycle_worst_mv = worst
echo "cm_cycle_worst_mv = $&cm_cycle_worst_mv"
meas tran cm_end_mv avg cm from=1.455u to=1.555u
meas tran cm_before_end_mv avg cm from=1.355u to=1.455u
let cm_drift_mv = cm_end_mv - cm_before_end_mv
echo "cm_drift_mv = $&cm_drift_mv"
meas tran cmc_hold_v avg v(cmc) from=35n to=55n
meas tran cmc_end_v avg v(cmc) from=1.455u to=1.555u
wrdata cm_release.txt cm v(cmc)
.endc
.end
