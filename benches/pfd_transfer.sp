pfd_transfer bench: width difference of up and dn at the pump's switch gates against the fb offset
.option method=trap

* SUPPLIES
* The drivers have their own rail.
Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}
Vdrv vdrv 0 {vdd}

* REFERENCE, FEEDBACK AND RESET
* ref rises at 2 and 12 ns. fb is moved against ref by rewriting its source before each run, and
* the second cycle is read.
Vref src_ref 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
Vfb src_fb 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
Vrst src_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.54n 0)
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
Clogic_lkd lkd 0 5f

.control
* Every figure that outlives a run is an element of a vector in the const plot, because each
* tran makes a plot of its own and is destroyed after it is read.
op
let supply = v(vdd12)
let rail = v(vdd25)
set supply = $&supply
set rail = $&rail
setplot const
let supply = $supply
let rail = $rail
let mid12 = supply/2
let mid25 = rail/2
let pv = vector(7)
let pv[0] = 0
let pv[1] = supply
let pv[2] = 2n
let pv[3] = 40p
let pv[4] = 40p
let pv[5] = 4.96n
let pv[6] = 10n
let offsets = vector(8)
let offsets[0] = -300e-12
let offsets[1] = -100e-12
let offsets[2] = -20e-12
let offsets[3] = -5e-12
let offsets[4] = 5e-12
let offsets[5] = 20e-12
let offsets[6] = 100e-12
let offsets[7] = 300e-12
* state: run count, secant done, offset index, x of the next run, x of the last two runs and
* their differences at up_h and dn_h
let state = vector(8)*0
let diff_out = vector(9)*0
let diff_outb = vector(9)*0
let diff_pfd = vector(9)*0
destroy all

* EQUAL WIDTHS
* Runs at 0 and +10 ps, then secant steps on the width difference at up_h and dn_h until it is
* within 0.005 ps. The last run is the base that the offsets are read from.
while state[1] < 1
  let pv[2] = 2n + state[3]
  alter @Vfb[pulse] = pv
  save v(up) v(dn) v(up_h) v(dn_h) v(upb_h) v(dnb_h)
  tran 1p 14.5n 0 1p
  meas tran up_on when v(up)=mid12 rise=1 td=11n
  meas tran up_off when v(up)=mid12 fall=1 td=11n
  meas tran dn_on when v(dn)=mid12 rise=1 td=11n
  meas tran dn_off when v(dn)=mid12 fall=1 td=11n
  meas tran uph_on when v(up_h)=mid25 rise=1 td=11n
  meas tran uph_off when v(up_h)=mid25 fall=1 td=11n
  meas tran dnh_on when v(dn_h)=mid25 rise=1 td=11n
  meas tran dnh_off when v(dn_h)=mid25 fall=1 td=11n
  meas tran upbh_on when v(upb_h)=mid25 fall=1 td=11n
  meas tran upbh_off when v(upb_h)=mid25 rise=1 td=11n
  meas tran dnbh_on when v(dnb_h)=mid25 fall=1 td=11n
  meas tran dnbh_off when v(dnb_h)=mid25 rise=1 td=11n
  let diff_out[8] = (uph_off - uph_on) - (dnh_off - dnh_on)
  let diff_outb[8] = (upbh_off - upbh_on) - (dnbh_off - dnbh_on)
  let diff_pfd[8] = (up_off - up_on) - (dn_off - dn_on)
  let state[0] = state[0] + 1
  let state[4] = state[5]
  let state[7] = state[6]
  let state[5] = state[3]
  let state[6] = diff_out[8]
  if state[0] eq 1
    let state[3] = 10e-12
  else
    let state[3] = state[5] - state[6]*(state[5] - state[4])/(state[6] - state[7])
  end
  if abs(state[6]) < 0.005e-12
    let state[1] = 1
  end
  if state[0] > 7
    let state[1] = 1
  end
  destroy all
end
let offset_equal_ps = state[5]*1e12
let offset_equal_residual_ps = diff_out[8]*1e12
let secant_runs = state[0]
echo "offset_equal_ps = $&offset_equal_ps"
echo "offset_equal_residual_ps = $&offset_equal_residual_ps"
echo "secant_runs = $&secant_runs"

* OFFSETS
while state[2] < 8
  let pv[2] = 2n + state[5] + offsets[state[2]]
  alter @Vfb[pulse] = pv
  save v(up) v(dn) v(up_h) v(dn_h) v(upb_h) v(dnb_h)
  tran 1p 14.5n 0 1p
  meas tran up_on when v(up)=mid12 rise=1 td=11n
  meas tran up_off when v(up)=mid12 fall=1 td=11n
  meas tran dn_on when v(dn)=mid12 rise=1 td=11n
  meas tran dn_off when v(dn)=mid12 fall=1 td=11n
  meas tran uph_on when v(up_h)=mid25 rise=1 td=11n
  meas tran uph_off when v(up_h)=mid25 fall=1 td=11n
  meas tran dnh_on when v(dn_h)=mid25 rise=1 td=11n
  meas tran dnh_off when v(dn_h)=mid25 fall=1 td=11n
  meas tran upbh_on when v(upb_h)=mid25 fall=1 td=11n
  meas tran upbh_off when v(upb_h)=mid25 rise=1 td=11n
  meas tran dnbh_on when v(dnb_h)=mid25 fall=1 td=11n
  meas tran dnbh_off when v(dnb_h)=mid25 rise=1 td=11n
  let index = state[2]
  let diff_out[index] = (uph_off - uph_on) - (dnh_off - dnh_on)
  let diff_outb[index] = (upbh_off - upbh_on) - (dnbh_off - dnbh_on)
  let diff_pfd[index] = (up_off - up_on) - (dn_off - dn_on)
  let state[2] = state[2] + 1
  destroy all
end

* TRANSFER
* Each width difference less the one at the base, over the offset from the base.
let transfer_out = (diff_out[0,7] - diff_out[8])/offsets
let transfer_outb = (diff_outb[0,7] - diff_outb[8])/offsets
let transfer_pfd = (diff_pfd[0,7] - diff_pfd[8])/offsets
let k = 0
foreach name m300 m100 m20 m5 p5 p20 p100 p300
  let value = transfer_out[k]
  echo "transfer_out_$name = $&value"
  let value = transfer_outb[k]
  echo "transfer_outb_$name = $&value"
  let value = transfer_pfd[k]
  echo "transfer_pfd_$name = $&value"
  let k = k + 1
end
let error_out = abs(transfer_out - 1)
let error_outb = abs(transfer_outb - 1)
let transfer_error_pct = 100*vecmax(error_out)
if vecmax(error_outb) > vecmax(error_out)
  let transfer_error_pct = 100*vecmax(error_outb)
end
echo "transfer_error_pct = $&transfer_error_pct"
.endc
.end
