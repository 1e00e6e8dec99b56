pfd_lkd bench: lock detector window and sample delay
.option method=trap

* SUPPLIES
* The drivers have their own rail.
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

.tran 1p 50n 0 10p

.control
op
let supply = v(vdd12)
set vsup = $&supply
set leads = ( 19.75n 19.7n 19.65n 19.6n 19.55n )
set lags = ( 20.25n 20.3n 20.35n 20.4n 20.45n )

* SAMPLE DELAY
* From the ref pin to the sample clock, and from up rising to the sample clock, at zero offset.
run
let mid = $vsup/2
meas tran t_ref when v(ref)=mid rise=3
meas tran t_up when v(up)=mid rise=3
meas tran t_sample when v(xpfd.ref_sample)=mid rise=3
let lkd_sample_delay_ps = (t_sample - t_ref)*1e12
let lkd_sample_after_up_ps = (t_sample - t_up)*1e12
echo "lkd_sample_delay_ps = $&lkd_sample_delay_ps"
echo "lkd_sample_after_up_ps = $&lkd_sample_after_up_ps"

* OFFSET SWEEP
* fb leads, then lags, by 0.25 to 0.45 ns; lkd is read at the end of each run.
set names = ( lead_0p25 lead_0p3 lead_0p35 lead_0p4 lead_0p45 lag_0p25 lag_0p3 lag_0p35 lag_0p4 lag_0p45 )
set k = 1
foreach td $leads $lags
  set name = $names[$k]
  alter @Vfb[pulse] = [ 0 $vsup $td 40p 40p 4.96n 10n ]
  run
  let mid = $vsup/2
  meas tran lkd_end find v(lkd) at=49n
  let lkd_bit = lkd_end gt mid
  echo "lkd_$name = $&lkd_bit"
  let next = $k + 1
  set k = $&next
end
.endc
.end
