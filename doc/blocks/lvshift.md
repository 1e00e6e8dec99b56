# lvshift

The level shifter turns the PFD's complementary 1.2 V pulses into complementary 2.5 V drives
for the pump's steering switches. Two copies are used, one for up and upb and one for dn and dnb,
so the up and dn paths match by construction.

## Design

An hv NMOS with only 1.2 V on its gate is weak, and the usual cross-coupled latch has to flip
within the pulse. Our first latch did not flip on the PFD's pulse (pfd.sp), which is 173 to 328 ps
in lock over the corners. The shifter therefore has no latch.

- gate_out is pulled down by a 24 µm hv NMOS on in and pulled up by a 9 µm hv PMOS whose gate is
  also in. While in is low the PMOS has the full 2.5 V and restores gate_out quickly. While in is
  high it still has 1.3 V of gate drive and stays weakly on, so gate_out settles near ground
  with a small static current. An hv inverter (10.5 µm / 3.75 µm) turns gate_out into out.
- outb is a single stage of the same kind, driven by an lv inverter on inb. That inverter's delay
  stands in for the hv stage in the out path, so out and outb move together. The outb NMOS is
  36 µm because its gate sees only 1.2 V against the weakly-on PMOS.
- in carries 74 fF and inb 21 fF, and the PFD's drivers are sized for that.
- Static current flows only while in is high, about 0.35 mA in all (from the square-wave and
  pulse power in lvshift.sp). In lock in is high for
  about 2 % of the time, but while the loop acquires it can be high for most of each cycle.

## Ports

| port | function |
|---|---|
| in, inb | 1.2 V pulse and its complement from the PFD |
| out, outb | 2.5 V drive and its complement to the pump switches |
| vdd12 | supply of the lv inverter on inb |
| vdd25, vss | supply |

## Results

The figures come from the schematic with the estimated wire loads. benches/lvshift.sp drives two
shifters from complementary 1.2 V sources with 40 ps edges behind 100 Ω and loads them with the
real charge pump (trim 16, lines held at 1.2 V). The first run is a 100 MHz square wave, and the
later runs use 150, 250 and 400 ps pulses at 100 MHz, as the PFD gives. Edges are 20 to 80 %, as
in the kit's Liberty files.

| figure (typical) | value | target | deck |
|---|---|---|---|
| out rise, fall | 48.3 ps, 44.8 ps | ≤ 80 ps | lvshift.sp |
| outb rise, fall | 64.9 ps, 62.7 ps | ≤ 80 ps | lvshift.sp |
| delay in to out, rising and falling | 148.3 ps, 147.9 ps | | lvshift.sp |
| out and outb crossing, in rising and falling | 1.08 V, 1.74 V | near 1.25 V | lvshift.sp |
| up against dn, all four edges | 0.00 ps | ≤ 5 ps | lvshift.sp |
| up_h against dn_h behind the real PFD | 0.01 ps | ≤ 5 ps | pfd.sp |
| input capacitance of in, inb | 73.6 fF, 21.3 fF | | lvshift.sp |
| 150 ps pulse at in, out and outb pulse widths | 128 ps, 92 ps | | lvshift.sp |
| 250 ps pulse at in, out and outb pulse widths | 250 ps, 226 ps | | lvshift.sp |
| 400 ps pulse at in, out and outb pulse widths | 401 ps, 378 ps | | lvshift.sp |
| power per shifter on vdd25, 250 ps pulses at 100 MHz | 105 µW | | lvshift.sp |
| power per shifter on vdd12, 250 ps pulses at 100 MHz | 16.6 µW | | lvshift.sp |
| power per shifter on vdd25, 100 MHz square wave | 528 µW | | lvshift.sp |

Behind the real PFD in lock (pfd.sp) the pump sees 205 ps pulses from the 235 ps reset pulse, and
out and outb cross at 0.91 V and 1.71 V.

### Corners

| figure | slow | fast | deck |
|---|---|---|---|
| out rise, fall | 75.9 ps, 68.1 ps | 33.8 ps, 33.0 ps | lvshift.sp |
| outb rise, fall | 94.6 ps, 106.9 ps | 47.4 ps, 38.9 ps | lvshift.sp |
| delay, rising and falling | 237.0 ps, 213.3 ps | 101.0 ps, 108.8 ps | lvshift.sp |
| crossing, in rising and falling | 0.94 V, 1.69 V | 1.06 V, 1.79 V | lvshift.sp |
| 150 ps pulse, out and outb widths | not passed | 157 ps, 142 ps | lvshift.sp |
| 250 ps pulse, out and outb widths | 197 ps, 166 ps | 260 ps, 247 ps | lvshift.sp |
| 400 ps pulse, out and outb widths | 376 ps, 349 ps | 410 ps, 397 ps | lvshift.sp |
| power per shifter on vdd25, pulses and square wave | 78 µW, 365 µW | 131 µW, 816 µW | lvshift.sp |
| power per shifter on vdd12, pulses | 12.5 µW | 20.0 µW | lvshift.sp |
| pulse at the pump behind the PFD | 235 ps | 170 ps | pfd.sp |

## Misses

- Edges are 68 to 107 ps at the slow corner, and both outb edges exceed 80 ps. The budget is set
  at typical, where the slowest edge is 64.9 ps.
- The crossing on the falling edge of in is 1.74 V, 0.49 V above mid-rail, because the outb
  pull-up is stronger than the path through gate_out. A weaker outb PMOS brought it to 1.56 V
  but made the outb rise 75.7 ps, too close to 80 ps.
- At the slow corner a 150 ps pulse does not pass, and a 250 ps pulse comes out 197 ps (out) and
  166 ps (outb). The PFD's shortest pulse at slow is 328 ps, which reaches the pump as 235 ps.
- While in is high the shifter draws static current. With a 50 % duty input a shifter takes
  528 µW at typical and 816 µW at fast, against 105 µW in lock. This matters only while the loop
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
