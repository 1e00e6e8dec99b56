# lvshift

The level shifter turns the PFD's complementary 1.2 V pulses into complementary 2.5 V drives
for the pump's steering switches. Two copies are used, one for up and upb and one for dn and dnb,
so the up and dn paths match by construction.

## Design

An hv NMOS with only 1.2 V on its gate is weak (26 µA/µm at slow against 211 µA/µm with 2.375 V),
and the usual cross-coupled latch has to flip within the pulse. Our first latch did not flip on
the PFD's pulse (pfd.sp), which is 173 to 328 ps in lock over the corners. The shifter therefore
has no latch.

- gate_out is pulled down by a 28 µm hv NMOS on in and pulled up by a 9 µm hv PMOS whose gate is
  also in. While in is low the PMOS has the full 2.5 V and restores gate_out quickly. While in is
  high it still has 1.3 V of gate drive and stays weakly on, so gate_out settles near ground
  with a small static current. An hv inverter (12 µm / 4.5 µm) turns gate_out into out.
- outb is a single ratioed stage (48 µm hv NMOS against a 9 µm hv PMOS, both gated by
  gate_outb), driven by an lv inverter on inb. That inverter stands in for the hv stage in the
  out path. An lv pass gate in front of it delays outb by about 40 ps at slow and 10 ps at tt, so
  that out and outb cross near mid-rail at every corner.
- in carries 77 to 87 fF and inb 42 to 45 fF over the corners.
- Static current flows only while in is high. In lock in is high for about 2 % of the time, but
  while the loop acquires it can be high for most of each cycle.

The out and outb widths must match because the pump's sink switches are hv NMOS that need their
gate about 0.7 V above a 1.3 to 1.5 V source. When outb falls before out rises, or out falls before
outb rises, both sink switches of a pair are open for that time. The sink node then falls and
takes charge from the line when its switch closes, which pulls the lines' common mode down.

## Ports

| port | function |
|---|---|
| in, inb | 1.2 V pulse and its complement from the PFD |
| out, outb | 2.5 V drive and its complement to the pump switches |
| vdd12 | supply of the pass gate and the lv inverter on inb |
| vdd25, vss | supply |

## Results

The figures come from the schematic with the estimated wire loads, from `make bench-lvshift
CORNER=tt` (slow, fast) on 2026-12-20. benches/lvshift.sp drives two shifters from complementary
1.2 V sources with 40 ps edges behind 100 Ω and loads them with the real charge pump (trim 16,
lines held at 1.2 V). The first run is a 100 MHz square wave, and the later runs use 150, 250 and
400 ps pulses at 100 MHz, as the PFD gives. Edges are 20 to 80 %, as in the kit's Liberty files.
The out and outb skew is the time from outb crossing mid-rail to out crossing it, on the edge that
starts the pulse and on the one that ends it. The deck prints each pulse's width mismatch too, and a pulse lost on
either output counts as a mismatch of the whole input pulse.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| out rise, fall | 45.0, 42.4 ps | 70.7, 64.1 ps | 31.6, 31.5 ps | ≤ 80 ps |
| outb rise, fall | 80.4, 56.3 ps | 118.2, 93.0 ps | 57.9, 35.4 ps | ≤ 80 ps |
| delay in to out, rising and falling | 143, 155 ps | 227, 224 ps | 98, 114 ps | |
| out and outb crossing, in rising and falling | 1.39, 1.15 V | 1.19, 1.16 V | 1.46, 1.16 V | near 1.25 V |
| out against outb skew, pulse start and end | −8.8, −7.1 ps | 0.1, −2.7 ps | −5.9, −7.7 ps | ≤ 30 ps |
| up against dn, all four edges | 0.00 ps | 0.00 ps | 0.00 ps | ≤ 5 ps |
| 150 ps pulse, out and outb widths | 142, 121 ps | not passed | 166, 163 ps | |
| 250 ps pulse, out and outb widths | 263, 259 ps | 223, 219 ps | 268, 270 ps | within 30 ps |
| 400 ps pulse, out and outb widths | 414, 412 ps | 398, 400 ps | 418, 420 ps | within 30 ps |
| input capacitance of in, inb | 81.5, 43.3 fF | 77.0, 42.2 fF | 87.3, 44.8 fF | |
| power per shifter on vdd25, 250 ps pulses | 113 µW | 88 µW | 139 µW | |
| power per shifter on vdd12, 250 ps pulses | 19.5 µW | 14.4 µW | 23.6 µW | |
| power per shifter on vdd25, square wave | 505 µW | 352 µW | 774 µW | |

The PFD's reset pulse is 173 ps at fast, 235 ps at tt and 328 ps at slow (pfd.sp), and the
shifter passes each of these with out and outb within 30 ps of each other. The pump bench
(benches/pump.py) runs the shifters behind the real PFD at every corner.

## Misses

- At slow a 150 ps pulse does not pass. The PFD's own pulse there is 328 ps, and its
  specification allows down to 150 ps only at fast, where the shifter passes it as 166 ps.
- outb's edges are 118 ps (rise) and 93 ps (fall) at slow and its rise 80.4 ps at tt, over the
  80 ps budget. Its ratioed stage must pull up the pump's 30 fF and its own 48 µm of drain with a
  PMOS that is kept light, because a stronger one fights the 1.2 V-gated NMOS while the pulse
  lasts and shortens outb's pulse (a 40/12 µm stage gave 89 and 103 ps edges but a 169 ps pulse
  for 250 ps).
- While in is high the shifter draws static current. With a 50 % duty input a shifter takes
  505 µW at typical and 774 µW at fast, against 113 µW in lock. This matters only while the loop
  acquires with large phase errors.

## Failures

- The first cut was a cross-coupled latch on 16 µm hv NMOS pull-downs with a chain of hv
  inverters. It had 741 ps and 915 ps of delay, 125 to 220 ps edges (10 to 90 %) and 217 µW
  (lvshift.sp), and behind the PFD the pump saw no pulse at all (pfd.sp). With 1.2 V on the
  pull-down gates the latch did not flip within the pulse. The latch was replaced by the stage
  whose pull-up is gated by in.
- A version that made both outputs from gate_out, through an inverter and through a pass gate,
  added a third hv stage and lost the shorter pulses. outb now has its own stage from inb.
- With the 30 fF stand-in loads the output stages were sized for more than the real pump needs.
  Once the pump existed its inputs gave 42 ps and 38 ps edges on out (lvshift.sp), so every
  device was scaled to three quarters, which saved 24 µW per shifter in lock.
- At slow the previous sizes passed a 250 ps pulse as 197 ps on out and 166 ps on outb, because
  both 1.2 V-gated stages fell slowly against their weak pull-ups and outb's stage more so. A
  stronger pull-down on gate_out (28 µm), a larger out inverter and a lighter outb pull-up fixed
  the widths, but outb then ran 40 ps ahead of out at slow. The pass gate in front of the lv
  inverter delays outb by that much. Two lv inverters in its place delayed it by 94 ps at slow.
- Three other topologies were simulated at slow to pass 150 ps there, and none did. A current-mirror
  shifter (8 µm input, 4 µm diode, 8 µm mirror) had 824 ps and 589 ps of delay, because the hv
  PMOS diode node fell to 0.54 V. A single 1.2 V-gated stage feeding an inverter chain, with a
  pass gate to balance outb, had four hv stages of about 150 ps each and passed only 400 ps. An
  outb pull-up through a PMOS gated by out slowed out's edges to 109 and 98 ps and let outb rise
  172 ps after out fell.
