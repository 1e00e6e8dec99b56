* bgr: VBG, pump reference and vcm at -40, 27 and 125 C (cold, room, hot)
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
let k = 0
foreach celsius -40 27 125
  option temp = $celsius
  op
  let vbg_now = v(vbg)
  let icp_now = i(vicp) * 1e6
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
  echo "vcm_$label = $&vcm_now"
  set vbg_$label = "$&vbg_now"
  set icp_$label = "$&icp_now"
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
.endc
.end
