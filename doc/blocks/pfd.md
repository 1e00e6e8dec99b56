# pfd

The phase detector is the usual tri-state PFD of two kit flip-flops (sg13g2_dfrbp_1) with D tied
high. ref and fb each pass through a kit buf_1 before the clock pins, so both inputs present the
same 2.9 fF and see the same delay. When both flip-flops are set, an a21oi clears them, and rst
enters the same gate, so rst high holds the flip-flops in reset.

## Design

- The flip-flop's reset-to-output path is slow. Through the flip-flop alone the reset pulse came
  out at 373 ps at typical (pfd.sp circuit, waveforms written out), which would be well over
  400 ps at the slow corner. We therefore do not lengthen the reset path but cut the pulse short.
  Each output is the flip-flop's Q_N gated through a nor2 by mask, which is the clear signal
  delayed by three inverters. The pulse ends when mask rises, and the flip-flops finish their
  reset behind it. The inverter count sets the pulse.
- up is driven through a pass gate and one inverter, upb through two inverters, both from one
  inverter after the nor2. The drivers are sized for the shifter's unequal inputs (74 fF on in,
  21 fF on inb), so up and upb cross within 10 ps.
- The lock detector samples each masked pulse (up_pulse, dn_pulse) with a third and fourth kit
  flip-flop, clocked by the buffered ref or fb edge delayed by a dlygate4sd3 and an RC step
  (rppd 10.8 kΩ into a 37 fF cap_cmim between two inverters). lkd is the OR of the two samples and
  is held until the next edge. The gate delay tracks the flip-flop and the reset pulse over the
  corners, while the RC part moves less, which keeps the window edge between 0.2 and 0.5 ns at
  every corner. rst also clears both samplers, so lkd is low while rst is high.
- The two paths are mirror images, so ref and fb see equal delays and the same supply
  sensitivity. The a21oi inputs differ, but they only act on the reset, which is common.

## Ports

| port | function |
|---|---|
| ref, fb | reference and divided clock, rising edges compared |
| up, upb | pump-up pulse and its complement, 1.2 V, to an lvshift |
| dn, dnb | pump-down pulse and its complement, 1.2 V, to an lvshift |
| lkd | high when the last sampled phase error exceeded the window |
| rst | high holds up and dn low and the flip-flops reset |
| vdd12, vss | supply |

## Results

The figures come from the schematic with the estimated wire loads. Both decks drive ref and fb at
100 MHz from kit buffers and load up, upb, dn and dnb with two lvshift cells and the real charge
pump (trim 16, lines held at 1.2 V). benches/pfd.sp is the short deck that signoff runs. In one
120 ns run fb keeps each offset for two cycles (lag 2 ns under rst, lag 2 ns after release, zero,
lag 0.2 ns, lead 0.2 ns, lead 2 ns), so lkd has to rise, fall and rise again, and each row reads
both sides of the window. benches/pfd_timing.sp moves fb between runs, measures widths and delays
on the sixth cycle, and gives the supply sensitivity and power. benches/pfd_lkd.sp repeats the
offset runs in 50 ps steps around the window edge.

| figure (typical) | value | target | deck |
|---|---|---|---|
| reset pulse in lock (up and dn both high) | 237 ps | ≥ 150 ps fast, ≤ 400 ps slow | pfd.sp |
| lkd low at zero and ±0.2 ns, high at ±2 ns | yes | | pfd.sp |
| rst high: up, dn and lkd held low; after release a 2.25 ns up pulse and lkd high | yes | | pfd.sp |
| ref to up rising, fb to dn rising | 462.07 ps, 462.08 ps | equal | pfd_timing.sp |
| fb side less ref side | 0.01 ps | | pfd_timing.sp |
| fb side less ref side against vdd12 (pfd_fb_delay_ps_per_v) | −0.08 ps/V | | pfd_timing.sp |
| each path against vdd12 | −740 ps/V | | pfd_timing.sp |
| upb falling less up rising, upb rising less up falling | 4.1 ps, −9.4 ps | near 0 | pfd_timing.sp |
| input capacitance at ref and at fb | 2.88 fF | | pfd_timing.sp |
| pulse at the pump switches (up_h, dn_h) in lock | 205 ps | | pfd_timing.sp |
| up_h against dn_h at the pump | 0.01 ps | ≤ 5 ps | pfd_timing.sp |
| sample clock after the ref edge, after up rising | 901 ps, 439 ps | | pfd_lkd.sp |
| lkd window edge, lead and lag | 0.30 to 0.35 ns | | pfd_lkd.sp |
| power, PFD and the shifters' input inverters (vdd12) | 158 µW | | pfd_timing.sp |
| power, both shifters (vdd25) | 200 µW | | pfd_timing.sp |

pfd.sp runs at a 20 ps step limit, where the reset pulse reads 2 ps longer than at 10 ps (237 ps
against 235 ps at typical). The figures from pfd_timing.sp were read when that deck was pfd.sp,
with the same circuit, step and stimulus.

The PFD and both shifters take 358 µW in lock, against 0.5 mW in the plan.

Pulse widths and lkd against the offset at typical (fb leading is lead):

| offset | lead up | lead dn | lead lkd | lag up | lag dn | lag lkd |
|---|---|---|---|---|---|---|
| 0 | 235 ps | 235 ps | 0 | | | |
| 0.2 ns | 229 ps | 438 ps | 0 | 444 ps | 236 ps | 0 |
| 0.5 ns | 230 ps | 738 ps | 1 | 745 ps | 237 ps | 1 |
| 2 ns | 230 ps | 2238 ps | 1 | 2245 ps | 238 ps | 1 |
| 8 ns | 229 ps | 8238 ps | 1 | 8246 ps | 238 ps | 1 |

### Corners

| figure | slow | fast | deck |
|---|---|---|---|
| reset pulse in lock | 329 ps | 176 ps | pfd.sp |
| lkd low at zero and ±0.2 ns, high at ±2 ns | yes | yes | pfd.sp |
| rst holds, PFD runs and lkd rises after release | yes | yes | pfd.sp |
| pulse at the pump switches | 235 ps | 170 ps | pfd_timing.sp |
| ref to up rising | 644 ps | 334 ps | pfd_timing.sp |
| fb side less ref side against vdd12 | −0.09 ps/V | −0.08 ps/V | pfd_timing.sp |
| each path against vdd12 | −1114 ps/V | −474 ps/V | pfd_timing.sp |
| lkd at 0, ±0.2, ±0.5, ±2, ±8 ns | 0, 0, 1, 1, 1 | 0, 0, 1, 1, 1 | pfd_timing.sp |
| power, vdd12 and vdd25 | 138 µW, 170 µW | 184 µW, 236 µW | pfd_timing.sp |

The lkd window edge lies between 0.25 and 0.30 ns at fast and between 0.40 and 0.45 ns at slow
(pfd_lkd.sp), where the sample comes 345 ps and 577 ps after up rises.

### With the retimed shifters

The shifters' out stage and outb timing changed for the pump's linearity (doc/blocks/lvshift.md),
which loads the PFD's up and dn drivers with a 20 µm gate_out pull-up in place of 14 µm. The
figures below come from `build/venv/bin/python benches/block.py benches/pfd.sp --corner tt`
(slow, fast; 26 to 27 s of CPU each), pfd_transfer.sp the same way (422 to 545 s), fbpath.sp at
slow and fast (56 and 60 s) and pfd_timing.sp at tt (370 s), on 2026-12-21, from the schematic.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| reset pulse in lock | 244.9 ps | 342.7 ps | 181.0 ps | 150 to 400 ps |
| lkd low at zero and ±0.2 ns, high at ±2 ns, lead and lag | yes, yes | yes, yes | yes, yes | |
| rst holds, then a 2 ns up pulse and lkd high | yes | yes | yes | |
| up pulse after release | 2244 ps | 2341 ps | 2181 ps | |
| width transfer at the switch gates, largest error | 4.4 % | 6.4 % | 4.6 % | ≤ 5 % |
| the PFD's own outputs at ±5 ps | 1.014, 1.012 | 1.012, 1.010 | 1.010, 1.014 | |
| feedback path against vdd12 (fbpath.sp) | | 15.6 ps/V | 18.5 ps/V | ≤ 35 ps/V |
| power in lock, PFD and the shifters' input inverters (vdd12) | 187 µW | | | |
| power in lock, both shifters (vdd25) | 383 µW | | | |

The PFD and both shifters take 570 µW in lock at tt, over the plan's 0.5 mW. The same deck on
the cells before the change read 190 µW and 318 µW, 508 µW in all, already over it (364 s of CPU,
same day), so the retimed shifters add 65 µW on vdd25.

## Misses

- With the retimed shifters, the PFD and both shifters take 570 µW in lock at tt, over 0.5 mW
  (508 µW before the change, also over), and the width transfer at the switch gates is 6.4 % off at slow, over 5 %. Both come from the
  shifters' out stage (doc/blocks/lvshift.md).
- Note that the plan asks for the sample 0.5 ns after the ref edge.
  Taken from the ref pin, that would be only 40 ps after up rises (462 ps), and lkd would read
  high at zero offset. We place the sample about 0.45 ns after up rises instead (439 ps,
  pfd_lkd.sp), so the window edge sits at 0.30 to 0.35 ns, about 0.5 ns less the reset pulse as
  the plan intends, and stays between the 0.2 ns and 0.5 ns offsets at every corner.

## Stand-ins

- pfd.sp, pfd_timing.sp and pfd_lkd.sp hold the pump's lines and dummies at 1.2 V and feed its
  bias from an ideal 20 µA source in place of bgr.
- lkd drives a marked 5 fF in place of the logic's input.

## Failures

- The first cut, with an and2, a delay gate and a nor2 in the reset path, gave a 552 ps reset
  pulse at typical (pfd.sp). The kit flip-flop's reset to Q_N takes several internal stages, so
  even without the delay gate the pulse was too long. The outputs are now gated off by the
  delayed clear instead.
- With five mask inverters the estimated wires on clear_b and mask raised the reset pulse from
  261 ps to 295 ps at typical (pfd.sp at zero offset), too close to 400 ps at slow. The mask now
  has three.
- The first lock detector sampled Q one delay gate after the buffered edge and read 0 at every
  offset (pfd.sp), because Q had only just risen and the sample fell inside the setup time. With
  two delay gates it read 1 at ±0.2 ns, because Q stays high well past the masked pulse. The
  samplers now take the masked pulse, clocked through the delay gate and RC step.
- With a 23 µm resistor in the RC step the window edge was 0.45 to 0.50 ns at slow and 0.35 to
  0.40 ns at typical (pfd_lkd.sp), too close to the 0.5 ns offset. The resistor is now 21 µm.
- upb first ran 60 ps ahead of up (pfd.sp at zero offset), because up drove the shifter's 84 fF
  input and upb its 3 fF (lvshift.sp). An inverter after the nor2 now feeds both output paths,
  and each final driver is sized for its own load.
- In the first offset sweep, fb leading by 8 ns read as lagging by 2 ns, because the first fb edge
  came while rst was still high. pfd_timing.sp releases rst at 5 ns and starts ref at 20 ns.
- The rows on lkd and rst first read one side only. lkd_lead_2 and lkd_lag_2 passed with lkd stuck
  high, and rst_held_low passed with a dead PFD (pfd.sp with the cell changed in a copy). Each row
  now needs lkd low inside ±0.2 ns and high at ±2 ns, or the PFD running after rst, and a copy with
  lkd tied high, tied low or both flip-flops unclocked fails every row it touches.
