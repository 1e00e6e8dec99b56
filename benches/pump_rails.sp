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
* Three runs: no tone, then the tones on vdd25, then on vdd12. Each is read over exactly one
* period of 1 MHz after 20 ns, in which 4 and 20 MHz are whole periods too. The components of the
* run without tones are taken from the others, which removes the lines' own settling and drift
* after the start.
set names = ( 0 25 12 )
foreach rail $names
  set on25 = 0
  set on12 = 0
  if $rail eq 25
    set on25 = 10m
    set vdn = ( vd_per_v25_f1 vd_per_v25_f4 vd_per_v25_f20 )
    set cmn = ( vcm_per_v25_f1 vcm_per_v25_f4 vcm_per_v25_f20 )
  end
  if $rail eq 12
    set on12 = 10m
    set vdn = ( vd_per_v12_f1 vd_per_v12_f4 vd_per_v12_f20 )
    set cmn = ( vcm_per_v12_f1 vcm_per_v12_f4 vcm_per_v12_f20 )
  end
  alter @v25_f1[sin] = [ 0 $on25 1meg ]
  alter @v25_f4[sin] = [ 0 $on25 4meg ]
  alter @v25_f20[sin] = [ 0 $on25 20meg ]
  alter @v12_f1[sin] = [ 0 $on12 1meg ]
  alter @v12_f4[sin] = [ 0 $on12 4meg ]
  alter @v12_f20[sin] = [ 0 $on12 20meg ]
  tran 50p 1.02u 0 1n
  linearize v(vcp) v(vcn)
  let first = 400
  let last = length(time) - 2
  let tw = time[first,last]
  let vd = v(vcp)[first,last] - v(vcn)[first,last]
  let vc = (v(vcp)[first,last] + v(vcn)[first,last]) / 2

  let w = 2 * pi * 1e6 * (tw - tw[0])
  let vd_re = 2 * mean(vd * cos(w))
  let vd_im = 2 * mean(vd * sin(w))
  let vc_re = 2 * mean(vc * cos(w))
  let vc_im = 2 * mean(vc * sin(w))
  if $rail eq 0
    set vdre1 = "$&vd_re"
    set vdim1 = "$&vd_im"
    set vcre1 = "$&vc_re"
    set vcim1 = "$&vc_im"
  else
    let vd_per_v = sqrt((vd_re - $vdre1) ^ 2 + (vd_im - $vdim1) ^ 2) / 10m
    let vcm_per_v = sqrt((vc_re - $vcre1) ^ 2 + (vc_im - $vcim1) ^ 2) / 10m
    echo "$vdn[1] = $&vd_per_v"
    echo "$cmn[1] = $&vcm_per_v"
  end

  let w = 2 * pi * 4e6 * (tw - tw[0])
  let vd_re = 2 * mean(vd * cos(w))
  let vd_im = 2 * mean(vd * sin(w))
  let vc_re = 2 * mean(vc * cos(w))
  let vc_im = 2 * mean(vc * sin(w))
  if $rail eq 0
    set vdre2 = "$&vd_re"
    set vdim2 = "$&vd_im"
    set vcre2 = "$&vc_re"
    set vcim2 = "$&vc_im"
  else
    let vd_per_v = sqrt((vd_re - $vdre2) ^ 2 + (vd_im - $vdim2) ^ 2) / 10m
    let vcm_per_v = sqrt((vc_re - $vcre2) ^ 2 + (vc_im - $vcim2) ^ 2) / 10m
    echo "$vdn[2] = $&vd_per_v"
    echo "$cmn[2] = $&vcm_per_v"
  end

  let w = 2 * pi * 20e6 * (tw - tw[0])
  let vd_re = 2 * mean(vd * cos(w))
  let vd_im = 2 * mean(vd * sin(w))
  let vc_re = 2 * mean(vc * cos(w))
  let vc_im = 2 * mean(vc * sin(w))
  if $rail eq 0
    set vdre3 = "$&vd_re"
    set vdim3 = "$&vd_im"
    set vcre3 = "$&vc_re"
    set vcim3 = "$&vc_im"
  else
    let vd_per_v = sqrt((vd_re - $vdre3) ^ 2 + (vd_im - $vdim3) ^ 2) / 10m
    let vcm_per_v = sqrt((vc_re - $vcre3) ^ 2 + (vc_im - $vcim3) ^ 2) / 10m
    echo "$vdn[3] = $&vd_per_v"
    echo "$cmn[3] = $&vcm_per_v"
  end
end
.endc
.end
