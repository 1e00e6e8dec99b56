pump_rails: the lines' response to vdd25 and to vdd12 with the pump pulsing as in lock
.option method=trap rshunt=1e12

* SUPPLIES
* three tones on each rail, all set to zero here; the runs below switch on one rail at a time
V25_f1 vdd25 r25_a SIN(0 0 1meg)
V25_f4 r25_a r25_b SIN(0 0 4meg)
V25_f20 r25_b r25_c SIN(0 0 20meg)
V25 r25_c 0 {vdd25}
V12_f1 vdd12 r12_a SIN(0 0 1meg)
V12_f4 r12_a r12_b SIN(0 0 4meg)
V12_f20 r12_b r12_c SIN(0 0 20meg)
V12 r12_c 0 {vdd}
* quiet bench supply of the ref and fb buffers, so that the edges themselves do not move
Vbench vbench 0 {vdd}

* BIAS
Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb vcm vcmp vcmn vdd25 0 bgr
Rload_ring ib_ring 0 36k
Rload_div2a ib_div2a 0 36k
Rload_div2b ib_div2b 0 36k
Rload_outbuf ib_outbuf 0 36k

* CODES
* trim 16, preset off, pump released
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vpd pd 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vrst div_rst 0 0

* REFERENCE AND FEEDBACK
* together at 100 MHz, 40 ps edges, through kit buffers
Vref ref_source 0 PULSE(0 {vdd} 4.98n 40p 40p 4.96n 10n)
Vfb fb_source 0 PULSE(0 {vdd} 4.98n 40p 40p 4.96n 10n)
Xbuf_ref ref ref_source vbench 0 sg13g2_buf_1
Xbuf_fb fb fb_source vbench 0 sg13g2_buf_1

* PHASE DETECTOR, PUMP AND FILTER
Xpfd ref fb up upb dn dnb lkd div_rst vdd12 0 pfd
Clkd lkd 0 5f
Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift
Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift
Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc vdd12 vdd25 0 cp
Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb
Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb
Xcmfb vcp vcn vcm cmc div_rst ib_cmfb pd vdd25 0 cmfb
Xlpf vcp vcn c1p c1n 0 lpf
Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset
* the ring's steering gates, 385 fF a line at tt (ring_cin.sp), in place of the ring
Cring_p vcp 0 385f
Cring_n vcn 0 385f

.ic v(vcp)=1.5 v(vcn)=1.5 v(c1p)=1.5 v(c1n)=1.5 v(dmp)=1.5 v(dmn)=1.5

.control
* Each run settles for 100 ns and is then read over exactly one period of 1 MHz, in which 4 and
* 20 MHz are whole periods too. The line through the window's ends is taken out first, so the
* lines' slow drift from the pump's small offset adds nothing.
set rails = ( 25 12 )
foreach rail $rails
  if $rail eq 25
    alter @v25_f1[sin] = [ 0 10m 1meg ]
    alter @v25_f4[sin] = [ 0 10m 4meg ]
    alter @v25_f20[sin] = [ 0 10m 20meg ]
    alter @v12_f1[sin] = [ 0 0 1meg ]
    alter @v12_f4[sin] = [ 0 0 4meg ]
    alter @v12_f20[sin] = [ 0 0 20meg ]
  else
    alter @v25_f1[sin] = [ 0 0 1meg ]
    alter @v25_f4[sin] = [ 0 0 4meg ]
    alter @v25_f20[sin] = [ 0 0 20meg ]
    alter @v12_f1[sin] = [ 0 10m 1meg ]
    alter @v12_f4[sin] = [ 0 10m 4meg ]
    alter @v12_f20[sin] = [ 0 10m 20meg ]
  end
  tran 50p 1.1u 0 1n
  linearize v(vcp) v(vcn) v(vcm)
  let first = 2000
  let last = length(time) - 2
  let tw = time[first,last]
  let vd = v(vcp)[first,last] - v(vcn)[first,last]
  let vc = (v(vcp)[first,last] + v(vcn)[first,last]) / 2
  let count = length(tw)
  let span = tw[count - 1] - tw[0]
  let vd = vd - (vd[0] + (vd[count - 1] - vd[0]) * (tw - tw[0]) / span)
  let vc = vc - (vc[0] + (vc[count - 1] - vc[0]) * (tw - tw[0]) / span)
  foreach f 1 4 20
    let w = 2 * pi * $f * 1e6 * (tw - tw[0])
    let re = 2 * mean(vd * cos(w))
    let im = 2 * mean(vd * sin(w))
    let vd_per_v = sqrt(re * re + im * im) / 10m
    let re = 2 * mean(vc * cos(w))
    let im = 2 * mean(vc * sin(w))
    let vcm_per_v = sqrt(re * re + im * im) / 10m
    echo "vd_per_v$rail""_f$f = $&vd_per_v"
    echo "vcm_per_v$rail""_f$f = $&vcm_per_v"
  end
end
.endc
.end
