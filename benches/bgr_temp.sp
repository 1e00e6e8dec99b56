* bgr: VBG, pump reference, ring bias and vcm at -40, 27 and 125 C (cold, room, hot)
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
* Stand-ins for the diode-connected references of the pump, dividers, output buffer, ugb and
* cmfb, sized to sit near 0.9 V, and a copy of the ring's npn reference and follower on ibias0,
* two vbe up. Each has a 0 V source to read its current.
Vicp icp_ref dcp 0
XDcp dcp dcp 0 0 sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vib0 ibias0 d0 0
XQr0 d0 vbt0 er0 0 npn13G2 Nx=1
XRr0 er0 0 0 rppd w=1u l=6.4u
XQh0 vdd25 d0 vbt0 0 npn13G2 Nx=1
XRh0 vbt0 0 0 rppd w=0.5u l=30u
Vib1 ibias1 d1 0
XD1 d1 d1 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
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
let k = 0
foreach celsius -40 27 125
  option temp = $celsius
  op
  let vbg_now = v(vbg)
  let icp_now = i(vicp) * 1e6
  let ib0_now = i(vib0) * 1e6
  let vcm_now = v(vcm)
  if k eq 0
    set label = cold
  end
  if k eq 1
    set label = room
  end
  if k eq 2
    set label = hot
  end
  echo "vbg_$label = $&vbg_now"
  echo "icp_ua_$label = $&icp_now"
  echo "ibias0_ua_$label = $&ib0_now"
  echo "vcm_$label = $&vcm_now"
  set vbg_$label = "$&vbg_now"
  set icp_$label = "$&icp_now"
  set ib0_$label = "$&ib0_now"
  let k = k + 1
end
let vbg_t = vector(3)
let vbg_t[0] = $vbg_cold
let vbg_t[1] = $vbg_room
let vbg_t[2] = $vbg_hot
let icp_t = vector(3)
let icp_t[0] = $icp_cold
let icp_t[1] = $icp_room
let icp_t[2] = $icp_hot
let vbg_spread_mv = (vecmax(vbg_t) - vecmin(vbg_t)) * 1e3
let icp_spread_pct = (vecmax(icp_t) - vecmin(icp_t)) / icp_t[1] * 100
echo "vbg_spread_mv = $&vbg_spread_mv"
echo "icp_spread_pct = $&icp_spread_pct"
* a PTAT current over rppd rises by (398.15 / 233.15) / (1 + 165 K * 170 ppm/K) = 1.66 from -40 to 125 C
let ibias0_hot_over_cold = $ib0_hot / $ib0_cold
let icp_hot_over_cold = $icp_hot / $icp_cold
echo "ibias0_hot_over_cold = $&ibias0_hot_over_cold"
echo "icp_hot_over_cold = $&icp_hot_over_cold"
.endc
.end
