* bgr: reference voltage, bias currents, levels and power at the corner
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
op
let icp = i(vicp)
let ib = vector(6)
let ib[0] = i(vib1)
let ib[1] = i(vib2)
let ib[2] = i(vib3)
let ib[3] = i(vib4)
let ib[4] = i(vib5)
let ib[5] = i(vib6)
let ibias0_ua = i(vib0) * 1e6
let ibias0_pin_v = v(d0)
let ibias0_cascode_v = v(xbgr.db0) - v(d0)
let vbg_v = v(vbg)
let vbase_v = v(xbgr.base)
let icp_ref_ua = icp * 1e6
let ibias_ua_min = vecmin(ib) * 1e6
let ibias_ua_max = vecmax(ib) * 1e6
let pin_v = v(d1)
let vcm_v = v(vcm)
let vcmp_v = v(vcmp)
let vcmn_v = v(vcmn)
let dv_v = v(vcmp) - v(vcmn)
let dv_ratio = dv_v / v(vbg)
let power_mw = -i(vdd25) * v(vdd25) * 1e3
echo "vbg_v = $&vbg_v"
echo "vbase_v = $&vbase_v"
echo "icp_ref_ua = $&icp_ref_ua"
echo "ibias_ua_min = $&ibias_ua_min"
echo "ibias_ua_max = $&ibias_ua_max"
echo "ibias_pin_v = $&pin_v"
echo "ibias0_ua = $&ibias0_ua"
echo "ibias0_pin_v = $&ibias0_pin_v"
echo "ibias0_cascode_v = $&ibias0_cascode_v"
echo "vcm_v = $&vcm_v"
echo "vcmp_v = $&vcmp_v"
echo "vcmn_v = $&vcmn_v"
echo "dv_v = $&dv_v"
echo "dv_over_vbg = $&dv_ratio"
echo "power_mw = $&power_mw"

* RING BIAS AT -40 C AND LOW SUPPLY
* ibias0 into the copy of the ring's reference, at 2.5 V and then 2.375 V
option temp = -40
alter vdd25 = 2.5
op
let ib0_now = i(vib0)
set ib0_nominal = "$&ib0_now"
alter vdd25 = 2.375
op
let ibias0_cold_low_ua = i(vib0) * 1e6
let ibias0_cold_low_drop_pct = 100 * (1 - i(vib0) / $ib0_nominal)
let ibias0_cold_low_cascode_v = v(xbgr.db0) - v(d0)
echo "ibias0_cold_low_ua = $&ibias0_cold_low_ua"
echo "ibias0_cold_low_drop_pct = $&ibias0_cold_low_drop_pct"
echo "ibias0_cold_low_cascode_v = $&ibias0_cold_low_cascode_v"
.endc
.end
