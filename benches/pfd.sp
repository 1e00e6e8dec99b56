pfd bench: reset pulse, lock detector on both sides of its window, reset hold and release
.option method=trap

* SUPPLIES
* The drivers have their own rail.
Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Vdrv vdrv 0 {vdd}

* REFERENCE, FEEDBACK AND RESET
* ref runs at 100 MHz from 6 ns. fb keeps each offset for two cycles, in this order: lag 2 ns
* while rst is high, lag 2 ns, zero, lag 0.2 ns, lead 0.2 ns and lead 2 ns, so lkd has to rise,
* fall and rise again within one run. rst falls at 24 ns.
Vref src_ref 0 pulse(0 {vdd} 6n 40p 40p 4.96n 10n)
Vfb src_fb 0 pwl(0 0
+ 8n 0 8.04n {vdd} 13n {vdd} 13.04n 0 18n 0 18.04n {vdd} 23n {vdd} 23.04n 0
+ 28n 0 28.04n {vdd} 33n {vdd} 33.04n 0 38n 0 38.04n {vdd} 43n {vdd} 43.04n 0
+ 46n 0 46.04n {vdd} 51n {vdd} 51.04n 0 56n 0 56.04n {vdd} 61n {vdd} 61.04n 0
+ 66.2n 0 66.24n {vdd} 71.2n {vdd} 71.24n 0 76.2n 0 76.24n {vdd} 81.2n {vdd} 81.24n 0
+ 85.8n 0 85.84n {vdd} 90.8n {vdd} 90.84n 0 95.8n 0 95.84n {vdd} 100.8n {vdd} 100.84n 0
+ 104n 0 104.04n {vdd} 109n {vdd} 109.04n 0 114n 0 114.04n {vdd} 119n {vdd} 119.04n 0)
Vrst src_rst 0 pwl(0 {vdd} 24n {vdd} 24.04n 0)
Xdrv_ref ref src_ref vdrv 0 sg13g2_buf_1
Xdrv_fb fb src_fb vdrv 0 sg13g2_buf_1
Xdrv_rst rst src_rst vdrv 0 sg13g2_buf_1

* DEVICE AND ITS LEVEL SHIFTERS
Xpfd ref fb up upb dn dnb lkd rst vdd12 0 pfd
Xshift_up up upb up_h upb_h vdd12 vdd25 0 lvshift
Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 0 lvshift

* CHARGE PUMP
* Trim 16 with 20 uA of bias, its lines and dummies held at 1.2 V.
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

.control
tran 1p 120n 0 20p
let v12 = v(vdd12)[0]
let mid = v12/2
let low = 0.1*v12
let high = 0.9*v12

* RESET HOLD AND RELEASE
* With rst high, up, dn and lkd stay low through two fb lags of 2 ns. The first cycle after
* release gives an up pulse of about 2 ns and a dn pulse starting with the fb edge, and lkd
* rises (lkd_high_lag_2 below).
meas tran rst_up_max max v(up) from=3n to=23.9n
meas tran rst_dn_max max v(dn) from=3n to=23.9n
meas tran rst_lkd_max max v(lkd) from=3n to=23.9n
meas tran release_up_on when v(up)=mid rise=1 td=24n
meas tran release_up_off when v(up)=mid fall=1 td=24n
meas tran release_dn_on when v(dn)=mid rise=1 td=24n
let release_up_ps = (release_up_off - release_up_on)*1e12
let release_lag_ps = (release_dn_on - release_up_on)*1e12
let rst_held = (rst_up_max lt low)*(rst_dn_max lt low)*(rst_lkd_max lt low)
let rst_released = (release_up_ps gt 1500)*(release_up_ps lt 3000)*(release_lag_ps gt 1500)*(release_lag_ps lt 2500)
echo "release_up_ps = $&release_up_ps"
echo "release_lag_ps = $&release_lag_ps"

* RESET PULSE
* Overlap of up and dn on the second cycle at zero offset.
meas tran zero_up_on when v(up)=mid rise=1 td=55n
meas tran zero_up_off when v(up)=mid fall=1 td=55n
meas tran zero_dn_on when v(dn)=mid rise=1 td=55n
meas tran zero_dn_off when v(dn)=mid fall=1 td=55n
let reset_pulse_ps = (min(zero_up_off, zero_dn_off) - max(zero_up_on, zero_dn_on))*1e12
echo "reset_pulse_ps = $&reset_pulse_ps"

* LOCK DETECTOR
* Each offset is read over its second cycle, from 4.5 ns after its first ref edge to 2 ns before
* the next offset's first edge, so that the samples of both cycles have settled.
meas tran lag_2_lkd_min min v(lkd) from=30.5n to=44n
meas tran zero_lkd_max max v(lkd) from=50.5n to=64n
meas tran lag_0p2_lkd_max max v(lkd) from=70.5n to=84n
meas tran lead_0p2_lkd_max max v(lkd) from=90.5n to=104n
meas tran lead_2_lkd_min min v(lkd) from=110.5n to=119.5n
let lkd_high_lag_2 = lag_2_lkd_min gt high
let lkd_quiet_zero = zero_lkd_max lt low
let lkd_quiet_lag_0p2 = lag_0p2_lkd_max lt low
let lkd_quiet_lead_0p2 = lead_0p2_lkd_max lt low
let lkd_high_lead_2 = lead_2_lkd_min gt high
let lkd_lag_window = lkd_high_lag_2*lkd_quiet_lag_0p2*lkd_quiet_zero
let lkd_lead_window = lkd_high_lead_2*lkd_quiet_lead_0p2*lkd_quiet_zero
echo "lkd_high_lag_2 = $&lkd_high_lag_2"
echo "lkd_quiet_zero = $&lkd_quiet_zero"
echo "lkd_quiet_lag_0p2 = $&lkd_quiet_lag_0p2"
echo "lkd_quiet_lead_0p2 = $&lkd_quiet_lead_0p2"
echo "lkd_high_lead_2 = $&lkd_high_lead_2"
echo "lkd_lag_window = $&lkd_lag_window"
echo "lkd_lead_window = $&lkd_lead_window"
let rst_hold_and_release = rst_held*rst_released*lkd_high_lag_2
echo "rst_hold_and_release = $&rst_hold_and_release"
.endc
.end
