fbreg: output, load regulation, supply rejection, load steps and start-up with bgr
.option method=trap
.param rl=3.2k

* REGULATOR ON ITS OWN
* vbg is a 1.2 V source behind bgr's 20 k output resistance. rl stands in for the path's running
* current (0.35 to 0.44 mA over the corners, benches/fbpath.sp), and a kit switch adds the same
* again from 1 us to 2 us.
Vdd25a vdd25a 0 dc {vdd25} ac 1
Vbga vbga0 0 1.2
Rbga vbga0 vbga 20k
Xrega vbga vq12a vdd25a 0 fbreg
Rla vq12a 0 {rl}
Rstep vq12a stp {rl}
XMstep stp gstep 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=28u pd=28u
Vgstep gstep 0 PWL(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)

* REGULATOR BEHIND BGR
* Both start from zero when vdd25b ramps up in 100 ns, as in benches/bgr_start.sp.
Vdd25b vdd25b 0 PWL(0 0 10n 0 110n {vdd25})
Xbgr vbgb icp_ref ib0 ib1 ib2 ib3 ib4 ib5 ib6 vcm vcmp vcmn vdd25b 0 bgr
Xregb vbgb vq12b vdd25b 0 fbreg
Rlb vq12b 0 {rl}

* REGULATOR BEHIND BGR, AC
* vq12 follows vbg's own response to vdd25 as well as fbreg's, so the rejection of the pair is read
* on a third copy. Its supply is switched on only for the AC run, because with bgr powered the
* operating point needs ngspice's transient fallback, which left the load figures a few
* microamperes off.
Vdd25c vdd25c 0 dc 0 ac 1
Xbgrc vbgc icp_refc ic0 ic1 ic2 ic3 ic4 ic5 ic6 vcmc vcmpc vcmnc vdd25c 0 bgr
Xregc vbgc vq12c vdd25c 0 fbreg
Rlc vq12c 0 {rl}

* BGR LOADS
* diode-connected stand-ins for the blocks' references, and the levels' gate loads
XDcp icp_ref icp_ref 0 0 sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XD0 ib0 ib0 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD1 ib1 ib1 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD2 ib2 ib2 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD3 ib3 ib3 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD4 ib4 ib4 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD5 ib5 ib5 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD6 ib6 ib6 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Cgate_vcm vcm 0 0.5p
Cgate_vcmp vcmp 0 0.5p
Cgate_vcmn vcmn 0 0.5p
XDcpc icp_refc icp_refc 0 0 sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XDc0 ic0 ic0 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDc1 ic1 ic1 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDc2 ic2 ic2 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDc3 ic3 ic3 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDc4 ic4 ic4 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDc5 ic5 ic5 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDc6 ic6 ic6 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Cgate_vcmc vcmc 0 0.5p
Cgate_vcmpc vcmpc 0 0.5p
Cgate_vcmnc vcmnc 0 0.5p

.control
let v25 = @vdd25a[dc]
let loads = vector(3)
let rails = vector(3)
let iq = 0
let iin = 0
let k = 0

* OUTPUT AGAINST LOAD
* no load, the path's current, and twice the path's current
foreach r 1e9 3.2k 1.6k
  alterparam rl = $r
  reset
  op
  let rails[k] = v(vq12a)
  let loads[k] = v(vq12a)/$r
  if k eq 0
    let iq = -i(vdd25a)
  end
  if k eq 1
    let iin = -i(vdd25a)
  end
  let k = k + 1
end
let vq12_v = rails[1]
let vq12_noload_v = rails[0]
let vq12_double_v = rails[2]
let reg_ohm = (rails[0] - rails[2])/(loads[2] - loads[0])
let reg_quiescent_ua = iq*1e6
let reg_quiescent_mw = iq*v25*1e3
let reg_path_mw = iin*v25*1e3
echo "vq12_v = $&vq12_v"
echo "vq12_noload_v = $&vq12_noload_v"
echo "vq12_double_v = $&vq12_double_v"
echo "reg_ohm = $&reg_ohm"
echo "reg_quiescent_ua = $&reg_quiescent_ua"
echo "reg_quiescent_mw = $&reg_quiescent_mw"
echo "reg_path_mw = $&reg_path_mw"

* SUPPLY REJECTION
alterparam rl = 3.2k
reset
alter vdd25c dc = $&v25
ac dec 20 1k 20meg
let rej = -db(v(vq12a))
meas ac reg_psrr_static_db find rej at=1k
meas ac reg_psrr_1m_db find rej at=1meg
meas ac reg_psrr_20m_db find rej at=20meg
let band = rej[60,86]
let reg_psrr_min_db = vecmin(band)
echo "reg_psrr_min_db = $&reg_psrr_min_db"
let rejb = -db(v(vq12c))
meas ac bgr_reg_psrr_1m_db find rejb at=1meg
let band = rejb[60,86]
let bgr_reg_psrr_min_db = vecmin(band)
echo "bgr_reg_psrr_min_db = $&bgr_reg_psrr_min_db"

* LOAD STEP AND START
alter vdd25c dc = 0
* The load doubles at 1 us and halves again at 2 us. Each step is read as the shift between the
* settled levels, the overshoot past the new level as a share of that shift, and the settling
* to 1 mV of the new level.
save v(vq12a) v(vq12b) v(vbgb)
tran 1n 3u 0 1n
meas tran lv0 avg v(vq12a) from=0.9u to=1u
meas tran lv1 avg v(vq12a) from=1.9u to=2u
meas tran lv2 avg v(vq12a) from=2.9u to=3u
meas tran dipmin min v(vq12a) from=1u to=2u
meas tran bumpmax max v(vq12a) from=2u to=3u
let step_mv = (lv0 - lv1)*1e3
let overshoot_down_pct = 100*(lv1 - dipmin)/(lv0 - lv1)
let overshoot_up_pct = 100*(bumpmax - lv2)/(lv2 - lv1)
let late = (time gt 1u)*(time lt 2u)*(abs(v(vq12a) - lv1) gt 1m)
let settle_down_ns = (vecmax(time*late) - 1u)*1e9
let late = (time gt 2u)*(abs(v(vq12a) - lv2) gt 1m)
let settle_up_ns = (vecmax(time*late) - 2u)*1e9
echo "step_mv = $&step_mv"
echo "overshoot_down_pct = $&overshoot_down_pct"
echo "overshoot_up_pct = $&overshoot_up_pct"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_up_ns = $&settle_up_ns"

* start, as in benches/bgr_start.sp: the last sample outside 1 % of the final value
let t0 = 10n
let n = length(time)
let bfin = v(vbgb)[n-1]
let late = abs(v(vbgb) - bfin) gt 0.01*bfin
let bgr_start_us = (vecmax(time*late) - t0)*1e6
let qfin = v(vq12b)[n-1]
let late = abs(v(vq12b) - qfin) gt 0.01*qfin
let reg_start_us = (vecmax(time*late) - t0)*1e6
let reg_start_after_bgr_us = reg_start_us - bgr_start_us
let vq12_peak_v = vecmax(v(vq12b))
echo "bgr_start_us = $&bgr_start_us"
echo "reg_start_us = $&reg_start_us"
echo "reg_start_after_bgr_us = $&reg_start_after_bgr_us"
echo "vq12_peak_v = $&vq12_peak_v"
.endc
.end
