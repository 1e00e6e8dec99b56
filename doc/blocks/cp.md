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
- The mirror output (14 to 54 µA) loads a wide-swing cascoded PMOS reference of 163.4 µm. This sets
  the two 128/1 µm sources with 128/0.5 µm cascodes at 0.78 of the mirror current and sends a
  quarter of Icp into the sink reference. The ratio is low on purpose. Near lock the PFD, the
  level shifters and the switches deliver about twice Icp per unit of phase error (doc/model.md),
  so the pump's DC current is half the plan's and the loop gain g·Icp lands on the plan's value.
  The sources are wide because only 0.48 V is left between a 1.9 V line and vdd25 at the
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
CORNER=tt` (slow, fast) and `make bench-cp_wake` at the same corners on 2026-12-21 with the
reference at 187.9 µm. benches/cp.sp holds both lines
and both dummies at 1.2 V with ideal sources and leaves cmc to the pump's own reference, so the
sinks carry their nominal current. Output resistance is the least value of dV/dI on vcp from 0.6 to
1.9 V, with one path closed at a time. Leakage is the line current with both switch pairs idle and
the dummies at the line voltage, at 0.6, 1.2 and 1.9 V. Power excludes the icp_ref current, which
belongs to bgr.

| figure (typical) | value | target | deck |
|---|---|---|---|
| Icp at trim 16 | 20.48 µA | 20.5 µA | cp.sp |
| Icp at trim 0, 8, 24, 31 | 10.40, 14.45, 28.46, 38.39 µA | about 10 to 40 µA | cp.sp |
| trim range, trim 31 over trim 0 | 3.69 | ≥ 3.5 | cp.sp |
| largest and smallest step | 5.05 %, 3.00 % | ≤ 6 % | cp.sp |
| nominal sink over source, trim 16 | +0.58 % | | cp.sp |
| up/dn mismatch, lines 0.9 to 1.7 V, vd up to ±0.4 V | 0.21 % | ≤ 3 % | cp.sp |
| output resistance, source and sink, trim 16 | 186 MΩ, 3.23 MΩ | ≥ 1 MΩ | cp.sp |
| output resistance, source and sink, trim 31 | 49.5 MΩ, 2.19 MΩ | ≥ 1 MΩ | cp.sp |
| line leakage, switches idle | 0.008 pA | ≤ 100 pA | cp.sp |
| load on vcp, switches idle and up closed | 15.5 fF, 47.0 fF | | cp.sp |
| power at trim 16 and trim 31 | 226 µW, 410 µW | | cp.sp |
| supply current in power-down | 5 pA | | cp.sp |
| wake from pd to 1 % of Icp, source and sink | 67 ns, 150 ns | ≤ 0.3 µs at slow | cp_wake.sp |

The up/dn figure is systematic only, because the benches run no mismatch samples. Up and dn each
use one source and one sink of the same sizes, so their differential currents are equal by
symmetry and only the line voltages separate them.

## Pump bench

benches/pump.py is the sign-off's bench pump. Its charge measurement is benches/sporlsim/charge.py,
and the model's fit runs the same code at its own trim code, so the bench and the model read one
curve of one deck.

The charge deck holds the PFD, both level shifters, the pump, both ugb, the cmfb, the lpf and the
preset (off). ref and fb come from kit buffers (sg13g2_buf_1) with 40 ps edges, 10 ns apart, with
one fb offset a cycle. The ring's steering gates are 385 fF per line (ring_cin.sp at tt) at every
corner, in place of the ring itself. The lines and plates start at VCM ± vd/2 at the loop's lock
vd, and the dummies are left to their buffers. Zero-volt sources between the pump and the lines
read each cycle's net differential charge, from 2 ns before its ref edge for one period.

bgr's outputs are marked sources at the values that a deck of bgr alone, with a diode on each
output, finds at the same corner and in the same mismatch sample. We chose this over bgr in the
deck for two reasons. With bgr in the deck, gmin and source stepping failed before the operating
point was found, which took 24 of the old lock deck's 35 s of CPU at tt. And within a 10 ns cycle
the pump sees only bgr's DC outputs, because the preset is off and vcm drives only gates. The
model's AC and noise decks take bgr the same way.

At one code the measurement runs three decks.

1. Icp: an operating point with up closed, the lines and dummies held at VCM ± vd/2 and the sinks
   set by the pump's own reference. Icp is the mean of source and sink.
2. The search: a transient at a 200 ps step limit with two cycles at a guess (first 0), then one
   cycle each at the guess and 20 ps either side. The zero is taken straight between the pair of
   offsets that brackets it. Without such a pair the guess moves to the zero of the fitted line, at
   most three times and within 1 ns.
3. The measurement: a transient at a 10 ps step limit with two cycles at the search's zero (the
   centre), then one cycle at the centre and one each at 5, 20, 100 and 300 ps late and early of
   it, the smallest first. Each slope is the charge at the point less the charge at the centre,
   over the offset and Icp. The zero-charge offset is the centre less the centre's charge over the
   slope through ±5 ps.

The last settling cycle and the first measured one are both at the centre. Their charges differ
by charge_settling_pct of the charge that 5 ps adds, which shows that the dummies and the lines'
common mode have settled (0.03 to 0.51 % at the corners, 1.95 % at most in the ten samples at
tt).

The step limit was checked by halving it. `build/venv/bin/python benches/pump.py --corner tt
--max-step-ps 5` against the tt run below moved the 16 slopes at codes 4 and 27 by 1.74 % at most
and those at ±5 ps by 1.14 to 1.38 %, and the zero-charge offset by 0.04 ps (2026-12-21,
schematic). The measured cycles cost about 10 s of CPU each at 10 ps. Coarser limits moved the
slopes at ±5 ps by up to a factor of two (doc/failures.md).

Each deck after the first at a code is seeded with a .nodeset from the initial solution of the one
before it, and needs no gmin stepping (1.6 s against 3.4 s at tt). A seed from another code slowed
the operating point, so each code starts afresh.

A run at a corner does the following.

- Two vd points (±0.3 V) of the ring with bgr and its loads (sporlsim/bands.py) in the band that
  the loop picks for 3.2 GHz give Kvco and the vd at which 3.2 GHz is met. The band search starts
  from the loop's band at the corner and steps at most four times.
- The trim code follows from Kvco by the loop's own law (benches/loop.py).
- bgr's outputs, then Icp at all 32 codes from a source of bgr's icp_ref, with the lines and
  dummies held at VCM and up closed.
- The charge curve at codes 4 and 27, the edges of the window of codes that the trim may pick
  (the bottom and top eighth left out). Each slope is printed (charge_slope_code4_p5 to
  charge_slope_code27_m300), with the least and the largest over both codes (charge_slope_min,
  charge_slope_max). Rows of the project's own hold them within 0.8 to 1.2.
- The measurement at the loop's trim code, with ±5 ps alone. Its zero-charge offset is the static
  phase (static_phase_ps). The ripple's 100 MHz component V1 is read on vd over the last settling
  cycle and the first measured one, both at the centre, with the straight line through the
  window's ends taken out. dmp − vcp and dmn − vcn are the means over the second of them, and
  spur_dbc = 20·log10(Kvco·V1/(2·fref)).

In a mismatch sample (SIGNOFF_SEED set) the bench runs the ring, bgr's outputs and the measurement
at the trim code, which is all that the static phase's row reads, and prints only their figures.

The table comes from `signoff sim signoff/sporl.toml pump --corner tt --samples 10 -j 1` (slow and
fast with `--samples 0`) on 2026-12-21, on the schematic of the pump with its reference at 187.9
µm, before the pump was made linear.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| band, Kvco | 5, 1050.5 MHz/V | 7, 762.9 MHz/V | 3, 1403.9 MHz/V | |
| vd at 3.2 GHz, trim code | 0.031 V, 10 | −0.046 V, 17 | 0.009 V, 3 | |
| bgr's icp_ref | 20.00 µA | 17.90 µA | 22.36 µA | |
| Icp at codes 0, 16, 31 from that reference | 10.40, 20.47, 38.38 µA | 9.20, 18.16, 34.08 µA | 11.83, 23.18, 43.38 µA | |
| Icp at codes 4, trim, 27 (charge deck, lines at the lock vd) | 12.55, 15.97, 32.80 µA | 11.09, 19.13, 29.11 µA | 14.27, 13.68, 37.09 µA | |
| zero-charge offset at the trim code | −2.23 ps | +2.18 ps | −0.38 ps | pump_static_phase ≤ 40 ps |
| zero-charge offset at codes 4, 27 | −2.46, −1.66 ps | +2.47, +1.90 ps | −0.37, −0.35 ps | |
| dmp − vcp, dmn − vcn | −0.12, −0.12 mV | −0.22, −0.20 mV | −0.09, −0.09 mV | |
| ripple V1 on vd at 100 MHz | 5.9 µV | 14.7 µV | 2.7 µV | |
| spur_dbc | −90.2 dBc | −85.0 dBc | −94.4 dBc | ref_spur ≤ −35 dBc |
| charge_slope_min, charge_slope_max | 1.065, 2.184 | 1.206, 2.921 | 0.983, 2.914 | 0.8 to 1.2 |
| charge_settling_pct | 0.10 % | 0.51 % | 0.03 % | |
| CPU: code 4, code 27, trim code | 132, 125, 61 s | 116, 133, 60 s | 97, 123, 69 s | |
| CPU of the whole bench, no samples | 344 s | 335 s | 318 s | |

The slope of the charge over Icp from the zero-charge offset to each point:

| offset from the zero | tt, code 4 | tt, code 27 | slow, code 4 | slow, code 27 | fast, code 4 | fast, code 27 |
|---|---|---|---|---|---|---|
| −300 ps | 1.196 | 1.072 | 1.497 | 1.264 | 1.061 | 0.990 |
| −100 ps | 1.693 | 1.386 | 2.190 | 1.753 | 1.603 | 1.254 |
| −20 ps | 2.152 | 1.778 | 2.920 | 2.266 | 2.543 | 1.803 |
| −5 ps | 2.137 | 1.821 | 2.921 | 2.266 | 2.914 | 2.025 |
| +5 ps | 2.184 | 1.768 | 2.798 | 2.241 | 2.836 | 1.986 |
| +20 ps | 2.128 | 1.756 | 2.722 | 2.143 | 2.523 | 1.757 |
| +100 ps | 1.651 | 1.361 | 2.005 | 1.636 | 1.585 | 1.232 |
| +300 ps | 1.188 | 1.065 | 1.406 | 1.206 | 1.055 | 0.983 |

On these cells the pump delivers 1.8 to 2.9 times Icp per unit of offset within 20 ps of its zero
and falls toward Icp beyond 100 ps, more at the lower code and at slow, so charge_slope_max misses
its row at every corner. The extra charge is set by overlap and node capacitance rather than by
Icp (doc/failures.md).

With ten mismatch samples at tt (row static_phase_mismatch, the same run) the zero-charge offset
lies between −14.28 and +10.40 ps, so the largest magnitude is 14.28 ps against 40 ps, at trim
codes 9 to 11. The earlier bench read 0.9 to 33.0 ps on the same cells. Its lock deck held bgr, so
the pump's devices most likely drew other mismatch values there (an inference from the order in
which the deck places its devices, not checked), and ten samples cannot tell a narrower spread from
another draw of the same one. The buffers' offsets dmp − vcp and dmn − vcn reach −4.74 and −3.23
mV, and the spur lies between −91.2 and −76.3 dBc. The samples took 77 to 99 s of CPU each, 891 s
in all, and the whole run 1235 s of CPU and 20 min 43 s of wall time.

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
| Icp at trim 0, 16, 31 | 10.25, 20.25, 38.00 µA | 10.62, 20.80, 38.91 µA | cp.sp |
| largest step | 5.22 % | 4.99 % | cp.sp |
| up/dn mismatch | 0.16 % | 0.23 % | cp.sp |
| output resistance, source and sink, trim 16 | 7.46 MΩ, 3.63 MΩ | 311 MΩ, 2.95 MΩ | cp.sp |
| output resistance, source and sink, trim 31 | 1.26 MΩ, 2.22 MΩ | 146 MΩ, 2.02 MΩ | cp.sp |
| line leakage | 38.6 pA | 0.16 pA | cp.sp |
| power at trim 16 | 213 µW | 241 µW | cp.sp |
| wake, slowest branch | 156 ns | 137 ns | cp_wake.sp |

## Misses

- With the first reference (Icp 88 µA at trim 31) the output resistance at trim 31 was 0.92 MΩ
  (sink) at typical and 0.15 MΩ (source, at 1.9 V) at slow. At 38 µA it is met at every corner.
- The sink wakes in 137 to 156 ns (cp_wake.sp), against 84 to 102 ns with the first reference,
  because cmc and the sink gates now charge from 0.43 of the current. It is within the 0.3 µs
  target, and the relock time carries it.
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
- The loop's bandwidth was 7.4 to 8.5 MHz against 3 to 5 MHz, because near lock the PFD, the
  shifters and the switches deliver about twice Icp per unit of phase error. The reference went
  from 81.7 µm to 163.4 and then to 187.9 µm, which lowers Icp to 0.43 of the plan's
  (doc/failures.md).
- A pass gate in the shifter's outb path now holds out and outb within 9 ps of each other
  (lvshift.md). Before it, upb fell 89 ps before up rose at tt, both sink switches of a pair were
  open for that time, and the CM error in lock was −26.7 mV (cp_lock.sp).
