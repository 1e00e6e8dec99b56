# cp

The pump is a differential current-steering pump on vdd25. It has four current sources that are
never switched off: a PMOS source and an NMOS sink for each control line. Up steers the vcp source
into vcp and the vcn sink out of vcn. Dn steers the vcn source into vcn and the vcp sink out of
vcp. The idle half of every switch pair carries the current into the line's dummy node, a 1 pF
capacitor that a ugb holds at the line voltage through 1 kΩ, so a cascode drain does not move
when its switch changes and no charge is shared with the line. The sinks are set by cmc, where the
cmfb adds a correction to the pump's own nominal sink reference.

The charge the pump delivers per reference cycle is Icp times the up/dn width difference, times
0.91 to 1.15 from ±5 to ±300 ps at trim 4 and 27 and every corner with the PFD and shifters in
front of it (pump bench), and 0.88 to 1.03 with ideal switch drives (benches/cp_charge.sp).

## Design

- Trim. A single NMOS mirror from icp_ref does both exponent and mantissa. trim4..3 select the
  width of the reference diode, 28, 20, 14 or 10 units of 2/2 µm, through a kit NAND2, INV and
  NOR2 on vdd12. trim2..0 add 4, 2 and 1 units to 20 fixed output units. Icp is proportional to
  (20 + m)/W, so steps inside a segment are 1/20 to 1/27 and the segments are 1.4 or 1.43 apart.
  Every unit has its own lv source switch, the fixed groups included, so every unit sees the same
  drop.
- Reference and sources. The mirror output (14 to 54 µA) loads a wide-swing cascoded PMOS
  reference of 122.6 µm, 0.64 of one 192/1 µm source with its 192/0.5 µm cascode. This is the
  first plan's ratio, so Icp is 1.57 times the mirror current, 47 µA at trim 16 and 24 to 88 µA
  over the codes. The sources are wide because only 0.48 V is left between a 1.9 V line and
  vdd25 at the slow corner. The cascode gate pcasc comes from a 20/2 µm diode fed by a fixed share
  of the exponent current. Its width splits that headroom so that source and cascode both stay
  saturated up to trim 27 at slow.
- Sinks. The sinks are 72/0.9 µm, twice the hv minimum length, against flicker, with 72/1 µm
  cascodes. Their gate is cmc, the drain of an 18/0.9 µm diode-connected copy fed with Icp/4, so
  the sinks carry Icp with the cmfb at balance and the CM loop only corrects the remaining error
  and the switching charge. ncasc is a 4/2 µm diode fed with Icp/4.
- Switches are hv PMOS 16/0.45 µm on the lines, hv PMOS 10/0.45 µm on the dummies and hv NMOS
  4/0.45 µm, driven rail to rail from vdd25 by the level shifters. The line PMOS are wide so that
  they drop about 60 mV at 74 µA (trim 27) at slow. The dummy PMOS are narrower because their
  drop costs no output resistance, and a dummy as wide as its line switch left charge on src at
  the start of each pulse that reached the line for longer than a lock pulse lasts (see Through
  the PFD and shifters).
- Dummy nodes. Each dummy (dum_p, dum_n) is a 1 pF cap_cmim to vss, fed from the ugb's output
  (port dmp or dmn) through 1 kΩ of rppd. A pulse of 47 µA for 300 ps moves it by 14 mV, and the
  buffer restores it with a 1 ns time constant. The RC sits in cp, beside the switches, because the
  capacitor must be at the switch drains, and so the ugb keeps its ports and its output stays its
  own feedback point.
- Bias decoupling. pgate carries 1 pF to vdd25, pcasc 0.5 pF to vdd25 and ncasc 0.5 pF to vss
  (cap_cmim). Each switch edge kicks these gates through the devices' overlap capacitance, and a
  kick moves the current of the other switch pair too. The cascode capacitors are 0.5 pF so that
  the pump wakes within its budget. cmc has no added capacitor, because it is the CM loop's second
  pole.
- pd shorts ibias, cmc and the sink cascode gate with lv NMOS. The 20 µA from bgr keeps flowing
  into the short and every branch of the pump stops.

## Ports

| port | function |
|---|---|
| up, upb | 2.5 V complementary drive, high closes the vcp source and vcn sink switches |
| dn, dnb | 2.5 V complementary drive, high closes the vcn source and vcp sink switches |
| vcp, vcn | control lines |
| dmp, dmn | drive of the dummy nodes from the two ugb, held at vcp and vcn; the dummies sit 1 kΩ inside |
| trim4..trim0 | 1.2 V pump current code, 16 is nominal |
| pd | 1.2 V power-down, high stops every current |
| ibias | icp_ref, 20 µA sourced by bgr, sits at 0.66 to 0.79 V |
| cmc | sink gate, a current-summing node shared with the cmfb |
| vdd12 | supply of the trim decode |
| vdd25 | pump supply |
| vss | ground |

## Results

The figures come from the schematic with the estimated wire loads, from `make bench-cp
CORNER=tt` (slow, fast) and `make bench-cp_wake` at the same corners on 2026-12-21.
benches/cp.sp feeds the pump from an ideal 20 µA at every corner, holds both lines and both dummy
ports at 1.2 V with ideal sources and leaves cmc to the pump's own reference, so the sinks carry
their nominal current. Output resistance is the least value of dV/dI from 0.6 to 1.9 V on each
line with one path closed at a time, the other line at 1.2 V, at every code from 4 to 27 (the codes
the trim may pick). The up/dn mismatch is taken at codes 4, 16 and 27 with the lines at 0.9 to
1.7 V and vd up to ±0.4 V. Leakage is the line current with both switch pairs idle and the
dummies at the line voltage, at 0.6, 1.2 and 1.9 V and codes 4, 16 and 27. Power excludes the
icp_ref current, which belongs to bgr.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| Icp at trim 16 | 47.03 µA | 46.50 µA | 47.77 µA | 47 µA ± 2 % at tt |
| Icp at trim 0 and 31 | 23.89, 88.14 µA | 23.56, 87.25 µA | 24.38, 89.36 µA | about 22 to 88 µA |
| largest and smallest step | 5.04 %, 2.98 % | 5.19 %, 3.13 % | 4.99 %, 2.74 % | ≤ 6 % |
| nominal sink over source, trim 16 | +0.22 % | +0.20 % | +0.26 % | |
| up/dn mismatch, codes 4, 16, 27 | 0.10 % | 0.08 % | 0.11 % | ≤ 3 % |
| output resistance, source, codes 4 to 27 | 9.32 MΩ (code 23) | 1.42 MΩ (code 27) | 16.9 MΩ (code 23) | ≥ 1 MΩ |
| output resistance, sink, codes 4 to 27 | 2.06 MΩ (code 27) | 1.21 MΩ (code 27) | 2.07 MΩ (code 27) | ≥ 1 MΩ |
| output resistance at trim 16, source and sink | 23.5, 3.41 MΩ | 5.50, 3.23 MΩ | 39.5, 3.11 MΩ | |
| line leakage, switches idle | 0.013 pA | 61.8 pA | 0.25 pA | ≤ 100 pA |
| load on vcp, switches idle and up closed | 17.3, 57.9 fF | 17.6, 67.2 fF | 17.1, 58.5 fF | |
| power at trim 16 and trim 31 | 399, 733 µW | 375, 689 µW | 425, 780 µW | |
| supply current in power-down | 9 pA | 4.3 nA | 12 pA | |
| wake from pd, source, sink and dummies | 118, 157, 147 ns | 156, 176, 164 ns | 91, 133, 124 ns | ≤ 0.3 µs at slow |

Each deck took 40 to 48 s of CPU (cp.sp) and 8 to 9 s (cp_wake.sp) per corner. Both decks were
rerun at the three corners with the 10 µm dummy pmos (`build/venv/bin/python benches/block.py`,
same day, 29 s and 5 s of CPU each). Only the load on vcp with up closed moved, by about 1 fF,
and the table holds the new figures. The up/dn
figure is systematic only, because the benches run no mismatch samples.

With both buffers (980 µW each at tt, ugb.md) and the cmfb (198 µW, cmfb.sp), the pump's chain
draws 2.56 mW at tt and 2.82 mW at fast in these benches' idle operating points, within 3 mW.
A copy of cp_lock_ideal.sp cut to 0.6 µs (trim 16, up 5 ps ahead of dn every 10 ns) read
2.557 mW over its last 0.2 µs at tt, 96 s of CPU. The switch edges add no pump power, because the
drives supply the gate charge. The same run read the buffers at −0.12 mV from the lines on
average and +3.6 to −2.3 mV during a pulse (+9.0 to −6.6 mV with the dummies on 5 fF).

## Charge per cycle

benches/cp_charge.sp is the switch stage's linearity bench. It runs cp with both ugb, the cmfb, the
lpf and the preset (off), the lines loaded by the ring's 385 fF each, and the bias currents at
bgr's values for the corner (icp_ref 20.15, 18.08 and 22.51 µA at tt, slow and fast from the
pump bench; 24.99, 22.38 and 27.95 µA for the buffers and the cmfb; VCM 1.5 V). The four 2.5 V
switch drives are PWL sources with 50 ps edges through 200 Ω. Once per 10 ns cycle up and dn rise,
the later one 5 ns into the cycle, and both fall 250 ps after it, as after the PFD's reset, so the
two widths differ by the offset x. Zero-volt sources between the pump and the lines give each
cycle's net differential charge Q.

For each of trim 4 and 27 the deck reads Icp from an operating point with up closed and the
lines held at VCM, then runs two transients. The first runs cycles at 0 and ±10 ps and finds the
zero-charge offset x0 (0 here, because the bench and the cells are symmetric). The second runs one
cycle at x0, then x0 ± 5, 20, 100 and 300 ps, then x0 again. It prints
gain_cCODE_p5 = (Q(x0 + 5 ps) − Q(x0))/(Icp · 5 ps) and so on, the least and largest of each code,
and gain_min and gain_max over both codes. The step limit is 5 ps. Halving it to 2.5 ps at tt
moved the figures by at most 1.0 % (gain_c4_p5, 1.043 to 1.053) and every other one by under
0.2 %. A 50 ps limit was 1.5 % off and a 20 ps limit 2.6 % off at ±5 ps. The repeat of x0 after
the −300 ps cycle reads −0.03 to −0.09 fC, 0.3 % of that cycle's charge.

Before the change the same deck read, on the cells of commit 178e054 (cp with the 187.9 µm
reference, the dummies on 5 fF, no decoupling), from `build/venv/bin/python benches/block.py`
on a copy of the deck naming those cells, at 5 ps:

| Icp·x gain before | tt, code 4 | tt, code 27 | slow, code 4 | slow, code 27 | fast, code 4 | fast, code 27 |
|---|---|---|---|---|---|---|
| Icp | 13.96 µA | 33.82 µA | 12.66 µA | 30.38 µA | 15.54 µA | 37.88 µA |
| +5, −5 ps | 1.338, 1.326 | 1.173, 1.169 | 1.229, 1.221 | 1.130, 1.127 | 1.791, 1.781 | 1.316, 1.304 |
| +20, −20 ps | 1.341, 1.333 | 1.153, 1.147 | 1.235, 1.229 | 1.126, 1.122 | 1.791, 1.785 | 1.304, 1.301 |
| +100, −100 ps | 1.199, 1.192 | 1.053, 1.050 | 1.143, 1.140 | 1.053, 1.049 | 1.316, 1.310 | 1.066, 1.063 |
| +300, −300 ps | 0.955, 0.948 | 0.940, 0.937 | 0.987, 0.981 | 0.964, 0.961 | 0.891, 0.886 | 0.906, 0.903 |

With the cells of this morning (16 µm dummy pmos), from `make bench-cp_charge CORNER=tt` (slow, fast) on
2026-12-21:

| Icp·x gain | tt, code 4 | tt, code 27 | slow, code 4 | slow, code 27 | fast, code 4 | fast, code 27 |
|---|---|---|---|---|---|---|
| Icp | 30.08 µA | 76.25 µA | 26.98 µA | 68.14 µA | 33.84 µA | 85.78 µA |
| +5, −5 ps | 1.054, 1.047 | 1.024, 1.021 | 1.063, 1.056 | 1.037, 1.027 | 1.064, 1.044 | 1.015, 1.006 |
| +20, −20 ps | 1.058, 1.052 | 1.026, 1.022 | 1.059, 1.053 | 1.035, 1.030 | 1.079, 1.071 | 1.019, 1.014 |
| +100, −100 ps | 1.018, 1.012 | 0.992, 0.987 | 1.022, 1.015 | 1.004, 0.998 | 1.019, 1.012 | 0.976, 0.971 |
| +300, −300 ps | 0.967, 0.961 | 0.958, 0.954 | 0.980, 0.974 | 0.972, 0.967 | 0.946, 0.940 | 0.939, 0.934 |
| CPU | 208 s | | 206 s | | 264 s | |

Every figure lay within 0.9 to 1.1. The PFD and the shifters are not in this bench.

With the present cells (10 µm dummy pmos), from `build/venv/bin/python benches/block.py
benches/cp_charge.sp --corner tt` (slow, fast) on 2026-12-21:

| Icp·x gain | tt, code 4 | tt, code 27 | slow, code 4 | slow, code 27 | fast, code 4 | fast, code 27 |
|---|---|---|---|---|---|---|
| Icp | 30.08 µA | 76.25 µA | 26.98 µA | 68.14 µA | 33.84 µA | 85.78 µA |
| +5, −5 ps | 0.952, 0.943 | 1.011, 1.012 | 0.967, 0.959 | 1.027, 1.020 | 0.962, 0.951 | 0.996, 0.992 |
| +20, −20 ps | 0.954, 0.946 | 1.010, 1.008 | 0.953, 0.944 | 1.025, 1.022 | 0.966, 0.956 | 0.999, 0.995 |
| +100, −100 ps | 0.937, 0.929 | 0.986, 0.983 | 0.939, 0.932 | 1.002, 1.000 | 0.931, 0.922 | 0.966, 0.962 |
| +300, −300 ps | 0.913, 0.906 | 0.961, 0.959 | 0.927, 0.920 | 0.978, 0.975 | 0.888, 0.881 | 0.938, 0.935 |
| CPU | 140 s | | 139 s | | 143 s | |

The narrower dummy lowers this bench's curve by 0.05 to 0.1 at code 4, because it balances charge
that the real drives leave on src and these ideal drives do not (Through the PFD and shifters).
The pump bench, with the real drives, is the figure the loop sees. At fast and code 4 the ideal
drives read below 0.9 at 300 ps.

### What is left

Two effects remain, an excess of up to 8 % within about 50 ps of x0 and a deficit of up to 6.5 %
at 300 ps. We separated them on copies of cp_charge.sp at tt in which one group of nodes is held at
its operating point by a 1 µF capacitor to ground (for example `Chold1 xcp.src_p 0 1u` and the
same on src_n, snk_p and snk_n), so the node cannot move during a cycle, and on a copy in which
the eight switch gates have their own ideal drives and each switch opens 30 ps after its partner
has closed (make-before-break with ideal timing). The copies are scratch decks, never cells.

All at tt, on the present cells, 5 ps step limit, 210 to 265 s of CPU each (1989 s with the lines
held):

| scratch copy of cp_charge.sp | code 4: ±5, ±20, ±100, ±300 ps | code 27: ±5, ±20, ±100, ±300 ps |
|---|---|---|
| as it stands | 1.05, 1.05 to 1.06, 1.01 to 1.02, 0.96 to 0.97 | 1.02, 1.02 to 1.03, 0.99, 0.95 to 0.96 |
| dummies held (dum_p, dum_n) | 1.04 to 1.06, 1.04 to 1.05, 1.00 to 1.01, 0.97 to 0.99 | 1.02 to 1.03, 1.02 to 1.03, 0.99 to 1.00, 0.98 to 0.99 |
| bias held (pgate, pcasc, ncasc) | 1.02 to 1.03, 1.02 to 1.03, 1.01, 0.96 to 0.97 | 1.00 to 1.01, 1.00 to 1.01, 0.98 to 0.99, 0.95 to 0.96 |
| lines held (vcp, vcn) | 1.10 to 1.11, 1.10, 1.06, 1.01 | 1.06, 1.06, 1.03, 1.00 |
| steering nodes held (src_p, src_n, snk_p, snk_n) | 0.95 / 0.97 to 0.99 at every offset | 0.92 to 0.94 / 0.96 to 0.97 at every offset |
| eight ideal gate drives, switches together | 1.04 to 1.06, 1.05, 1.01, 0.96 | 1.02, 1.02, 0.98 to 0.99, 0.95 to 0.96 |
| eight ideal gate drives, make-before-break by 30 ps | 1.00, 1.00 to 1.01, 1.00, 0.95 to 0.96 | 0.98 to 0.99, 0.98, 0.97, 0.94 to 0.95 |

Where two figures are given they are the +x and −x cycles. With the steering nodes held the +x
cycles read about 3 % below the −x ones, because a held node makes the switch current follow the
line, which each cycle leaves a little higher or lower; the curve is flat in x.

The deficit at large offsets is charge that the steering nodes keep. While a pulse runs, src_p and
snk_p follow the line, which the pulse itself moves, so their capacitance (the cascode drains and
the switch junctions; a closed switch adds 41 fF to the line in cp.sp) takes part of the charge and
gives it to the dummy when the switch opens. Holding the lines lifts the whole curve by about 5 %.
The dummy adds a smaller part that grows with x, because it moves by Icp·x/1 pF during the pulse
(1.5 % at 300 ps, code 4). The first part shrinks as the filter's C2 grows, which is planned.

The excess near x0 comes from the steering pairs themselves. The gates cross at mid-rail, where
neither switch of a pair conducts at a line of 1.5 V (the pmos need less than about 0.85 V and the
nmos more than about 2.2 V), so each pair breaks before it makes and its shared node jumps. With
both pairs switching within the same tens of picoseconds, part of those jumps reaches the other
pair, about half of it through the bias nodes, which the decoupling does not hold completely.
Holding the steering nodes, or make-before-break with ideal gate timing, takes the excess out, and
the curve then lies within 0.94 and 1.01.

### Make-before-break and cancelling the overlap charge

Make-before-break could not be built inside cp with a benefit. Three gate drives were tried on the
cell with the 128 µm sources, 10 µm pmos switches and 1 pF on each bias node, all at tt (the
overlaps are the pmos pair's at the start and end of a pulse):

| drive of the switch gates | gain at ±5 ps, code 4 | at ±300 ps | step limit |
|---|---|---|---|
| the shifters' outputs directly (kept) | 1.050, 1.045 | 0.972, 0.967 | 50 ps |
| a cross-coupled NOR pair per pmos pair, NAND pair per nmos pair | 2.99, 3.01 | 1.45, 1.44 | 50 ps |
| a skewed inverter per gate | 1.109, 1.100 | 0.981, 0.976 | 50 ps |
| the shifters' outputs directly (kept) | 1.036, 1.029 | 0.972, 0.967 | 25 ps |
| two inverters per gate, the first skewed, overlap 28 and 12 ps | 1.160, 1.157 | 0.991, 0.986 | 20 ps |
| two inverters per gate, the first skewed, overlap 49 and 39 ps | 1.252, 1.244 | 1.009, 1.005 | 20 ps |

hv gates cannot drive a switch gate and a partner's input fast enough. The cross-coupled pair's
pmos dummy gate reached only 0.9 V within the 250 ps overlap, so the current split between line and
dummy for most of the pulse. The buffered gates switch their pairs with an overlap of 30 to 50 ps,
but their slow edges and the weaker drive of the gates made the excess larger. The drive's own
impedance matters in the same way: 1 kΩ in place of the bench's 200 Ω gives 1.13, 1.12, 1.07 and
0.99 at code 4 (tt, present cells, 206 s of CPU), above 1.1 near x0. The level shifters' output
stages are in this range (a 4.5 µm hv nmos and a 12 µm hv pmos on out), so the pump relies on
stiff, fast shifter edges. A crossing shifted toward the switches' thresholds belongs in the
shifter's output stage, where the edges are fast.

Half-size dummy switches on the lines, driven in the opposite phase, were tried as well. They moved
the whole curve by about −2 % without narrowing it (tt, code 4: 0.941 to 1.033 with them, 0.961 to
1.051 without, before the cascode capacitors went to 0.5 pF) and added their junctions to the
lines, which put the line leakage at slow at 125 pA.
They are not in the cell.

## Through the PFD and shifters

With the PFD and both shifters in front of it, the pump delivered up to 1.35 times Icp per unit of
offset near lock at tt and code 4 (pump bench, 2026-12-21, before the change), while the switch
stage alone (cp_charge.sp) and the PFD and shifters alone (pfd_transfer.sp) each read within a few
per cent of 1. We separated the parts on scratch copies of the pump bench's charge deck (the deck
that benches/sporlsim/charge.py writes), each changed in one respect. A copy runs two cycles at
zero offset, then one at zero and one each at ±5, ±20, ±100 and ±300 ps, at a 10 ps step limit,
with bgr's outputs and Icp from the bench's own decks (28.71 µA at code 4). The figure is
(Q(+x) − Q(−x))/(2·Icp·x), which does not depend on where the zero lies. Each copy took 60 to
110 s of CPU. All are at tt and code 4, from the schematic, on 2026-12-21.

| scratch copy of the charge deck | ±5 ps | ±20 ps | ±100 ps | ±300 ps |
|---|---|---|---|---|
| as it stands | 1.41 | 1.34 | 1.22 | 1.09 |
| reltol 1e-5 | 1.33 | 1.32 | 1.22 | 1.09 |
| cmc held by 1 µF | 1.41 | 1.34 | 1.22 | 1.09 |
| pgate, pcasc and ncasc held | 1.38 | 1.30 | 1.21 | 1.09 |
| src_p and src_n held | 1.21 | 1.17 | 1.12 | 1.05 |
| snk_p and snk_n held | 1.25 | 1.21 | 1.11 | 1.05 |
| all four steering nodes held | 1.06 | 1.04 | 1.01 | 1.00 |
| the recorded switch drives replayed from ideal sources | 1.35 | 1.34 | 1.22 | 1.09 |
| replayed, clipped to 0 and 2.5 V | 1.29 | 1.31 | 1.22 | 1.10 |
| out as 50 ps ramps at its recorded mid-rail times, outb as recorded | 1.17 | 1.20 | 1.12 | 1.04 |
| out as recorded, outb as ramps | 1.31 | 1.32 | 1.19 | 1.07 |
| all four as ramps (outb 21 ps ahead of out, as recorded) | 1.16 | 1.19 | 1.09 | 1.02 |
| ramps, outb moved onto out | 1.25 | 1.17 | 1.08 | 1.02 |
| ramps, outb 41 ps ahead | 1.34 | 1.21 | 1.13 | 1.03 |
| ramps, outb falls 9 ps after out rises and rises 51 ps before out falls | 1.23 | 1.18 | 1.09 | 1.02 |
| the same, 39 and 81 ps | 1.27 | 1.26 | 1.17 | 1.07 |
| nmos switches 12 µm | 1.40 | 1.40 | 1.28 | 1.11 |
| shifter's out pull-up 20 µm | 1.25 | 1.22 | 1.13 | 1.04 |
| shifter's out pull-up 30 µm | 1.29 | 1.20 | 1.12 | 1.03 |
| 30 µm pull-up, 50 fF more on each src | 1.25 | 1.17 | 1.11 | 1.02 |
| 30 µm pull-up, every pmos switch 8 µm | 1.17 | 1.13 | 1.07 | 1.01 |
| 30 µm pull-up, line pmos 8 µm, dummy pmos 16 µm | 1.41 | 1.36 | 1.26 | 1.13 |
| 30 µm pull-up, line pmos 16 µm, dummy pmos 8 µm | 1.05 | 0.97 | 0.94 | 0.91 |
| 30 µm pull-up, dummy pmos 12 µm | 1.10 | 1.07 | 1.02 | 0.96 |
| 30 µm pull-up, dummy pmos 10 µm | 1.07 | 1.01 | 0.97 | 0.93 |
| kept: 20/12 µm out inverter with its gate_out stage and outb retimed, dummy pmos 10 µm | 1.03 | 1.04 | 1.00 | 0.95 |

The excess is charge held on the steering nodes. Holding src and snk at their operating points
takes the curve to 1.00 to 1.06, while holding the bias nodes or cmc moves it by 0.03 or less.
Each pulse starts with both nodes displaced by the switch edges, and the node gives that charge
to the line through the closed switch, which runs in triode with a few tens of mV across it. In
the longer pulse of a cycle at +100 ps, snk_n rose by about 40 mV over the last 100 ps before the
pulse ended, and with the 30 µm pull-up src_p still fell by 14 mV over its last 160 ps. A lock
pulse of about 245 ps ends before the nodes have settled, so the longer pulse of a pair carries
more of that charge, and the extra grows with the width difference until the nodes have settled,
100 to 200 ps later. This gives the curve its shape, highest near zero and falling toward Icp
beyond 100 ps, and it is larger at low codes, where the same charge is a larger share of Icp·x.

The drive sets how much the edges leave. The recorded drives replayed from ideal sources give
the same curve, so neither the shifters' output impedance nor the switches' kick back into their
gates plays a part. Replaying out alone as clean ramps takes 0.14 to 0.18 off near zero and
0.10 at 100 ps. outb's shape, the overshoot and a shift of the out and outb crossing by ±20 ps
move the curve at ±20 ps and beyond by 0.05 or less (the ±5 ps figures of the ramp copies scatter
by up to 0.18). Delaying outb's fall by 39 ps or more, so that the nmos pair makes before it
breaks, makes it worse, because the pmos pair then breaks for as long. out comes from the
shifter's hv inverter, whose 10 µm pull-up took about 50 ps for the last 0.25 V into the pump's
gates, and the nmos sink switches, a few hundred mV above their threshold, let their sources
follow the top of that edge.

With clean ramps the deck still reads 1.16 to 1.19 near zero. Part of that belongs to the switch
pairs, as cp_charge.sp shows (1.05 near zero with its own ramps), and two parts belong to the
deck.

- The cmfb holds cmc at 0.6847 V in the deck's operating point, against 0.6798 V with the pump's
  own reference, so the sinks run 7.7 % above nominal (30.98 against 28.77 µA at code 4) and the
  mean of source and sink is 3.8 % above the Icp that the slopes divide by. The cmfb's pmos output
  mirror works at about 1.8 V of drain voltage against 1 V at its diode. The deck starts the lines
  at VCM, and the CM loop does not move cmc noticeably within its eleven cycles, so every slope at
  code 4 carries the 3.8 %.
- The PFD and shifters pass 1.036 times a 5 ps offset to the switch gates (pfd_transfer.sp at tt
  before the change).

The pmos switches set how much charge the edges leave on src. Every pmos switch at 8 µm took the
curve to 1.17 near zero, but the line switches need their 16 µm for output resistance (0.54 MΩ at
slow and code 27 with 8 µm, cp.sp). The dummy switches do not. With the line switches at 16 µm a
narrower dummy lowers the curve and a narrower line switch raises it. In the longer pulse of a
pair, src_p settles within about 90 ps of the start with a 12 µm dummy, where it still had the
tail above with 16 µm. More capacitance on src lowers the curve a little, so the node's own
capacitance is not where the charge comes from.

We changed both cells. In the shifter, out's inverter went from 10/6 to 20/12 µm, and the rest of
the shifter was retimed around it (doc/blocks/lvshift.md). A 30 µm pull-up alone had looked as
good, but out's pulse then came out 74 ps longer than outb's at tt and turned 81 ps after outb at
the end, against the 30 ps that the pump's common mode allows. The larger inverter loaded gate_out
and raised its own threshold, so part of that gain was a longer out pulse. A 40 µm pull-up read
worse at slow (1.18 near zero at code 4, with 12 µm dummies, against 1.13 with 30 µm). In the
pump, the dummy pmos went from 16 to 10 µm. With the 30 µm pull-up, 12 µm dummies left the pump
bench at 1.136 at −5 ps at slow, and 8 µm ones read 0.91 at 300 ps already at tt. The nmos dummies
at 2 or 3 µm and the dummy capacitors at 2 pF moved the figures by 0.01 or less and were left as
they were. The same scratch copy with
the kept cells reads 1.13, 1.12, 1.06 and 0.99 at slow and code 27, and 1.03, 0.97, 0.94 and 0.91
at fast and code 4, the two ends of the spread. The results of the pump bench are in Pump bench
below.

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

### On the present cells

The tables below come from `signoff sim signoff/sporl.toml pump --corner tt --samples 0` and
`build/venv/bin/python benches/pump.py --corner slow` (fast) on 2026-12-21, from the schematic,
with the 20/12 µm out inverter in the shifters and the 10 µm dummy pmos. Each run took 198 to 222 s
of CPU and 3 min 19 s to 3 min 43 s of wall time. The column before is the same bench at tt on the
cells of this morning (16 µm dummies, 10/6 µm out inverter). Slow and fast were not run on those
cells. A scratch copy of the charge deck on them read 1.53, 1.30, 1.18 and 1.04 at fast and code 4
(±5, ±20, ±100 and ±300 ps, both sides averaged).

| offset from the zero | tt before, code 4 | tt before, code 27 | tt, code 4 | tt, code 27 | slow, code 4 | slow, code 27 | fast, code 4 | fast, code 27 |
|---|---|---|---|---|---|---|---|---|
| −300 ps | 1.091 | 0.997 | 0.953 | 0.968 | 0.995 | 0.990 | 0.906 | 0.938 |
| −100 ps | 1.221 | 1.084 | 1.000 | 1.029 | 1.054 | 1.062 | 0.940 | 0.992 |
| −20 ps | 1.345 | 1.173 | 1.047 | 1.101 | 1.112 | 1.127 | 0.968 | 1.057 |
| −5 ps | 1.330 | 1.216 | 1.030 | 1.102 | 1.146 | 1.145 | 0.999 | 1.114 |
| +5 ps | 1.309 | 1.201 | 1.028 | 1.099 | 1.135 | 1.128 | 1.066 | 1.107 |
| +20 ps | 1.331 | 1.196 | 1.041 | 1.102 | 1.116 | 1.123 | 0.977 | 1.060 |
| +100 ps | 1.214 | 1.088 | 0.994 | 1.026 | 1.069 | 1.063 | 0.946 | 0.993 |
| +300 ps | 1.091 | 1.001 | 0.955 | 0.968 | 1.005 | 0.993 | 0.913 | 0.941 |

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| band, Kvco, vd at 3.2 GHz | 5, 1050.5 MHz/V, 0.031 V | 7, 762.9 MHz/V, −0.046 V | 3, 1403.9 MHz/V, 0.009 V | |
| trim code, Icp there | 16, 47.09 µA | 24, 58.08 µA | 9, 39.61 µA | |
| Icp at codes 4 and 27 (charge deck) | 28.71, 75.18 µA | 25.39, 66.76 µA | 32.65, 85.00 µA | |
| zero-charge offset at the trim code | −0.41 ps | +1.39 ps | +0.01 ps | pump_static_phase ≤ 40 ps |
| zero-charge offset at codes 4, 27 | +0.45, −0.70 ps | +0.19, +1.43 ps | +0.17, −0.16 ps | |
| dmp − vcp, dmn − vcn | −0.025, −0.027 mV | +0.001, +0.016 mV | −0.032, −0.033 mV | |
| ripple V1, spur | 7.8 µV, −87.8 dBc | 13.6 µV, −85.7 dBc | 1.9 µV, −97.5 dBc | ref_spur ≤ −35 dBc |
| charge_slope_min, charge_slope_max | 0.953, 1.102 | 0.990, 1.146 | 0.906, 1.114 | 0.8 to 1.2 |
| charge_settling_pct | 0.20 % | 0.54 % | 0.04 % | |

Every slope now lies within 0.8 to 1.2 at every corner. Within 0.9 to 1.1, which the model's loop
current needs with margin, slow misses by up to 0.046 near zero at both codes, and tt and fast at
code 27 by up to 0.014. At code 4 the figures include the 3.8 % of the cmfb's offset described in
Through the PFD and shifters. The mismatch samples were not rerun.

### Before the pump was made linear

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
vdd25 and one with them on vdd12, each read over exactly 1 µs from 20 ns, and the components of the
run without tones are taken from the others. Its figures (doc/model.md) predate the present cells,
and it was not rerun.

benches/cp_lock_ideal.sp and benches/cp_lock.sp run the pump with both ugb, the cmfb, the real lpf
and 0.3 pF per line standing in for the ring and preset, for 2 µs at trim 16, from ideal 2.5 V
drives and through two lvshift cells. They were not rerun on the present cells; their last figures
(CM error −6.6 and −26.7 mV) came from an earlier shifter and pump.

## Misses

- Through the PFD and shifters (pump bench) the charge slope reads 0.953 to 1.102 at tt, 0.990
  to 1.146 at slow and 0.906 to 1.114 at fast. Every slope meets the rows (0.8 to 1.2), but slow
  near zero and code 27 near zero at tt and fast lie above 1.1. Part of the code 4 figures is the
  cmfb's offset in the bench's deck (3.8 %). Stretching out and outb together, so that the
  shortest pulse at the switches is longer than the nodes' settling, is the next step; a longer
  out alone helped (Through the PFD and shifters) but broke the out and outb timing.
- With ideal switch drives (cp_charge.sp) the narrower dummies put the curve at 0.88 to 0.97 at
  code 4 and below 0.9 at 300 ps at fast.
- The CM loop's margin at trim 4 is 57.8°, 58.4° and 55.8° at tt, slow and fast at VCM 1.2 V, and
  56.0°, 54.8° and 55.1° at VCM 1.5 V (copies of cmfb.sp with the trim sources changed), against
  60° (cmfb.md).
- The output resistance at slow is 1.42 MΩ (source) and 1.21 MΩ (sink) at trim 27, close to 1 MΩ.
  Codes 28 to 31 fall below it there and are outside the window the trim may pick.
- Line leakage at slow is 62 pA against 100 pA, from the wider switches' junctions at 125 °C.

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
  shifters and the switches delivered about twice Icp per unit of phase error. The reference went
  from 81.7 µm to 187.9 µm at the time. With the dummies on 1 pF and the bias nodes decoupled the
  pump is near 1, and the reference is back at the first plan's ratio.
- With 128 µm sources, 10 µm pmos switches and 48 µm sinks at 47 µA, the output resistance at
  slow and trim 27 was 0.26 MΩ (source) and 0.70 MΩ (sink). The sources, reference and sinks grew by
  1.5 times, the pcasc diode from 8 to 20 µm and the pmos switches to 16 µm.
- With 1 pF on both cascode gates and ncasc fed from Icp/8, the pump woke in 334 ns at slow. The
  cascode capacitors are 0.5 pF and ncasc is fed from Icp/4.
- Make-before-break drives and half-size line dummies (see above).
- Through the PFD and shifters the pump delivered up to 1.35 Icp per unit of offset near lock at
  tt. The dummy pmos are 10 µm and the shifters' out inverter 20/12 µm (Through the PFD and
  shifters). Every pmos switch at 8 µm read well but left 0.54 MΩ at slow, code 27.
