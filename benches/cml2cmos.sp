cml2cmos: duty, delay against vdd12, power and power-down
.option method=trap rshunt=1e12
* rshunt gives the TSPC divider's dynamic nodes a DC path for the operating point
.param fck=0.8e9 v12={vdd} pdv=0

* SUPPLIES
Vdd25 vdd25 0 {vdd25}
Vddc12 vddc12 0 {v12}
Vdd12 vdd12 0 {v12}
Vpd pd 0 PWL(0 0 0.2n 0 0.23n {pdv} 30n {pdv} 30.03n 0)

* SOURCE
* The divided clock as div2 delivers it: 0.36 V per side below vdd25 through the div2 load
* resistance, with 40 ps edges. A real div2 here made the operating point fail at the slow
* corner (see doc/blocks/cml2cmos.md), and the pair is covered by benches/div2.sp.
Vsp sp 0 PULSE({vdd25-0.36} {vdd25} {0.5/fck-40p} 40p 40p {0.5/fck-40p} {1/fck})
Vsn sn 0 PULSE({vdd25} {vdd25-0.36} {0.5/fck-40p} 40p 40p {0.5/fck-40p} {1/fck})
Rsp sp dp 1.18k
Rsn sn dn 1.18k

* CONVERTER AND ITS LOADS
Xc2c dp dn out outb pd vddc12 vdd25 0 cml2cmos
Vmsel1 msel1 0 {v12}
Vmsel0 msel0 0 0
Vrst rst 0 0
Xdivm out msel1 msel0 rst fb vdd12 0 divm
Cfb fb 0 10f  ; stand-in for the PFD fb input
Xcount cq cqn outb cqn vdd12 vdd12 0 sg13g2_dfrbp_1

* INPUT CAPACITANCE PROBE
* a second converter at the CML bias point, driven differentially for the AC run
Vprp prp 0 DC {vdd25-0.18} AC 0.5
Vprn prn 0 DC {vdd25-0.18} AC -0.5
Xprobe prp prn pro prob pd vdd12 vdd25 0 cml2cmos
Cpro pro 0 12f
Cprob prob 0 4f

.control
let tstop = 15e-9
let tfrom = 10e-9

* DUTY AND DELAY AT 0.8 AND 1.3 GHZ
foreach f 0.8e9 1.3e9
  alterparam fck = $f
  reset
  tran 1.5p $&tstop 0 1.5p
  let vv = v(vdd12)
  let vh = 0.5*vv[0]
  meas tran tr1 when v(out)=$&vh rise=1 from=$&tfrom
  meas tran tf1 when v(out)=$&vh fall=1 from=$&tr1
  meas tran tr2 when v(out)=$&vh rise=1 from=$&tf1
  meas tran br1 when v(outb)=$&vh rise=1 from=$&tfrom
  meas tran bf1 when v(outb)=$&vh fall=1 from=$&br1
  meas tran br2 when v(outb)=$&vh rise=1 from=$&bf1
  meas tran idd avg i(Vddc12) from=$&tfrom to=$&tstop
  let duty_out = 100*(tf1-tr1)/(tr2-tr1)
  let duty_outb = 100*(bf1-br1)/(br2-br1)
  let fout = 1/(tr2-tr1)/1e9
  let power_mw = -idd*vh*2e3
  if $f < 1e9
    echo "f_out_08_ghz = $&fout"
    echo "duty_out_08_pct = $&duty_out"
    echo "duty_outb_08_pct = $&duty_outb"
    echo "power_08_mw = $&power_mw"
  else
    echo "f_out_13_ghz = $&fout"
    echo "duty_out_13_pct = $&duty_out"
    echo "duty_outb_13_pct = $&duty_outb"
    echo "power_13_mw = $&power_mw"
  end
  destroy all
end

* DELAY FROM THE INPUT CROSSING TO OUT RISING, 0.8 GHZ
alterparam fck = 0.8e9
foreach v 1.14 1.2 1.26
  alterparam v12 = $v
  reset
  tran 1.5p $&tstop 0 1.5p
  meas tran tin when v(dp)=v(dn) rise=1 from=$&tfrom
  let vh = $v/2
  meas tran tout when v(out)=$&vh rise=1 from=$&tin
  let delay_ps = (tout-tin)*1e12
  if $v < 1.17
    set d114 = "$&delay_ps"
    echo "c2c_delay_114_ps = $&delay_ps"
  end
  if $v > 1.17
    if $v < 1.23
      echo "c2c_delay_120_ps = $&delay_ps"
    end
  end
  if $v > 1.23
    set d126 = "$&delay_ps"
    echo "c2c_delay_126_ps = $&delay_ps"
  end
  destroy all
end
let delay_low = $d114
let delay_high = $d126
let c2c_delay_ps_per_v = (delay_low-delay_high)/0.12
echo "c2c_delay_ps_per_v = $&c2c_delay_ps_per_v"

* POWER-DOWN AND WAKE
* pd is high from 0.2 to 30 ns. The levels are read at 29 ns, and the duty of the cycle 25 ns
* after pd falls shows that the coupling has settled. The operating point is taken with pd low
* because the TSPC divider does not converge with its clock held high.
alterparam v12 = 1.2
alterparam pdv = 1.2
reset
tran 1.5p 58n 0 1.5p
meas tran out_pd_v find v(out) at=29n
meas tran outb_pd_v find v(outb) at=29n
meas tran ipd avg i(Vddc12) from=27n to=29.5n
meas tran wfirst when v(out)=0.6 rise=1 from=30.03n
meas tran wr1 when v(out)=0.6 rise=1 from=55n
meas tran wf1 when v(out)=0.6 fall=1 from=$&wr1
meas tran wr2 when v(out)=0.6 rise=1 from=$&wf1
let idd12_pd_na = -ipd*1e9
let duty_after_wake_pct = 100*(wf1-wr1)/(wr2-wr1)
let wake_first_edge_ns = (wfirst-30.03e-9)*1e9
echo "idd12_pd_na = $&idd12_pd_na"
echo "duty_after_wake_pct = $&duty_after_wake_pct"
echo "wake_first_edge_ns = $&wake_first_edge_ns"
destroy all

* INPUT CAPACITANCE
alterparam pdv = 0
reset
ac lin 1 0.8e9 0.8e9
let cin_ff = abs(imag(i(Vprp)))/(2*pi*0.8e9*0.5)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
