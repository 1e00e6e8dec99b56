* bgr: start-up from a 100 ns vdd25 ramp, and from a 10 us ramp at -40 C
.option method=trap

* SUPPLY
* 0 to the corner voltage in 100 ns, after 10 ns at 0
Vdd25 vdd25 0 pwl(0 0 10n 0 110n {vdd25})

* DEVICE UNDER TEST
Xbgr vbg icp_ref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vcm vcmp vcmn vdd25 0 bgr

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

.tran 1n 3u 0 1n

.control
run

* SETTLING TIMES
* the last sample outside a 1 % band around the value at 3 us, from the start of the ramp
let t0 = 10n
let vfin = v(vbg)[length(v(vbg))-1]
let late = abs(v(vbg) - vfin) gt 0.01 * vfin
let bgr_start_us = (vecmax(time * late) - t0) * 1e6
let ifin = i(vicp)[length(time)-1]
let late = abs(i(vicp) - ifin) gt 0.01 * ifin
let icp_start_us = (vecmax(time * late) - t0) * 1e6
let ibfin = i(vib0)[length(time)-1]
let late = abs(i(vib0) - ibfin) gt 0.01 * ibfin
let ibias_start_us = (vecmax(time * late) - t0) * 1e6
let mfin = v(vcm)[length(time)-1]
let pfin = v(vcmp)[length(time)-1]
let nfin = v(vcmn)[length(time)-1]
let late = (abs(v(vcm) - mfin) gt 0.01 * mfin) + (abs(v(vcmp) - pfin) gt 0.01 * pfin) + (abs(v(vcmn) - nfin) gt 0.01 * nfin)
let level_start_us = (vecmax(time * (late gt 0)) - t0) * 1e6
let vbg_peak_v = vecmax(v(vbg))
echo "bgr_start_us = $&bgr_start_us"
echo "icp_start_us = $&icp_start_us"
echo "ibias_start_us = $&ibias_start_us"
echo "level_start_us = $&level_start_us"
echo "vbg_peak_v = $&vbg_peak_v"

* SLOW RAMP AT -40 C
* 0 to the same supply in 10 us; times count from the end of the ramp
let vfinal = v(vdd25)[length(time)-1]
let ramp = vector(6)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 10n
let ramp[3] = 0
let ramp[4] = 10.01u
let ramp[5] = vfinal
alter @vdd25[pwl] = ramp
option temp = -40
tran 5n 13u 0 5n
let t0 = 10.01u
let vfin = v(vbg)[length(v(vbg))-1]
let late = abs(v(vbg) - vfin) gt 0.01 * vfin
let slow_ramp_vbg_us = (vecmax(time * late) - t0) * 1e6
let ibfin = i(vib0)[length(time)-1]
let late = abs(i(vib0) - ibfin) gt 0.01 * ibfin
let slow_ramp_ibias0_us = (vecmax(time * late) - t0) * 1e6
let slow_ramp_vbg_v = vfin
echo "slow_ramp_vbg_v = $&slow_ramp_vbg_v"
echo "slow_ramp_vbg_us = $&slow_ramp_vbg_us"
echo "slow_ramp_ibias0_us = $&slow_ramp_ibias0_us"
.endc
.end
