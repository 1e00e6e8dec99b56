lvshift bench: edges, delay, pulse transfer, crossing, path skew and power at 100 MHz
.option method=trap

* SUPPLIES
Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}

* INPUTS
* Complementary 1.2 V sources with 40 ps edges behind 100 ohm, one pair per shifter. The first
* run is a square wave; later runs rewrite the sources into short pulses like the PFD's.
Vp srcp 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
Vn srcn 0 pulse({vdd} 0 2n 40p 40p 4.96n 10n)
Rp_up srcp in_up 100
Rn_up srcn inb_up 100
Rp_dn srcp in_dn 100
Rn_dn srcn inb_dn 100
Vsense_in in_up in_pin 0
Vsense_inb inb_up inb_pin 0

* SHIFTERS
Xup in_pin inb_pin out_up outb_up vdd12 vdd25 0 lvshift
Xdn in_dn inb_dn out_dn outb_dn vdd12 vdd25 0 lvshift

* CHARGE PUMP
* The real pump is the load, on its own supplies so the power figures stay the shifters'. It runs
* at trim 16 with 20 uA of bias and its lines and dummies held at 1.2 V.
Vdd25_cp vdd25_cp 0 {vdd25}
Vdd12_cp vdd12_cp 0 {vdd}
Icp_ref vdd25_cp icp_ref 20u
Vline_p vcp 0 1.2
Vline_n vcn 0 1.2
Vdump_p dmp 0 1.2
Vdump_n dmn 0 1.2
Xcp out_up outb_up out_dn outb_dn vcp vcn dmp dmn vdd12_cp 0 0 0 0 0 icp_ref cmc vdd12_cp vdd25_cp 0 cp

.tran 1p 32n 0 5p

.control
op
let supply = v(vdd12)
set vsup = $&supply
run
let v25 = v(vdd25)[0]
let v12 = v(vdd12)[0]
let lo = 0.2*v25
let hi = 0.8*v25
let mid = 0.5*v25
let imid = 0.5*v12

* edges, 20 to 80 % as in the kit's Liberty
meas tran t_r_out trig v(out_up) val=lo rise=2 targ v(out_up) val=hi rise=2
meas tran t_f_out trig v(out_up) val=hi fall=2 targ v(out_up) val=lo fall=2
meas tran t_r_outb trig v(outb_up) val=lo rise=2 targ v(outb_up) val=hi rise=2
meas tran t_f_outb trig v(outb_up) val=hi fall=2 targ v(outb_up) val=lo fall=2
let out_rise_ps = t_r_out*1e12
let out_fall_ps = t_f_out*1e12
let outb_rise_ps = t_r_outb*1e12
let outb_fall_ps = t_f_outb*1e12
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "outb_rise_ps = $&outb_rise_ps"
echo "outb_fall_ps = $&outb_fall_ps"

* delays from in to out, 50 % to 50 %
meas tran d_r trig v(in_pin) val=imid rise=2 targ v(out_up) val=mid rise=2
meas tran d_f trig v(in_pin) val=imid fall=2 targ v(out_up) val=mid fall=2
let delay_rise_ps = d_r*1e12
let delay_fall_ps = d_f*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* crossing of out and outb
let diff_up = v(out_up) - v(outb_up)
meas tran t_x1 when diff_up=0 rise=2
meas tran t_x2 when diff_up=0 fall=2
meas tran v_x1 find v(out_up) at=t_x1
meas tran v_x2 find v(out_up) at=t_x2
let cross_rise_v = v_x1
let cross_fall_v = v_x2
echo "cross_rise_v = $&cross_rise_v"
echo "cross_fall_v = $&cross_fall_v"

* up against dn, both edges of both outputs
meas tran t_up_r when v(out_up)=mid rise=2
meas tran t_dn_r when v(out_dn)=mid rise=2
meas tran t_up_f when v(out_up)=mid fall=2
meas tran t_dn_f when v(out_dn)=mid fall=2
meas tran t_upb_f when v(outb_up)=mid fall=2
meas tran t_dnb_f when v(outb_dn)=mid fall=2
meas tran t_upb_r when v(outb_up)=mid rise=2
meas tran t_dnb_r when v(outb_dn)=mid rise=2
let skew_rise_ps = (t_dn_r - t_up_r)*1e12
let skew_fall_ps = (t_dn_f - t_up_f)*1e12
let skew_b_fall_ps = (t_dnb_f - t_upb_f)*1e12
let skew_b_rise_ps = (t_dnb_r - t_upb_r)*1e12
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_b_fall_ps = $&skew_b_fall_ps"
echo "skew_b_rise_ps = $&skew_b_rise_ps"

* out against outb at mid-rail, positive when outb moves first
let pair_on_ps = (t_up_r - t_upb_f)*1e12
let pair_off_ps = (t_up_f - t_upb_r)*1e12
echo "pair_on_ps = $&pair_on_ps"
echo "pair_off_ps = $&pair_off_ps"

* input capacitance from the charge of one rising edge
meas tran q_in integ i(Vsense_in) from=11.9n to=12.6n
meas tran q_inb integ i(Vsense_inb) from=16.9n to=17.6n
let cin_in_ff = q_in/v12*1e15
let cin_inb_ff = q_inb/v12*1e15
echo "cin_in_ff = $&cin_in_ff"
echo "cin_inb_ff = $&cin_inb_ff"

* cascode bias, and the highest voltage on a thin-oxide pull-down's drain
meas tran casc_min min v(xup.casc) from=1n to=32n
meas tran casc_max max v(xup.casc) from=1n to=32n
meas tran foot_out_max max v(xup.foot_out) from=0 to=32n
meas tran foot_outb_max max v(xup.foot_outb) from=0 to=32n
let casc_v = casc_max
let casc_swing_mv = (casc_max - casc_min)*1e3
let foot_max_v = foot_out_max
if foot_outb_max gt foot_out_max
  let foot_max_v = foot_outb_max
end
echo "casc_v = $&casc_v"
echo "casc_swing_mv = $&casc_swing_mv"
echo "foot_max_v = $&foot_max_v"

* power of one shifter, square wave
meas tran i25 avg i(Vdd25) from=12n to=32n
let power_square_uw = -i25*v25*1e6/2
echo "power_square_uw = $&power_square_uw"

* PULSE TRANSFER
* Pulses like the PFD's in lock; power in lock is taken from the 250 ps run.
set names = ( 150 250 400 )
set widths = ( 110p 210p 360p )
set k = 1
foreach w $widths
  set name = $names[$k]
  alter @Vp[pulse] = [ 0 $vsup 2n 40p 40p $w 10n ]
  alter @Vn[pulse] = [ $vsup 0 2n 40p 40p $w 10n ]
  run
  let v25 = v(vdd25)[0]
  let mid = 0.5*v25
  let imid = 0.5*v(vdd12)[0]
  meas tran in_on when v(in_pin)=imid rise=2
  meas tran in_off when v(in_pin)=imid fall=2
  meas tran out_peak max v(out_up) from=in_on to=22n
  meas tran outb_dip min v(outb_up) from=in_on to=22n
  let in_width = (in_off - in_on)*1e12
  echo "pulse_in_ps_$name = $&in_width"
  if out_peak gt mid
    meas tran out_on when v(out_up)=mid rise=2
    meas tran out_off when v(out_up)=mid fall=2
    let out_width = (out_off - out_on)*1e12
  else
    let out_width = 0
  end
  if outb_dip lt mid
    meas tran outb_on when v(outb_up)=mid fall=2
    meas tran outb_off when v(outb_up)=mid rise=2
    let outb_width = (outb_off - outb_on)*1e12
  else
    let outb_width = 0
  end
  echo "pulse_out_ps_$name = $&out_width"
  echo "pulse_outb_ps_$name = $&outb_width"
  * a pulse lost on either output counts as a mismatch of the whole input pulse
  let width_diff = abs(out_width - outb_width)
  if out_width eq 0 or outb_width eq 0
    let width_diff = in_width
  end
  echo "pulse_mismatch_ps_$name = $&width_diff"
  if $k eq 2
    meas tran i25_lock avg i(Vdd25) from=12n to=22n
    meas tran i12_lock avg i(Vdd12) from=12n to=22n
    let power_lock_uw = -i25_lock*v25*1e6/2
    let power_lock_vdd12_uw = -i12_lock*v(vdd12)[0]*1e6/2
    echo "power_lock_uw = $&power_lock_uw"
    echo "power_lock_vdd12_uw = $&power_lock_vdd12_uw"
  end
  let next = $k + 1
  set k = $&next
end
.endc
.end
