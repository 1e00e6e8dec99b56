# SPORL architecture

SPORL multiplies a 100 MHz reference by N = 4M (M = 6, 7 or 8) to 2.4, 2.8 or 3.2 GHz in IHP
SG13G2. We keep the loop differential from the pump to the oscillator. The pump holds its idle
branches at the output voltages with unity-gain buffers, a common-mode amplifier pins the control
pair (vcp, vcn) to a reference, and a three-stage CML ring is tuned by their difference
vd = vcp − vcn. Supply and substrate noise reach the control pair mostly as common mode, where the
ring does not respond to it.

```
 ref ──┬──► pfd ──► lvshift x2 ──► cp ══╦══ lpf ══╦══► ring ══════╦══► outbuf ══► clk_p, clk_n
       │     ▲ rst                 ugb x2 ║ cmfb    ║ preset        ║
       │     └── fb ◄── divm ◄── cml2cmos ◄── div2 ◄── div2 ◄══════╝
       │               (÷M, retimed)  ▲ ÷4 clock
       │                              └── fcount
       └──► sporl_ctrl (SystemVerilog) ──► band, trim, msel, pd, sel, div_rst, cnt_en
 bgr ──► Icp reference, CML and amplifier bias, VCM and VCM ± ΔV/2
 fbreg ──► vq12 from vdd25 against vbg, the rail of cml2cmos and divm
```

## Loop design point

The loop is designed at typical, N = 32 and 3.2 GHz, on the half circuit of each control line
to its virtual ground. The open-loop gain is G(s) = 2·Icp·Z(s)·Kvco/(s·N)·exp(−sT/2) with
T = 10 ns, Kvco in Hz per volt of vd, and the exponential standing for the pump's sampling.

| quantity | value |
|---|---|
| Icp per side | 47 µA at trim 16, about 22 to 88 µA over the range in exponent and mantissa steps of at most 6 %; the charge per cycle is Icp times the offset within 20 % from ±5 to ±300 ps, with the PFD and shifters |
| Kvco | the loop is designed for 1050 MHz/V at 3.2 GHz (the ring's 1054 MHz/V at typical in band 5); the ring gives at least 800 MHz/V at 3.2 GHz and 600 MHz/V at 2.4 GHz, at most 1300 MHz/V |
| band | spans at least 20 % of its frequency over vd = ±0.4 V, slope within ±12 % of its secant over ±0.3 V |
| R, C1, C2 (half circuit) | 4.95 kΩ, 61.7 pF, 2.95 pF, so fc = 2.3 MHz and C1/C2 = 21 |
| realised filter | 4.95 kΩ from each line to its C1 plate (c1p, c1n), 30.85 pF between the plates, about 2.3 pF from each line to vss, no capacitor across the lines |
| line parasitics | everything on a line but the filter's own capacitor counts in C2, so the filter's capacitor to vss is trimmed to what the loaded-line fit leaves of 2.95 pF; the ring's steering gates alone are 0.39 pF |
| closed loop | −3 dB at 4.0 MHz, PM 58.8° with the sampling delay and a pole at 47 MHz |
| VCM | 1.5 V, set by the ring's steering-pair headroom; lines swing ±0.2 V around it |

The trim holds Icp·Kvco/N at its design value from a Kvco measured by counting. Icp follows a
VBG/R current in rppd, so the filter's spread moves only the zero and the pole, and each
calibration sets the loop gain at its own temperature. After trim the loop gain
is allowed ±3 % for quantisation, ±2 % for the count and ±12 % for the slope at the lock point,
±17 % in all, which keeps the bandwidth within 3.2 to 4.8 MHz and PM above 56°.

Note that the trim sees only Kvco, so a PTAT Icp would leave the loop gain set by a calibration on
the temperature at which it ran: Icp·R would follow absolute temperature, +33 % at 125 °C and
−22 % at −40 °C against 27 °C, past the ±17 % above. With the VBG/R reference, Icp·Kvco at a fixed
code moves with Kvco, which falls about as 1/T in a fixed band. The bandwidth and phase margin
therefore hold at the temperature of the last calibration. With the codes held, a move across
−40 to 125 °C takes the bandwidth out of 3 to 5 MHz. It falls below 3 MHz after warming from a
cold calibration and rises above 5 MHz after cooling from a hot one. A restart write recalibrates.
The ring's drift rows bound Kvco only from below (600 MHz/V at the far end), and no row bounds the
loop gain after such a move.

Every target (2.4, 2.8 and 3.2 GHz) must be met with |vd| ≤ 0.3 V in the band that the search
picks. The typical ring spans about 1.8 to 4.4 GHz so that the range holds at the slow and fast
corners, where an RC ring moves by about −19 % and +25 %. At fast, band 0 must reach 2.4 GHz within
vd ≥ −0.3 V, and at slow band 7 must reach 3.2 GHz within vd ≤ +0.3 V, with room left for
extraction.

A band picked at one end of −40 to 125 °C must still hold the loop at the other end, because the
chip warms or cools while locked. With the lock point at |vd| ≤ 0.3 V and a band tuning over
±0.4 V, that leaves about 2.5 % of frequency, so the ring's drift at a fixed code is budgeted at
150 ppm/K in every band. benches/ring_drift.py (make drift) picks the band at each extreme and
reads the lock point at the other.

Bandwidth means the closed loop's −3 dB frequency from reference phase to output phase, not the
open loop's unity-gain crossover, which lies lower (about 1.9 to 2.8 MHz).

## Conventions

- Supplies are vdd25 (2.5 V, bipolar, pump and every block with hv devices), vdd12 (1.2 V, lv
  CMOS) and vss. Both rails are 5 % either way, over −40 to 125 °C.
- Logic inputs (band, trim, msel, sel, pd, div_rst, cnt_en, cnt_clr) are 1.2 V CMOS levels,
  high active. A 2.5 V block takes them on lv gates, or level shifts them inside.
- Buses are single pins with the bit number appended, least significant bit 0 (band[2:0] is
  band2 band1 band0).
- Every bias pin (ibias, and icp_ref at the pump) carries a current that bgr sources from vdd25
  into the block, which sinks it to vss through its own diode device. Each is VBG/R in rppd, or
  for the ring's ibias0 a PTAT current over R in rppd, so CML swings and the pump current do not
  move with the resistor's spread.
- pd high powers a block down. bgr never powers down.
- CML nets swing from vdd25 down by about 0.3 to 0.4 V per side.

## Blocks

Each block is one hand-written SPICE subcircuit in analog/, a leaf cell for sign-off, with the
reasons for its sizes in short comments. The top level analog/sporl.spice instantiates them.
Estimated wire loads stay inside each cell as marked capacitors until the cell is drawn.

| cell | ports | function and budget at typical unless noted |
|---|---|---|
| pfd | ref fb up upb dn dnb lkd rst vdd12 vss | tri-state PFD of kit flip-flops, reset pulse ≥ 150 ps at fast and ≤ 400 ps at slow, equal delays from ref and fb, lkd is up sampled about 0.44 ns after up rises or dn as long after dn rises, through matched delays, rst high holds up, dn and lkd low |
| lvshift | in inb out outb vdd12 vdd25 vss | 1.2 V to 2.5 V with complementary outputs, up and dn paths matched within 5 ps, out and outb crossing within 30 ps of each other and their pulse widths within 30 ps (a longer skew opens both sink switches and pulls the lines' common mode), passes the PFD's reset pulse at every corner, edges ≤ 80 ps |
| cp | up upb dn dnb vcp vcn dmp dmn trim4..trim0 pd ibias cmc vdd12 vdd25 vss | UP sources into vcp and sinks from vcn, DN the reverse, idle current steered to dmp and dmn, cmc sets the sinks, mismatch ≤ 3 %, output resistance ≥ 1 MΩ from 0.6 to 1.9 V, leakage ≤ 100 pA, Icp = 47 µA at trim 16 |
| ugb (two) | in out ibias pd vdd25 vss | offset ≤ 3 mV, holds dmp at vcp (dmn at vcn) within a few mV through the edge itself and within 0.1 mV before the next reference edge, through about 1 pF on the dummy behind about 1 kΩ |
| cmfb | vcp vcn vcm cmc hold ibias pd vdd25 vss | senses at gates with no DC load, CM error ≤ 20 mV, PM ≥ 60° with the filter, hold high (1.2 V logic, tied to div_rst) stops it so that cmc sits on the pump's own replica of the sink bias |
| lpf | vcp vcn c1p c1n vss | rppd and cap_cmim, values within 1 % |
| preset | vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 vss | sel = 0 off, 1 vd = 0, 2 vd = +ΔV, 3 vd = −ΔV, on the lines and the C1 plates together, settles the filter from ±2 V to 1 mV in ≤ 150 ns, leakage ≤ 100 pA at 125 °C, release step in the lines' common mode ≤ 5 mV, held at its stored level through standby |
| ring | vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vsw ibias pd vdd25 vss | three CML stages of npn13G2 interpolating between a fast and a slow path under vd, hv steering pair, every tail at the reference's emitter density, band 0 slowest and 7 fastest, ≤ 10 mW, ≤ 3.5×10⁻³ per volt of vdd25 and ≤ 2×10⁻⁴ per volt of vdd12 in every band, band-switch drivers run from vsw (VBG) through a local filter, ibias 75 µA PTAT |
| div2 (two) | ip in op on ibias pd vdd25 vss | CML master-slave ÷2, 1.5 to 5 GHz at every corner from the ring's swing, 4 mW and 3 mW |
| cml2cmos | ip in out outb pd vdd12 vdd25 vss | CML to 1.2 V CMOS, 0.5 to 1.3 GHz, duty 45 to 55 % |
| divm | ck msel1 msel0 rst fb vdd12 vss | TSPC ÷(6 + msel), to 1.3 GHz at slow, fb retimed on ck, synchronous restart from rst, feedback path ≤ 35 ps/V of vdd12 at slow |
| fcount | ck en clr q11..q0 vdd12 vss | kit flip-flops, gated ripple count of ck within ±1, static while en is low, clr high clears |
| bgr | vbg icp_ref ibias0..ibias6 vcm vcmp vcmn vdd25 vss | VBG within ±2 % over corners untrimmed, icp_ref 20 µA VBG/R, ibias0 75 µA PTAT at 27 °C for the ring, ibias1..ibias6 25 µA, buffered levels vcm, vcmp and vcmn with ΔV = vcmp − vcmn = 0.3 V derived from VBG, starts within 1 µs from a 100 ns supply ramp, PSRR ≥ 30 dB from 1 to 20 MHz, ≤ 2 mW |
| outbuf | ip in op on ibias pd vdd25 vss | CML, ≥ 250 mV per side at 3.2 GHz into a copy of its own input and 100 fF per side, ≤ 7 mW |
| fbreg | vbg vq12 vdd25 vss | regulator for the feedback path, vq12 = vbg (1.2 V) from vdd25, no DC current from vbg, on in standby, vq12 within 1 % no later than 1 µs after vbg, phase margin ≥ 60° from no load to twice the path's current, rejection of vdd25 ≥ 35 dB from 1 to 20 MHz, ≤ 0.5 mW of its own |

bgr's bias outputs go to: ibias0 ring, ibias1 first div2, ibias2 second div2, ibias3 outbuf,
ibias4 and ibias5 the two ugb, ibias6 cmfb; icp_ref goes to the pump's ibias. bgr's vbg also drives
the ring's vsw.

The vdd12 pins of cml2cmos and divm are tied to fbreg's vq12 at the top level. The PFD and fcount
stay on vdd12, and a kit buf_4 on vdd12 brings divm's output back to vdd12 before the PFD.

Every block that pd switches (ring, div2, cml2cmos, cp, ugb, cmfb, outbuf) must be working again
within 0.3 µs of pd falling at the slow corner, with its bias from bgr. That is the bias share of
the relock budget. The logic waits 45 reference cycles (0.45 µs) after a wake before it releases
the divider, which covers it, and the rest of the 2 µs goes to the loop's settling.

At 3.2 GHz the power budget is 10 mW for the ring, 7 for the dividers, 1.5 for cml2cmos, divm and
fcount with fbreg (1.2 mW from vdd25 at typical, of which 0.27 mW is fbreg's own), 0.5 for the PFD
and level shifters, 3 for the pump with its buffers and CM amplifier, 2 for
the bandgap, 7 for the output buffer and 0.5 for the logic: 31.5 mW of the 40 allowed.

## Sequencing

The logic runs on ref. After reset it waits 1.5 µs for bias (bgr's outputs and fbreg's vq12
reach 1 % within 1.16 µs at the slowest corner), then searches the
bands in binary order, each trial presetting vd = 0 and counting the ÷4 clock over 32 reference
cycles against 32·N/4. The neighbour of the last trial is counted too, and the band whose count
is nearer the target is kept, so the lock point stays within about 0.2 V of vd = 0. In the chosen
band it presets +ΔV and −ΔV (ΔV = 0.3 V) and counts 128 cycles each, giving
Kvco = 4·fref·(c₊ − c₋)/(128·2ΔV). It sets the trim from N/Kvco, moves the preset to
whichever of −ΔV, 0 and +ΔV is nearest the lock point found from the three counts, releases it,
and releases div_rst on a ref edge, which restarts the divider and lets the PFD go at once.

- div_rst is high whenever sel is not 0, so the pump never pulls on the preset levels while Kvco
  is counted.
- A Kvco count starts 1.01 µs after its ±ΔV preset is applied, because the 9.3 to 18.5 pC that a
  ±ΔV step moves through bgr's level buffers takes up to 0.91 µs at slow (0.98 µs at slow
  transistors and −40 °C) to settle to 1 mV. The move from one ±ΔV level to the other passes
  through vd = 0 for 0.15 µs, which halves that charge.
- The count on the lock point's side of vd = 0 comes last, so the move to the release level goes
  at most to vd = 0, through the preset's own shorts, in 0.37 µs to 1 mV at slow (0.43 µs at slow
  transistors and −40 °C). The release comes 0.46 µs after that move starts. A move from −ΔV to
  +ΔV through bgr would take 1.08 µs.
- In standby the preset holds the level that calibration ended on, so that a wake does not move
  the filter's charge through bgr before the loop is released.
- A band change settles within a few nanoseconds; the drivers run from VBG with no filter of
  their own (ring_band.sp).
- The valid bit is cleared whenever a calibration starts and set only when one succeeds. It is also
  cleared by reset, restart, an msel write, a change of override and cal_err.
- Loss-of-lock detection is armed only after lock has been declared.
- A relock from standby that has no lock within 4 µs of wake runs the full calibration.
- The lock counter is held clear while div_rst is high, because the PFD's reset also silences lkd.
- On wake the preset holds the level that calibration ended on (stored with the codes), not vd = 0.
- An msel write, and a loss of lock that lasts 8 reference cycles, rerun the search and the Kvco
  count without the 1.5 µs bias wait.
- A target outside the counts at −ΔV and +ΔV of the best band sets cal_err and leaves that band
  selected.
- The band-switch drivers and their local supply stay powered in standby.

## Changes from the first plan

- pfd has a reset input (rst), tied to div_rst, which holds UP and DN low. Without it the pump ran
  during the Kvco counts and moved the preset levels by about 19 mV at 47 µA, which read Kvco 6 %
  low.
- ring has a bypass input that shorts the band-switch filter's resistor. Without it the filter,
  with a time constant of at least 5.3 µs, was still charging during the search. The filter and
  the bypass went after the first loop (below).
- Two level shifters, each with complementary outputs, drive the pump's up, upb, dn and dnb, where
  the first plan drew four.
- The ring's drift at a fixed code has a budget of 150 ppm/K. Without one, a band picked at
  −40 °C ran out of range at 125 °C while locked.
- Each pd-switched block has a wake-time limit, and the relock and loss-of-lock rules above close
  the wake that never locks.
- The typical range widened from 1.9 to 4.2 GHz to 1.8 to 4.4 GHz, and the sequencing gained the neighbour trial, the nearest preset on release and on wake,
  the cleared lock counter under div_rst, and the recalibration after an msel write or a lasting
  loss of lock.

## Changes after the first loop

The first transistor loop locked at every corner, but its review showed faults that would break
rows once they are measured (doc/design_review.rst, review after the first loop). We change the
plan as follows before the model is fitted.

Ring bias and temperature:

- Every tail npn of the ring runs at the reference npn's emitter current density (tail Nx in
  proportion to its current), or carries at least 0.4 V of emitter degeneration, so that the split
  between the fast, slow and steered tails no longer moves with temperature.
- The ring's reference current (ibias0) is PTAT, taken from bgr's core, so that the swing over VT
  holds from −40 to 125 °C. The pump's reference (icp_ref) stays VBG/R, 20 µA, because the trim
  sees Kvco alone and a PTAT icp_ref would carry the calibration's temperature into the loop gain;
  a PTAT Icp would need ΔV made from the same PTAT mix. Both stay proportional to 1/R in rppd, so
  Icp·R_filter does not move with process.
- benches/ring_drift.py becomes a row of the project's own at tt: the band that the search picks at
  each end of −40 to 125 °C meets 2.4, 2.8 and 3.2 GHz at the other end with |vd| ≤ 0.35 V and
  Kvco ≥ 600 MHz/V there.
- bgr's ring-bias output stays out of triode at −40 °C and 2.375 V.
- The ring moves at most 3500 ppm/V of vdd25 in every band at every corner, a row of the
  project's own on osc.

Band switches:

- The band-switch drivers run from vsw, a port of the ring tied to bgr's vbg at the top level,
  in place of vdd12 through an RC filter. The filter, its bypass switch and the ring's vdd12 and
  bypass pins are removed, and a band change settles in nanoseconds.
- Ring ports: vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vsw ibias pd vdd25 vss.
- The ring moves at most 200 ppm/V of vdd12, static and at 1 MHz, in every band at every corner,
  printed by the ring's bench.

Feedback path:

- A new cell, fbreg, regulates vq12 (1.2 V) from vdd25 against vbg, and cml2cmos's CMOS side and
  divm run from vq12 in place of vdd12. fbreg stays on in standby, like bgr. Ports: vbg vq12 vdd25
  vss.
- The PFD stays on vdd12. The path (cml2cmos, divm and the PFD's fb side less its ref side) is to
  move at most 35 ps/V of vdd12 at slow and fast, printed by benches/fbpath.sp, and its vdd25
  sensitivity through fbreg goes into the supply budget.
- divm's output (fbq, ending at vq12) reaches the PFD through a kit buf_4 on vdd12 in
  analog/sporl.spice, matched to the buffer that drives ref in the path bench. Without it the
  PFD's fb input saw an edge ending at vq12 while its ref input saw one ending at vdd12, and the
  path moved 64 to 122 ps/V. With it both PFD inputs see edges that end at vdd12, and the buffer's
  own two stages move in opposite senses with vdd12 when its input ends at vq12.

Pump side:

- cmfb gains an input, hold, tied to div_rst. While it is high the amplifier is stopped as in
  power-down, so cmc sits on the pump's own Icp/4 diode, the replica of the sink bias, instead of
  carrying a correction that the sinks cannot apply while the pump is held. Ports: vcp vcn vcm
  cmc hold ibias pd vdd25 vss.
- The dip in the lines' common mode at release (about 20 mV) came from the preset, not from cmc.
  Every nmos switch that opens at release leaves its channel charge on the lines and plates, and
  the CM loop removes it only at the pump's pulse duty, over microseconds. Each line and plate now
  carries an nmos dummy per switch group whose gate rises on the release edge, which brings the
  step to within 5 mV at every corner (cm_release.sp, preset.sp).
- The level shifters' out and outb cross within 30 ps of each other at slow and pass the PFD's
  reset pulse there.
- The pump's sinks and their cmc diode run at 0.9 µm, twice the hv minimum length, against
  flicker. The CM amplifier's degeneration rises from 13 to 18.7 kΩ, so that the CM loop keeps
  60° with the larger gate on cmc.
- Near lock the PFD, the level shifters and the switches delivered 2.1 to 3.0 times Icp per unit of
  phase error, and the loop was designed for that gain with Icp at 0.43 of the plan's. The
  changes after the logic and the model (below) make the charge linear and replace this.

Logic:

- sporl_ctrl has no bypass output. A band change needs no wait beyond the switch settling.
- BAND holds the band code and, beside it, the preset level used on release (vd = 0, +ΔV or −ΔV).
  With both band_ovr and trim_ovr set, a calibration makes no count, so it neither waits for bias
  nor searches. It presets the override codes and the level in BAND, releases the preset and the
  divider, and waits for lock. The loop bench uses this path through d_cosim: it writes the codes
  while the logic is in standby and then wakes it.
- The valid bit is cleared when a calibration starts and set only when one succeeds.

## Changes after the logic and the model

The review after the logic and the model (doc/design_review.rst) showed that the loop's gain rested
on a parasitic: the extra charge that the dummy nodes, the steering pairs and the PFD and shifters
deliver within tens of picoseconds of lock. We make the charge linear and return the pump to the
plan's current.

Pump chain:

- The charge per reference cycle is Icp times the fb offset within 20 % between the zero-charge
  offset and ±5, ±20, ±100 and ±300 ps beyond it, with the PFD and shifters in the path, at every
  corner, at the lowest and the highest code that any corner's trim picks. One measurement of the
  charge curve serves the pump bench and the model.
- Each dummy node (dmp, dmn) carries about 1 pF to vss behind about 1 kΩ from its ugb's output,
  and the ugb takes its feedback before the resistor. 47 µA for 300 ps then moves a dummy by about
  14 mV, and the buffer restores it with a 1 ns time constant, well inside the cycle.
- Each steering pair makes before it breaks, so the shared source node of a pair never jumps, and
  the pump's cascode and bias nodes (pcasc, ncasc, pgate) are decoupled to their rails. One
  complementary pair cannot do it for both kinds of switch: a PMOS pair needs its gates to cross
  low and an NMOS pair needs them to cross high, and Vtn + |Vtp| is far above the 0.4 V between the
  lines. The crossing is therefore to be shaped inside cp, for each pair on its own. Three such
  shapers made the charge slope worse and none is built (make-before-break on signoff/pending).
  What is left near lock comes from charge that the switch edges leave on the steering nodes,
  which the shifters' retimed out stage and narrower dummy switches now hold to 0.91 to 1.15 of
  Icp (doc/blocks/cp.md).
- The PFD and the level shifters pass the difference of the up and dn widths with a transfer of 1
  within 5 % at every corner, and the shifters pass the PFD's reset pulse at slow.
- The loop's gain budget after trim (±17 %) leaves +4.5 % and −6.3 % for the pump chain before
  the bandwidth reaches 3 or 5 MHz, so near lock (±5 and ±20 ps) the charge slope is designed
  within +4 % and −6 % of Icp, and the 20 % of the rows holds out to ±300 ps. The model takes the
  measured slope near lock at its code as the loop's current, so its bandwidth rows see whatever
  error is left.
- Icp is 47 µA at trim 16 at typical, about 22 to 88 µA over the range: cp's PMOS reference goes
  back to the first plan's ratio. The output resistance of at least 1 MΩ holds at every code that a
  corner picks.
- The CM loop keeps at least 60° of phase margin at the lowest and the highest code that each
  corner picks, at bgr's VCM. The loop corrects the lines only while a switch steers a sink onto
  them, so its gain follows the pump's duty: the reset pulse near lock, longer pulses in a relock.
  Its margin is measured with up and dn held on, the largest gain it can have, because a lower
  duty only lowers the crossover. The cmc pole falls with Icp, so the margin must hold at the
  lowest code with that full gain.

Loop design point:

- The ring's Kvco at 3.2 GHz is 1054 MHz/V at typical (band 5), 757 MHz/V at slow (band 7) and
  1404 MHz/V at fast (band 3). With the loop designed for 800 MHz/V and a charge gain of 1, the
  trim would pick code 10 at typical and code 3 at fast. We design the loop for 1050 MHz/V and
  scale the filter so that the open-loop gain is unchanged: R by 800/1050, C1 and C2 by 1050/800.
  Z(s) then scales by 800/1050 at every frequency, so bandwidth (4.0 MHz) and phase margin (58.8°)
  stay where the first plan put them.
- The trim picks the code whose (20 + m)/width is nearest 36·M/Δ on a log scale, with Δ = c₊ − c₋
  over 128 cycles. At 1050 MHz/V and N = 32, Δ = 201.6 and the code is 16. On the ring of the
  present parameter sets this gives codes 15 to 16 at typical, 22 to 24 at slow and 7 to 10 at fast
  over every ratio and count error, so no corner picks a code in the bottom or top eighth (0 to 3,
  28 to 31).
- C1 grows by 31 %, so a ±ΔV preset moves 31 % more charge through bgr's level buffers, and the
  waits before a Kvco count and at release are set again from the preset's settling on the new
  filter at every corner.
- The bias wait after reset covers fbreg as well as bgr, because the ÷4 clock that the search
  counts comes through cml2cmos on vq12. From a 100 ns supply ramp bgr reaches 1 % in 1.16 µs at
  slow and fbreg follows within 0.2 µs, so the wait is set from both, with margin, and the cold
  start stays within 10 µs.
- The ring misses the plan's Kvco window at the 3.2 GHz lock point (757 MHz/V at slow, 1404 MHz/V
  at fast), and at 757 MHz/V the 150 ppm/K drift budget needs 0.105 V of room where 0.1 V is left.
  The drift rows run at typical only; the band plan's drift at slow waits for the ring's drawn
  layout, which moves its range anyway.
