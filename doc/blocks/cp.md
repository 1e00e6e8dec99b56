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
- Sinks. The sinks are 48/0.9 µm, twice the hv minimum length, against flicker, with 48/1 µm
  cascodes. Their gate is cmc, the drain of a 12/0.9 µm diode-connected copy fed with Icp/4, so
  the sinks carry Icp with the cmfb at balance and the CM loop only corrects the remaining error
  and the switching charge. The longer sinks nearly double the gate capacitance on cmc, whose pole
  then took the CM loop's margin with the pump held on from 71.9° to 58.3° at tt (cmfb.sp). The
  cmfb's degeneration went from 13 to 18.7 kΩ to buy it back. Twice the length at 96 µm, which
  keeps the sinks' overdrive, gave 51.8°, so the width stayed. The flicker noise of the sinks
  was not simulated.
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

The figures come from the schematic with the estimated wire loads, from `make bench-cp
CORNER=tt` (slow, fast) and `make bench-cp_wake` at the same corners on 2026-12-20 with the sinks
at 0.9 µm. benches/cp.sp holds both lines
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
| nominal sink over source, trim 16 | +0.31 % | | cp.sp |
| up/dn mismatch, lines 0.9 to 1.7 V, vd up to ±0.4 V | 0.13 % | ≤ 3 % | cp.sp |
| output resistance, source and sink, trim 16 | 38.0 MΩ, 1.88 MΩ | ≥ 1 MΩ | cp.sp |
| output resistance, source and sink, trim 31 | 5.20 MΩ, 0.92 MΩ | ≥ 1 MΩ | cp.sp |
| line leakage, switches idle | 0.008 pA | ≤ 100 pA | cp.sp |
| load on vcp, switches idle and up closed | 15.5 fF, 37.9 fF | | cp.sp |
| power at trim 16 and trim 31 | 383 µW, 704 µW | | cp.sp |
| supply current in power-down | 6 pA | | cp.sp |
| wake from pd to 1 % of Icp, source and sink | 63 ns, 93 ns | ≤ 0.3 µs at slow | cp_wake.sp |

The up/dn figure is systematic only, because the benches run no mismatch samples. Up and dn each
use one source and one sink of the same sizes, so their differential currents are equal by
symmetry and only the line voltages separate them.

## Pump bench

benches/pump.py is the sign-off's bench pump. It runs the PFD, both level shifters, the pump,
both ugb, the cmfb, the lpf and the preset (off), fed by bgr, with ref and fb from kit buffers on
vdd12 with 40 ps edges. The ring's steering gates are 385 fF per line (ring_cin.sp at tt) at every
corner, in place of the ring itself. Each run at a corner does the following.

- Two vd points (±0.3 V) of the ring with bgr and its loads (sporlsim/bands.py) in the band that
  the loop picks for 3.2 GHz give Kvco and the vd at which 3.2 GHz is met. The band search starts
  from the loop's band at the corner and steps at most four times.
- The trim code follows from Kvco by the loop's own law (benches/loop.py).
- bgr's icp_ref into the pump at trim 16, then Icp at all 32 codes from a source of that current,
  with the lines and dummies held at VCM and up closed.
- One transient with the lines at the lock vd: two reference cycles to settle, two at zero offset
  whose vd gives the ripple's 100 MHz component V1 (the straight line through the window's ends
  taken out), then one cycle each with fb 25 ps early and 25 ps late. The charge that the pump puts
  on the lines in the last three cycles gives, from a fitted line, the offset t(fb) − t(ref) at
  which it is zero. dmp − vcp and dmn − vcn are the means over the last ripple cycle.
- spur_dbc = 20·log10(Kvco·V1/(2·fref)).

The ripple is read at zero offset, not at the zero-charge offset. The leftover charge there adds
a steady drift, which the straight line takes out, and a small sawtooth, so the figure is on the
high side by a little.

The table comes from `signoff sim signoff/sporl.toml pump --corner tt -j 1` (slow and fast with
`--samples 0`) on 2026-12-20, on the schematic.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| band, Kvco | 5, 1050 MHz/V | 7, 872 MHz/V | 3, 1231 MHz/V | |
| vd at 3.2 GHz, trim code | 0.071 V, 10 | 0.297 V, 14 | −0.060 V, 6 | |
| bgr's icp_ref | 20.0 µA | 17.7 µA | 22.5 µA | |
| Icp at codes 0, 16, 31 from that reference | 23.9, 47.0, 88.0 µA | 20.9, 41.3, 77.4 µA | 27.3, 53.5, 100.1 µA | |
| zero-charge offset t(fb) − t(ref) | −3.3 ps | −8.8 ps | +1.1 ps | pump_static_phase ≤ 40 ps |
| net charge per cycle at zero offset | 0.21 fC | 0.85 fC | −0.05 fC | |
| charge against offset | 59 µA | 99 µA | 83 µA | |
| dmp − vcp, dmn − vcn | −0.19, −0.18 mV | −0.16, −0.06 mV | −0.36, −0.31 mV | |
| ripple V1 on vd at 100 MHz | 65 µV | 216 µV | 11 µV | |
| spur_dbc | −69.3 dBc | −60.5 dBc | −83.4 dBc | ref_spur ≤ −35 dBc |
| CPU of one run | 69 s | 84 s | 75 s | |

The charge against offset is the pump current times the width gain of the shifters for pulses
near the reset pulse, which is above 1 at slow.

With ten mismatch samples at tt (row static_phase_mismatch, the same run) the zero-charge offset
lies between −15.6 and +19.8 ps, so the largest magnitude is 19.8 ps against 40 ps. The buffers'
offsets dmp − vcp and dmn − vcn reach −16.0 and −9.5 mV there, against the 3 mV budget of ugb
(its systematic offset is −0.035 mV). One sample run took 51 to 85 s of CPU.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset (ps) | 9.6 | 9.3 | −11.8 | −10.5 | −11.0 | 14.4 | 19.8 | −13.4 | −15.6 | 6.3 |
| dmp − vcp (mV) | 3.3 | −6.1 | −4.2 | 0.3 | −4.1 | −0.4 | −10.5 | 4.4 | −2.5 | −16.0 |
| dmn − vcn (mV) | 2.2 | −1.5 | −8.2 | −1.5 | −9.5 | 6.1 | 1.2 | 4.0 | −8.8 | −2.8 |

benches/pump_rails.sp is the deck for the model's supply part. It runs the same cells at trim 16
with ref and fb together and the lines started at VCM, with the ref and fb buffers on a quiet bench
supply. A run without tones is followed by one with three tones (1, 4 and 20 MHz, 10 mV each) on
vdd25 and one with them on vdd12. Each run is read over exactly 1 µs from 20 ns, and the
components of the run without tones are taken from the others, so that the lines' own settling
after the start adds nothing. The deck prints the amplitude of vd and of the lines' common mode
(their mean, not its difference from vcm) at each tone per volt of rail (vd_per_v25_f1 and so
on). The pump bench does not run it, because the three runs cost about 13 minutes of CPU.

From `make bench-pump_rails CORNER=tt` on 2026-12-20 (730 s of CPU), on the schematic, per volt of
rail amplitude:

| rail, tone | vd | lines' common mode |
|---|---|---|
| vdd25, 1 MHz | 0.77 µV/V | 0.145 V/V |
| vdd25, 4 MHz | 0.84 µV/V | 0.129 V/V |
| vdd25, 20 MHz | 0.61 µV/V | 0.117 V/V |
| vdd12, 1 MHz | 18.0 µV/V | 0.105 V/V |
| vdd12, 4 MHz | 13.8 µV/V | 0.020 V/V |
| vdd12, 20 MHz | 7.3 µV/V | 0.005 V/V |

The differential response is five orders below the common mode, as the symmetric pump intends.
The deck was not run at slow or fast. A first version that took out only a straight line, with
no run without tones, read 0.42 and 0.32 V/V at 1 MHz, because the lines' common mode was still
settling from the start over the window.

benches/cp_lock_ideal.sp and benches/cp_lock.sp run the pump with both ugb, the cmfb, the real lpf
and 0.3 pF per line standing in for the ring and preset, for 2 µs at trim 16, from ideal 2.5 V
drives and through two lvshift cells. Their figures below come from the earlier level shifter,
sinks of 0.5 µm and 13 kΩ in the cmfb, and were not rerun.

| figure (typical) | ideal drives | lvshift drives | target | deck |
|---|---|---|---|---|
| CM error, mean of the last 0.5 µs | −6.6 mV | −26.7 mV | ≤ 20 mV | cp_lock_ideal.sp, cp_lock.sp |
| net differential charge per cycle | 0.294 fC | 0.224 fC | | cp_lock_ideal.sp, cp_lock.sp |
| power of pump, two ugb and cmfb | 2.49 mW | 2.49 mW | 3 mW | cp_lock_ideal.sp, cp_lock.sp |

Each line carries 15.5 fF from the pump (37.9 fF while its switch is closed), 24.5 fF from its ugb
and 15 fF from the cmfb.

### Corners

| figure | slow | fast | deck |
|---|---|---|---|
| Icp at trim 0, 16, 31 | 23.52, 46.45, 87.12 µA | 24.35, 47.72, 89.23 µA | cp.sp |
| largest step | 5.24 % | 4.98 % | cp.sp |
| up/dn mismatch | 0.09 % | 0.15 % | cp.sp |
| output resistance, source and sink, trim 16 | 1.50 MΩ, 1.76 MΩ | 82.9 MΩ, 1.76 MΩ | cp.sp |
| output resistance, source and sink, trim 31 | 0.15 MΩ, 0.42 MΩ | 26.7 MΩ, 1.04 MΩ | cp.sp |
| line leakage | 38.6 pA | 0.16 pA | cp.sp |
| power at trim 16 | 360 µW | 409 µW | cp.sp |
| wake, slowest branch | 102 ns | 84 ns | cp_wake.sp |

## Misses

- Output resistance at trim 31 is 0.92 MΩ (sink) at typical and 0.15 MΩ (source, at 1.9 V) at
  slow. At 88 µA the 0.48 V left above a 1.9 V line at slow, and the 0.6 V below a 0.6 V line, are
  not enough for a switch, a cascode and a source all in saturation. At trim 16 the target is met
  at every corner, and in lock the lines stay within about 1.3 to 1.7 V.
- With mismatch the buffers' offsets (dmp − vcp, dmn − vcn) reach 16 mV in the pump bench's ten
  samples at tt, against the 3 mV budget of ugb. The zero-charge offset stays within 20 ps there.
- The CM error in lock over microseconds is not measured with the present shifter and sinks, since
  cp_lock.sp was not rerun (cmfb.md).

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
- A pass gate in the shifter's outb path now holds out and outb within 9 ps of each other
  (lvshift.md). Before it, upb fell 89 ps before up rose at tt, both sink switches of a pair were
  open for that time, and the CM error in lock was −26.7 mV (cp_lock.sp).
