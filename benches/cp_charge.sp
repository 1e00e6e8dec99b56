* cp_charge: pump charge per cycle against the up/dn width difference at trim 4 and 27
* tight tolerances: at the default ones the trapezoidal rule leaves a slow false gate current
* after each switch edge
.option method=trap reltol=1e-5

* BIAS FROM BGR
* bgr's icp_ref into the pump (pump bench, 2026-12-21) and its 25 uA outputs (bgr.sp), picked
* by the corner's vdd
.param icp_ref={vdd < 1.17 ? 18.08u : (vdd > 1.23 ? 22.51u : 20.15u)}
.param ib_bgr={vdd < 1.17 ? 22.38u : (vdd > 1.23 ? 27.95u : 24.99u)}
.param vcm_bgr=1.5

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Vbgr vbgr 0 {vdd25}
Iref vbgr ibias {icp_ref}
Iugp vbgr ib_ugbp {ib_bgr}
Iugn vbgr ib_ugbn {ib_bgr}
Icm vbgr ib_cmfb {ib_bgr}
Vcm vcm 0 {vcm_bgr}
Vcmp vcmp 0 {vcm_bgr + 0.15}
Vcmn vcmn 0 {vcm_bgr - 0.15}

* SWITCH DRIVES
* vdd25 levels with 50 ps edges through 200 ohm; the .control part writes the pulses of every cycle
Vup_s up_s 0 pwl(0 0 1 0)
Vupb_s upb_s 0 pwl(0 0 1 0)
Vdn_s dn_s 0 pwl(0 0 1 0)
Vdnb_s dnb_s 0 pwl(0 0 1 0)
Rup up_s up 200
Rupb upb_s upb 200
Rdn dn_s dn 200
Rdnb dnb_s dnb 200

* TRIM, POWER DOWN AND HOLD
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vpd pd 0 0
Vhold hold 0 0

* PUMP, BUFFERS AND CMFB
* zero-volt sources between the pump and the lines measure the pump charge
Xcp up upb dn dnb cp_p cp_n dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 0 cp
Vqp cp_p vcp 0
Vqn cp_n vcn 0
Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb
Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb
Xcmfb vcp vcn vcm cmc hold ib_cmfb pd vdd25 0 cmfb

* FILTER, PRESET AND RING LOAD
Xlpf vcp vcn c1p c1n 0 lpf
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset
* the ring's steering gates, 385 fF a line at tt (ring_cin.sp)
Cloadp vcp 0 385f
Cloadn vcn 0 385f

* LINE HOLD
* open in the transient; closed for the operating point that reads Icp with the lines at VCM
Rholdp vcp vcm 1e15
Rholdn vcn vcm 1e15

.ic v(vcp)={vcm_bgr} v(vcn)={vcm_bgr} v(c1p)={vcm_bgr} v(c1n)={vcm_bgr}

.control
setplot new
set store = $curplot
op
let vv = v(vdd12)
let vhv = v(vdd25)
set got1 = "$&vv"
set got2 = "$&vhv"
setplot $store
let vh = $got1
let vhv = $got2

* TIMING
* one pulse pair a cycle; the later edge at 5 ns, both fall after the reset overlap
set period = 10n
let first = 5n
let overlap = 250p
let edge = 50p
set tmax = 5p
set settle = 1
let spread = vector(8) * 0
let spread[0] = 5p
let spread[1] = -5p
let spread[2] = 20p
let spread[3] = -20p
let spread[4] = 100p
let spread[5] = -100p
let spread[6] = 300p
let spread[7] = -300p
let gain_min = 10
let gain_max = -10

foreach code 4 27
  setplot $store
  let bit = floor($code / 16) * vh
  alter vt4 dc = $&bit
  let bit = (floor($code / 8) - 2 * floor($code / 16)) * vh
  alter vt3 dc = $&bit
  let bit = (floor($code / 4) - 2 * floor($code / 8)) * vh
  alter vt2 dc = $&bit
  let bit = (floor($code / 2) - 2 * floor($code / 4)) * vh
  alter vt1 dc = $&bit
  let bit = ($code - 2 * floor($code / 2)) * vh
  alter vt0 dc = $&bit

  * ICP
  * up closed and dn open, lines held at VCM
  let on = vector(4) * 0
  let on[1] = vhv
  let on[2] = 1
  let on[3] = vhv
  let off = vector(4) * 0
  let off[2] = 1
  alter @vup_s[pwl] = on
  alter @vupb_s[pwl] = off
  alter @vdn_s[pwl] = off
  alter @vdnb_s[pwl] = on
  alter rholdp = 1
  alter rholdn = 1
  op
  let got = (i(vqp) - i(vqn)) / 2
  set icp = "$&got"
  setplot $store
  alter rholdp = 1e15
  alter rholdn = 1e15
  let icp = $icp
  let icp_ua = icp * 1e6
  echo "icp_c{$code}_ua = $&icp_ua"

  * PASSES
  * the first finds the zero-charge offset from cycles at 0 and +-10 ps; the second runs
  * that offset, then each spread beyond it, then that offset again to show what the
  * largest cycles leave behind
  let x0 = 0
  foreach pass 1 2
    setplot $store
    if $pass = 1
      let count = $settle + 3
      let offset = vector(count) * 0
      let offset[$settle] = -10p
      let offset[$settle + 1] = 10p
    else
      let count = $settle + 10
      let offset = vector(count) * 0 + x0
      let k = 0
      while k lt 8
        let offset[$settle + 1 + k] = x0 + spread[k]
        let k = k + 1
      end
    end

    * DRIVES
    let points = 2 + 8 * count
    let up_w = vector(points) * 0
    let upb_w = vector(points) * 0
    let dn_w = vector(points) * 0
    let dnb_w = vector(points) * 0
    let upb_w[1] = vhv
    let dnb_w[1] = vhv
    let k = 0
    while k lt count
      let late = first + k * $period
      let up_rise = late - (offset[k] gt 0) * offset[k]
      let dn_rise = late + (offset[k] lt 0) * offset[k]
      let fall = late + overlap
      let at = 2 + 8 * k
      let up_w[at] = up_rise - edge / 2
      let up_w[at + 2] = up_rise + edge / 2
      let up_w[at + 3] = vhv
      let up_w[at + 4] = fall - edge / 2
      let up_w[at + 5] = vhv
      let up_w[at + 6] = fall + edge / 2
      let dn_w[at] = dn_rise - edge / 2
      let dn_w[at + 2] = dn_rise + edge / 2
      let dn_w[at + 3] = vhv
      let dn_w[at + 4] = fall - edge / 2
      let dn_w[at + 5] = vhv
      let dn_w[at + 6] = fall + edge / 2
      let j = 0
      while j lt 8
        let upb_w[at + j] = up_w[at + j]
        let dnb_w[at + j] = dn_w[at + j]
        if j % 2 = 1
          let upb_w[at + j] = vhv - up_w[at + j]
          let dnb_w[at + j] = vhv - dn_w[at + j]
        end
        let j = j + 1
      end
      let k = k + 1
    end
    alter @vup_s[pwl] = up_w
    alter @vupb_s[pwl] = upb_w
    alter @vdn_s[pwl] = dn_w
    alter @vdnb_s[pwl] = dnb_w
    let stop = count * $period
    set got1 = "$&stop"
    set got2 = "$&count"
    set got3 = ( $&offset )
    tran 10p $got1 0 $tmax

    * CHARGE PER CYCLE
    * the lines are idle at each cycle's end, so the first time point past it serves
    let idiff = (i(vqp) - i(vqn)) / 2
    let moved = integ(idiff)
    let count = $got2
    let offset = vector(count) * 0
    let charge = vector(count) * 0
    let before = 0
    let k = 0
    while k lt count
      let at = floor(length(time) * mean(time lt (k + 1) * $period) + 0.5)
      let charge[k] = moved[at] - before
      let before = moved[at]
      let k = k + 1
    end
    let k = 0
    foreach value $got3
      let offset[k] = $value
      let k = k + 1
    end
    let k = 0
    while k lt count
      let ps = offset[k] * 1e12
      let fc = charge[k] * 1e15
      echo "code $code pass $pass cycle $&k: offset $&ps ps, charge $&fc fC"
      let k = k + 1
    end
    if $pass = 1
      let slope = (charge[$settle + 1] - charge[$settle]) / 20p
      let zero = (charge[$settle - 1] + charge[$settle + 2]) / 2
      let x0 = offset[$settle + 2] - zero / slope
      let x0 = floor(x0 * 1e13 + 0.5) / 1e13
      set got4 = "$&x0"
    else
      let icp = $icp
      let q0 = charge[$settle]
      let x0 = offset[$settle]
      let x0_ps = x0 * 1e12
      let q0_fc = q0 * 1e15
      let q_end_fc = charge[count - 1] * 1e15
      echo "x0_c{$code}_ps = $&x0_ps"
      echo "q0_c{$code}_fc = $&q0_fc"
      echo "q0_end_c{$code}_fc = $&q_end_fc"
      let k = 0
      let lo = 10
      let hi = -10
      foreach name p5 m5 p20 m20 p100 m100 p300 m300
        let gain = (charge[$settle + 1 + k] - q0) / (icp * (offset[$settle + 1 + k] - x0))
        echo "gain_c{$code}_$name = $&gain"
        if gain lt lo
          let lo = gain
        end
        if gain gt hi
          let hi = gain
        end
        let k = k + 1
      end
      echo "gain_c{$code}_min = $&lo"
      echo "gain_c{$code}_max = $&hi"
      set got5 = "$&lo"
      set got6 = "$&hi"
    end
    setplot $store
    if $pass = 1
      let x0 = $got4
    end
  end
  if $got5 lt gain_min
    let gain_min = $got5
  end
  if $got6 gt gain_max
    let gain_max = $got6
  end
end
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
.endc
.end
