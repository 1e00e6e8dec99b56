# cmfb

The CM amplifier holds the mean of vcp and vcn at vcm by setting the pump's sink current. It
senses both lines at MOS gates only and returns a signed current into cmc, the gate node of the
pump's sinks. The pump feeds cmc with its own nominal Icp/4, so the amplifier's output is zero when
sources and sinks already balance, and it only corrects what is left.

## Design

- Sensing. There is one NMOS pair per line against vcm. Each side of a pair has its own 10 µA
  tail, and the two sources are joined by 18.7 kΩ of rppd. The degeneration keeps each pair close
  to linear over the ±0.2 V that a line moves in lock, and because the two pairs see equal and
  opposite differential inputs, their differential terms cancel at any vd.
- 0.3 pF of cap_cmim across each degeneration resistor puts a zero near 29 MHz in the pairs'
  transconductance. It gives back the phase that the pole at cmc takes near the CM crossover. That
  pole falls with the pump's code, because the cmc diode and the sinks scale with the trim, so
  the margin is least at the lowest code. More degeneration would lower the crossover instead, but
  the CM error in lock grows as the loop's DC gain falls.
- NMOS inputs work with lines down to 0.8 V (VCM = 1.0 V with the lines 0.2 V below) and up to
  the top of the VCM range.
- Output. The sense drains feed a PMOS mirror that sources into cmc. The reference drains feed a
  second PMOS mirror and an NMOS mirror that sinks the same amount from cmc. Each mirror is
  10/0.5 µm or 5/0.5 µm, so its pole stays far above the CM crossover.
- The CM loop's integrator is the line capacitance, about 2.25 pF per line, because the filter's
  series branch carries no common mode. The sinks only reach the lines while up or dn is closed, so
  in lock the loop gain is about 3 % of its value with the pump held on.
- pd shorts the bias diode and every branch stops. The pump pulls cmc low at the same time.
- hold (tied to div_rst) shorts the bias diode in the same way while the pump is held. The sinks
  then reach only the dummies, so the lines' common mode is not in the loop, and cmc sits on the
  pump's own Icp/4 diode, the replica of the sink bias. The amplifier restarts within a few ns of
  release, before the first reference edge.

## Ports

| port | function |
|---|---|
| vcp, vcn | control lines, gates only |
| vcm | CM reference from bgr, gates only |
| cmc | correction current into the pump's sink gate node |
| hold | 1.2 V logic, high stops the amplifier while the pump is held |
| ibias | 25 µA sourced by bgr |
| pd | 1.2 V power-down, high stops every current |
| vdd25 | supply |
| vss | ground |

## Results

The figures come from the schematic with the estimated wire loads. benches/cmfb.sp connects the
real pump with both switch pairs held closed, both ugb, the real lpf, the real preset (off) and
385 fF per line for the ring's steering gates (ring_cin.sp at tt). Held on is the highest gain the
CM loop can have. The deck runs at trim codes 4 and 27, the ends of the window that the trim may
pick, with bgr's currents and vcm for the corner (bgr.sp), and the row cm_margin holds its least
margin at 60° or more. The loop is broken with equal series sources at the two cmfb inputs, which
inject pure common mode. A 10 MΩ resistor in series with a bench source sets vd for the operating
point without carrying common mode. The table comes from `make bench-cmfb CORNER=tt` (slow, fast)
on 2026-12-21.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| CM phase margin, pump held on, code 4 | 76.5° | 73.4° | 77.2° | ≥ 60° |
| CM phase margin, pump held on, code 27 | 88.6° | 85.5° | 89.2° | ≥ 60° |
| CM loop crossover, code 4 and 27 | 21.1, 24.7 MHz | 16.3, 18.9 MHz | 26.3, 31.0 MHz | |
| CM loop gain at 1 kHz, code 4 and 27 | 74.2, 72.5 dB | 75.0, 72.3 dB | 71.1, 68.1 dB | |
| static CM error, VCM 1.0 to 1.5 V and vd −0.4 to +0.4 V, code 4 and 27 | 6.1, 3.0 mV | 8.7, 4.9 mV | 4.3, 1.5 mV | ≤ 20 mV |
| CM error at bgr's VCM, code 4 and 27 | −5.5, −2.6 mV | −7.8, −4.3 mV | −4.0, −1.3 mV | |
| cmc at bgr's VCM, code 4 and 27 | 0.680, 0.747 V | 0.636, 0.718 V | 0.681, 0.741 V | |
| input capacitance per line at 10 MHz | 15.3 fF | 15.3 fF | 15.4 fF | |
| power | 201 µW | 171 µW | 238 µW | |

Before the zero (the same deck at trim 16 and VCM 1.2 V, after the pump's reference and the
buffers changed on 2026-12-21) the margin read 52.8°, 53.9° and 50.4° at tt, slow and fast.

The preset joined the deck in place of part of its 0.3 pF stand-in. Its release dummies put about
0.45 pF on each C1 plate, and in common mode the filter's resistor and that capacitance form a
branch that adds phase near the crossover, which took the margin from 62.0° to 71.9° at tt. The
pump's sinks at twice the hv minimum length then took it to 58.3°, and the degeneration of
18.7 kΩ (from 13 kΩ) brought it to the figures above.

benches/cm_release.sp holds the pump with div_rst and the preset at sel = 1 for 55 ns, then
releases both, with ref and fb together at 100 MHz through the real PFD and shifters, bgr's
currents and vcm for the corner (the three levels behind 500 Ω) and 385 fF per line for the ring.
It reads the lines' common mode against vcm for 1.5 µs after the release, about five time
constants of the CM loop in lock, where it acts only during the reset pulse.

The figures below come from `make bench-cm_release CORNER=tt` (slow, fast) on 2026-12-21, at
trim 16. The step is read after the gates have opened and before the first pump pulse, the lock
figures as means over whole reference cycles, and the drift as the change between the last two
100 ns windows.

| figure | tt | slow | fast |
|---|---|---|---|
| lines' common mode held, against vcm | 0.0 mV | 0.0 mV | 0.0 mV |
| step at release, before the first pulse | +1.8 mV | +3.9 mV | +0.9 mV |
| worst cycle in lock | +5.4 mV | +19.4 mV | +1.3 mV |
| last 100 ns, 1.5 µs after the release | +5.4 mV | +19.4 mV | +1.3 mV |
| drift over the last 100 ns | 0.02 mV | 0.07 mV | 0.01 mV |
| spike within 1 ns of the release edge | −11.2 mV | −4.1 mV | −20.8 mV |
| cmc held, in lock | 0.712, 0.719 V | 0.675, 0.694 V | 0.710, 0.712 V |

Before the dummies (the same deck with the release at 60 ns, at tt) the common mode fell by 21 mV
within 5 ns of the release and was still −19.3 mV after 300 ns, with hold or without it
(−18.6 mV). cmc moved by only 15 mV between hold and lock in either case, so it never ran to a
rail. The spike comes from the switches' own gate edges and lasts under 1 ns.

## Misses

- In lock the lines' common mode settles 19.4 mV above vcm at slow (5.4 mV at tt), against
  8.7 mV with the pump held on. The CM loop acts only while the switches conduct, so the charge
  that the switch edges put on the lines each cycle leaves a larger error than the static one. It
  is inside the 20 mV budget with 0.6 mV to spare at slow.

## Failures

- The first output mirrors were 20/1 µm and put poles near 50 MHz, which gave 55.6° with the pump
  held on. 10/0.5 µm mirrors gave 74°. The wider sinks that the pump needed later brought it to
  68°, and cutting the degeneration from 20 kΩ to 13 kΩ for a quarter more gain brought it to
  62°.
- With the pump's sinks at 0.9 µm the margin with the pump held on fell to 58.3° at tt with
  13 kΩ of degeneration, and 16 kΩ left 59.3° at fast. 18.7 kΩ gives 62.1° at fast, and the
  static CM error stays within 5.5 mV.
- With the pump back at 47 µA and its buffers' RC dummies, the margin with the pump held on fell
  to 52.8°, 53.9° and 50.4° at tt, slow and fast at trim 16, and lower at trim 4, where the cmc
  diode and the sinks are smallest and the pole at cmc lowest. A 0.3 pF zero across each
  degeneration resistor gives 73.4° or more at codes 4 and 27.
