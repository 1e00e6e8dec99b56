* bgr: supply rejection from vdd25 to VBG and the output currents
.option method=trap

* SUPPLY
Vdd25 vdd25 0 dc {vdd25} ac 1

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
let vbg0 = v(vbg)
let icp0 = i(vicp)
let ib0 = i(vib0)
let ib1 = i(vib1)

* A current ripple is referred to VBG through VBG/I, the ripple VBG itself would need to
* cause it, so one figure covers the voltage and the currents.
ac dec 50 1meg 20meg
let rej_vbg = -db(v(vbg))
let rej_icp = -db(i(vicp) * op1.vbg0 / op1.icp0)
let rej_ibias = -db(i(vib1) * op1.vbg0 / op1.ib1)
let rej_ibias0 = -db(i(vib0) * op1.vbg0 / op1.ib0)
meas ac psrr_vbg_1m_db find rej_vbg at=1meg
meas ac psrr_vbg_5m_db find rej_vbg at=5meg
meas ac psrr_vbg_20m_db find rej_vbg at=20meg
meas ac psrr_icp_1m_db find rej_icp at=1meg
meas ac psrr_icp_5m_db find rej_icp at=5meg
meas ac psrr_icp_20m_db find rej_icp at=20meg
let vbg_min = vecmin(rej_vbg)
let icp_min = vecmin(rej_icp)
let ibias_min = vecmin(rej_ibias)
let ibias0_min = vecmin(rej_ibias0)
let worst = vector(4)
let worst[0] = vbg_min
let worst[1] = icp_min
let worst[2] = ibias_min
let worst[3] = ibias0_min
let psrr_min_db = vecmin(worst)
echo "psrr_vbg_min_db = $&vbg_min"
echo "psrr_icp_min_db = $&icp_min"
echo "psrr_ibias_min_db = $&ibias_min"
echo "psrr_ibias0_min_db = $&ibias0_min"
echo "psrr_min_db = $&psrr_min_db"
.endc
.end
