# div2

div2 is a static master-slave divider of two CML latches in npn13G2 on vdd25. Each latch has a
clock pair with a track pair and a cross-coupled hold pair stacked on it, a 0.31 mA tail and
1.18 kΩ rppd loads, so a fully switched output swings about 0.36 V below vdd25. The master tracks
while ip is high and the slave while ip is low. The master takes the slave's output inverted, so
the pair toggles once per input cycle. op and on are the slave's outputs and carry the same CML
levels as the ring, which lets one cell serve both places in the chain.

The clock enters through emitter followers with 0.13 mA tails. They drop the clock by one vbe,
which puts the clock pairs below the data pairs with about 0.8 V across each, and they leave the
ring with a load of about 2 fF per side. Every device in the latches is a single emitter, since
0.3 mA is far below peak fT, and the divider still toggles at 16 GHz at the slow corner. We kept
that margin for extraction rather than trade it for power.

The tails are mirrored from the 25 µA ibias through a reference with 0.13 V of rppd degeneration.
Each latch tail is three Nx = 4 devices and each follower tail one Nx = 5 device, so every mirror
emitter runs at the reference's current density and the ratio holds over temperature. There is
no follower on the mirror line. The base current costs a few percent of the tail, and ibias
stays at 0.89 V, which gives bgr plenty of headroom and lets an lv NMOS do the power-down. pd
grounds the mirror line, every tail stops, and op and on rest at vdd25.

## Ports

| port | use |
|---|---|
| ip, in | CML clock in, ring op0/on0 or the previous div2 |
| op, on | CML output at half the input frequency |
| ibias | 25 µA sourced in by bgr |
| pd | high stops the divider (1.2 V level) |
| vdd25, vss | supplies |

## Figures at typical

All figures are from the schematic at tt, 27 °C, 2.5 V, from `benches/div2.sp`. The input is a
ring-like source, 0.35 V per side below vdd25 through 400 Ω, with 40 ps edges at 3.2 GHz. It drives
div2, div2 and cml2cmos in a chain. outb of cml2cmos drives a real sg13g2_dfrbp_1, and out drives a
60 fF stand-in for divm, its measured clock-input capacitance. bgr is replaced by VBG/R in rppd
mirrored into each ibias (25 µA at typical). The frequency limits come from a sine input of the
same swing, counted over 24 input cycles.

| figure | value | deck |
|---|---|---|
| first and second output frequency at 3.2 GHz in | 1.600 GHz, 0.800 GHz | div2.sp |
| output swing per side, first div2 (peak to peak) | 434 mV | div2.sp |
| output common mode below vdd25, first div2 | 183 mV | div2.sp |
| output swing per side, second div2 into cml2cmos | 352 mV | div2.sp |
| power per divider | 2.20 mW | div2.sp |
| duty of the converted ÷4 clock | 49.7 % | div2.sp |
| highest input frequency divided (top of the sweep) | 20 GHz or more | div2.sp |
| lowest input frequency divided, sine input | 0.2 GHz | div2.sp |
| input capacitance per side at 3.2 GHz | 2.0 fF | div2.sp |
| power with pd high | below 1 nW | div2.sp |
| wake, pd falling to 90 % of supply current | 4.1 ns | div2.sp |

The peak-to-peak swing includes about 33 mV of clock feedthrough above vdd25. The swing of the
second divider is lower because cml2cmos loads it with 43 fF per side.

| corner | highest, lowest frequency | swing, common mode below vdd25 | power |
|---|---|---|---|
| slow (ss, 125 °C, 2.375 V) | 16 GHz, 0.3 GHz | 389 mV, 167 mV | 1.72 mW |
| typical | 20 GHz or more, 0.2 GHz | 434 mV, 183 mV | 2.20 mW |
| fast (ff, −40 °C, 2.625 V) | 20 GHz or more, 0.2 GHz | 453 mV, 191 mV | 2.67 mW |

The required 1.5 to 5 GHz is divided at every corner, and each divider stays under 3.5 mW.
Below the lowest frequency a slow sine holds the clock pairs balanced long enough for the two
latches to oscillate on their own, and the output picks up extra edges.

## Failures

- The first mirror ran the tails at four times the reference's emitter density. The vbe mismatch
  grew with temperature, and in a scratch bench the swing at 3 GHz was 336 mV at slow and 457 mV at
  fast against 409 mV at typical. Running every mirror emitter at the reference density fixed it.
- Transients with a step limit of 10 to 40 ps stopped with "timestep too small" in a follower, where the
  npn self-heating node returned NaN. The sweeps now hold the step to 5 ps.
- Counting edges on samples at 50 per input cycle missed glitches of about 100 ps at low input
  frequencies. The 5 ps step also fixed that.
- In benches/cml2cmos.sp a div2 used as the clock source made the operating point fail at the
  slow corner with vdd12 at 1.2 V, again with NaN in the npn self-heating. The same divider
  converges on its own and in this bench, so we replaced it with a resistive source there. Larger
  decks with several div2 may need the same care.
