# ring

The ring is three CML stages of npn13G2 on vdd25, connected straight round, each stage inverting.
Every stage has a fast path, a differential pair driven by the previous stage, and a slow path, a
cross-coupled pair on the same 300 Ω rppd loads. Moving tail current from the fast pair to the
cross-coupled pair adds hysteresis and slows the stage, while the total current, and so the swing,
stays constant. Frequency is close to linear in the share of current that the fast pair carries.

Only a small share has to move over vd = ±0.4 V, so most of the current is fixed. Each stage has
a fixed 0.6 mA tail on the fast pair and 0.225 mA on the cross-coupled pair, and two steered tails
of 0.15 mA. The steered tails feed the sources of an hv NMOS pair (100/0.9 µm, gates at vcp and vcn)
joined by 4 kΩ of rppd, which sets how much current crosses over and keeps the tuning curve
straight. Each steering drain reaches its emitter node (ef or es) through 0.85 kΩ of rppd.

## Bias and temperature

bgr sources a PTAT 75 µA at 27 °C into ibias. It enters one npn reference emitter over 1.73 kΩ
(0.13 V), and a follower drives the tail bases, so the tails' base current stays out of ibias.
Every tail runs at the reference's 75 µA per emitter: Nx 8, 3 and 2 for the fast, slow and steered
tails, each emitter over its own 1.73 kΩ unit. The split between the tails therefore holds over
temperature, and the PTAT current holds the swing over VT. pd sinks ibias through an hv NMOS, which
starves the follower and stops every tail; the outputs then rest at vdd25.

The steered current is vd over a resistor, so Kvco falls about as 1/T while the tails rise with
it.

## Emitter nodes and vdd25

The frequency depends on the capacitance of ef and es: a switching pair's common emitter node
speeds the stage as it gets more capacitance, by about 0.1 to 0.3 % per fF. The steering drains put
about 45 fF on those nodes, falling about 5 fF/V as vdd25 lifts them, which alone moved the ring by
−12000 to −18000 ppm/V. The 0.85 kΩ drain resistors hide most of that capacitance from ef and es,
and the 300 Ω loads keep the dip of ef at each transition clear of the steering pair's saturation at
slow. What is left comes from the switching transistors' collector-substrate junctions (positive)
and the tails' collector junctions (negative).

## Band switches

Each output carries a fixed MIM capacitor and a binary band bank (unit 3.55 µm square, then 1, 2 and
4 units) switched to vss by lv NMOS. The fixed capacitor is the reserve that the drawn ring will
trim to restore the band plan; it is unchanged at 7.4 µm square (about 83 fF).

The switch gates are driven from vswf, a copy of vsw (bgr's VBG at the top level) through 200 kΩ
into a 10 pF hv MOS capacitor. Each bit passes three inverters on vswf, so the last stage, which
holds the switch gates against the ring's ripple, is driven from VBG levels alone, and the first
stage's PMOS is an hv device, whose leakage does not pull vswf while the band inputs (vdd12) sit
below VBG. A band change draws its gate charge from the 10 pF, which dips by 26 to 35 mV and
recovers through the 200 kΩ over about 2 µs. The frequency follows the gate level by 23000 to
38000 ppm/V, so the dip holds the ring about 0.1 % off for that time.

We keep VCM = 1.5 V. The steered tails sit at about VCM − 0.9 V, and at vd = −0.4 V the low line
leaves 0.23 to 0.42 V across the steered npn (ring_cin.sp), which is soft saturation at slow.

## Ports

| port | use |
|---|---|
| vcp, vcn | control pair, hv gates only, vd = vcp − vcn up means frequency up |
| op0..op2, on0..on2 | stage outputs; op0/on0 drive div2, op1/on1 drive outbuf |
| band2..band0 | band code, 1.2 V levels, 0 slowest and 7 fastest |
| vsw | VBG, the band-switch drivers' level, no DC current |
| ibias | 75 µA PTAT at 27 °C sourced in by bgr, node near 1.7 V |
| pd | high stops the ring and its tails |
| vdd25, vss | supply and ground |

## Results

All figures come from the schematic with estimated wire loads, run on 2026-12-21. The osc figures
are from `python3 benches/osc.py --corner CORNER`, repeated after the merge of main under
`signoff sim signoff/sporl.toml osc --corner CORNER` with the same figures, with bgr's bias, the real div2 on op0/on0 and
outbuf on op1/on1. The lines are fed into the filter's 1.8 pF through 50 Ω, and each setting is held
for 3 ns and read over its last 2 ns, which agrees with an 11 ns run at the same setting within
0.01 %. The band changes earlier in the same run still move a window by up to 0.1 % (doc/failures.md).
vdd25 is read band by band from each band's own operating point at ±50 mV. The vdd25 rows are from
`python3 benches/osc.py --corner CORNER` on 2026-12-21, after those runs were given their band
inputs (doc/failures.md). Slow and fast are over the 3500 ppm/V row. No row reads the vdd12 and
common-mode figures, so CI leaves them out and `make osc-sensitivities` prints them. The
ring_drift figures are from `python3 benches/ring_drift.py --corner tt --record
doc/ring_drift_tt.md` and its signoff run, ring_band's from its signoff runs, and the others from
`make bench-NAME CORNER=CORNER`. The decks hold a PTAT 75 µA stand-in for bgr.

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| band 0 at vd = −0.4 V (f_min_ghz) | 1.809 GHz | 1.555 GHz | 2.109 GHz | osc.py |
| band 7 at vd = +0.3 and +0.4 V | 4.289, 4.418 GHz | 3.463, 3.541 GHz | 5.330, 5.537 GHz | osc.py |
| least overlap of neighbouring bands | 55.2 % | 41.8 % | 65.3 % | osc.py |
| largest lock vd for 2.4, 2.8 and 3.2 GHz | 0.083 V | 0.139 V | 0.133 V | osc.py |
| Kvco secant over ±0.3 V, band 0 to band 7 | 726 to 1259 MHz/V | 451 to 767 MHz/V | 1150 to 2007 MHz/V | osc.py |
| least Kvco at a lock point | 808 MHz/V | 611 MHz/V | 1115 MHz/V | osc.py |
| largest slope deviation from the secant | 2.3 % | 1.5 % | 3.2 % | osc.py |
| power, largest over the settings | 8.57 mW | 9.44 mW | 7.84 mW | osc.py |
| vdd25, static, worst band | 3264 ppm/V (band 5) | 3997 ppm/V (band 6) | 4035 ppm/V (band 5) | osc.py |
| vdd25, static, band 0 and band 7 | 2316, 3176 ppm/V | 2976, 3898 ppm/V | 3165, 3751 ppm/V | osc.py |
| vdd12 on the band inputs, worst band | 2.6 ppm/V | 3.4 ppm/V | 3.3 ppm/V | osc.py --sensitivities |
| control common mode, worst band | −6.4 MHz/V | −6.7 MHz/V | −8.2 MHz/V | osc.py --sensitivities |
| vdd12, static, band by band, worst | 0.0 ppm/V | 8.7 ppm/V | 0.0 ppm/V | ring_band.sp |
| vdd12 at 1 MHz, bound | 4.3 ppm/V | 15.3 ppm/V | 3.7 ppm/V | ring_band.sp |
| VBG on vsw, worst band | 26500 ppm/V | 38000 ppm/V | 23400 ppm/V | ring_band.sp |
| vdd12 to the switch gates at 1 MHz | 1.6×10⁻⁴ | 1.7×10⁻⁴ | 1.6×10⁻⁴ | ring_band.sp |
| band 3 to 4, within 0.1 % | 1.8 ns | 1.8 ns | 1.0 ns | ring_band.sp |
| vswf dip at that step | 29 mV | 26 mV | 35 mV | ring_band.sp |
| pd release to 0.1 %, no current kick | 0.92 ns | 4.1 ns | 1.2 ns | ring_band_freq.sp |
| control-line capacitance at 10 MHz | 397 fF | 396 fF | 407 fF | ring_cin.sp |
| steered tail's Vce at vd = −0.4 V | 0.33 V | 0.23 V | 0.42 V | ring_cin.sp |
| ibias node | 1.69 V | 1.58 V | 1.76 V | ring_cin.sp |
| vdd25 current in pd | 0.1 nA | 3.4 µA | 0.1 nA | ring_cin.sp |

At tt the tails carry 0.600, 0.225 and 0.149 mA for a 75 µA reference (ring_cin.sp). The vdd12
figure at 1 MHz is the static figure plus the VBG sensitivity times the coupling from vdd12 onto
the switch gates and vswf at 1 MHz (an ac run at rest), which bounds it because vdd12 reaches the
ring through nothing else. Static vdd12 figures of 0.0 mean that the runs at ±50 mV read the same
frequency to the last printed digit.

At the four crossings of the corners (`python3 benches/crossings.py --only ring`, 2026-12-21,
ring_band.sp under signoff sim), the static vdd12 figure is at most 33.9 ppm/V (fast transistors
at 125 °C with the low rails) and the 1 MHz bound at most 52.3 ppm/V (slow transistors at
−40 °C), both within 200 ppm/V. doc/crossings.md still holds the ring of the first loop, whose
band-switch gates ran from vdd12 through their filter.

The targets fall in bands 2, 4 and 5 at tt, bands 4, 6 and 7 at slow, and bands 0, 1 and 3 at fast,
each within 0.14 V of vd = 0. Slow band 7 meets 3.2 GHz at vd = −0.04 V and reaches 3.46 GHz at
+0.3 V, 8 % above 3.2 GHz with the reserve capacitor in place.

## Temperature

ring_drift.py picks the band nearest each target at vd = 0 at −40 °C and at 125 °C, as the search
does, and reads the lock point in that band at the other extreme (tt, 2026-12-21).

| figure | value |
|---|---|
| largest \|vd\| at the other extreme (vd_other_max) | 0.109 V |
| least Kvco there (kvco_other_min_mhz_v) | 625 MHz/V |
| drift at vd = 0, band 0 to band 7 | −60 to −171 ppm/K |
| Kvco at a target's lock point in the same band, −40 °C over 125 °C | 1.69 to 1.70 |

The Kvco row compares, for each target, the lock points of doc/ring_drift_tt.md in the band picked
at both extremes (bands 2, 4 and 5). With the codes held the loop gain moves with it
(doc/architecture.md).

doc/ring_drift_tt.md holds every band and crossing.

## Bench cost

Measured with /usr/bin/time on this machine on 2026-12-21, one ngspice thread each, after the
merge of main. osc, ring_drift and ring_band ran under `signoff sim signoff/sporl.toml BENCH
--corner CORNER`, two benches side by side, and the other decks under `make bench-NAME`.

| bench | tt | slow | fast |
|---|---|---|---|
| osc.py, CPU and wall | 398 s, 6.6 min | 350 s, 5.8 min | 446 s, 7.4 min |
| ring_drift.py, CPU and wall (two runs side by side) | 219 s, 2.0 min | | |
| ring_band.sp, CPU | 65 s | 82 s | 78 s |
| ring_band_freq.sp, CPU | 20 s | 24 s | 32 s |
| ring_cin.sp, CPU | 1 s | 1 s | 1 s |

osc.py holds each vd level, each common-mode step and each band in a window of its own, in one run
for the sweep and the common mode, one run for each vdd12 step and one run per band for each vdd25
step, where the old bench took about 156 s of CPU per band at tt.

## Figures that miss

- Kvco at the 3.2 GHz lock point is 767 MHz/V at slow (band 7) and 1405 MHz/V at fast (band 3),
  outside the plan's 800 to 1300 MHz/V. Kvco falls as the chip warms, and slow is hot while fast is
  cold. Three attempts are recorded in doc/failures.md.
- The drift at vd = 0 is −171 ppm/K in band 7, above the 150 ppm/K budget. Bands 0 to 6 are
  within it (band 6 at −134 ppm/K), and the drift rows hold.
- The ring's bias follows the Brokaw core's PTAT current, whose supply rejection is 22 to 26 dB
  near 1 MHz (bgr_psrr.sp). The ring's frequency moves 0.05 to 0.07 of its bias current's relative
  change (ideal bias ±5 %, tt, bands 0, 4 and 7), so that is an estimated 2500 to 4000 ppm/V of
  vdd25 near 1 MHz besides the static figure. osc reads only the static figure.
- Power at slow is 9.44 mW with the bias at 125 °C, 6 % below the 10 mW budget.
- At slow the steered tails sit 0.23 V above saturation at vd = −0.4 V, and the vdd25 current in pd
  is 3.4 µA at 125 °C.
- The control lines carry about 400 fF each, most of the 0.45 pF that the plan allows for every
  parasitic on a line.
- The band step leaves vswf about 30 mV low, recovering over about 2 µs, which holds the frequency
  about 0.1 % off after the first nanoseconds.

## Failures

The failures met while fixing the ring's temperature, supply and band-switch figures are in
doc/failures.md. Earlier ones, kept here for the design's history:

- The first ring latched instead of oscillating. The fast pair's collectors made each stage
  non-inverting. Swapping the collectors fixed it.
- Steering the whole tail through the hv pair does not fit: a 100/0.9 µm device already needs 1.0 V
  of gate-source drop at 0.4 mA. The tail is split into fixed tails and a small steered part.
- A 10-emitter fast tail on ef moved band 0 by −9090 ppm/V of vdd25 (junction capacitance on a node
  that follows vdd25).
