pfd_timing bench: pulse widths and lkd against offset, delays, supply sensitivity and power
.option method=trap

* SUPPLIES
* The drivers have their own rail, so a change of the PFD rail moves only the PFD.
Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Vdrv vdrv 0 {vdd}

* REFERENCE, FEEDBACK AND RESET
* fb is moved against ref by rewriting its source before each run.
Vref src_ref 0 pulse(0 {vdd} 20n 40p 40p 4.96n 10n)
Vfb src_fb 0 pulse(0 {vdd} 20n 40p 40p 4.96n 10n)
Vrst src_rst 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)
Xdrv_ref ref_drv src_ref vdrv 0 sg13g2_buf_1
Xdrv_fb fb_drv src_fb vdrv 0 sg13g2_buf_1
Xdrv_rst rst src_rst vdrv 0 sg13g2_buf_1
Vsense_ref ref_drv ref 0
Vsense_fb fb_drv fb 0

* DEVICE AND ITS LEVEL SHIFTERS
Xpfd ref fb up upb dn dnb lkd rst vdd12 0 pfd
Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift
Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift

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
Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn vdd12_cp 0 0 0 0 0 icp_ref cmc vdd12_cp vdd25_cp 0 cp

* STAND-IN LOAD
* 5 fF for the logic input on lkd.
Clogic_lkd lkd 0 5f

.tran 1p 90n 0 10p

.control
op
let supply = v(vdd12)
set vsup = $&supply
set names = ( zero lead_0p2 lead_0p5 lead_2 lead_8 lag_0p2 lag_0p5 lag_2 lag_8 )
set delays = ( 20n 19.8n 19.5n 18n 12n 20.2n 20.5n 22n 28n )

* OFFSET SWEEP
* Pulse widths on the sixth cycle, lkd at the end of the run. The zero-offset run also gives the
* reset pulse (up and dn both above half the rail), the delays, the crossings and the power.
* Pulses at the pump are timed at 1.25 V at every corner. vdd12 also feeds the shifters' input
* inverters, so pfd_power_uw includes them.
set k = 1
foreach td $delays
  set name = $names[$k]
  alter @Vfb[pulse] = [ 0 $vsup $td 40p 40p 4.96n 10n ]
  run
  let v12 = $vsup
  let mid = v12/2
  meas tran lkd_end_$name find v(lkd) at=89n
  let lkd_bit = lkd_end_$name gt mid
  echo "lkd_$name = $&lkd_bit"
  meas tran up_on_$name when v(up)=mid rise=6
  meas tran up_off_$name when v(up)=mid fall=6
  meas tran dn_on_$name when v(dn)=mid rise=6
  meas tran dn_off_$name when v(dn)=mid fall=6
  let up_width = (up_off_$name - up_on_$name)*1e12
  let dn_width = (dn_off_$name - dn_on_$name)*1e12
  echo "up_ps_$name = $&up_width"
  echo "dn_ps_$name = $&dn_width"
  if $k eq 1
    let t_late = max(up_on_zero, dn_on_zero)
    let t_early = min(up_off_zero, dn_off_zero)
    let reset_ps = (t_early - t_late)*1e12
    echo "reset_pulse_zero_ps = $&reset_ps"
    meas tran t_ref when v(ref)=mid rise=6
    meas tran t_fb when v(fb)=mid rise=6
    let ref_up_ps = (up_on_zero - t_ref)*1e12
    let fb_dn_ps = (dn_on_zero - t_fb)*1e12
    let skew_ps = fb_dn_ps - ref_up_ps
    echo "ref_to_up_ps = $&ref_up_ps"
    echo "fb_to_dn_ps = $&fb_dn_ps"
    echo "pfd_skew_ps = $&skew_ps"
    meas tran uph_on when v(up_h)=1.25 rise=6
    meas tran uph_off when v(up_h)=1.25 fall=6
    meas tran dnh_on when v(dn_h)=1.25 rise=6
    meas tran dnh_off when v(dn_h)=1.25 fall=6
    let pump_skew_ps = ((dnh_on - t_fb) - (uph_on - t_ref))*1e12
    let up_h_ps = (uph_off - uph_on)*1e12
    let dn_h_ps = (dnh_off - dnh_on)*1e12
    echo "pump_skew_ps = $&pump_skew_ps"
    echo "up_h_ps = $&up_h_ps"
    echo "dn_h_ps = $&dn_h_ps"
    meas tran upb_off when v(upb)=mid fall=6
    meas tran upb_on when v(upb)=mid rise=6
    let up_upb_rise_ps = (upb_off - up_on_zero)*1e12
    let up_upb_fall_ps = (upb_on - up_off_zero)*1e12
    echo "up_upb_rise_ps = $&up_upb_rise_ps"
    echo "up_upb_fall_ps = $&up_upb_fall_ps"
    let pump_diff = v(up_h) - v(upb_h)
    meas tran t_cross_r when pump_diff=0 rise=6
    meas tran t_cross_f when pump_diff=0 fall=6
    meas tran v_cross_r find v(up_h) at=t_cross_r
    meas tran v_cross_f find v(up_h) at=t_cross_f
    echo "pump_cross_rise_v = $&v_cross_r"
    echo "pump_cross_fall_v = $&v_cross_f"
    meas tran q_ref integ i(Vsense_ref) from=69.9n to=70.6n
    meas tran q_fb integ i(Vsense_fb) from=69.9n to=70.6n
    let cin_ref_ff = q_ref/v12*1e15
    let cin_fb_ff = q_fb/v12*1e15
    echo "cin_ref_ff = $&cin_ref_ff"
    echo "cin_fb_ff = $&cin_fb_ff"
    meas tran i12 avg i(Vdd12) from=30n to=90n
    meas tran i25 avg i(Vdd25) from=30n to=90n
    let pfd_uw = -i12*v12*1e6
    let shift_uw = -i25*v(vdd25)[0]*1e6
    echo "pfd_power_uw = $&pfd_uw"
    echo "shifters_power_uw = $&shift_uw"
  end
  let next = $k + 1
  set k = $&next
end

* SUPPLY SENSITIVITY
* Both paths at zero offset with the PFD rail 5 % low and 5 % high; thresholds follow the rail.
* Each run makes a plot of its own, so the low run's delays are carried over in variables.
alter @Vfb[pulse] = [ 0 $vsup 20n 40p 40p 4.96n 10n ]
let rail_low = $vsup*0.95
let rail_high = $vsup*1.05
set rail_low = $&rail_low
set rail_high = $&rail_high
alter Vdd12 dc = $rail_low
run
let half_in = $vsup/2
let half_out = $rail_low/2
meas tran low_ref when v(ref)=half_in rise=6
meas tran low_fb when v(fb)=half_in rise=6
meas tran low_up when v(up)=half_out rise=6
meas tran low_dn when v(dn)=half_out rise=6
let low_ref_up = low_up - low_ref
let low_fb_dn = low_dn - low_fb
set low_ref_up = $&low_ref_up
set low_fb_dn = $&low_fb_dn
alter Vdd12 dc = $rail_high
run
let half_in = $vsup/2
let half_out = $rail_high/2
meas tran high_ref when v(ref)=half_in rise=6
meas tran high_fb when v(fb)=half_in rise=6
meas tran high_up when v(up)=half_out rise=6
meas tran high_dn when v(dn)=half_out rise=6
let dv = $rail_high - $rail_low
let ref_up_slope = ((high_up - high_ref) - $low_ref_up)*1e12/dv
let fb_dn_slope = ((high_dn - high_fb) - $low_fb_dn)*1e12/dv
let pfd_fb_delay_ps_per_v = fb_dn_slope - ref_up_slope
echo "ref_to_up_ps_per_v = $&ref_up_slope"
echo "fb_to_dn_ps_per_v = $&fb_dn_slope"
echo "pfd_fb_delay_ps_per_v = $&pfd_fb_delay_ps_per_v"
alter Vdd12 dc = $vsup
.endc
.end
