# lpf

The loop filter is the plan's series-RC-plus-shunt filter, built differentially. Each control
line reaches its C1 plate through 4.95 kΩ, the two plates face each other across 30.85 pF, and
each line has its own C2 to vss. In differential mode the middle of C1 is a virtual ground, so
each half circuit sees R = 4.95 kΩ, C1 = 61.7 pF and C2 = 2.32 pF from this cell. The other blocks
on the line add about 0.63 pF to make the 2.95 pF of the loop design.

The values are the first plan's filter scaled for the ring's Kvco of 1050 MHz/V at 3.2 GHz: R by
800/1050, C1 and C2 by 1050/800. The impedance then scales by 800/1050 at every frequency, and
with the trim holding Icp·Kvco/N the loop's bandwidth and phase margin stay where they were.

## Design

- The zero resistor is rppd in four 1.2375 kΩ segments per side (w = 2 µm, l = 9.32 µm). Short
  segments fold easily and let the two sides interleave in the drawn cell.
- C1 is sixteen cap_cmim units, 35.8 µm square (1.928 pF each), 30.85 pF between the plates.
  Eight face each way, so each plate carries eight bottom plates and the bottom-plate parasitic
  stays common mode. With the bottom-plate estimate the half circuit reads 61.85 pF, 0.2 % over
  61.7 pF.
- C2 is two 27.62 µm units per line (1.148 pF each) with the bottom plate on vss. With the line
  wiring and the resistor's own capacitance this gives 2.316 pF per line. It is trimmed so that
  the loaded line reads 2.95 pF at tt with the loads of the present cells, 0.634 pF a line with
  the lines at VCM. The pump's share of that load will move when the linear pump replaces the
  present one, and the trim is to be taken again then.
- The kit's cap_cmim model has no bottom-plate parasitic. We estimate it from the substrate term
  of the kit's cap_rfcmim (6.1 aF/µm² and 48 aF/µm of edge), which gives 15 fF a unit and 120 fF
  a plate. It is placed with the wire loads as Cbot_c1p and Cbot_c1n.

## Ports

| port | function |
|---|---|
| vcp, vcn | control lines, from the pump to the ring |
| c1p, c1n | C1 plates, also driven by the preset |
| vss | ground, resistor bodies and C2 bottom plates |

## Results

The figures come from the schematic with the estimated wire loads, from `make bench-lpf`,
`make bench-lpf_preset` and `make bench-lines_ac` at CORNER=tt, slow and fast on 2026-12-21.
benches/lpf.sp drives the lines with opposite 1 A AC currents and takes the half-circuit
admittance Y = 2/(vcp − vcn). At 200 MHz C1 is a short, so C2 = Im(Y)/ω and R = 1/Re(Y). At
10 kHz, with C2 removed, C1 follows from the remaining series RC. benches/lpf_preset.sp repeats
this with the preset attached and off (sel = 0).

| figure | tt | slow | fast | target | deck |
|---|---|---|---|---|---|
| R (200 MHz) | 4.951 kΩ | 5.526 kΩ | 4.439 kΩ | 4.95 kΩ ± 1 % at tt | lpf.sp |
| R (10 kHz) | 4.957 kΩ | 5.535 kΩ | 4.443 kΩ | | lpf.sp |
| C1, half circuit | 61.85 pF | 68.03 pF | 55.68 pF | 61.7 pF ± 1 % at tt | lpf.sp |
| C2, half circuit | 2.316 pF | 2.546 pF | 2.087 pF | | lpf.sp |
| zero, pole | 0.520, 14.4 MHz | 0.423, 11.7 MHz | 0.644, 17.8 MHz | | lpf.sp |
| R with preset off | 4.945 kΩ | 5.517 kΩ | 4.434 kΩ | | lpf_preset.sp |
| C1 with preset off | 62.33 pF | 68.48 pF | 56.18 pF | | lpf_preset.sp |
| C2 with preset off | 2.389 pF | 2.616 pF | 2.161 pF | | lpf_preset.sp |

The preset adds 72 fF to each line at tt and 0.8 % to C1, most of it from its release dummies,
which conduct while their group is off (preset.md).

At the corners the resistor and the MIM move together, so the zero moves and the ratio C1/C2
stays near 27. The loop plan expects this because Icp follows VBG/R. The wire loads and the
bottom-plate estimate are fixed capacitors and do not follow the corners.

benches/lines_ac.sp fits the loaded lines the same way, with the pump idle between reference
edges, both buffers, the CM amplifier, the preset off and the ring at its balanced point in band 5
on each line. A 1 MH inductor from each line to VCM holds the floating lines at VCM at DC and is
removed from the admittance exactly. C2 comes from 200 MHz, R from the series branch at 3 MHz and
C1 from 10 kHz, and the fitted model meets the simulated admittance within 0.8 % from 0.1 to
30 MHz (the largest difference at 30 MHz).

| figure | tt | slow | fast | budget | deck |
|---|---|---|---|---|---|
| R, loaded line | 4.960 kΩ | 5.539 kΩ | 4.445 kΩ | 4.95 kΩ | lines_ac.sp |
| C1, loaded line | 62.25 pF | 68.28 pF | 56.14 pF | 61.7 pF | lines_ac.sp |
| C2, loaded line | 2.950 pF | 3.172 pF | 2.732 pF | 2.95 pF ± 2 % at tt | lines_ac.sp |
| the loads' share of C2 | 0.634 pF | 0.626 pF | 0.645 pF | | lines_ac.sp |
| line output resistance | 23.5 GΩ | 8.5 GΩ | 24.7 GΩ | | lines_ac.sp |

Of the 0.634 pF of loads at tt the ring's steering gates are 0.39 pF (ring_cin.sp) and the preset
72 fF. The rest, about 0.17 pF, is the pump's outputs, the two buffers' inputs and the CM
amplifier's gates with the present cells.

The fault tests/faults/filter_resistor_half.patch doubles the width of every segment. On a copy
lpf.sp then reads R = 2.484 kΩ at tt (0.502 of the cell's), with C1 and C2 unchanged.
`make model CORNER=tt` (benches/model.py, the model fitted to the schematic) on 2026-12-21 reads
bw_min_mhz = 3.19 and pm_min_deg = 61.0 with this cell and 1.96 MHz and 44.9° on the faulted copy,
so the fault still breaks the bandwidth_low row. Both runs have the present pump, which the trim
sets to codes 15 and 16 and which delivers 1.94 to 1.96 times its Icp near lock, about 0.85 of
the 47 µA of the design. They took 462 and 492 s of CPU. The model's bandwidth with the linear
pump is still to be shown.

Each bench took about 1 s of CPU (lpf.sp, lpf_preset.sp) and 8 to 13 s (lines_ac.sp) at each
corner.

## Failures

- The first cut read R = 6.475 kΩ (−0.4 %). The segment length had come from a hand fit of two
  single-resistor runs. We lengthened each segment from 12.27 to 12.32 µm.
- With the filter for 1050 MHz/V lpf_preset.sp lost its operating point at tt (a singular matrix
  at a resistor's internal node), because the lines hung on 1 TΩ behind open switches. lines_ac.sp
  had a related fault: the idle pump leaves the lines floating, and the 1 TΩ shunts held them at
  0.04 V at tt, where the loads read 0.684 pF instead of 0.634 pF at VCM. With the same deck the
  operating point at slow failed after 330 s of CPU. Both decks now hold the lines at VCM through
  1 MH inductors that the admittance leaves out exactly, and converge at every corner without a
  nodeset.
