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

At sel = 1 the differential charge must stay inside the cell, because ±2 V on 23.5 pF is 47 pC.
A 40 µm short across c1p–c1n (two mirrored 20 µm halves, so both plates see the same diffusion)
removes it, and a 6 µm short does the same for the lines. Each line and plate is tied to vcm
through 5 kΩ of rppd with a 10 µm (plate) or 4 µm (line) switch on the vcm side. The resistor
keeps the four ties linear and alike, so the charge pushed into vcm by the high side is taken
back by the low side, and bgr sees only the common-mode error and the gate kick.

At sel = 2 and 3 the differential charge has to come through bgr's vcmp and vcmn buffers. The
plates use 80 µm to vcmp, where the nmos has only 1.0 V of drive at slow, and 40 µm to vcmn. The
line switches are 4 µm so that the preset's share of C2 stays small. The lines follow their
plates through the filter's 6.5 kΩ.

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

The figures come from the schematic with the estimated wire loads. Those of preset.sp and
preset_leak.sp come from `make bench-preset CORNER=tt` (slow, fast) and `make bench-preset_leak` on
2026-12-20, after the release dummies were added, and those of preset_bgr.sp from `make
bench-preset_bgr` at the same corners. benches/preset.sp
starts two
copies of filter and preset, one with c1p − c1n = +2 V and one with −2 V, with the lines at
1.2 ± 1 V. It steps sel through 1, 2, 3, 1 and 0 and reports the last time at which the larger
of |vcp − vcn| and |c1p − c1n| is more than 1 mV from its target. The levels come from ideal
sources with 500 Ω each, standing in for bgr, and each line carries 0.35 pF for the other
blocks. benches/preset_bgr.sp runs the same sequence on one copy with the present bgr cell
driving the levels. benches/preset_leak.sp holds the lines and plates at VCM ± 0.2 V with
sel = 0 for leakage, then drives each node alone at VCM for its off capacitance.

| figure (typical) | value | budget | deck |
|---|---|---|---|
| sel edge to zero group's nmos gates at 1.2 V, on and off | 1.1 ns, 2.5 ns | | preset.sp |
| settle, +2 V on C1 to vd = 0 within 1 mV | 29.0 ns | ≤ 150 ns | preset.sp |
| settle, −2 V on C1 to vd = 0 within 1 mV | 29.0 ns | ≤ 150 ns | preset.sp |
| peak current from vcm during that settle | 143 µA | about 150 µA | preset.sp |
| vd = 0 to +ΔV, within 1 mV (3 mV) | 175 ns (141 ns) | | preset.sp |
| +ΔV to −ΔV, within 1 mV (3 mV) | 194 ns (161 ns) | | preset.sp |
| peak vcmp current, to +ΔV and to −ΔV | 369 µA, 617 µA | about 150 µA | preset.sp |
| step on release to sel = 0, common mode of the lines | −1.6 mV | | preset.sp |
| off capacitance, each line | 72.4 fF | ≤ 100 fF | preset_leak.sp |
| off capacitance, each plate | 478 fF | | preset_leak.sp |
| settle from +2 V with bgr | 49.4 ns | ≤ 150 ns | preset_bgr.sp |
| vcm dip and bump during that settle, with bgr | 63.1 mV, 0.5 mV | | preset_bgr.sp |
| vd = 0 to +ΔV with bgr, within 1 mV (3 mV) | 349 ns (278 ns) | | preset_bgr.sp |
| +ΔV to −ΔV with bgr, within 1 mV (3 mV) | 394 ns (323 ns) | | preset_bgr.sp |
| vcmp dip at the step to +ΔV, with bgr | 59 mV | | preset_bgr.sp |

| figure (slow, 125 °C) | value | budget | deck |
|---|---|---|---|
| leakage, worst line or plate | 51 pA | ≤ 100 pA | preset_leak.sp |
| leakage, worst line | 18 pA | | preset_leak.sp |

The ±ΔV presets are set by the level sources, not by the switches. With the 500 Ω stand-ins the
loop through C1 is about 1.3 kΩ (from the 1 mV and 3 mV times), of which 1 kΩ is the sources.
The present bgr holds each level on a large capacitor, which takes the first charge share (the
59 mV vcmp dip) and then recovers with a time constant of about 70 ns, so the steps take about
twice as long as with the stand-ins. That deck starts the lines and plates with their mean at
1.2 V against bgr's 1.4975 V, so vcm supplies a common-mode step as well, and it dips by 63 mV.
The same deck with the preset before the dummies gives 58 mV and a 56.8 ns settle at tt, and
253 ns at slow, so the dummies did not cause either. In the loop the preset always starts from
lines near VCM.

| figure, preset_bgr.sp | slow | fast |
|---|---|---|
| settle from +2 V with bgr | 234 ns | 22.6 ns |
| vd = 0 to +ΔV, +ΔV to −ΔV, within 1 mV | 680 ns, 821 ns | 150 ns, 176 ns |
| vcm dip during the settle, vcmp dip at the step to +ΔV | 61 mV, 30 mV | 37 mV, 86 mV |

Note that the peak currents with the stand-ins are above the 150 µA that bgr's buffers are meant
to give. A +ΔV to −ΔV step moves 14 pC through bgr. Passing through sel = 1 on the way halves
that, because the local shorts remove the first 7 pC.

## Corners

| figure | slow | fast | deck |
|---|---|---|---|
| sel edge to gates, on and off | 2.1 ns, 4.4 ns | 0.6 ns, 1.7 ns | preset.sp |
| settle from ±2 V | 71.3 ns | 14.0 ns | preset.sp |
| vd = 0 to +ΔV | 249 ns | 143 ns | preset.sp |
| +ΔV to −ΔV | 279 ns | 157 ns | preset.sp |
| peak current from vcm | 139 µA | 98 µA | preset.sp |
| release step, line common mode | −2.3 mV | −0.6 mV | preset.sp |
| leakage at 125 °C with the corner's process | 51 pA | 74 pA | preset_leak.sp |

At 125 °C with the typical process the leakage is 59 pA (preset_leak.sp at tt). Leakage at the
fast process and 125 °C is the largest we saw, and it is still within 100 pA.

The settle time depends on VCM because the nmos does the work. With vcmval changed in
preset.sp, the ±2 V settle takes 20.6 ns at VCM = 1.0 V, 47.8 ns at 1.35 V and 101 ns at 1.5 V
at typical, and 145 ns at 1.35 V at slow. The cell therefore meets 150 ns at every corner only
up to VCM of about 1.35 V. A higher VCM needs wider pmos, which costs about 3 pA per µm of
leakage on each node.

## Misses

- With bgr's levels at slow the settle from ±2 V takes 234 ns (preset_bgr.sp), against 150 ns.
  At VCM = 1.5 V the nmos switches have too little drive at slow, as the VCM sweep above shows
  with the stand-ins. It was 253 ns before the release dummies.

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
