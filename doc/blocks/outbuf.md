# outbuf

The output buffer is two CML stages of npn13G2 on vdd25, taken from the ring's stage-1 outputs.
The first stage is a single-emitter pair with a 0.38 mA tail and 1 kΩ loads. It is there only to
keep the load on the ring small. The second stage, a two-emitter pair with a 1.5 mA tail and 250 Ω
loads, drives the pads. Its RC with 100 fF and the next input is about 30 ps, so the 3.2 GHz
fundamental loses little and the swing stays near the DC value of 0.37 V per side.

The pairs take their bases straight from the previous stage, as the ring does, so every net sits
between vdd25 and about vdd25 − 0.4 V and the forward base-collector bias never exceeds the swing.
We did not put followers in front of the pairs. They would drop the emitters to about 0.6 V and
leave 1.9 V across an off transistor, above the vce_max of 1.6 V in the kit's npn13G2 model.

The tails are mirrored from the 25 µA ibias through a degenerated reference (0.2 V) and a follower
that drives the tail bases. The follower keeps the base current of the 1.5 mA tail out of the
reference, which matters at the slow corner where β falls to about 270. ibias then rests at
1.72 V (1.85 V at the fast corner), about where the ring's own ibias sits. pd pulls ibias low
through an hv NMOS, which stops the follower and every tail, and both outputs rest at vdd25.

## Ports

| port | use |
|---|---|
| ip, in | CML input from ring op1, on1 |
| op, on | CML output, swing below vdd25 |
| ibias | 25 µA sourced in by bgr |
| pd | high stops the buffer (1.2 V level) |
| vdd25, vss | supplies |

## Figures at typical

All figures are from the schematic at tt, 27 °C, 2.5 V, from `benches/outbuf.sp`. The input is a
ring-like source, 0.35 V per side below vdd25 through 400 Ω, and the load is a second outbuf plus
100 fF on each side. bgr is replaced by VBG/R in rppd mirrored into ibias (25 µA at typical).

| figure | value | deck |
|---|---|---|
| swing per side at 3.2 GHz, 40 ps input edges (least of op, on) | 394 mV | outbuf.sp |
| swing per side at 3.2 GHz, sine input | 399 mV | outbuf.sp |
| output common mode below vdd25 | 198 mV | outbuf.sp |
| power from vdd25 | 4.85 mW | outbuf.sp |
| input capacitance per side at 3.2 GHz, differential drive | 12.7 fF | outbuf.sp |
| power with pd high | below 1 nW | outbuf.sp |
| wake, pd falling to 90 % of supply current | 0.52 ns | outbuf.sp |

At the slow corner (ss, 125 °C, 2.375 V) the swing is 358 mV at 3.84 mW, and at the fast corner
(ff, −40 °C, 2.625 V) 419 mV at 5.94 mW. Every budget is met at all three corners. The ring's
bench carries an 8 fF estimate for this input, and the figure above is 12.7 fF.

## Failures

- The first cut fed the tail bases straight from ibias. At the slow corner the tails' base current
  took about a fifth of the reference, and the swing fell to 284 mV. The follower in front of the
  tail bases brought it back to 358 mV.
