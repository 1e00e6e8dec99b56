* bgr: reference voltage, bias currents, levels and power at the corner
.option method=trap

* SUPPLY
Vdd25 vdd25 0 {vdd25}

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
let icp = i(vicp)
let ib = vector(7)
let ib[0] = i(vib0)
let ib[1] = i(vib1)
let ib[2] = i(vib2)
let ib[3] = i(vib3)
let ib[4] = i(vib4)
let ib[5] = i(vib5)
let ib[6] = i(vib6)
let vbg_v = v(vbg)
let vbase_v = v(xbgr.base)
let icp_ref_ua = icp * 1e6
let ibias_ua_min = vecmin(ib) * 1e6
let ibias_ua_max = vecmax(ib) * 1e6
let pin_v = v(d0)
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
echo "vcm_v = $&vcm_v"
echo "vcmp_v = $&vcmp_v"
echo "vcmn_v = $&vcmn_v"
echo "dv_v = $&dv_v"
echo "dv_over_vbg = $&dv_ratio"
echo "power_mw = $&power_mw"
.endc
.end
