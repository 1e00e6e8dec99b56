# lvshift

The level shifter turns the PFD's complementary 1.2 V pulses into complementary 2.5 V drives
for the pump's steering switches. Two copies are used, one for up and upb and one for dn and dnb,
so the up and dn paths match by construction.

## Design

An hv NMOS with only 1.2 V on its gate is weak (27 µA/µm at slow against 200 µA/µm with
2.375 V), and a stage built on it is still mid-swing when a lock pulse ends at slow. The pump
integrates the difference of the up and dn widths, so every node must settle well inside the
narrowest pulse, or a pulse's end moves with its width (see Width transfer below). The shifter
therefore pulls down through thin-oxide NMOS under hv cascodes, and it has no latch.

- casc, the cascodes' gate, sits one lv pmos gate voltage above vdd12 (1.48 V at slow, 1.58 V at
  tt, 1.65 V at fast). An hv PMOS of 0.5/2 µm with its gate on vdd12 feeds a 6 µm lv PMOS diode
  into vdd12, and a 35 × 35 µm cap_cmim holds casc against the cascodes' gate charge. With 1.4 V
  or more of gate drive the cascode carries about 2.5 times the current of a 1.2 V-gated hv NMOS
  of its width, and the thin-oxide device under it (12 µm) adds little input capacitance.
- A foot node, between a thin-oxide device and its cascode, floats up while its input is low.
  It stops near casc less one hv threshold, 1.13 V at slow and 1.28 V at fast, so no thin-oxide
  device sees more than its own supply and a few tens of mV.
- gate_out is pulled down by a 40 µm cascode over the 12 µm thin-oxide NMOS on in and pulled up
  by a 20 µm hv PMOS whose gate is also in. While in is low the PMOS has the full 2.5 V. While
  in is high it keeps 1.3 V of gate drive and stays weakly on, so gate_out settles near ground
  with a small static current. An hv inverter (20/12 µm) turns gate_out into out.
- out's rising edge sets the overdrive of the pump's sink switches, which run only a few hundred
  mV above their threshold, so their sources follow the top of the edge. With a 10/6 µm inverter
  the last 0.25 V of out took about 50 ps at tt, and the pump's charge per pulse followed the
  pulse width (doc/blocks/cp.md, Through the PFD and shifters). The 20/12 µm inverter loads
  gate_out with twice the gate, which is why gate_out's cascode and pull-up are larger, so that
  out still falls with outb at the end of a pulse.
- outb is the same stage (28 µm cascode, 14 µm PMOS) driving the pump directly, on in_late, the
  complement of inb through an lv pass gate and an lv inverter (6/6 µm). Both stages then draw
  their static current only while in is high, which is about 2.5 % of the time in lock. The pass
  gate and the inverter stand in for the out inverter's delay. The inverter's small pmos holds
  outb's fall back to out's rise, and the 14 µm pull-up matches outb's rise to out's fall, so out
  and outb turn within 30 ps of each other at both ends of a pulse.
- Both shifters have their own bias, so that one shifter's edges do not move the other's casc.

The out and outb widths must match because the pump's sink switches are hv NMOS that need their
gate about 0.7 V above a 1.3 to 1.5 V source. When outb falls before out rises, or out falls before
outb rises, both sink switches of a pair are open for that time.

## Ports

| port | function |
|---|---|
| in, inb | 1.2 V pulse and its complement from the PFD |
| out, outb | 2.5 V drive and its complement to the pump switches |
| vdd12 | supply of the pass gate and the lv inverter, and the reference of casc |
| vdd25, vss | supply |

## Results

The figures come from the schematic with the estimated wire loads, from `build/venv/bin/python
benches/block.py benches/lvshift.sp --corner tt` (slow, fast) and the same for
benches/pfd_transfer.sp, on 2026-12-21. lvshift.sp drives both shifters from 1.2 V sources with
40 ps edges behind 100 Ω and loads them with the real pump at trim 16, its lines and dummies held
at 1.2 V. Edges are 20 to 80 % of vdd25 at the up shifter, delays and crossings are taken at
mid-rail, and pair_on and pair_off are out less outb at the start and end of a pulse (positive when
outb moves first). pfd_transfer.sp runs the PFD with both shifters and the pump and reads the
difference of the up and dn widths at the switch gates against the fb offset, from the offset
where the widths are equal.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| out rise, fall | 36, 27 ps | 54, 39 ps | 26, 20 ps | ≤ 80 ps |
| outb rise, fall | 68, 42 ps | 95, 69 ps | 51, 31 ps | ≤ 80 ps |
| delay in to out, rising and falling | 129, 128 ps | 193, 181 ps | 98, 95 ps | |
| out and outb at the start, at the end (pair_on, pair_off) | −5.8, +4.3 ps | −0.2, +12.2 ps | −1.9, +1.5 ps | within 30 ps |
| crossing level, rising and falling | 1.37, 1.33 V | 1.19, 1.34 V | 1.37, 1.35 V | |
| up against dn, every edge | 0 ps | 0 ps | 0 ps | ≤ 5 ps |
| 150 ps pulse: out, outb | 132, 130 ps | lost, 45 ps | 144, 143 ps | |
| 250 ps pulse: out, outb | 248, 239 ps | 224, 221 ps | 247, 244 ps | within 30 ps |
| 400 ps pulse: out, outb | 398, 389 ps | 386, 375 ps | 397, 394 ps | within 30 ps |
| input capacitance, in and inb | 77, 40 fF | 73, 39 fF | 81, 41 fF | |
| casc, its swing | 1.58 V, 82 mV | 1.48 V, 61 mV | 1.65 V, 109 mV | |
| highest foot node | 1.20 V | 1.12 V | 1.27 V | |
| power of one shifter, 250 ps pulses at 100 MHz (vdd25, vdd12) | 193, 8.7 µW | 153, 7.8 µW | 244, 8.9 µW | |
| CPU of lvshift.sp | 21 s | 22 s | 21 s | |

| width transfer (pfd_transfer.sp) | tt | slow | fast | target |
|---|---|---|---|---|
| at the switch gates (out), −5 and +5 ps | 1.042, 1.044 | 1.064, 1.062 | 1.046, 1.046 | |
| the same at ±20 ps | 1.039, 1.036 | 1.061, 1.056 | 1.039, 1.036 | |
| the same at ±100 ps | 1.017, 1.015 | 1.032, 1.028 | 1.014, 1.013 | |
| the same at ±300 ps | 1.006, 1.005 | 1.012, 1.010 | 1.005, 1.004 | |
| outb at ±5 ps | 1.028, 1.030 | 1.028, 1.028 | 1.030, 1.024 | |
| PFD outputs at ±5 ps | 1.014, 1.012 | 1.012, 1.010 | 1.010, 1.014 | |
| transfer_error_pct, the largest over every point | 4.4 % | 6.4 % | 4.6 % | ≤ 5 % |
| CPU | 429 s | 545 s | 422 s | |

Before the change to the out stage, pfd_transfer.sp read 3.6 % at tt (1.036 on out and 1.020 on
outb at ±5 ps, same command, same day), and lvshift.sp at slow read out rising in 82 ps and outb
in 79 ps, pair_on +15.6 ps and pair_off +25.0 ps, a 150 ps pulse as 74 ps on out and 104 ps on
outb, and 129 µW per shifter in lock. Slow and fast pfd_transfer.sp were not run on those cells,
nor lvshift.sp at tt and fast.

## Misses

- The width transfer at slow is 1.064 on out at ±5 ps, over the 5 % target. The most likely
  cause is gate_out, which carries twice the gate with the 20/12 µm inverter and is still
  settling at slow when the pulse ends (not checked). The pump bench includes this transfer in
  its slopes.
- outb rises in 95 ps at slow, over 80 ps, with its 14 µm pull-up and the 6 µm pmos in front of
  it, which retime outb to out. Before the change out rose in 82 ps there.
- The PFD and both shifters take 570 µW in lock at tt (pfd_timing.sp), over 0.5 mW. They took
  508 µW before the change, and the shifters' share rose from 318 to 383 µW.
- A 150 ps pulse does not pass to out at slow. The PFD's shortest pulse at slow is 343 ps
  (pfd.sp), so lock is not affected.
