# cp

The pump is a differential current-steering pump on vdd25. It has four current sources that are
never switched off: a PMOS source and an NMOS sink for each control line. Up steers the vcp source
into vcp and the vcn sink out of vcn. Dn steers the vcn source into vcn and the vcp sink out of
vcp. The idle half of every switch pair carries the current into the line's dummy node (dmp or
dmn), which a ugb holds at the line voltage, so a cascode drain does not move when its switch
changes and no charge is shared with the line. The sinks are set by cmc, where the cmfb adds a
correction to the pump's own nominal sink reference.

## Design

- Trim. A single NMOS mirror from icp_ref does both exponent and mantissa. trim4..3 select the
  width of the reference diode, 28, 20, 14 or 10 units of 2/2 µm, through a kit NAND2, INV and
  NOR2 on vdd12. trim2..0 add 4, 2 and 1 units to 20 fixed output units. Icp is proportional to
  (20 + m)/W, so steps inside a segment are 1/20 to 1/27 and the segments are 1.4 or 1.43 apart.
  Every unit has its own lv source switch, the fixed groups included, so every unit sees the same
  drop.
- The mirror output (14 to 54 µA) loads a wide-swing cascoded PMOS reference of 81.7 µm. This sets
  the two 128/1 µm sources with 128/0.5 µm cascodes and sends a quarter of Icp into the sink
  reference. The sources are wide because only 0.48 V is left between a 1.9 V line and vdd25 at the
  slow corner. The cascode gate pcasc comes from a diode fed by a fixed share of the exponent
  current, which leaves 0.23 to 0.32 V across the sources over the trim range at typical.
- Sinks. The sinks are 48/0.5 µm with 48/1 µm cascodes. Their gate is cmc, the drain of a
  12 µm diode-connected copy fed with Icp/4, so the sinks carry Icp with the cmfb at balance and
  the CM loop only corrects the remaining error and the switching charge. The sinks are kept
  short so that the cmc node stays fast in the CM loop, and the cascodes are long for output
  resistance.
- Switches are hv PMOS 10/0.45 µm and hv NMOS 4/0.45 µm, driven rail to rail from vdd25.
- pd shorts ibias, cmc and the sink cascode gate with lv NMOS. The 20 µA from bgr keeps flowing
  into the short and every branch of the pump stops.

## Ports

| port | function |
|---|---|
| up, upb | 2.5 V complementary drive, high closes the vcp source and vcn sink switches |
| dn, dnb | 2.5 V complementary drive, high closes the vcn source and vcp sink switches |
| vcp, vcn | control lines |
| dmp, dmn | dummy nodes, held at vcp and vcn by the two ugb |
| trim4..trim0 | 1.2 V pump current code, 16 is nominal |
| pd | 1.2 V power-down, high stops every current |
| ibias | icp_ref, 20 µA sourced by bgr, sits at 0.66 to 0.79 V |
| cmc | sink gate, a current-summing node shared with the cmfb |
| vdd12 | supply of the trim decode |
| vdd25 | pump supply |
| vss | ground |

## Results

The figures come from the schematic with the estimated wire loads. benches/cp.sp holds both lines
and both dummies at 1.2 V with ideal sources and leaves cmc to the pump's own reference, so the
sinks carry their nominal current. Output resistance is the least value of dV/dI on vcp from 0.6 to
1.9 V, with one path closed at a time. Leakage is the line current with both switch pairs idle and
the dummies at the line voltage, at 0.6, 1.2 and 1.9 V. Power excludes the icp_ref current, which
belongs to bgr.

| figure (typical) | value | target | deck |
|---|---|---|---|
| Icp at trim 16 | 46.98 µA | 47 µA | cp.sp |
| Icp at trim 0, 8, 24, 31 | 23.87, 33.15, 65.27, 88.01 µA | about 25 to 90 µA | cp.sp |
| trim range, trim 31 over trim 0 | 3.69 | ≥ 3.5 | cp.sp |
| largest and smallest step | 5.07 %, 3.02 % | ≤ 6 % | cp.sp |
| nominal sink over source, trim 16 | +0.32 % | | cp.sp |
| up/dn mismatch, lines 0.9 to 1.7 V, vd up to ±0.4 V | 0.12 % | ≤ 3 % | cp.sp |
| output resistance, source and sink, trim 16 | 38.0 MΩ, 2.09 MΩ | ≥ 1 MΩ | cp.sp |
| output resistance, source and sink, trim 31 | 5.20 MΩ, 0.98 MΩ | ≥ 1 MΩ | cp.sp |
| line leakage, switches idle | 0.008 pA | ≤ 100 pA | cp.sp |
| load on vcp, switches idle and up closed | 15.5 fF, 37.9 fF | | cp.sp |
| power at trim 16 and trim 31 | 383 µW, 704 µW | | cp.sp |
| supply current in power-down | 6 pA | | cp.sp |
| wake from pd to 1 % of Icp, source and sink | 63 ns, 93 ns | ≤ 0.3 µs at slow | cp_wake.sp |

The up/dn figure is systematic only, because the benches run no mismatch samples. Up and dn each
use one source and one sink of the same sizes, so their differential currents are equal by
symmetry and only the line voltages separate them.

benches/cp_lock_ideal.sp runs the pump with both ugb, the cmfb, the real lpf and 0.3 pF per line
standing in for the ring and preset, for 2 µs at trim 16. Up and dn are 2.5 V pulses through
200 Ω with 60 ps edges, both closed for 300 ps every 10 ns, up 5 ps ahead of dn. The lines
start 50 mV above vcm. benches/cp_lock.sp is the same run with the drives coming from two
lvshift cells fed with 1.2 V pulses through kit buffers.

| figure (typical) | ideal drives | lvshift drives | target | deck |
|---|---|---|---|---|
| CM error, mean of the last 0.5 µs | −6.6 mV | −26.7 mV | ≤ 20 mV | cp_lock_ideal.sp, cp_lock.sp |
| last time the CM is outside 20 mV | 105 ns | still outside at 2 µs | | cp_lock_ideal.sp, cp_lock.sp |
| net differential charge per cycle | 0.294 fC | 0.224 fC | | cp_lock_ideal.sp, cp_lock.sp |
| the same as time at 47 µA | 6.26 ps | 4.76 ps | | cp_lock_ideal.sp, cp_lock.sp |
| pump's own offset (less the 5 ps skew) | 1.26 ps | −0.24 ps | | cp_lock_ideal.sp, cp_lock.sp |
| power of pump, two ugb and cmfb | 2.49 mW | 2.49 mW | 3 mW | cp_lock_ideal.sp, cp_lock.sp |
| upb ahead of up, closing and opening edge | 0 | 89 ps, 43 ps | | cp_lock.sp |

The static phase error the pump implies is its own offset, 1.3 ps with ideal drives and −0.2 ps
through the level shifters. At trim 31 the pump draws 0.32 mW more (cp.sp), so the four cells take
2.81 mW. The shifters are on their own supplies in cp_lock.sp and are not counted.

Each line carries 15.5 fF from the pump (37.9 fF while its switch is closed), 24.5 fF from its ugb
and 16 fF from the cmfb, so the three cells use about 56 to 78 fF of the 0.45 pF allowance.

### Corners

| figure | slow | fast | deck |
|---|---|---|---|
| Icp at trim 0, 16, 31 | 23.52, 46.45, 87.12 µA | 24.35, 47.72, 89.23 µA | cp.sp |
| largest step | 5.24 % | 4.98 % | cp.sp |
| up/dn mismatch | 0.08 % | 0.14 % | cp.sp |
| output resistance, source and sink, trim 16 | 1.50 MΩ, 1.92 MΩ | 82.9 MΩ, 1.97 MΩ | cp.sp |
| output resistance, source and sink, trim 31 | 0.15 MΩ, 0.44 MΩ | 26.7 MΩ, 1.11 MΩ | cp.sp |
| line leakage | 38.6 pA | 0.16 pA | cp.sp |
| power at trim 16 | 360 µW | 409 µW | cp.sp |
| wake, slowest branch | 93 ns | 84 ns | cp_wake.sp |
| CM error in lock, ideal drives | −8.3 mV | −5.4 mV | cp_lock_ideal.sp |
| CM error in lock, lvshift drives | −32.1 mV | −14.0 mV | cp_lock.sp |
| pump's own offset, ideal drives | 0.55 ps | 2.41 ps | cp_lock_ideal.sp |
| power of the four cells in lock | 2.27 mW | 2.75 mW | cp_lock_ideal.sp |

## Misses

- Output resistance at trim 31 is 0.98 MΩ at typical and 0.15 MΩ (source, at 1.9 V) at slow.
  At 88 µA the 0.48 V left above a 1.9 V line at slow, and the 0.6 V below a 0.6 V line, are not
  enough for a switch, a cascode and a source all in saturation. At trim 16 the target is met at
  every corner, and in lock the lines stay within 1.0 to 1.4 V.
- With the present lvshift the CM error in lock is −26.7 mV at typical and −32.1 mV at slow. The
  shifter's upb falls 89 ps before up rises. Both hv NMOS switches of a sink pair are then open
  (each needs its gate about 0.7 V above a 1.1 V source), the sink node falls, and it takes charge
  from the line when the line switch closes. With ideal drives the error is −6.6 mV, and moving
  upb and dnb 30 ps ahead of up and dn makes it −13.4 mV (cp_lock_ideal.sp with pairskew =
  30 ps). The pump needs each complementary pair to cross within about 30 ps.

## Failures

- The sinks first ran 19 % under the sources. The cmc diode was a 3 µm device against 6 µm sink
  fingers, and the narrow device carried a different current density. The diode now uses the
  sinks' finger width.
- Source output resistance was 0.49 MΩ at slow. The cascode was in triode at a 1.9 V line with
  2.375 V supply. We doubled the source and cascode widths and raised pcasc with a wider diode.
- Sink output resistance at trim 31 was 0.42 MΩ at typical. The 0.5 µm cascodes had little gain
  and the sinks had only 0.36 V. The sinks went to 48 µm, the cascodes to 1 µm and the ncasc diode
  to 2 µm, which gives 0.98 MΩ.
- The first wake time was 219 ns at typical, and the extra time came from a gate current that
  decayed over about 100 ns with every node already settled. It is an error of the trapezoidal
  rule at the default tolerances and disappears with gear or with reltol = 1e-5. cp_wake.sp,
  cp_lock.sp, cp_lock_ideal.sp and ugb.sp now run with reltol = 1e-5 and abstol = 1e-15.
- cp_wake.sp did not find an operating point at fast with every cell powered down. The deck adds
  1 TΩ shunts to every node (rshunt) so the floating bias nodes have a level.
- The first lock run through lvshift pumped nothing, because that version of the shifter did not
  pass a 300 ps pulse. That is why the ideal-drive deck exists.
- To make each switch pair conduct through the crossing, we tried the switches between each
  current source and two cascodes, one to the line and one to the dummy. The CM error through
  lvshift became +85 mV at typical, because the cascode source node of an opening path discharges
  into its line, and the line load grew to 69 fF. We went back to the switches above the
  cascodes.
