# ugb

The unity-gain buffer holds a pump dummy node (dmp or dmn) at its control line. The line sees only
MOS gates, and the dummy must absorb the steered current of the pump: about zero while the pump
idles, up to Icp in either direction while one switch pair is closed, and a step of 2·Icp when the
pump goes from up alone to dn alone. Two instances are used, vcp to dmp and vcn to dmn.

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
- Compensation. 0.29 pF Miller capacitor (13.75 µm square) with a 2.8 kΩ zero resistor. The
  long mirror puts a pole-zero pair of the first stage near the crossover, so the crossover was
  moved down and the zero resistor up. A capacitor on the output slowed the recovery more than it
  reduced the first excursion, so none is used.
- pd shorts the bias diode. Every branch stops and the output floats with the pump's dummy, which
  is also off.

## Ports

| port | function |
|---|---|
| in | control line, gates only |
| out | dummy node of the pump |
| ibias | 25 µA sourced by bgr |
| pd | 1.2 V power-down, high stops every current |
| vdd25 | supply |
| vss | ground |

## Results

The figures come from the schematic with the estimated wire loads, from `make bench-ugb
CORNER=tt` (slow, fast) and `make bench-cp_lock_ideal CORNER=tt` on 2026-12-21. benches/ugb.sp
loads the buffer with the real pump at trim 31 (88 µA), with the line pins held at 1.2 V. The
input range is the span of in over which out stays within 3 mV of in, with the pump idle. The loop
gain is H/(1 − H) of the closed-loop response H, which is exact here because the feedback is the
output itself. The load steps come from the pump switching with 60 ps edges through 200 Ω: up
alone at 5 ns (88 µA), dn alone at 20 ns (176 µA), both idle at 35 ns.

| figure (typical) | value | target | deck |
|---|---|---|---|
| offset, pump idle | −0.133 mV | ≤ 3 mV | ugb.sp |
| input range within 3 mV | 0.02 to 2.48 V | 0.6 to 1.9 V | ugb.sp |
| input capacitance at 10 MHz | 53.9 fF | | ugb.sp |
| closed-loop bandwidth, peaking | 432 MHz, none | | ugb.sp |
| phase margin, least of five cases | 70.6° (in at 1.9 V) | ≥ 60° | ugb.sp |
| phase margin, other cases | 72.3° to 83.3° | | ugb.sp |
| crossover, highest of five cases | 251 MHz | | ugb.sp |
| 88 µA step: peak, at 1 ns, within 3 mV after | 18.9 mV, −5.6 mV, 1.11 ns | few mV at 1 ns | ugb.sp |
| 176 µA step: peak, at 1 ns, at 2 ns | −53.7 mV, 7.1 mV, 1.6 mV | few mV at 1 ns | ugb.sp |
| 176 µA step: within 3 mV after | 1.27 ns | | ugb.sp |
| power | 980 µW | | ugb.sp |
| dmp − vcp in lock, mean of the last 0.5 µs | −0.133 mV | | cp_lock_ideal.sp |
| dmp − vcp in lock, during a pulse | +9.0 to −6.6 mV | | cp_lock_ideal.sp |
| dmp − vcp in lock, just before a pulse | −0.129 mV | | cp_lock_ideal.sp |

In lock, up and dn are closed together, so the dummy sees the pump current only during the 5 ps
skew and the switching edges. The excursion during a pulse has gone by the next edge.

### Mismatch

The pump bench holds both buffers in the locked pump with bgr's bias. Its ten mismatch samples at
tt, from `signoff sim signoff/sporl.toml pump --corner tt` on 2026-12-21 (schematic), give the
buffers' offsets as the mean over one locked cycle at zero offset.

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

The same command at slow and fast (`--corner slow`, `--corner fast`) holds the nominal rows at
1.9 and 0.2 ps of static phase and −81.8 and −98.2 dBc of reference spur. Its samples there read
1.5 to 7.6 ps (slow) and 1.8 to 10.5 ps (fast), with the buffers within 4.3 mV. Sample 6 at slow
and sample 10 at fast gave no value, because bgr's operating point fails in them, with the
earlier buffer sizes as well.

### Corners

| figure | slow | fast | deck |
|---|---|---|---|
| offset | −0.247 mV | −0.089 mV | ugb.sp |
| input range within 3 mV | 0.03 to 2.35 V | 0.01 to 2.50 V | ugb.sp |
| closed-loop bandwidth | 256 MHz | 614 MHz | ugb.sp |
| least phase margin | 70.4° (in at 1.9 V) | 61.5° (in at 1.9 V) | ugb.sp |
| crossover, highest of five cases | 178 MHz | 316 MHz | ugb.sp |
| 88 µA step at 1 ns, within 3 mV after | −16.5 mV, 1.77 ns | −0.4 mV, 0.90 ns | ugb.sp |
| 176 µA step at 1 ns, within 3 mV after | 24.3 mV, 2.18 ns | 1.0 mV, 0.90 ns | ugb.sp |
| power | 882 µW | 1093 µW | ugb.sp |

## Misses

- The error 1 ns after a load step is 6 to 7 mV at typical and 17 to 24 mV at slow, more than a
  few mV. The loop crosses over at about 250 MHz (180 MHz at slow), so it needs 1.1 to 1.3 ns
  (1.8 to 2.2 ns at slow) to come within 3 mV. A faster loop would need the mirror's pole higher,
  which the long mirror devices do not allow, or a larger output current than the 3 mW budget
  leaves. In lock the dummy steps last only the up-dn skew.
- With mismatch, sample 3 holds dmn 4.2 mV below vcn against the plan's 3 mV.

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
