# ugb

The unity-gain buffer holds a pump dummy node (dmp or dmn) at its control line. The line sees only
MOS gates, and the dummy must absorb the steered current of the pump: about zero while the pump
idles, up to Icp in either direction while one switch pair is closed, and a step of 2·Icp when the
pump goes from up alone to dn alone. Two instances are used, vcp to dmp and vcn to dmn.

## Design

The buffer is a two-stage amplifier with its output tied to its inverting inputs.

- Input. An NMOS pair and a PMOS pair work in parallel, so the input range covers 0.6 to 1.9 V on
  a 2.5 V supply. hv devices need about 0.75 V of gate-source voltage, so neither pair alone would
  reach both ends. Both pairs have 25 µA tails and short (0.45 µm) devices to keep the first-stage
  poles high.
- Folded cascode. 40 µA PMOS sources per side, PMOS and NMOS cascodes biased from 5 µA diode
  branches, and a cascoded NMOS mirror. The two pairs' currents add at the folding nodes, and the
  output branch drives the output stage at the mirror's gate voltage, which keeps the systematic
  offset near zero.
- Output. An NMOS common-source device against a PMOS current source of about 240 µA (class A).
  The pump draws at most 88 µA, so the output device never drops under about 150 µA.
- Compensation. 0.15 pF Miller capacitor with a 1.5 kΩ zero resistor. A larger resistor gave a
  high-frequency output impedance of several kΩ, and a capacitor on the output slowed the recovery
  more than it reduced the first excursion, so neither is used.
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

The figures come from the schematic with the estimated wire loads. benches/ugb.sp loads the
buffer with the real pump at trim 31 (88 µA), with the line pins held at 1.2 V. The input range is
the span of in over which out stays within 3 mV of in, with the pump idle. The loop gain is
H/(1 − H) of the closed-loop response H, which is exact here because the feedback is the output
itself. The load steps come from the pump switching with 60 ps edges through 200 Ω: up alone at
5 ns (88 µA), dn alone at 20 ns (176 µA), both idle at 35 ns.

| figure (typical) | value | target | deck |
|---|---|---|---|
| offset, pump idle | −0.035 mV | ≤ 3 mV | ugb.sp |
| input range within 3 mV | 0.06 to 2.46 V | 0.6 to 1.9 V | ugb.sp |
| input capacitance at 10 MHz | 24.5 fF | | ugb.sp |
| closed-loop bandwidth, peaking | 621 MHz, none | | ugb.sp |
| phase margin, least of five cases | 59.6° (sourcing 88 µA) | | ugb.sp |
| phase margin, other cases | 63.9° to 75.5° | | ugb.sp |
| 88 µA step: peak, at 1 ns, within 3 mV after | 27.5 mV, −10.5 mV, 1.82 ns | few mV at 1 ns | ugb.sp |
| 176 µA step: peak, at 1 ns, at 2 ns | −56.6 mV, 8.4 mV, 1.5 mV | few mV at 1 ns | ugb.sp |
| 176 µA step: within 3 mV after | 1.08 ns | | ugb.sp |
| power | 955 µW | | ugb.sp |
| dmp − vcp in lock, mean of the last 0.5 µs | −0.034 mV | | cp_lock_ideal.sp |
| dmp − vcp in lock, during a pulse | +12.5 to −16.8 mV | | cp_lock_ideal.sp |
| dmp − vcp in lock, just before a pulse | −0.028 mV | | cp_lock_ideal.sp |

In lock, up and dn are closed together, so the dummy sees the pump current only during the 5 ps
skew and the switching edges. The excursion during a pulse has gone by the next edge.

### Corners

| figure | slow | fast | deck |
|---|---|---|---|
| offset | −0.117 mV | −0.004 mV | ugb.sp |
| input range within 3 mV | 0.09 to 2.33 V | 0.04 to 2.50 V | ugb.sp |
| closed-loop bandwidth | 396 MHz | 881 MHz | ugb.sp |
| least phase margin | 61.6° | 55.3° | ugb.sp |
| 88 µA step at 1 ns, within 3 mV after | −42.8 mV, 2.54 ns | 5.9 mV, 1.48 ns | ugb.sp |
| 176 µA step at 1 ns, within 3 mV after | 51.5 mV, 1.70 ns | −7.2 mV, 1.23 ns | ugb.sp |
| power | 859 µW | 1067 µW | ugb.sp |

## Misses

- The error 1 ns after a load step is 8 to 11 mV at typical and about 50 mV at slow, more than a
  few mV. The loop crosses over at about 300 MHz (220 MHz at slow), so it needs 1.1 to 1.8 ns
  (1.7 to 2.5 ns at slow) to come within 3 mV. A faster loop would need a larger output current
  than the 3 mW budget leaves. In lock the dummy steps last only the up-dn skew.
- The least phase margin is 55.3° at fast, while sourcing 88 µA at trim 31.

## Failures

- The first cut, with a 130 µA output stage, a 0.38 pF Miller capacitor and 1 to 2 µm devices in
  the folded cascode, had 19° of phase margin while sourcing 90 µA and rang for several ns. The
  long devices put the first-stage poles low and the output device ran at only 40 µA. Short
  devices in the signal path, 240 µA in the output stage and a smaller capacitor fixed it.
- A 3 kΩ zero resistor raised the phase margin but left the output impedance at 3.6 kΩ near
  400 MHz, so a 90 µA step moved the dummy by about 100 mV. The resistor is now 1.5 kΩ.
