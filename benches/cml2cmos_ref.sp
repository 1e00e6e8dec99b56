cml2cmos reference figures: lv FO4 delay against vdd12 and the divm clock-input capacitance
.option method=trap rshunt=1e12
* rshunt gives the TSPC divider's dynamic nodes a DC path for the operating point
.param v12={vdd}

* FO4 CHAIN
* kit lv devices at 0.13 um, PMOS twice the NMOS; stage b is the one measured
.subckt fo4inv a y vdd vss k=1
XMp y a vdd vdd sg13_lv_pmos w={2u*k} l=0.13u ng=1 as={2u*k*0.34u} ad={2u*k*0.34u} ps={2*(2u*k+0.34u)} pd={2*(2u*k+0.34u)}
XMn y a vss vss sg13_lv_nmos w={1u*k} l=0.13u ng=1 as={1u*k*0.34u} ad={1u*k*0.34u} ps={2*(1u*k+0.34u)} pd={2*(1u*k+0.34u)}
.ends fo4inv
Vdd vdd 0 {v12}
Vbuf vbuf 0 {vdd}
Vin in 0 PULSE(0 {vdd} 0.2n 40p 40p 0.5n 1n)
Xsrc ins in vbuf 0 sg13g2_buf_1
X1 ins a vdd 0 fo4inv k=1
X2 a b vdd 0 fo4inv k=4
X3 b c vdd 0 fo4inv k=16
X4 c d vdd 0 fo4inv k=64

* DIVM CLOCK INPUT
Vck ck 0 DC 0 AC 1
Vmsel1 msel1 0 {vdd}
Vmsel0 msel0 0 0
Vrst rst 0 0
Xdivm ck msel1 msel0 rst fb vbuf 0 divm
Cfb fb 0 10f  ; stand-in for the PFD fb input

.control
ac lin 1 1e9 1e9
let divm_ck_cap_ff = abs(imag(i(Vck)))/(2*pi*1e9)*1e15
echo "divm_ck_cap_ff = $&divm_ck_cap_ff"
destroy all

foreach v 1.14 1.2 1.26
  alterparam v12 = $v
  reset
  tran 1p 1.5n 0 1p
  let vh = $v/2
  meas tran rise_ps trig v(a) val=$&vh fall=1 targ v(b) val=$&vh rise=1
  meas tran fall_ps trig v(a) val=$&vh rise=1 targ v(b) val=$&vh fall=1
  let fo4 = (rise_ps+fall_ps)/2*1e12
  if $v < 1.17
    set fo4_low = "$&fo4"
  end
  if $v > 1.23
    set fo4_high = "$&fo4"
  end
  if $v > 1.17
    if $v < 1.23
      echo "fo4_delay_ps = $&fo4"
    end
  end
  destroy all
end
let fo4_low = $fo4_low
let fo4_high = $fo4_high
let fo4_ps_per_v = (fo4_low-fo4_high)/0.12
echo "fo4_ps_per_v = $&fo4_ps_per_v"
.endc
.end
