# cmfb

The CM amplifier holds the mean of vcp and vcn at vcm by setting the pump's sink current. It
senses both lines at MOS gates only and returns a signed current into cmc, the gate node of the
pump's sinks. The pump feeds cmc with its own nominal Icp/4, so the amplifier's output is zero when
sources and sinks already balance, and it only corrects what is left.

## Design

- Sensing. There is one NMOS pair per line against vcm. Each side of a pair has its own 10 µA
  tail, and the two sources are joined by 13 kΩ of rppd. The degeneration keeps each pair close to
  linear over the ±0.2 V that a line moves in lock, and because the two pairs see equal and
  opposite differential inputs, their differential terms cancel at any vd.
- NMOS inputs work with lines down to 0.8 V (VCM = 1.0 V with the lines 0.2 V below) and up to
  the top of the VCM range.
- Output. The sense drains feed a PMOS mirror that sources into cmc. The reference drains feed a
  second PMOS mirror and an NMOS mirror that sinks the same amount from cmc. Each mirror is
  10/0.5 µm or 5/0.5 µm, so its pole stays far above the CM crossover.
- The CM loop's integrator is the line capacitance, about 2.25 pF per line, because the filter's
  series branch carries no common mode. The sinks only reach the lines while up or dn is closed, so
  in lock the loop gain is about 3 % of its value with the pump held on.
- pd shorts the bias diode and every branch stops. The pump pulls cmc low at the same time.

## Ports

| port | function |
|---|---|
| vcp, vcn | control lines, gates only |
| vcm | CM reference from bgr, gates only |
| cmc | correction current into the pump's sink gate node |
| ibias | 25 µA sourced by bgr |
| pd | 1.2 V power-down, high stops every current |
| vdd25 | supply |
| vss | ground |

## Results

The figures come from the schematic with the estimated wire loads. benches/cmfb.sp connects the
real pump at trim 16 with both switch pairs held closed, both ugb, the real lpf and 0.3 pF per line
standing in for the ring and preset. This is the highest gain the CM loop can have. The loop is
broken with equal series sources at the two cmfb inputs, which inject pure common mode. A 10 MΩ
resistor in series with a bench source sets vd for the operating point
without carrying common mode. The lock figures come from the pulsed runs described in cp.md.

| figure (typical) | value | target | deck |
|---|---|---|---|
| static CM error, VCM 1.0 to 1.5 V and vd −0.4 to +0.4 V | 4.3 mV at most | ≤ 20 mV | cmfb.sp |
| CM loop crossover, pump held on | 36.6 MHz | | cmfb.sp |
| CM phase margin, pump held on | 62.0° | ≥ 60° | cmfb.sp |
| CM loop gain at 1 kHz | 66.8 dB | | cmfb.sp |
| input capacitance per line at 10 MHz | 16 fF | | cmfb.sp |
| power | 198 µW | | cmfb.sp |
| CM error in lock, ideal drives | −6.6 mV | ≤ 20 mV | cp_lock_ideal.sp |
| CM settling from +50 mV to within 20 mV, ideal drives | 105 ns | | cp_lock_ideal.sp |
| CM error in lock, lvshift drives | −26.7 mV | ≤ 20 mV | cp_lock.sp |

### Corners

| figure | slow | fast | deck |
|---|---|---|---|
| static CM error, most | 5.6 mV | 3.5 mV | cmfb.sp |
| CM phase margin, pump held on | 63.6° | 59.1° | cmfb.sp |
| power | 187 µW | 209 µW | cmfb.sp |
| CM error in lock, ideal drives | −8.3 mV | −5.4 mV | cp_lock_ideal.sp |
| CM settling to within 20 mV, ideal drives | 135 ns | 85 ns | cp_lock_ideal.sp |
| CM error in lock, lvshift drives | −32.1 mV | −14.0 mV | cp_lock.sp |

## Misses

- In lock through the present lvshift the CM error is −26.7 mV at typical and −32.1 mV at slow.
  The cause is the skew between the shifter's complementary outputs, not the amplifier (cp.md).
  More loop gain would trade directly against the margin with the pump held on.
- The phase margin with the pump held on is 59.1° at fast. In lock the loop gain is about 3 % of
  this case, and the pulsed runs settle within 135 ns at every corner (cp_lock_ideal.sp).

## Failures

- The first output mirrors were 20/1 µm and put poles near 50 MHz, which gave 55.6° with the pump
  held on. 10/0.5 µm mirrors gave 74°. The wider sinks that the pump needed later brought it to
  68°, and cutting the degeneration from 20 kΩ to 13 kΩ for a quarter more gain brought it to
  62°.
