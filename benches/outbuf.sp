outbuf: swing at 3.2 GHz into a copy of itself and 100 fF per side
.option method=trap
.param fin=3.2e9 sine=0 pdv=0

* SUPPLIES
Vdd vdd25 0 {vdd25}
Vddl vddl 0 {vdd25}
Vpd pd 0 PWL(0 {pdv} 1n {pdv} 1.03n 0)

* BGR STAND-IN
* VBG/R in rppd mirrored into each ibias pin (25 uA at typical), to be replaced by analog/bgr.spice
Vbg vbg 0 1.2
XRset vbg bgs 0 rppd w=1u l=186.5u
Vbgs bgs 0 0
Fbg 0 ib Vbgs 1
XRsetl vbg bgl 0 rppd w=1u l=186.5u
Vbgl bgl 0 0
Fbgl 0 ibl Vbgl 1

* RING-SWING SOURCE
* 0.35 V per side below vdd25 through 400 ohm.
* sine=0 gives 40 ps edges, sine=1 a sine of the same swing.
Vsp sp 0 PULSE({vdd25-0.35} {vdd25} {0.5/fin-40p} 40p 40p {0.5/fin-40p} {1/fin})
Vsn sn 0 PULSE({vdd25} {vdd25-0.35} {0.5/fin-40p} 40p 40p {0.5/fin-40p} {1/fin})
Vtp tp 0 SIN({vdd25-0.175} 0.175 {fin}) AC 0.5
Vtn tn 0 SIN({vdd25-0.175} -0.175 {fin}) AC -0.5
Rsp sp ip {400+1e9*sine}
Rsn sn in {400+1e9*sine}
Vmeas tp tpm 0
Rtp tpm ip {400+1e9*(1-sine)}
Rtn tn in {400+1e9*(1-sine)}

* BUFFER AND ITS LOAD
Xbuf ip in op on ib pd vdd25 0 outbuf
Xcopy op on lp ln ibl pd vddl 0 outbuf
Clp op 0 100f
Cln on 0 100f
Clcp lp 0 100f
Clcn ln 0 100f

.control
* SWING WITH REAL EDGES
tran 1.5p 8n 0 1.5p
meas tran op_max max v(op) from=6n to=8n
meas tran op_min min v(op) from=6n to=8n
meas tran on_max max v(on) from=6n to=8n
meas tran on_min min v(on) from=6n to=8n
meas tran op_avg avg v(op) from=6n to=8n
meas tran vcc avg v(vdd25) from=6n to=8n
meas tran idd avg i(Vdd) from=6n to=8n
let swing_p_mv = (op_max-op_min)*1e3
let swing_n_mv = (on_max-on_min)*1e3
let swing_min_mv = swing_p_mv
if swing_n_mv < swing_min_mv
  let swing_min_mv = swing_n_mv
end
let cm_below_vdd25_mv = (vcc-op_avg)*1e3
let power_mw = -idd*vcc*1e3
echo "swing_p_mv = $&swing_p_mv"
echo "swing_n_mv = $&swing_n_mv"
echo "swing_min_mv = $&swing_min_mv"
echo "cm_below_vdd25_mv = $&cm_below_vdd25_mv"
echo "power_mw = $&power_mw"
destroy all

* POWER-DOWN CURRENT AND WAKE
* pd falls at 1 ns; wake is the time for the buf supply current to reach 90 % of its final value
alterparam sine=0
alterparam fin=3.2e9
alterparam pdv=1.2
reset
op
let p_pd_uw = -i(Vdd)*v(vdd25)*1e6
echo "p_pd_uw = $&p_pd_uw"
tran 1.5p 6n 0 1.5p
meas tran iend avg i(Vdd) from=4n to=6n
let i90 = 0.9*iend
meas tran t90 when i(Vdd)=$&i90 cross=1 from=1n
let wake_ns = t90*1e9-1.03
echo "wake_ns = $&wake_ns"
destroy all

* SWING WITH A SINE INPUT
alterparam pdv=0
alterparam sine=1
reset
tran 1.5p 8n 0 1.5p
meas tran op_max max v(op) from=6n to=8n
meas tran op_min min v(op) from=6n to=8n
meas tran on_max max v(on) from=6n to=8n
meas tran on_min min v(on) from=6n to=8n
let swing_sine_mv = (op_max-op_min)*1e3
if (on_max-on_min)*1e3 < swing_sine_mv
  let swing_sine_mv = (on_max-on_min)*1e3
end
echo "swing_sine_mv = $&swing_sine_mv"
destroy all

* INPUT CAPACITANCE
* differential drive of 0.5 V each side at the bias point; Cin per side seen by the ring
ac lin 1 3.2e9 3.2e9
let cin_ff = imag(i(Vmeas)/v(ip))/(2*pi*3.2e9)*1e15
let cin_ff = abs(cin_ff)
echo "cin_ff = $&cin_ff"
.endc
.end
