# lpf

The loop filter is the plan's series-RC-plus-shunt filter, built differentially. Each control
line reaches its C1 plate through 6.5 kΩ, the two plates face each other across 23.5 pF, and
each line has its own C2 to vss. In differential mode the middle of C1 is a virtual ground, so
each half circuit sees R = 6.5 kΩ, C1 = 47 pF and C2 = 1.71 pF from this cell. The other blocks
on the line add about 0.54 pF to make the 2.25 pF of the loop design.

## Design

- The zero resistor is rppd in four 1.625 kΩ segments per side (w = 2 µm, l = 12.32 µm). Short
  segments fold easily and let the two sides interleave in the drawn cell.
- C1 is sixteen cap_cmim units, 31.2 µm square (1.465 pF each). Eight face each way, so each plate
  carries eight bottom plates and the bottom-plate parasitic stays common mode. The plate-to-plate
  value is 23.44 pF, 0.26 % under 23.5 pF, so that the half circuit with the bottom-plate
  estimate comes out at 47.0 pF.
- C2 is two 23.72 µm units per line (0.85 pF each) with the bottom plate on vss. Together with the
  line wiring and the resistor's own capacitance this gives 1.71 pF per line, which is what the
  model's fit of the loaded lines leaves of 2.25 pF.
- The kit's cap_cmim model has no bottom-plate parasitic. We estimate it from the substrate term
  of the kit's cap_rfcmim (6.1 aF/µm² and 48 aF/µm of edge), which gives 12 fF a unit and 100 fF
  a plate. It is placed with the wire loads as Cbot_c1p and Cbot_c1n.

## Ports

| port | function |
|---|---|
| vcp, vcn | control lines, from the pump to the ring |
| c1p, c1n | C1 plates, also driven by the preset |
| vss | ground, resistor bodies and C2 bottom plates |

## Results

The figures come from the schematic with the estimated wire loads. benches/lpf.sp drives the
lines with opposite 1 A AC currents and takes the half-circuit admittance Y = 2/(vcp − vcn). At
200 MHz C1 is a short, so C2 = Im(Y)/ω and R = 1/Re(Y). At 10 kHz, with C2 removed, C1 follows
from the remaining series RC. benches/lpf_preset.sp repeats this with the preset attached and
off (sel = 0).

| figure (typical) | value | target | deck |
|---|---|---|---|
| R (200 MHz) | 6.501 kΩ | 6.5 kΩ ± 1 % | lpf.sp |
| R (10 kHz) | 6.508 kΩ | 6.5 kΩ ± 1 % | lpf.sp |
| C1, half circuit | 47.01 pF | 47 pF ± 1 % | lpf.sp |
| C2, half circuit | 1.715 pF | 1.71 pF ± 1 % | lpf.sp |
| zero, pole | 0.521 MHz, 14.8 MHz | | lpf.sp |
| R with preset off | 6.493 kΩ | | lpf_preset.sp |
| C1 with preset off | 47.11 pF | | lpf_preset.sp |
| C2 with preset off | 1.742 pF | | lpf_preset.sp |

The figures with the preset off were taken before the preset gained its release dummies. With
them, and C2 still at 1.80 pF, lpf_preset.sp read R 6.490 kΩ, C1 47.49 pF and C2 1.872 pF.

The preset adds 73 fF to each line, which leaves 0.38 pF of the 0.45 pF line allowance to the
other blocks, and 1.0 % to C1. Most of it comes from its release dummies, which conduct while
their group is off (preset.md). The lpf_preset.sp and lines_ac.sp figures are from `make
bench-lpf_preset CORNER=tt` and `make bench-lines_ac CORNER=tt` on 2026-12-20, with the dummies.

At the corners the resistor and the MIM move together, so the zero moves and the ratio C1/C2
stays at 27. The loop plan expects this because Icp follows VBG/R.

| corner | R | C1 | C2 | zero | pole | deck |
|---|---|---|---|---|---|---|
| slow | 7.265 kΩ | 51.70 pF | 1.885 pF | 0.424 MHz | 12.0 MHz | lpf.sp |
| fast | 5.820 kΩ | 42.33 pF | 1.546 pF | 0.646 MHz | 18.3 MHz | lpf.sp |

benches/lines_ac.sp fits the loaded lines the same way, with the pump idle between reference
edges, both buffers, the CM amplifier, the preset off and the ring at its balanced point in band 5
on each line. C2 comes from 200 MHz, R from the series branch at 3 MHz and C1 from 10 kHz, and the
fitted model meets the simulated admittance within 0.09 % from 0.1 to 30 MHz.

| figure (typical) | value | budget | deck |
|---|---|---|---|
| R, loaded line | 6.511 kΩ | 6.5 kΩ | lines_ac.sp |
| C1, loaded line | 47.55 pF | 47 pF | lines_ac.sp |
| C2, loaded line | 2.440 pF | 2.25 pF | lines_ac.sp |
| the loads' share of C2 | 0.641 pF | 0.45 pF | lines_ac.sp |
| line output resistance | 10.7 GΩ | | lines_ac.sp |

The table above was taken with C2 at 1.80 pF. The loads took 0.59 pF, of which the ring's
steering gates are 0.39 pF (ring_cin.sp), so C2 was 6 % over the loop design. The model bench fits
the same lines with the ring's load measured at its lock point and reads 0.54 pF of loads, so this
cell's C2 is now 1.71 pF. The loaded C2 is then 2.251 pF at tt, 2.403 pF at slow and 2.101 pF at
fast, and the model's phase margin at tt rose from 53.9 to 54.4° (doc/model.md).

The table itself was taken afterwards with C2 at 1.80 pF and the preset's release dummies, which
add about 46 fF a line, so the loads now take 0.64 pF. The trim of this cell's C2 is to be taken
again from the model's fit with the dummies in place.

Every figure of the filter alone meets its target at typical. Note that the wire loads and the bottom-plate estimate
are fixed capacitors and do not follow the corners.

## Failures

- The first cut read R = 6.475 kΩ (−0.4 %). The segment length had come from a hand fit of two
  single-resistor runs. We lengthened each segment from 12.27 to 12.32 µm.
