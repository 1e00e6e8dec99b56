* bgr: output current against pin voltage (compliance) for icp_ref, ibias1 and ibias0
.option method=trap

* SUPPLY
Vdd25 vdd25 0 {vdd25}

* DEVICE UNDER TEST
Xbgr vbg icp_ref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vcm vcmp vcmn vdd25 0 bgr
* bgr's working point for Newton to start from, the nodes near vdd25 given below it
.nodeset v(xbgr.vref)=1.2 v(xbgr.base)=1.04 v(xbgr.k1)=0.76 v(xbgr.k2)=0.76 v(xbgr.ncasc)=1.47
+ v(xbgr.su)=0.01 v(xbgr.ntail)=0.91 v(xbgr.x)=1.2 v(xbgr.nbias)=0.91 v(xbgr.ltop)=1.2
+ v(xbgr.nptat)=0.91 v(xbgr.dpt3)=0.56 v(xbgr.c1)={vdd25-0.883} v(xbgr.c2)={vdd25-1.241}
+ v(xbgr.pbias)={vdd25-1.256} v(xbgr.vload)={vdd25-1.256} v(xbgr.pcasc)={vdd25-1.697}
+ v(xbgr.pcasc0)={vdd25-1.31} v(xbgr.pptat)={vdd25-1.0} v(xbgr.dpt1)={vdd25-0.581}
+ v(xbgr.db0)={vdd25-0.344} v(vcm)=1.5 v(vcmp)=1.65 v(vcmn)=1.35

* CURRENT LOADS
* Stand-ins for the diode-connected references of the pump, ring, dividers, output buffer,
* ugb and cmfb, sized to sit near 0.9 V. Each has a 0 V source to read its current.
* icp_ref and ibias1 go to the swept pin source instead, and ibias0 to one of its own
Vicp icp_ref pin 0
Vib1 ibias1 pin 0
Vpin pin 0 0.9
Vib0 ibias0 pin0 0
* ibias0's pin is ramped in a transient, because a DC sweep of it stalls at slow, each point
* failing Newton and stepping. 0.1 V/us keeps the charging current below 0.01 % of ibias0.
Vpin0 pin0 0 DC 1.2 PWL(0 1.2 1u 1.2 13u 2.4)
Vib2 ibias2 d2 0
XD2 d2 d2 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Vib3 ibias3 d3 0
XD3 d3 d3 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Vib4 ibias4 d4 0
XD4 d4 d4 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Vib5 ibias5 d5 0
XD5 d5 d5 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Vib6 ibias6 d6 0
XD6 d6 d6 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* LEVEL LOADS
* stand-in for the cmfb input gates and the preset switch terminals
Cgate_vcm vcm 0 0.5p
Cgate_vcmp vcmp 0 0.5p
Cgate_vcmn vcmn 0 0.5p

.control
dc vpin 0 2.4 0.01
let pinv = v(pin)
let above = pinv gt 0.895
foreach out vicp vib1
  let cur = i($out)
  let at09 = vecmax(cur * (pinv gt 0.895) * (pinv lt 0.905))
  let rel = cur / at09 - 1
  let bad = abs(rel) gt 0.02
  let first_bad_high = vecmin(pinv * bad * above + 10 * (1 - bad * above))
  let last_bad_low = vecmax(pinv * bad * (1 - above))
  let vmax = first_bad_high - 0.01
  let vmin = last_bad_low + 0.01 * (last_bad_low gt 0)
  let dev07 = vecmax(rel * 100 * (pinv gt 0.695) * (pinv lt 0.705)) + vecmin(rel * 100 * (pinv gt 0.695) * (pinv lt 0.705))
  let dev15 = vecmax(rel * 100 * (pinv gt 1.495) * (pinv lt 1.505)) + vecmin(rel * 100 * (pinv gt 1.495) * (pinv lt 1.505))
  echo "pin_min_v_$out = $&vmin"
  echo "pin_max_v_$out = $&vmax"
  echo "dev_pct_0v7_$out = $&dev07"
  echo "dev_pct_1v5_$out = $&dev15"
end

* RING BIAS
* ibias0 against its pin: the highest pin voltage with the current within 1 % of its value at
* 1.2 V. bgr.sp reads ibias0 at -40 C and 2.375 V into a copy of the ring's reference.
tran 20n 13u 0 50n
let cur = i(vib0)
let ramp = time gt 1.05u
let bad = (abs(cur / cur[0] - 1) gt 0.01) * ramp
let pin0_max_v = vecmin(v(pin0) * bad + 10 * (1 - bad)) - 0.01
echo "pin0_max_v = $&pin0_max_v"
.endc
.end
