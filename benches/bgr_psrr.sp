* bgr: supply rejection from vdd25 to VBG and the output currents
.option method=trap

* SUPPLY
Vdd25 vdd25 0 dc {vdd25} ac 1

* DEVICE UNDER TEST
Xbgr vbg icp_ref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vcm vcmp vcmn vdd25 0 bgr

* CURRENT LOADS
* Stand-ins for the diode-connected references of the pump, ring, dividers, output buffer,
* ugb and cmfb, sized to sit near 0.9 V. Each has a 0 V source to read its current.
Vicp icp_ref dcp 0
XDcp dcp dcp 0 0 sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vib0 ibias0 d0 0
XD0 d0 d0 0 0 sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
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

* A current ripple is referred to VBG through VBG/I, the ripple VBG itself would need to
* cause it, so one figure covers the voltage and the currents.
ac dec 50 1meg 20meg
let rej_vbg = -db(v(vbg))
let rej_icp = -db(i(vicp) * op1.vbg0 / op1.icp0)
let rej_ibias = -db(i(vib0) * op1.vbg0 / op1.ib0)
meas ac psrr_vbg_1m_db find rej_vbg at=1meg
meas ac psrr_vbg_5m_db find rej_vbg at=5meg
meas ac psrr_vbg_20m_db find rej_vbg at=20meg
meas ac psrr_icp_1m_db find rej_icp at=1meg
meas ac psrr_icp_5m_db find rej_icp at=5meg
meas ac psrr_icp_20m_db find rej_icp at=20meg
let vbg_min = vecmin(rej_vbg)
let icp_min = vecmin(rej_icp)
let ibias_min = vecmin(rej_ibias)
let worst = vector(3)
let worst[0] = vbg_min
let worst[1] = icp_min
let worst[2] = ibias_min
let psrr_min_db = vecmin(worst)
echo "psrr_vbg_min_db = $&vbg_min"
echo "psrr_icp_min_db = $&icp_min"
echo "psrr_ibias_min_db = $&ibias_min"
echo "psrr_min_db = $&psrr_min_db"
.endc
.end
