# preset

The preset sets the control lines and the C1 plates together, so the filter starts each band
trial and each Kvco count with no charge left on C1. Three groups of hv switches are decoded
from sel:

| sel | group | lines and plates |
|---|---|---|
| 0 | none | every switch open |
| 1 | zero | c1p shorted to c1n and vcp to vcn, all four tied to vcm |
| 2 | plus | vcp and c1p to vcmp, vcn and c1n to vcmn |
| 3 | minus | vcp and c1p to vcmn, vcn and c1n to vcmp |

## Design

sel1 and sel0 are decoded on vdd12 with minimum lv gates (two inverters, three NOR2 and an
inverter for each complement). Each group then has a cross-coupled hv level shifter with 2 µm
pull-downs against 1 µm / 1 µm latch pmos, so a 1.14 V input still flips it at slow, and two hv
inverters that drive the nmos gates (on) and the pmos gates (onb) to the rails of vdd25. From the
sel edge to the switch gates takes 1.1 ns to turn on and 2.6 ns to turn off at typical, and
2.1 ns and 4.4 ns at slow.

The switches are hv transmission gates in which the nmos does the work. Near VCM = 1.2 V the hv
nmos has 1.0 to 1.3 V of gate drive while the hv pmos, with its well on vdd25, barely conducts.
The pmos devices are kept as narrow helpers because their well junctions dominate the leakage at
125 °C. A plate carries 18 µm of pmos and leaks 55 pA at slow, about 3 pA per µm. The vcmn paths
have no pmos at all.

At sel = 1 the differential charge must stay inside the cell, because ±2 V on 30.85 pF is 62 pC.
A 40 µm short across c1p–c1n (two mirrored 20 µm halves, so both plates see the same diffusion)
removes it, and a 6 µm short does the same for the lines. Each line and plate is tied to vcm
through 5 kΩ of rppd with a 10 µm (plate) or 4 µm (line) switch on the vcm side. The resistor
keeps the four ties linear and alike, so the charge pushed into vcm by the high side is taken
back by the low side, and bgr sees only the common-mode error and the gate kick.

At sel = 2 and 3 the differential charge has to come through bgr's vcmp and vcmn buffers. The
plates use 80 µm to vcmp, where the nmos has only 1.0 V of drive at slow, and 40 µm to vcmn. The
line switches are 4 µm so that the preset's share of C2 stays small. The lines follow their
plates through the filter's 4.95 kΩ.

Every nmos switch that opens at release leaves part of its channel and overlap charge on its
nodes, and the pmos helpers return only a little of it. Without correction the lines' common mode
stepped by −18 mV at release from sel = 1 and −22 mV from sel = 2 or 3 at tt, which the CM loop
removes only while the pump's switches are closed, over microseconds in lock. Each line and plate
therefore carries one nmos dummy per switch group, drain and source on the node, whose gate is that
group's onb and so rises on the release edge. The sizes (4.6 µm on a line and 28 µm on a plate for
the zero group, 5 µm and 56 µm for each of the others) null the step at tt. The plus and minus
dummies are alike on both sides, because their switches' asymmetry gave only 0.2 mV of vd. A
dummy conducts while its group is off, so it adds its gate capacitance to its node (about 45 fF
to each line and 350 fF to each plate, the plates' share being common mode only).

No static current flows at any sel.

## Ports

| port | function |
|---|---|
| vcp, vcn | control lines |
| c1p, c1n | C1 plates |
| vcm, vcmp, vcmn | levels from bgr, VCM and VCM ± 0.15 V |
| sel1, sel0 | 1.2 V select from the logic |
| vdd12 | decode supply |
| vdd25 | level shifters, drivers and switch wells |
| vss | ground |

## Results

The figures come from the schematic with the estimated wire loads and the filter for 1050 MHz/V
(30.85 pF between the C1 plates, 4.95 kΩ a line). Those of preset.sp and preset_bgr.sp come from
`make bench-preset CORNER=tt` (slow, fast) and `make bench-preset_bgr` at the same corners on
2026-12-21. preset_bgr.sp was also run at slow transistors and −40 °C (slow_cold, the crossing
that benches/crossings.py builds from the locked corners) with `signoff sim` on a scratch
configuration of that crossing. The preset_leak.sp figures are from `make bench-preset_leak` on
2026-12-20; that deck holds no filter.

benches/preset.sp starts two copies of filter and preset, one with c1p − c1n = +2 V and one with
−2 V, with the lines at 1.2 ± 1 V. It steps sel through 1, 2, 3, 1 and 0 and reports the last
time at which the larger of |vcp − vcn| and |c1p − c1n| is more than 1 mV from its target. The
levels come from ideal sources with 500 Ω each, standing in for bgr, and each line carries 0.56 pF
for the other blocks (the loads that lines_ac.sp reads, less the preset's own). preset_leak.sp
holds the lines and plates at VCM ± 0.2 V with sel = 0 for leakage, then drives each node alone at
VCM for its off capacitance.

| figure, preset.sp | tt | slow | fast | budget |
|---|---|---|---|---|
| sel edge to zero group's nmos gates at 1.2 V, on and off | 1.1, 2.5 ns | 2.1, 4.4 ns | 0.6, 1.7 ns | |
| settle, ±2 V on C1 to vd = 0 within 1 mV | 37.9 ns | 93.0 ns | 18.3 ns | ≤ 150 ns |
| peak current from vcm during that settle | 146 µA | 142 µA | 103 µA | about 150 µA |
| vd = 0 to +ΔV, within 1 mV (3 mV) | 229 ns (185 ns) | 326 ns (263 ns) | 187 ns (151 ns) | |
| +ΔV to −ΔV, within 1 mV (3 mV) | 255 ns (211 ns) | 365 ns (302 ns) | 207 ns (171 ns) | |
| peak vcmp current, to +ΔV and to −ΔV | 369, 626 µA | 294, 506 µA | 411, 671 µA | about 150 µA |
| step on release to sel = 0, common mode of the lines | −0.96 mV | −1.52 mV | −0.18 mV | ≤ 5 mV |

benches/preset_bgr.sp runs one copy with the bgr cell driving the levels and 0.56 pF on each line.
After a start from 2 V on C1 it makes every move that the logic makes between vd = 0, +ΔV and −ΔV:
each step from vd = 0, each direct step from one ±ΔV level to the other, the step to the other
level through 150 ns at vd = 0 (the logic's rest between the two Kvco counts), and each move from
±ΔV to vd = 0 (the release after the last count). Each time is from the sel edge at the buffer's
output to the last moment when vd or the plate difference is more than 1 mV from bgr's own level.

| figure, preset_bgr.sp | tt | slow | fast | slow, −40 °C |
|---|---|---|---|---|
| settle from +2 V to vd = 0 | 102 ns | 402 ns | 19.6 ns | 391 ns |
| vd = 0 to +ΔV, and to −ΔV | 452, 452 ns | 886, 886 ns | 193, 193 ns | 931, 931 ns |
| vd = 0 to +ΔV within 3 mV | 360 ns | 724 ns | 155 ns | 784 ns |
| +ΔV to −ΔV, and −ΔV to +ΔV | 511, 511 ns | 1078, 1078 ns | 226, 226 ns | 1286, 1286 ns |
| +ΔV, 150 ns at vd = 0, then −ΔV (and the reverse) | 453, 452 ns | 905, 905 ns | 193, 193 ns | 983, 983 ns |
| −ΔV to vd = 0, and +ΔV to vd = 0 | 99.8, 99.8 ns | 369, 369 ns | 28.5, 28.5 ns | 433, 433 ns |
| lines' common mode within 1 mV of vcm after those two moves | 47, 47 ns | 68, 72 ns | 38, 39 ns | 102, 101 ns |
| vcm dip during the settle from 2 V | 38.1 mV | 38.7 mV | 75.6 mV | 48.3 mV |
| vcmp dip at the step to +ΔV | 61.9 mV | 30.9 mV | 91.5 mV | 19.0 mV |
| vcmp − vcmn | 299.9 mV | 300.6 mV | 299.6 mV | 301.4 mV |

The ±ΔV presets are set by bgr's level buffers, not by the switches, and a step's time grows with
C1: a step from vd = 0 moves 9.3 pC and a direct step from one level to the other 18.5 pC. The
times above are 1.30 to 1.31 times those on the 47 pF filter at tt and slow (349 and 680 ns from
vd = 0 to +ΔV). Passing through vd = 0 for 150 ns on the way to the other level lets the local
shorts take half the charge, which saves 0.17 µs at slow and 0.30 µs at slow and cold. The moves
to vd = 0 go through the preset's own zero group, whose nmos switches have little drive at
VCM = 1.5 V at slow, so they take 0.37 to 0.43 µs there although bgr carries only the common mode.

The logic's waits follow from these figures (doc/logic.md): a Kvco count starts 1.01 µs after its
step (the slowest step before a count is 0.98 µs, slow transistors at −40 °C), the last count is
made on the lock point's side of vd = 0 so that the release moves the preset at most to vd = 0, and
the loop is released 0.46 µs after that move starts (0.43 µs at slow and cold).

| figure (slow, 125 °C) | value | budget | deck |
|---|---|---|---|
| leakage, worst line or plate | 51 pA | ≤ 100 pA | preset_leak.sp |
| leakage, worst line | 18 pA | | preset_leak.sp |
| off capacitance, each line (typical) | 72.4 fF | ≤ 100 fF | preset_leak.sp |
| off capacitance, each plate (typical) | 478 fF | | preset_leak.sp |

Note that the peak currents with the stand-ins are above the 150 µA that bgr's buffers are meant
to give.

## Corners

At 125 °C with the typical process the leakage is 59 pA, and 74 pA at the fast process
(preset_leak.sp). Leakage at the fast process and 125 °C is the largest we saw, and it is still
within 100 pA.

The settle time depends on VCM because the nmos does the work. With vcmval changed in
preset.sp on the 47 pF filter, the ±2 V settle took 20.6 ns at VCM = 1.0 V, 47.8 ns at 1.35 V and
101 ns at 1.5 V at typical, and 145 ns at 1.35 V at slow. A higher VCM needs wider pmos, which
costs about 3 pA per µm of leakage on each node.

## Misses

- With bgr's levels the settle from ±2 V takes 402 ns at slow and 391 ns at slow and −40 °C
  (preset_bgr.sp) against 150 ns, on the 61.7 pF filter. At VCM = 1.5 V the nmos switches have too
  little drive at slow, as the VCM sweep above shows with the stand-ins. It was 234 ns on the 47 pF
  filter and 253 ns before the release dummies. Meeting 150 ns on the larger C1 needs wider zero
  group switches or more gate drive; the cell is unchanged here.

## Not checked

- Mismatch. The release step in vd is zero here only because the two halves are identical.
- Power-up with vdd25 present and vdd12 absent, when the level shifters are undefined.

## Failures

- The first vcm ties were bare transmission gates. From 0.2 V and 2.2 V the nmos and pmos
  conduct very unequally, so part of the differential charge went through vcm, 690 µA at peak.
  We put 5 kΩ of rppd in series with each tie.
- With the resistor on the vcm side the peak was still 230 µA, because the switch then sat at
  the plate's voltage and its nmos turned off near 2.2 V. Moving the switch to the vcm side, where
  it stays near VCM, brought the peak to 125 µA.
- The first short across the plates was one 40 µm device with four fingers, which put its smaller
  drain diffusion on c1p only, and the plates read 80 fF and 84 fF when off. Two mirrored 20 µm
  halves make them equal.
- With 40 µm to vcmp the step to +ΔV took 292 ns at slow, because at 1.35 V the nmos has only
  1.0 V of gate drive. We doubled that switch to 80 µm, which gave 248 ns.
- On the 61.7 pF filter preset_bgr.sp stopped at slow with "measure t_zero1 failed", because the
  settle from 2 V took longer than the 300 ns that the deck gave it. Every window is now 0.5 µs
  (the settle) or 1.5 µs (the ±ΔV moves).

## Bench cost

CPU time from /usr/bin/time, one ngspice thread, on 2026-12-21: preset.sp 51, 56 and 53 s at tt,
slow and fast; preset_bgr.sp 395, 443 and 470 s at tt, slow and fast and 450 s at slow and
−40 °C (13.8 µs simulated).
