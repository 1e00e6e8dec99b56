* bgr: level shift under a steady 150 uA and 300 uA load, sourced and sunk, on all three levels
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

* STEADY LOADS
* positive values draw current out of the level
Ildp vcmp 0 0
Ildm vcm 0 0
Ildn vcmn 0 0

.control
op
set p0 = "$&v(vcmp)"
set m0 = "$&v(vcm)"
set n0 = "$&v(vcmn)"
set count = 0
foreach load 150u -150u 300u -300u
  alter ildp dc = $load
  alter ildm dc = $load
  alter ildn dc = $load
  op
  let shift = vector(3)
  let shift[0] = v(vcmp) - $p0
  let shift[1] = v(vcm) - $m0
  let shift[2] = v(vcmn) - $n0
  let worst = vecmax(abs(shift)) * 1e3
  let k = $count
  if k eq 0
    set label = source_150ua
  end
  if k eq 1
    set label = sink_150ua
  end
  if k eq 2
    set label = source_300ua
  end
  if k eq 3
    set label = sink_300ua
  end
  let sm = shift[1] * 1e3
  echo "vcm_shift_mv_$label = $&sm"
  set worst_$label = "$&worst"
  let k = k + 1
  set count = "$&k"
end
let drive150 = vector(2)
let drive150[0] = $worst_source_150ua
let drive150[1] = $worst_sink_150ua
let drive300 = vector(2)
let drive300[0] = $worst_source_300ua
let drive300[1] = $worst_sink_300ua
let level_shift_150ua_mv = vecmax(drive150)
let level_shift_300ua_mv = vecmax(drive300)
echo "level_shift_150ua_mv = $&level_shift_150ua_mv"
echo "level_shift_300ua_mv = $&level_shift_300ua_mv"
.endc
.end
