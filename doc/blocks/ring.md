# ring

The ring is three CML stages of npn13G2 on vdd25, connected straight round, each stage inverting.
Every stage has a fast path, a differential pair driven by the previous stage, and a slow path, a
cross-coupled pair on the same rppd loads. Moving tail current from the fast pair to the
cross-coupled pair adds hysteresis and slows the stage, while the total current, and so the swing,
stays constant. Frequency is close to linear in the share of current that the fast pair carries.

Only a small share has to move over vd = ±0.4 V, so most of the current is fixed. Each stage has
a fixed 0.61 mA tail on the fast pair and 0.19 mA on the cross-coupled pair, and two steered tails
of 0.14 mA (ring_cin.sp). The steered tails feed the sources of an hv NMOS pair (100/0.9 µm, gates
at vcp and vcn) joined by about 4 kΩ of rppd. The resistor, not the MOS pair, sets how much current
crosses over, which keeps the tuning curve straight and makes Kvco follow the VBG/R bias. The NMOS
pair carries only the steered current, so its gate-source drop stays at 0.91 V and the steered
tails keep their headroom. Because the sources follow the gates, most of the gate capacitance is
bootstrapped, and the control lines see no DC load.

The bias mirror takes 25 µA into a degenerated reference npn and buffers the tail bases with a
follower, so the tails' base current does not load the reference. pd sinks the reference current
through an hv NMOS (the ibias node sits at 1.66 V, ring_cin.sp), which starves the follower and stops every
tail; the outputs then rest at vdd25.

Each output carries a fixed MIM capacitor and a binary band bank (unit 3.55 µm square, then 1, 2
and 4 units) switched to vss by lv NMOS. The fixed capacitor is the room at the top: an early
draft without it ran at 7.6 GHz with the band capacitors off, and it is meant to be cut back after
extraction to restore the band plan. The switch gates are driven by inverters powered from vfilt, a copy of
vdd12 through about 2 MΩ of rppd and an 80 × 40 µm hv MOS capacitor. An lv PMOS shorts the resistor while bypass is high.

We chose VCM = 1.5 V. The steered tails sit at about VCM − 0.9 V, and at vd = −0.4 V the low line
is at 1.3 V, which leaves 0.37 V across the steered npn (ring_cin.sp), just clear of saturation.
Every 0.1 V less of VCM takes 0.1 V from that, so a lower VCM saturates the steered tails at the
ends of the range.

## Ports

| port | use |
|---|---|
| vcp, vcn | control pair, hv gates only, vd = vcp − vcn up means frequency up |
| op0..op2, on0..on2 | stage outputs; op0/on0 drive div2, op1/on1 drive outbuf |
| band2..band0 | band code, 1.2 V levels, 0 slowest and 7 fastest |
| bypass | high shorts the band filter resistor |
| ibias | 25 µA sourced in by bgr |
| pd | high stops the ring and its tails |
| vdd12, vdd25, vss | supplies |

## Figures at typical

All figures are from the schematic at tt, 27 °C, with an ideal 25 µA bias and VCM = 1.5 V in place
of bgr, the real div2 on op0/on0 and an 8 fF per side estimate for outbuf. The osc figures are
from `python3 benches/osc.py --corner tt --ideal-bias`; the others from `benches/block.py`.

| figure | value | deck |
|---|---|---|
| lowest frequency, band 0 at vd = −0.4 V | 1.661 GHz | osc.py |
| highest frequency, band 7 at vd = +0.4 V | 4.390 GHz | osc.py |
| band span over ±0.4 V, band 0 and band 7 | 30.5 % and 23.3 % | osc.py |
| least overlap of neighbouring bands | 49.1 % | osc.py |
| Kvco secant over ±0.3 V, band 0 to band 7 | 747 to 1154 MHz/V | osc.py |
| largest slope deviation from the secant | 3.7 % (band 0) | osc.py |
| largest lock vd for 2.4, 2.8 and 3.2 GHz | 0.124 V | osc.py |
| least Kvco at a lock point | 864 MHz/V | osc.py |
| power, both rails | 8.20 mW | osc.py |
| vdd25 sensitivity, worst band | +2521 ppm/V | osc.py |
| vdd12 step sensitivity, worst band | −11.9 ppm/V | osc.py |
| VCM sensitivity, worst band | 19.1 MHz/V | osc.py |
| output swing per side, common mode | 0.30 to 0.31 V, 2.30 V | osc.py waveforms |
| control-line capacitance at 10 MHz | 385 fF per line | ring_cin.sp |
| vdd25 current, at rest | 3.28 mA | ring_cin.sp |
| vdd25 current in pd | 0.1 nA | ring_cin.sp |
| band filter corner | 5.86 kHz | ring_band.sp |
| vfilt, settled | 1.1998 V | ring_band.sp |
| vfilt settled to 1 %, power-up with bypass | 0.050 µs | ring_band.sp |
| vfilt settled to 1 %, power-up without bypass | 105 µs | ring_band.sp |
| vfilt dip at the band 3 to 4 step, and settling with bypass | 1.66 %, 0.001 µs | ring_band.sp |
| static vdd12 sensitivity, band 0, vfilt settled | −27270 ppm/V | ring_band.sp |
| frequency settled to 0.1 %, power-up with bypass | 38 ns | ring_band_freq.sp |
| frequency settled to 0.1 % after the band step | 7.5 ns (one window) | ring_band_freq.sp |

The targets 2.4, 2.8 and 3.2 GHz fall in bands 2, 4 and 5, each within 0.13 V of vd = 0. The
bands follow the binary code, so the step from band 3 to band 4 is the smallest.

## Corners

We ran bands 0 and 7 of the osc bench at slow and fast
(`benches/osc.py --corner slow --ideal-bias --bands 0,7`, and the same at fast).

| figure | slow | typical | fast |
|---|---|---|---|
| band 0 at vd = −0.4 V | 1.345 GHz | 1.661 GHz | 2.055 GHz |
| band 7 at vd = +0.4 V | 3.384 GHz | 4.390 GHz | 5.688 GHz |
| Kvco band 0, band 7 | 509, 806 MHz/V | 747, 1154 MHz/V | 1090, 1645 MHz/V |
| largest slope deviation | 3.3 % | 3.7 % | 4.4 % |
| power | 7.41 mW | 8.20 mW | 8.89 mW |
| vdd25 sensitivity, worst of the two bands | +9184 ppm/V | +2521 ppm/V (all bands) | −4786 ppm/V |
| vdd12 step sensitivity | −17.4 ppm/V | −11.9 ppm/V | −9.0 ppm/V |
| VCM sensitivity | 10.1 MHz/V | 19.1 MHz/V | 33.3 MHz/V |

The ring moves by −23 % at slow and +30 % at fast. The slow top, 3.38 GHz, is short of the
3.5 GHz we aimed for but above 3.2 GHz, and the fast bottom, 2.06 GHz, is below 2.2 GHz. At fast,
band 7's Kvco is 1645 MHz/V, above 1300 MHz/V, and the vdd25 sensitivity is over 3500 ppm/V at both
corners.

## Figures that miss

- The control lines carry 385 fF each, most of the 0.45 pF that the plan allows for every
  parasitic on a line. Halving the steering width or its length brings it to 213 fF (a scratch
  run of the same deck), at the cost of about 40 mV of tail headroom or of flicker noise.
- The static vdd12 sensitivity is −27270 ppm/V in band 0, because the switch resistance follows
  the gate drive. The filter stops it at the supply-noise frequencies: at 1 MHz the first-order
  corner at 5.86 kHz leaves 160 ppm/V, inside 200 ppm/V. A slow drift of vdd12 is taken out by the
  loop. The osc bench steps vdd12 after the ring has started, so it reads the filtered value.
- The swing is 0.30 V per side, the low end of the 0.3 to 0.4 V convention, because neither pair
  switches its whole current in the interpolating stage.
- At slow, band 7 tops out at 3.38 GHz against the 3.5 GHz aimed for, and the vdd25
  sensitivity reaches +9184 ppm/V (slow) and −4786 ppm/V (fast) against 3500 ppm/V. At fast,
  band 7's Kvco is 1645 MHz/V. The corner runs cover bands 0 and 7 only.
- The low end, 1.66 GHz, is below the plan's 1.9 GHz. We kept it so that the fast corner's lowest
  band still reaches 2.4 GHz with margin.

## Failures

- The first ring latched instead of oscillating. The fast pair's collectors made each stage
  non-inverting, and three such stages hold any state. Swapping the collectors fixed it.
- Steering the whole tail through the hv pair does not fit: a 100/0.9 µm device already needs 1.0 V
  of gate-source drop at 0.4 mA with its source at 0.4 V, which leaves the npn tail saturated at
  any VCM in range. We split the tail into fixed tails and a small
  resistor-degenerated steered part.
- Band 0 moved by −9090 ppm/V of vdd25 (osc.py). The 10-emitter fast tail and the steering drains load the
  emitter node with junction capacitance, and that node follows vdd25. A 4-emitter fast tail
  brought band 0 to −1585 ppm/V.
- The static vdd12 sensitivity of band 0 is −27270 ppm/V. The first filter, 1 MΩ with half the
  capacitance, had a quarter of the time constant and would have let about four times 160 ppm/V
  through at 1 MHz. We doubled both, for a corner of 5.86 kHz.
- With the bgr cell in the netlist, the osc bench's transient operating point failed with NaN
  inside bgr. By-hand runs use `--ideal-bias`; under signoff the bench uses bgr as it is.
- The first band-filter deck simulated six ring instances in every transient and ran for over
  13 minutes before we stopped it. It is now two decks, one with the rings off for the filter and
  one running a single ring whose controls are switched between the two cases.
