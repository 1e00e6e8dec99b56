fbpath: feedback path delay against vdd12 and vdd25, cml2cmos and divm on fbreg
.option method=trap xmu=0.49
.param ta=1.3u tb=1.6u tc=1.9u ts=2.2u dv=0.03 vlo={vdd-dv} vhi={vdd+dv}

* SUPPLIES
* Every run starts from zero supplies, because Newton and the steppings lose bgr in a deck this
* size. vdd12 is dv low for the burst at ta and dv high for those at tb and tc. vdd25 steps up by
* 50 mV at ts, which reaches every block but the clock source, so that the transfer read is
* fbreg's with bgr. Bursts 0.2 us earlier stopped the run at fast in bgr's core at the first wake.
* The 1 MHz transfer comes from benches/fbreg.sp, because a sine here made the run half as long
* again.
Vdd25 vdd25c 0 PWL(0 0 10n 0 110n {vdd25})
Vstep vdd25 vdd25c PWL(0 0 {ts} 0 {ts+100n} 0.05)
Vdd12 vdd12 0 PWL(0 0 10n 0 110n {vlo} {ta+50n} {vlo} {ta+60n} {vhi})

* BIAS AND RAIL
Xbgr vbg icp_ref ib0 ib1 ib2 ib3 ib4 ib5 ib6 vcm vcmp vcmn vdd25 0 bgr
Xreg vbg vq12 vdd25 0 fbreg
Vload vq12 vq12c 0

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

* EXTRA LOAD ON VQ12
* from the burst at tc on, and left on, because switching it off stopped the run in bgr's core
Rextra vq12 ext 4.8k
XMext ext gext 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=28u pd=28u
Vgext gext 0 PWL(0 0 {tb+30n} 0 {tb+130n} {vdd})

* DIVIDED CLOCK
* The second div2's output, 0.36 V per side below vdd25c through its 1.18 k load, 0.8 GHz with
* 40 ps edges. Between bursts it rests at the mid level, where the converter's coupling
* capacitors keep their running bias. In a burst ip first falls, rises at t0 + 0.625 ns and
* falls at t0 + 7.5 ns for the timed fb edge.
.subckt burst hi lo h=0.18 t0=1u
Vb hi lo PWL(0 0 {t0} 0 {t0+20p} {-h} {t0+605p} {-h} {t0+645p} {h} {t0+1230p} {h}
+ {t0+1270p} {-h} {t0+1855p} {-h} {t0+1895p} {h} {t0+2480p} {h} {t0+2520p} {-h}
+ {t0+3105p} {-h} {t0+3145p} {h} {t0+3730p} {h} {t0+3770p} {-h} {t0+4355p} {-h}
+ {t0+4395p} {h} {t0+4980p} {h} {t0+5020p} {-h} {t0+5605p} {-h} {t0+5645p} {h}
+ {t0+6230p} {h} {t0+6270p} {-h} {t0+6855p} {-h} {t0+6895p} {h} {t0+7480p} {h}
+ {t0+7520p} {-h} {t0+8105p} {-h} {t0+8145p} {h} {t0+8730p} {h} {t0+8750p} 0)
.ends burst
Vmidp mp vdd25c -0.18
XBpa pa mp burst h=0.18 t0={ta}
XBpb pb pa burst h=0.18 t0={tb}
XBpc sp pb burst h=0.18 t0={tc}
Vmidn mn vdd25c -0.18
XBna na mn burst h=-0.18 t0={ta}
XBnb nb na burst h=-0.18 t0={tb}
XBnc sn nb burst h=-0.18 t0={tc}
Rsp sp ip 1.18k
Rsn sn in 1.18k

* LOGIC INPUTS
* pd is high but for the bursts, because the converter and the divider wander with the clock
* parked at its mid level, and their wake-up during bgr's start stopped the run in bgr's core
* about one time in four. M = 6, and rst falls before the first full ck rise of a burst, so the
* timed fb edge follows 5.5 cycles later.
Vpd pd 0 PWL(0 0 10n 0 110n {vdd} {ta-100n} {vdd} {ta-99.96n} 0 {ta+10n} 0 {ta+10.04n} {vdd}
+ {tb-100n} {vdd} {tb-99.96n} 0 {tb+10n} 0 {tb+10.04n} {vdd}
+ {tc-100n} {vdd} {tc-99.96n} 0 {tc+10n} 0 {tc+10.04n} {vdd})
Vmsel1 msel1 0 0
Vmsel0 msel0 0 0
Vrstin rstin 0 PWL(0 0 10n 0 110n {vdd} {ta+0.3n} {vdd} {ta+0.34n} 0 {ta+9.5n} 0
+ {ta+9.54n} {vdd} {tb+0.3n} {vdd} {tb+0.34n} 0 {tb+9.5n} 0 {tb+9.54n} {vdd}
+ {tc+0.3n} {vdd} {tc+0.34n} 0 {tc+9.5n} 0 {tc+9.54n} {vdd})
Xrstbuf rst rstin vdd12 0 sg13g2_buf_1

* FEEDBACK PATH
* As in analog/sporl.spice. A kit flip-flop on vdd12 stands in for fcount's clock input on outb.
Xc2c ip in ck ckb pd vq12c vdd25 0 cml2cmos
Xcount cq cqn ckb cqn vdd12 vdd12 0 sg13g2_dfrbp_1
Xdivm ck msel1 msel0 rst fbq vq12c 0 divm
Xfbbuf fb fbq vdd12 0 sg13g2_buf_4
Cwire_fbq fbq 0 5f

* REFERENCE
* A kit buffer on vdd12, matched to the one after divm, gives ref an edge like fb's at the PFD
* input, at about fb's time.
Vrefin refin 0 PWL(0 0 {ta+7.62n} 0 {ta+7.66n} {vlo} {ta+9n} {vlo} {ta+9.04n} 0
+ {tb+7.62n} 0 {tb+7.66n} {vhi} {tb+9n} {vhi} {tb+9.04n} 0
+ {tc+7.62n} 0 {tc+7.66n} {vhi} {tc+9n} {vhi} {tc+9.04n} 0)
Xrefbuf ref refin vdd12 0 sg13g2_buf_4

* PHASE DETECTOR AND ITS LOADS
Xpfd ref fb up upb dn dnb lkd rst vdd12 0 pfd
Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift
Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift
Clkd lkd 0 5f

* STEP CONTROL
* Steps are held to 1 ns, because longer ones stopped the run in bgr's core. Over each timed
* edge the local truncation error of a 14 GHz sine on an open capacitor holds them near 5 ps.
Vtick2 t2 0 SIN(0 1 14G {ta+7.3n} 3e9)
Vtick3 t3 t2 SIN(0 1 14G {tb+7.3n} 3e9)
Vtick4 t4 t3 SIN(0 1 14G {tc+7.3n} 3e9)
Ctick t4 0 1p

.control
let tstart = vector(3)
let tstart[0] = 1.3u
let tstart[1] = 1.6u
let tstart[2] = 1.9u
let delay = vector(3)
let rail = vector(3)
let supply = vector(3)

save v(ip) v(in) v(ref) v(fbq) v(fb) v(xpfd.up_q) v(xpfd.dn_q) v(vq12) v(vdd12) i(vload)
tran 5p 2.9u 0 1n

* TIMED EDGES
* Each delay is the fb side (ip crossing to the dn flip-flop's Q) less the ref side (ref pin to
* the up flip-flop's Q), at half of vdd12 on the PFD's side. The flip-flops are read because
* in lock the later of up and dn races the reset mask at the PFD's outputs, while all that
* follows the flip-flops is the same on both sides. Delays are read as trig and targ pairs,
* because a time read alone keeps only seven digits, 1 ps at these times.
let dif = v(ip) - v(in)
let k = 0
while k < 3
  let t0 = tstart[k]
  let tfrom = t0 + 5n
  meas tran vs find v(vdd12) at=tfrom
  let half = vs/2
  meas tran tfb when v(fb)=half rise=1 td=tfrom
  let tsearch = tfb - 1n
  meas tran dfb trig dif val=0 fall=1 td=tsearch targ v(xpfd.dn_q) val=half rise=1 td=tfrom
  meas tran dref trig v(ref) val=half rise=1 td=tfrom targ v(xpfd.up_q) val=half rise=1 td=tfrom
  meas tran qedge avg v(vq12) from=tsearch to=tfb
  let delay[k] = (dfb - dref)*1e12
  let rail[k] = qedge
  let supply[k] = vs
  let k = k + 1
end
* vq12 from the wake 100 ns before the second burst to its timed edge, and within the burst, and
* the converter's and divider's current in the burst
meas tran qwmax max v(vq12) from=1.5u to=1.609u
meas tran qwmin min v(vq12) from=1.5u to=1.609u
meas tran qbmax max v(vq12) from=1.601u to=1.609u
meas tran qbmin min v(vq12) from=1.601u to=1.609u
meas tran iload avg i(vload) from=1.6025u to=1.6075u

let path_delay_ps = delay[1]
let path_vdd12_ps_v = abs(delay[1] - delay[0])/(supply[1] - supply[0])
let path_vq12_ps_v = abs(delay[2] - delay[1])/(rail[1] - rail[2])
let vq12_v = rail[1]
let vq12_load_mv = (rail[1] - rail[2])*1e3
let vq12_drift_mv = (rail[1] - rail[0])*1e3
let path_ma = iload*1e3
echo "path_delay_ps = $&path_delay_ps"
echo "path_vdd12_ps_v = $&path_vdd12_ps_v"
echo "path_vq12_ps_v = $&path_vq12_ps_v"
echo "vq12_v = $&vq12_v"
echo "vq12_load_mv = $&vq12_load_mv"
echo "vq12_drift_mv = $&vq12_drift_mv"
let vq12_wake_mv = (qwmax - qwmin)*1e3
let vq12_burst_mv = (qbmax - qbmin)*1e3
echo "vq12_wake_mv = $&vq12_wake_mv"
echo "vq12_burst_mv = $&vq12_burst_mv"
echo "path_ma = $&path_ma"

* VDD25 THROUGH FBREG
* vq12 against vdd25 from the 50 mV step, times the path's delay against vq12
meas tran q0 avg v(vq12) from=2.1u to=2.2u
meas tran q1 avg v(vq12) from=2.8u to=2.9u
let h_static = abs(q1 - q0)/0.05
let reg_psrr_static_db = -20*log10(h_static)
let path_vdd25_ps_v = path_vq12_ps_v*h_static
echo "reg_psrr_static_db = $&reg_psrr_static_db"
echo "path_vdd25_ps_v = $&path_vdd25_ps_v"
.endc
.end
