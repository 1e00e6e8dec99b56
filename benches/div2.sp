div2 chain: ring-swing source, div2, div2 and cml2cmos
.option method=trap
.param fin=3.2e9 sine=0 pdv=0

* SUPPLIES
* each cell has its own rail so its power can be read
Vdda vdda 0 {vdd25}
Vddb vddb 0 {vdd25}
Vddc25 vddc25 0 {vdd25}
Vddc12 vddc12 0 {vdd}
Vdd12 vdd12 0 {vdd}
Vpd pd 0 PWL(0 {pdv} 1n {pdv} 1.03n 0)

* BGR STAND-IN
* VBG/R in rppd mirrored into each ibias pin (25 uA at typical), to be replaced by analog/bgr.spice
Vbg vbg 0 1.2
XRseta vbg bga 0 rppd w=1u l=186.5u
Vbga bga 0 0
Fbga 0 iba Vbga 1
XRsetb vbg bgb 0 rppd w=1u l=186.5u
Vbgb bgb 0 0
Fbgb 0 ibb Vbgb 1

* RING-SWING SOURCE
* 0.35 V per side below vdd25 through 400 ohm, about the ring's own load resistor.
* sine=0 gives 40 ps edges at fin, sine=1 a sine of the same swing for the sweeps.
Vsp sp 0 PULSE({vdd25-0.35} {vdd25} {0.5/fin-40p} 40p 40p {0.5/fin-40p} {1/fin})
Vsn sn 0 PULSE({vdd25} {vdd25-0.35} {0.5/fin-40p} 40p 40p {0.5/fin-40p} {1/fin})
Vtp tp 0 SIN({vdd25-0.175} 0.175 {fin}) AC 0.5
Vtn tn 0 SIN({vdd25-0.175} -0.175 {fin}) AC -0.5
Rsp sp ip {400+1e9*sine}
Rsn sn in {400+1e9*sine}
Vmeas tp tpm 0
Rtp tpm ip {400+1e9*(1-sine)}
Rtn tn in {400+1e9*(1-sine)}

* CHAIN
Xdiv2a ip in d2p d2n iba pd vdda 0 div2
Xdiv2b d2p d2n d4p d4n ibb pd vddb 0 div2
Xc2c d4p d4n ck4 ck4b pd vddc12 vddc25 0 cml2cmos

* NEXT STAGES
* divm is in benches/cml2cmos.sp; here its clock input is a marked estimate
Cdivm ck4 0 60f  ; stand-in for the divm ck input, measured in benches/cml2cmos_ref.sp
Xcount cq cqn ck4b cqn vdd12 vdd12 0 sg13g2_dfrbp_1

.control
* NOMINAL, 3.2 GHz WITH REAL EDGES
tran 1.5p 20n 0 1.5p
meas tran t2a when v(d2p)=v(d2n) rise=20
meas tran t2b when v(d2p)=v(d2n) rise=30
meas tran t4a when v(d4p)=v(d4n) rise=5
meas tran t4b when v(d4p)=v(d4n) rise=13
let f_div2_ghz = 10/(t2b-t2a)/1e9
let f_div4_ghz = 8/(t4b-t4a)/1e9
echo "f_div2_ghz = $&f_div2_ghz"
echo "f_div4_ghz = $&f_div4_ghz"
meas tran d2_max max v(d2p) from=15n to=20n
meas tran d2_min min v(d2p) from=15n to=20n
meas tran d2_avg avg v(d2p) from=15n to=20n
meas tran d4_max max v(d4p) from=15n to=20n
meas tran d4_min min v(d4p) from=15n to=20n
meas tran d4_avg avg v(d4p) from=15n to=20n
meas tran vcc avg v(vdda) from=15n to=20n
let swing_div2_mv = (d2_max-d2_min)*1e3
let swing_div4_mv = (d4_max-d4_min)*1e3
let cm_div2_below_vdd25_mv = (vcc-d2_avg)*1e3
let cm_div4_below_vdd25_mv = (vcc-d4_avg)*1e3
echo "swing_div2_mv = $&swing_div2_mv"
echo "swing_div4_mv = $&swing_div4_mv"
echo "cm_div2_below_vdd25_mv = $&cm_div2_below_vdd25_mv"
echo "cm_div4_below_vdd25_mv = $&cm_div4_below_vdd25_mv"
meas tran ia avg i(Vdda) from=15n to=20n
meas tran ib avg i(Vddb) from=15n to=20n
let p_div2a_mw = -ia*vcc*1e3
let p_div2b_mw = -ib*vcc*1e3
echo "p_div2a_mw = $&p_div2a_mw"
echo "p_div2b_mw = $&p_div2b_mw"
meas tran tc1 when v(ck4)=0.5*v(vdd12) rise=5
meas tran tc2 when v(ck4)=0.5*v(vdd12) rise=13
meas tran tcf when v(ck4)=0.5*v(vdd12) fall=1 from=tc2
let f_ck4_ghz = 8/(tc2-tc1)/1e9
let duty_ck4_pct = 100*(tcf-tc2)*f_ck4_ghz*1e9
echo "f_ck4_ghz = $&f_ck4_ghz"
echo "duty_ck4_pct = $&duty_ck4_pct"
destroy all

* POWER-DOWN CURRENT AND WAKE
* pd falls at 1 ns; wake is the time for the div2a supply current to reach 90 % of its final value
alterparam sine=0
alterparam fin=3.2e9
alterparam pdv=1.2
reset
op
let p_pd_uw = -i(Vdda)*v(vdda)*1e6
echo "p_pd_uw = $&p_pd_uw"
tran 1.5p 6n 0 1.5p
meas tran iend avg i(Vdda) from=4n to=6n
let i90 = 0.9*iend
meas tran t90 when i(Vdda)=$&i90 cross=1 from=1n
let wake_ns = t90*1e9-1.03
echo "wake_ns = $&wake_ns"
destroy all

* FREQUENCY SWEEP, SINE INPUT
alterparam pdv=0
* A frequency passes when both outputs make exactly 24 and 12 transitions over 24 input
* cycles. The time step is held to 5 ps at most, so that a glitch cannot hide between samples
* and the npn self-heating stays convergent.
alterparam sine=1
let fmax_ghz = 0
let fmin_ghz = 0
let climbing = 1
foreach f 1.5e9 2e9 3e9 4e9 5e9 6e9 8e9 10e9 12e9 14e9 16e9 20e9
  alterparam fin = $f
  reset
  let tin = 1/$f
  let tstep = tin/50
  if tstep > 5e-12
    let tstep = 5e-12
  end
  let tstop = 32*tin
  let tstart = 8*tin
  tran $&tstep $&tstop $&tstart $&tstep
  linearize v(d2p) v(d2n) v(d4p) v(d4n)
  let s2 = (v(d2p)-v(d2n)) gt 0
  let s4 = (v(d4p)-v(d4n)) gt 0
  let n = length(s2)
  let c2 = mean(abs(s2[1,n-1]-s2[0,n-2]))*(n-1)
  let c4 = mean(abs(s4[1,n-1]-s4[0,n-2]))*(n-1)
  echo "at $f Hz: $&c2 and $&c4 transitions"
  if climbing
    if abs(c2-24) le 1
      if abs(c4-12) le 1
        let fmax_ghz = $f/1e9
      else
        let climbing = 0
      end
    else
      let climbing = 0
    end
  end
  destroy all
end
echo "fmax_ghz = $&fmax_ghz"

let falling = 1
foreach f 1.5e9 1e9 0.7e9 0.5e9 0.3e9 0.2e9
  alterparam fin = $f
  reset
  let tin = 1/$f
  let tstep = tin/50
  if tstep > 5e-12
    let tstep = 5e-12
  end
  let tstop = 32*tin
  let tstart = 8*tin
  tran $&tstep $&tstop $&tstart $&tstep
  linearize v(d2p) v(d2n) v(d4p) v(d4n)
  let s2 = (v(d2p)-v(d2n)) gt 0
  let s4 = (v(d4p)-v(d4n)) gt 0
  let n = length(s2)
  let c2 = mean(abs(s2[1,n-1]-s2[0,n-2]))*(n-1)
  let c4 = mean(abs(s4[1,n-1]-s4[0,n-2]))*(n-1)
  echo "at $f Hz: $&c2 and $&c4 transitions"
  if falling
    if abs(c2-24) le 1
      if abs(c4-12) le 1
        let fmin_ghz = $f/1e9
      else
        let falling = 0
      end
    else
      let falling = 0
    end
  end
  destroy all
end
echo "fmin_ghz = $&fmin_ghz"

* INPUT CAPACITANCE
* differential drive of 0.5 V each side at the bias point; Cin per side seen by the ring
ac lin 1 3.2e9 3.2e9
let cin_ff = abs(imag(i(Vmeas)/v(ip)))/(2*pi*3.2e9)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
