* cp_wake: pump, buffers and cmfb restarting from power-down
* tight tolerances: at the default ones the trapezoidal rule leaves a slow false gate current
* after each gate step. The 1 TOhm shunts give the powered-down nodes a level for the
* operating point, which does not converge at the fast corner without them.
.option method=trap reltol=1e-5 abstol=1e-15 rshunt=1e12

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
* stand-ins for bgr: icp_ref, the ugb and cmfb bias currents and vcm
Iref vdd25 ibias 20u
Iugp vdd25 ib_ugbp 25u
Iugn vdd25 ib_ugbn 25u
Icm vdd25 ib_cmfb 25u
Vcm vcm 0 1.2

* POWER DOWN
* 1.2 V logic, released at 50 ns with a 50 ps edge
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)

* SWITCH DRIVES
* up held closed and dn open, so vcp sees the source and vcn the sink
Vup up 0 {vdd25}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd25}

* LINES
* held at VCM by ideal bench sources
Vcp vcp 0 1.2
Vcn vcn 0 1.2

* TRIM
* trim 16
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* CELLS
Xcp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 0 cp
Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb
Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb
Xcmfb vcp vcn vcm cmc 0 ib_cmfb pd vdd25 0 cmfb

.tran 10p 550n 0 200p

.control
run
let isrc = i(vcp)
let isnk = -i(vcn)
meas tran isrc_end avg isrc from=500n to=550n
meas tran isnk_end avg isnk from=500n to=550n
let esrc = abs(isrc / isrc_end - 1) * 100
let esnk = abs(isnk / isnk_end - 1) * 100
let edmp = abs(v(dmp) - v(vcp)) * 1000
let edmn = abs(v(dmn) - v(vcn)) * 1000
meas tran t_src when esrc=1 fall=last from=50n to=550n
meas tran t_snk when esnk=1 fall=last from=50n to=550n
meas tran t_dmp when edmp=3 fall=last from=50n to=550n
meas tran t_dmn when edmn=3 fall=last from=50n to=550n
let wake_source_ns = (t_src - 50n) * 1e9
let wake_sink_ns = (t_snk - 50n) * 1e9
let wake_dummy_ns = (max(t_dmp, t_dmn) - 50n) * 1e9
let wake_ns = max(max(wake_source_ns, wake_sink_ns), wake_dummy_ns)
echo "wake_source_ns = $&wake_source_ns"
echo "wake_sink_ns = $&wake_sink_ns"
echo "wake_dummy_ns = $&wake_dummy_ns"
echo "wake_ns = $&wake_ns"
.endc
.end
