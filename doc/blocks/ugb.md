# ugb

The unity-gain buffer holds a pump dummy node at its control line. The line sees only MOS gates.
The buffer drives the pump's dmp or dmn port, behind which the pump keeps each dummy on 1 pF
through 1 kΩ, so the capacitor takes the steered current at switching speed and the buffer
supplies its average: about zero while the pump idles, up to Icp in either direction while one
switch pair is closed, and 2·Icp when the pump goes from up alone to dn alone. Two instances are
used, vcp to dmp and vcn to dmn.

## Design

The buffer is a two-stage amplifier with its output tied to its inverting inputs.

- Input. An NMOS pair and a PMOS pair work in parallel, so the input range covers 0.6 to 1.9 V on
  a 2.5 V supply. hv devices need about 0.75 V of gate-source voltage, so neither pair alone would
  reach both ends. Both pairs have 35 µA tails. The NMOS pair is 30/1 µm for matching. The PMOS
  pair stays at 20/0.45 µm, because a larger one loads the sink nodes and cost phase margin
  without lowering the offset.
- Folded cascode. 40 µA PMOS sources per side, so the cascodes keep about 6 µA when one NMOS input
  takes the whole tail. PMOS and NMOS cascodes are biased from 5 µA diode branches, and the NMOS
  mirror is cascoded. The two pairs' currents add at the folding nodes. The mirror devices are
  7/2 µm for matching, and the ncasb diode is 1/5 µm so that they keep about 0.45 V of drain
  voltage. Their gate sits about 0.26 V above stage1, which idles at the output device's gate
  voltage, and this costs −0.13 mV of systematic offset at tt (−0.25 mV at slow).
- Output. An NMOS common-source device against a PMOS current source of about 240 µA (class A).
  The pump draws at most 88 µA, so the output device never drops under about 150 µA.
- Compensation. 0.33 pF Miller capacitor (14.7 µm square) with a 2.8 kΩ zero resistor. The
  long mirror puts a pole-zero pair of the first stage near the crossover, so the crossover was
  moved down and the zero resistor up. The pump's 1 kΩ and 1 pF load the output below the
  crossover and took the margin to 60.6° at slow with 0.29 pF, so the capacitor grew.
- The feedback is the output itself. The pump's RC sits beyond it, in cp, so the buffer holds dmp
  at the line and the dummy departs from it only by the current through 1 kΩ.
- pd shorts the bias diode. Every branch stops and the output floats with the pump's dummy, which
  is also off.

## Ports

| port | function |
|---|---|
| in | control line, gates only |
| out | the pump's dmp or dmn port, which feeds a dummy node through 1 kΩ |
| ibias | 25 µA sourced by bgr |
| pd | 1.2 V power-down, high stops every current |
| vdd25 | supply |
| vss | ground |

## Results

The figures come from the schematic with the estimated wire loads, from `make bench-ugb
CORNER=tt` (slow, fast) on 2026-12-21, 10 to 14 s of CPU each. benches/ugb.sp loads the buffer
with the real pump at trim 31 (88 µA), with the line pins held at 1.2 V. The input range is the
span of in over which out stays within 3 mV of in, with the pump idle. The loop gain is H/(1 − H)
of the closed-loop response H, which is exact here because the feedback is the output itself. The
load steps come from the pump switching with 60 ps edges through 200 Ω: up alone at 5 ns (88 µA),
dn alone at 20 ns (176 µA), both idle at 35 ns. The step figures are the buffer's own error (out
− in). The pump's 1 pF takes the edge, so the buffer sees the current ramp in over about 1 ns and
its error peaks near 1 ns. The dummy node sits a further 88 µA × 1 kΩ below it once the step has
settled.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| offset, pump idle | −0.133 mV | −0.247 mV | −0.089 mV | ≤ 3 mV |
| input range within 3 mV | 0.02 to 2.48 V | 0.03 to 2.35 V | 0.01 to 2.50 V | 0.6 to 1.9 V |
| input capacitance at 10 MHz | 53.8 fF | 54.9 fF | 53.3 fF | |
| closed-loop bandwidth, peaking | 223 MHz, 0.07 dB | 154 MHz, 0.13 dB | 312 MHz, 0.09 dB | |
| phase margin, least of five cases | 67.1° | 64.5° | 65.5° | ≥ 60° |
| crossover, highest of five cases | 174 MHz | 123 MHz | 224 MHz | |
| 88 µA step: largest error, at 1 ns | 18.1 mV, −17.4 mV | 24.3 mV, −20.2 mV | 15.7 mV, −15.7 mV | |
| 88 µA step: last outside 3 mV | 4.37 ns | 6.00 ns | 3.26 ns | |
| 176 µA step: largest error, at 1 and 2 ns | 37.9, 37.9, 25.2 mV | 48.7, 45.3, 43.8 mV | 33.6, 32.4, 14.4 mV | |
| 176 µA step: last outside 3 mV | 4.58 ns | 6.09 ns | 3.42 ns | |
| dummy node at 0.3 ns, 1 ns and settled, 88 µA | −16.4, −56.6, −87.7 mV | −15.2, −54.8, −96.9 mV | −17.6, −58.7, −79.8 mV | |
| power | 980 µW | 882 µW | 1093 µW | |

The least margin is with the pump sinking 88 µA from the dummy (up closed, case 3) at every
corner. In lock up and dn are closed together, so the dummies carry current only during the
up/dn width difference, and at 300 ps the dummy moves by about 16 mV (pump at 88 µA). The buffer
restores it before the next cycle.

### Mismatch

The pump bench holds both buffers in the locked pump with bgr's bias. Its ten mismatch samples at
tt, from `signoff sim signoff/sporl.toml pump --corner tt` on 2026-12-21 (schematic), give the
buffers' offsets as the mean over one locked cycle at zero offset. The table below predates the
0.33 pF capacitor and the pump's dummy RC.

| sample | dmp − vcp | dmn − vcn | static phase |
|---|---|---|---|
| nominal | +0.01 mV | −0.02 mV | 2.1 ps |
| 1 | +1.12 mV | −0.91 mV | 10.6 ps |
| 2 | +2.83 mV | +0.55 mV | 9.2 ps |
| 3 | +1.74 mV | −4.23 mV | 14.4 ps |
| 4 | +0.23 mV | +1.08 mV | 12.7 ps |
| 5 | −0.84 mV | −2.76 mV | 7.4 ps |
| 6 | −2.23 mV | +0.45 mV | 0.9 ps |
| 7 | +0.43 mV | −1.83 mV | 33.0 ps |
| 8 | +1.27 mV | +1.17 mV | 11.5 ps |
| 9 | −0.58 mV | +0.57 mV | 1.4 ps |
| 10 | −1.19 mV | +0.20 mV | 4.6 ps |

The spread is 1.5 mV rms for dmp and 1.8 mV for dmn, against +7.1 and −7.3 mV in sample 7 with
the earlier sizes. Sample 7 keeps its static phase with small buffer offsets, so the rest of
it is the pump's own mismatch.

The same command on the present cells (2026-12-21, 754 s of CPU) reads the nominal buffers at
+0.45 mV (dmp − vcp) and +0.41 mV (dmn − vcn) and the ten samples at −2.2 to +6.0 mV and −0.7 to
+4.1 mV. Three samples are beyond 3 mV. The mean over a locked cycle now also holds the buffer's
own error while it feeds the dummy's capacitor through 1 kΩ, which puts the nominal rows 0.4 mV
above the static offset of ugb.sp. The input stage is unchanged; the netlist around it is not, so
the samples need not be the same draws as the table's. Their static phase lies within 29.0 ps.

With the earlier cells the same command at slow and fast (`--corner slow`, `--corner fast`) held
the nominal rows at 1.9 and 0.2 ps of static phase and −81.8 and −98.2 dBc of reference spur. Its
samples there read 1.5 to 7.6 ps (slow) and 1.8 to 10.5 ps (fast), with the buffers within
4.3 mV. Sample 6 at slow and sample 10 at fast gave no value, because bgr's operating point fails
in them, with the earlier buffer sizes as well. It was not rerun at slow or fast.

## Misses

- After a one-sided load step the buffer's error peaks near 1 ns at 18 mV (tt) to 24 mV (slow) for
  88 µA and stays outside 3 mV for 3.3 to 6.1 ns. The pump's dummy RC spreads the step over 1 ns
  and the buffer's loop (123 to 224 MHz crossover) follows it. Such steps come only far from
  lock; in lock the dummies carry current for the up/dn width difference alone.
- With mismatch, the locked buffers sit up to 6.0 mV (dmp, sample 3) and 4.1 mV (dmn, sample 4)
  from their lines in the pump bench at tt, against the plan's 3 mV.

## Failures

- The first cut, with a 130 µA output stage, a 0.38 pF Miller capacitor and 1 to 2 µm devices in
  the folded cascode, had 19° of phase margin while sourcing 90 µA and rang for several ns. The
  long devices put the first-stage poles low and the output device ran at only 40 µA. Short
  devices in the signal path, 240 µA in the output stage and a smaller capacitor fixed it.
- A 3 kΩ zero resistor raised the phase margin but left the output impedance at 3.6 kΩ near
  400 MHz, so a 90 µA step moved the dummy by about 100 mV, and it went back to 1.5 kΩ. Beside
  the 0.29 pF capacitor of the longer mirror it is 2.8 kΩ, and the step peaks at tt are 18.9 and
  −53.7 mV against 24.6 and −70.9 mV with 0.15 pF and 1.5 kΩ (ugb.sp, 2026-12-21).
- With 10/0.45 µm NMOS inputs, an 8/0.5 µm mirror and 25 µA tails, mismatch moved the dummies by
  +7.1 and −7.3 mV in sample 7 of the pump bench at tt, and its static phase read 53.3 ps against
  40 ps. The longer devices and the larger Miller capacitor above fixed it (see
  doc/failures.md).
- With the pump's 1 kΩ and 1 pF on its output and 0.29 pF of Miller capacitance the least margin
  was 62.8°, 60.6° and 60.7° at tt, slow and fast. 0.33 pF gives 67.1°, 64.5° and 65.5°.
- The load-step settling measures looked for the last crossing of +3 and −3 mV. Behind the RC the
  error after the 88 µA step stayed under +3 mV, the measure failed and the run gave no figure.
  The deck now takes the last time outside ±3 mV in each window.
