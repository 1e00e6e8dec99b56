* bgr: output current against pin voltage (compliance) for icp_ref and ibias0
.option method=trap

* SUPPLY
Vdd25 vdd25 0 {vdd25}

* DEVICE UNDER TEST
Xbgr vbg icp_ref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vcm vcmp vcmn vdd25 0 bgr

* CURRENT LOADS
* Stand-ins for the diode-connected references of the pump, ring, dividers, output buffer,
* ugb and cmfb, sized to sit near 0.9 V. Each has a 0 V source to read its current.
* icp_ref and ibias0 go to the swept pin source instead
Vicp icp_ref pin 0
Vib0 ibias0 pin 0
Vpin pin 0 0.9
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
dc vpin 0 2.4 0.01
let pinv = v(pin)
let above = pinv gt 0.895
foreach out vicp vib0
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
.endc
.end
