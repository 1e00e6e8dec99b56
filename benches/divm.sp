divm: ratio, restart latency, ck-to-fb delay and its vdd12 sensitivity, power
.option method=trap

* SUPPLIES
* The drivers have their own copy of vdd12 so that the divider's power can be read alone.
Vdd vdd12 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLOCK
* A kit buf_16 on vdd12 stands in for the cml2cmos output stage (30 to 50 ps edges at the pin).
* The ideal path (40 ps ramp behind 50 ohm) is switched in to separate the driver's own share.
Vckin ckin 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n)
Xckbuf ckbuf ckin vdrv 0 sg13g2_buf_16
Rckbuf ckbuf cksense 0.001
Vckid ckid 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n)
Rckid ckid cksense 1e9
Vcksense cksense ck 0

* LOGIC INPUTS
Vrstin rstin 0 pulse({vdd} 0 4.94n 40p 40p 1 2)
Xrstbuf rst rstin vdrv 0 sg13g2_buf_1
Vm1 m1in 0 0
Vm0 m0in 0 0
Xm1buf msel1 m1in vdrv 0 sg13g2_buf_1
Xm0buf msel0 m0in vdrv 0 sg13g2_buf_1

Xdut ck msel1 msel0 rst fb vdd12 0 divm

* PFD
* the real PFD loads fb, on the drivers' supply so that its power stays out of the figures
Vrefin refin 0 pulse(0 {vdd} 2.3n 40p 40p 4.96n 10n)
Xrefbuf ref refin vdrv 0 sg13g2_buf_1
Xpfd ref fb up upb dn dnb lkd rst vdrv 0 pfd

.control
let vnom = @vdd[dc]
let per = 1.25e-9
let thr = vnom/2
* loop results live in the constant plot, so they are declared before the first run
let level = thr
let dbuf = vector(3)
let dideal = vector(3)
let volts = vector(3)
let k = 0

* RATIOS AT 0.8 GHZ
* rst falls 0.4 ns before a ck rise, so the synchroniser takes that edge
foreach sel 0 1 2 3
  let s = $sel
  let m1 = vnom*(s ge 2)
  let m0 = vnom*((s eq 1) + (s eq 3))
  alter vm1 dc = m1
  alter vm0 dc = m0
  let tstop = 6e-9 + 3.2*(6 + s - (s eq 3))*per
  tran 5p $&tstop 0 5p
  meas tran trst when v(rst)=thr fall=1 > /dev/null
  meas tran te1 when v(ck)=thr rise=1 td=trst > /dev/null
  meas tran tf1 when v(fb)=thr rise=1 td=trst > /dev/null
  meas tran tf2 when v(fb)=thr rise=2 td=trst > /dev/null
  meas tran tf3 when v(fb)=thr rise=3 td=trst > /dev/null
  meas tran tdn when v(fb)=thr fall=1 td=tf2 > /dev/null
  let tsearch = tf1 - 0.4*per
  meas tran tck1 when v(ck)=thr fall=1 td=tsearch > /dev/null
  let tsearch = tf2 - 0.4*per
  meas tran tck2 when v(ck)=thr fall=1 td=tsearch > /dev/null
  meas tran iavg avg i(vdd) from=tf2 to=tf3 > /dev/null
  let fb_mhz = 1/(tf3 - tf2)/1e6
  let first = (tf1 - trst)/per
  let restart = (tck1 - te1)/per
  let high = (tdn - tf2)/per
  let delay = (tf2 - tck2)*1e12
  let power = -iavg*vnom*1e6
  if s = 3
    echo "divm_fb_mhz_sel3 = $&fb_mhz"
  else
    let m = s + 6
    set m = "$&m"
    echo "divm_fb_mhz_m$m = $&fb_mhz"
    echo "divm_first_cycles_m$m = $&first"
    echo "divm_restart_cycles_m$m = $&restart"
    echo "divm_high_cycles_m$m = $&high"
    echo "divm_delay_ps_m$m = $&delay"
    echo "divm_power_uw_m$m = $&power"
  end
end

* CK INPUT CAPACITANCE
* charge drawn through the ck pin over one rising edge
meas tran tck when v(ck)=thr rise=10 > /dev/null
let qfrom = tck - 100p
let qto = tck + 150p
meas tran qck integ i(vcksense) from=qfrom to=qto > /dev/null
let cck = qck/vnom*1e15
echo "divm_ck_cap_ff = $&cck"

* LATE RELEASE
* rst falls 0.1 ns after a ck rise, so the synchroniser waits a whole cycle more
alter vm1 dc = vnom
alter vm0 dc = 0
alter @vrstin[pulse] = [ $&vnom 0 5.44n 40p 40p 1 2 ]
tran 5p 18n 0 5p
meas tran trst when v(rst)=thr fall=1 > /dev/null
meas tran tf1 when v(fb)=thr rise=1 td=trst > /dev/null
let first = (tf1 - trst)/per
echo "divm_first_late_cycles_m8 = $&first"
alter @vrstin[pulse] = [ $&vnom 0 4.94n 40p 40p 1 2 ]

* VDD12 SENSITIVITY AT M = 8
* every supply moves together, and the delay is read at half of the supply
foreach v 1.14 1.2 1.26
  let volts[k] = $v
  let level = $v/2
  alter vdd dc = $v
  alter vdrv dc = $v
  alter vm1 dc = $v
  alter vm0 dc = 0
  alter @vckin[pulse] = [ 0 $v 0.3n 40p 40p 585p 1.25n ]
  alter @vckid[pulse] = [ 0 $v 0.3n 40p 40p 585p 1.25n ]
  alter @vrstin[pulse] = [ $v 0 4.94n 40p 40p 1 2 ]
  alter rckbuf resistance = 0.001
  alter rckid resistance = 1e9
  tran 5p 27n 0 5p
  meas tran tf when v(fb)=level rise=2 > /dev/null
  let tsearch = tf - 0.4*per
  meas tran tc when v(ck)=level fall=1 td=tsearch > /dev/null
  let dbuf[k] = (tf - tc)*1e12
  alter rckbuf resistance = 1e9
  alter rckid resistance = 50
  tran 5p 27n 0 5p
  meas tran tf when v(fb)=level rise=2 > /dev/null
  let tsearch = tf - 0.4*per
  meas tran tc when v(ck)=level fall=1 td=tsearch > /dev/null
  let dideal[k] = (tf - tc)*1e12
  let k = k + 1
end
let d114 = dbuf[0]
let d120 = dbuf[1]
let d126 = dbuf[2]
let slope = (dbuf[2] - dbuf[0])/(volts[2] - volts[0])
let slope_ideal = (dideal[2] - dideal[0])/(volts[2] - volts[0])
echo "divm_delay_ps_v114 = $&d114"
echo "divm_delay_ps_v120 = $&d120"
echo "divm_delay_ps_v126 = $&d126"
echo "divm_delay_ps_per_v = $&slope"
echo "divm_delay_ps_per_v_ideal_ck = $&slope_ideal"

* RATIOS AT 1.3 GHZ
alter vdd dc = vnom
alter vdrv dc = vnom
alter rckbuf resistance = 0.001
alter rckid resistance = 1e9
alter @vckin[pulse] = [ 0 $&vnom 0.3n 40p 40p 0.345n 0.7692n ]
alter @vrstin[pulse] = [ $&vnom 0 3.72n 40p 40p 1 2 ]
foreach sel 0 1 2
  let s = $sel
  let m1 = vnom*(s ge 2)
  let m0 = vnom*(s eq 1)
  alter vm1 dc = m1
  alter vm0 dc = m0
  let tstop = 5e-9 + 3.2*(6 + s)*0.7692e-9
  tran 4p $&tstop 0 4p
  meas tran trst when v(rst)=thr fall=1 > /dev/null
  meas tran tf2 when v(fb)=thr rise=2 td=trst > /dev/null
  meas tran tf3 when v(fb)=thr rise=3 td=trst > /dev/null
  let ratio = (tf3 - tf2)/0.7692e-9
  let m = s + 6
  set m = "$&m"
  echo "divm_ratio_1g3_m$m = $&ratio"
end
.endc
.end
