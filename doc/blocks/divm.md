# divm

divm divides the ÷4 clock ck by M = 6 + msel (6, 7 or 8) and hands fb to the PFD. The counter is
a four-bit shift ring of true single-phase clock (TSPC) flip-flops clocked on the rise of ck. A
last TSPC flop, clocked on the fall of ck, retimes the ring's fourth bit and drives fb directly,
so the fb rising edge is one pMOS away from the ck fall and does not depend on the counter's
state or the ratio.

## Design

- The ring shifts s1 → s2 → s3 → s4 and feeds s1 from a next-state gate. The gate
  p = !((s3 + msel1)(s4 + m6)) closes a Johnson ring at s3 for 6, at s4 for 8 and through the
  NAND of both for 7. A second term q = !(s1b (s2 + s3)) sends every state outside the ring
  back into it, so a ratio change or an upset cannot leave the ring in a wrong cycle. We checked
  this by enumerating the 16 states of the equations for each msel. benches/divm_states.py
  prints the ring length, the high count of s4 and the states left outside the ring (none).
- msel = 3 divides by 8, the same as msel = 2.
- The first flop's input stage is a clocked NAND3 of p, q and run, so the next-state logic adds
  no stage of its own. Every counter flop charges its second-stage node only while its first
  stage is low. This removes the glitch of the plain nine-transistor TSPC flop on its held-high
  output.
- fb is s4 and run, sampled on the ck fall half a cycle after the ring moves. The fb pull-up is a
  10 µm pMOS on ck in series with a 12 µm pMOS on the flop's internal node, whose common node rf
  carries a 0.2 pF reservoir (an nMOS gate). The reservoir keeps rf at vdd12 for the timed edge,
  so the series device does not slow it. fb falls more slowly, because rf empties through it, but
  the fall is not timed.
- rst is asserted at once through the RESET_B pins of four kit flip-flops and released
  synchronously. Each stage passes the release one ck cycle later, and a kit a221oi picks stage 2,
  3 or 4 for M = 6, 7 or 8. The counter then starts from 0000 and the first fb edge lands about
  M ck cycles, one reference period, after rst falls.
- While rst is high the ring is flushed to 0000, run is low and the retiming flop holds fb low.

## Ports

| port | function |
|---|---|
| ck | ÷4 clock from cml2cmos, 1.2 V CMOS, 0.6 to 0.8 GHz in use, 1.3 GHz at most |
| msel1, msel0 | ratio select, M = 6 + msel, msel = 3 gives 8 |
| rst | synchronous restart, high holds the counter and fb low |
| fb | feedback to the PFD, high for 3 or 4 ck cycles of every M |
| vdd12, vss | 1.2 V supply (fbreg's vq12 in sporl) and ground |

## Restart timing

Let E1 be the first ck rise at which the first synchroniser flop sees rst low. The first fb
rising edge follows the ck fall that comes exactly M − 0.5 cycles after E1 (5.5, 6.5 and 7.5
cycles), and every later fb edge follows M cycles after the one before. Because rst is
asynchronous to ck, E1 is 0 to 1 cycle after rst falls, so the first fb edge comes M − 0.5 to
M + 0.5 ck cycles after rst falls, plus the ck-to-fb delay. A release that meets the kit flop's
recovery time with little margin can take either edge. The synchroniser's second stage gives the
first a full cycle to resolve.

## Operating point

The TSPC nodes are dynamic, so with ck held high several of them have no DC path. ngspice then
finds the operating point only after source stepping, and a testbench that holds ck high at time
zero should set `.option rshunt=1e12` (as benches/cml2cmos.sp does) or start with ck low. In
operation ck runs whenever rst can fall, and the counter state is set by the restart.

## Results

The figures come from the schematic with the estimated wire loads, from benches/divm.sp. A kit
buf_16 on vdd12 drives ck and stands in for the cml2cmos output stage, with edges at the pin
within the 30 to 50 ps of the cml2cmos output. The real PFD (analog/pfd.spice) loads fb. The delay is read from the ck fall to the fb
rise, both at half of vdd12, and its sensitivity is the slope over vdd12 = 1.14, 1.20 and 1.26 V
with the ck driver on the same supply, so a delay that falls as vdd12 rises gives a negative
figure. The deck repeats the sweep with an ideal 40 ps ramp behind 50 Ω, which leaves out the
driver's own edge change.

| figure (typical, 0.8 GHz) | M = 6 | M = 7 | M = 8 | deck |
|---|---|---|---|---|
| fb frequency | 133.333 MHz | 114.286 MHz | 100.000 MHz | divm.sp |
| ck fall of the first fb edge after E1 | 5.506 cycles | 6.506 cycles | 7.506 cycles | divm.sp |
| rst fall to first fb, rst 0.4 ns before a ck rise | 5.803 cycles | 6.803 cycles | 7.803 cycles | divm.sp |
| rst fall to first fb, rst 0.1 ns after a ck rise | | | 8.403 cycles | divm.sp |
| fb high time | 3.15 cycles | 4.15 cycles | 4.15 cycles | divm.sp |
| ck fall to fb rise | 22.7 ps | 22.7 ps | 22.7 ps | divm.sp |
| power on vdd12 | 139 µW | 128 µW | 121 µW | divm.sp |

msel = 3 gives 100.000 MHz. The ck pin draws the charge of 62 fF per rising edge, so the ck driver
spends another 71 µW at 0.8 GHz (62 fF × (1.2 V)² × 0.8 GHz).

| corner | delay (M = 8) | ps/V, buf_16 driver | ps/V, ideal ck | ratio at 1.3 GHz (6, 7, 8) | power (M = 8) | deck |
|---|---|---|---|---|---|---|
| tt | 22.7 ps | −41.6 | −25.3 | 6, 7, 8 | 121 µW | divm.sp |
| slow | 32.5 ps | −52.8 | −30.3 | 6, 7, 8 | 106 µW | divm.sp |
| fast | 15.9 ps | −32.6 | −21.7 | 6, 7, 8 | 138 µW | divm.sp |

The delays at slow for vdd12 = 1.14, 1.20 and 1.26 V are 32.5, 28.9 and 26.1 ps. The restart
count (M − 0.5 cycles after E1) and the fb high time hold at every corner.

The cell and its bench are unchanged by the move to vq12, and the bench still drives the vdd12
pin from a source at the corner's level. A rerun of the schematic on 2026-12-21 (`make
bench-divm CORNER=tt`, `slow` and `fast`, 956, 924 and 1058 s of CPU) gave the figures above
again.

## Budget misses

- Supply sensitivity. divm alone moves −53 ps/V at slow with the buffered ck and −30 ps/V with an
  ideal ramp, against 35 ps/V for the whole feedback path (cml2cmos, divm and the PFD's fb side
  less its ref side). Over the three corners the stage moves 0.9 to 2.1 ps/V per ps of its own
  delay (the table above), and with a 35 to 45 ps clock edge the delay cannot fall much below
  the edge itself. divm now runs from fbreg's vq12 with cml2cmos, so these figures apply to vq12,
  which follows vdd25 and vbg only (doc/blocks/fbreg.md).
- A third to 43 % of the buffered figure comes from the ck edge itself, which slows at a low
  rail. It belongs to the interface between cml2cmos and divm, and a stronger cml2cmos output
  stage or a lighter ck load reduces it.
- With divm on vq12 its fb edge ends at vq12, while the PFD's ref edge ends at vdd12. Fed
  directly, the PFD's two sides moved apart with vdd12 (64 to 122 ps/V for the path). A 0.5 pF fb
  reservoir in place of 0.2 pF left that at 125 ps/V at slow, so it was taken out again and the
  cell is unchanged. A kit buf_4 on vdd12 between fb and the PFD (analog/sporl.spice) brings the
  path to 14 to 19 ps/V (benches/fbpath.sp).

## Failures

- The plain TSPC output stage, two 3 µm pMOS in series, moved fb more than twice as much with
  vdd12 as the final stage. We widened the pull-up and added the rf reservoir so that the timed
  edge sees one device.
- At 1.3 GHz and slow the reservoir did not refill before the timed edge, because the retiming
  flop's first two stages were slow. Wider devices there bring rf to about 0.9 V at that speed,
  which delays the edge there but keeps the count. At 0.8 GHz rf refills completely.
- A kit cell instance with a comment at the end of its line was not found by the bench runner,
  which reads the last word as the cell name. Kit cell lines carry no end-of-line comment.
- Bench vectors first created after a transient run were not visible to the next run, so the
  supply sweep failed. Every vector used across runs is declared before the first run.
