* bgr: level shift under a steady 150 uA and 300 uA load, sourced and sunk, on all three levels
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

* STEADY LOADS
* positive values draw current out of the level
* The same load, V(load) in uA, on each level, stepped in a transient from the unloaded working
* point, because an operating point under load does not converge at slow. Each level is read at
* the end of a 3 us hold.
Vload load 0 PWL(0 0 1u 0 2u 150 5u 150 6u 300 9u 300 10u 0 11u -150 14u -150 15u -300 18u -300)
Bldp vcmp 0 I = V(load)*1u
Bldm vcm 0 I = V(load)*1u
Bldn vcmn 0 I = V(load)*1u

.control
tran 10n 18u 0 20n
set names = ( source_150 source_300 sink_150 sink_300 )
set times = ( 5u 9u 14u 18u )
meas tran p0 find v(vcmp) at=1u
meas tran m0 find v(vcm) at=1u
meas tran n0 find v(vcmn) at=1u
let index = 1
while index <= 4
  set label = $names[$&index]
  set moment = $times[$&index]
  meas tran p_$label find v(vcmp) at=$moment
  meas tran m_$label find v(vcm) at=$moment
  meas tran n_$label find v(vcmn) at=$moment
  let shift = vector(3)
  let shift[0] = p_$label - p0
  let shift[1] = m_$label - m0
  let shift[2] = n_$label - n0
  let worst = vecmax(abs(shift)) * 1e3
  let sm = shift[1] * 1e3
  echo "vcm_shift_mv_{$label}ua = $&sm"
  set worst_$label = "$&worst"
  let index = index + 1
end
let drive150 = vector(2)
let drive150[0] = $worst_source_150
let drive150[1] = $worst_sink_150
let drive300 = vector(2)
let drive300[0] = $worst_source_300
let drive300[1] = $worst_sink_300
let level_shift_150ua_mv = vecmax(drive150)
let level_shift_300ua_mv = vecmax(drive300)
echo "level_shift_150ua_mv = $&level_shift_150ua_mv"
echo "level_shift_300ua_mv = $&level_shift_300ua_mv"
.endc
.end
