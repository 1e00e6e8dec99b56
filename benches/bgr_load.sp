* bgr: recovery of vcm, vcmp and vcmn from a 10 pC charge dump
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

* CHARGE DUMPS
* Stand-in for the preset switching a filter plate onto a level: 2 mA for 5 ns with 1 ns
* edges, 10 pC. Each level takes one pulse out of it and, 1 us later, one pulse into it.
Idp vcmp 0 pwl(0 0 1u 0 1.001u 2m 1.005u 2m 1.006u 0 2u 0 2.001u -2m 2.005u -2m 2.006u 0)
Idm vcm 0 pwl(0 0 3u 0 3.001u 2m 3.005u 2m 3.006u 0 4u 0 4.001u -2m 4.005u -2m 4.006u 0)
Idn vcmn 0 pwl(0 0 5u 0 5.001u 2m 5.005u 2m 5.006u 0 6u 0 6.001u -2m 6.005u -2m 6.006u 0)

.tran 0.1n 6.9u 0 0.1n

.control
run

* RECOVERY
* Settling is the last sample more than 1 mV from the value 0.85 us after the dump, counted
* from the start of the pulse. Each window also records the worst excursion of the other two
* levels and the time they need to come back within 1 mV.
let worst = 0
let dip = 0
let cross = 0
let cross_settle = 0
let k = 0
foreach event vcmp_out vcmp_in vcm_out vcm_in vcmn_out vcmn_in
  let t0 = 1u + k * 1u
  let inwin = (time ge t0) * (time le t0 + 0.85u)
  let atend = (time ge t0 + 0.849u) * (time le t0 + 0.851u)
  let j = 0
  foreach level vcmp vcm vcmn
    let final = vecmin(v($level) + 10 * (1 - atend))
    let err = abs(v($level) - final) * inwin
    let settle = (vecmax(time * (err gt 1m)) - t0) * 1e9
    let peak = vecmax(err)
    let own = (k ge 2 * j) * (k le 2 * j + 1)
    if own
      echo "settle_$event = $&settle"
      if settle gt worst
        let worst = settle
      end
      if peak gt dip
        let dip = peak
      end
    else
      if peak gt cross
        let cross = peak
      end
      if settle gt cross_settle
        let cross_settle = settle
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
let level_settle_ns = worst
let level_step_mv = dip * 1e3
let crosstalk_mv = cross * 1e3
let crosstalk_settle_ns = cross_settle
echo "level_settle_ns = $&level_settle_ns"
echo "level_step_mv = $&level_step_mv"
echo "crosstalk_mv = $&crosstalk_mv"
echo "crosstalk_settle_ns = $&crosstalk_settle_ns"
.endc
.end
