# Logic

sporl_ctrl (rtl/sporl_ctrl.sv) runs on the 100 MHz reference with an asynchronous active-low
reset. It picks the band and the pump trim by counting the ÷4 clock in fcount, presets the
control pair, releases the loop, declares lock and watches for its loss. In standby it keeps the
codes and the preset level, and a wake with valid codes relocks without a search. The trim
arithmetic sits in rtl/sporl_trim.sv and the shared constants in rtl/sporl_pkg.sv. Every output
is a flip-flop except busy, which is decoded from the state.

## Calibration

After reset we hold the preset at vd = 0 and div_rst high for 150 cycles (1.5 µs) while bgr and
fbreg start (below). Every count uses the same window: fcount is held clear, cleared for one idle
cycle, enabled for the window, and read two cycles after cnt_en falls, when the ripple has settled.

- The search counts 32 cycles at vd = 0 against 32·M (192, 224 or 256). It starts at band 4 and
  keeps each trial's bit when the count is low, so three trials settle the bracket. The neighbour of
  the last trial, on the side the count points to, is counted too, and the band whose count is
  nearer the target is kept (a tie keeps the last trial). Band 7 with a low count has no neighbour.
- A trial waits 2 cycles after a band change. The first trial after the preset was at another level
  waits 50 cycles, which also covers the wake of the pd-switched blocks and the settle from 2 V on
  C1 to vd = 0 (0.40 µs at slow with bgr's levels).
- In the kept band the preset moves to one ±ΔV level, waits 100 cycles and counts 128, rests 15
  cycles at vd = 0, moves to the other level, waits 100 cycles and counts 128 again (c₊ at +ΔV, c₋
  at −ΔV). The count on the side of vd = 0 where the lock point lies comes last: +ΔV last when
  128·M ≥ 4·c₀ (c₀ is the kept band's 32-cycle count), −ΔV last otherwise. The wait covers the step
  through bgr's level buffers, 0.98 µs to 1 mV at the slowest (below).
- A target 128·M outside c₋ to c₊, or c₊ ≤ c₋, sets cal_err. The band stays selected, the preset
  parks at the end level nearer the target, div_rst stays high, and the logic waits for a write.
- The trim code is the one whose (20 + code[2:0]) / width is nearest 36·M / (c₊ − c₋) on a log
  scale. That ratio holds Icp·Kvco/N at the design point (47 µA at code 16, 1050 MHz/V at N = 32,
  a count difference of 201.6). The unit scans the 32 codes upward to the first that reaches the
  target and compares the squared target with the product of the two neighbours, all in integers.
  The widest product is 34 bits (c₊ − c₋ up to 4095, squared, times 27·27).
- The release level is the one of vd = 0, +ΔV and −ΔV nearest the lock point, interpolated on the
  straight lines through c₋, 4·c₀ and c₊. A tie goes to vd = 0. It is always vd = 0 or the level of
  the last count, because both lie on the lock point's side.
- The preset moves to the release level as soon as the counts are checked, and the trim is worked
  out during the move (5 to 36 cycles). 46 cycles after the move starts, sel goes to 0 and div_rst
  falls on the same ref edge, and valid is set. The move is at most from ±ΔV to vd = 0 through the
  preset's own shorts, 0.43 µs to 1 mV at the slowest. A move from −ΔV to +ΔV through bgr would
  take 1.29 µs there.

On the design-point parameter set at M = 8 the loop is released 8.23 µs after reset: 1.5 µs of
bias, 1.48 µs of search, 4.77 µs of Kvco counts and 0.47 µs from the check to the release, of
which the trim takes 0.22 µs.

## Bias wait

The first search trial counts the ÷4 clock, which needs the ring's and the dividers' bias from bgr
and vq12 from fbreg for cml2cmos. We measure each from the start of a 100 ns vdd25 ramp to the
last time it is more than 1 % from its final value, with `make bench-bgr_start` and `make
bench-fbreg` at CORNER=tt, slow and fast, and at slow transistors and −40 °C with `signoff sim` on
a scratch configuration of that crossing, on 2026-12-21 (schematic).

| figure (µs from the ramp) | tt | slow | fast | slow, −40 °C | deck |
|---|---|---|---|---|---|
| VBG | 0.64 | 0.64 | 0.56 | 0.65 | bgr_start.sp |
| icp_ref | 0.66 | 0.81 | 0.57 | 0.67 | bgr_start.sp |
| ibias0 (ring) | 0.86 | 1.16 | 0.71 | 1.11 | bgr_start.sp |
| vcm, vcmp, vcmn | 0.81 | 1.14 | 0.64 | 0.98 | bgr_start.sp |
| vq12 behind bgr | 0.73 | 0.80 | 0.64 | 0.75 | fbreg.sp |
| vq12 after VBG | 0.033 | 0.201 | 0.028 | 0.037 | fbreg.sp |

The slowest is ibias0 at slow, 1.16 µs, and fbreg's own row allows vq12 up to 1 µs after VBG.
The wait is 150 cycles, 1.5 µs, 29 % over the slowest measured figure. fbreg has no ready flag to
wait on.

rst_n must be held low until VBG has settled. The 1.5 µs wait covers a 100 ns supply ramp.
Released at the end of a 10 µs ramp at fast transistors and −40 °C, it fails, because bgr is still
settling when the wait ends. bgr_start.sp's 10 µs ramp at −40 °C, with its stand-in loads, reads
VBG settled 2.6 µs after the ramp's end at fast. A reset released while vdd25 is still ramping is
not covered either.

## Preset settling before a Kvco count

A ±ΔV step reaches the lines through bgr's level buffers. With C1 at 30.85 pF between the plates a
step from vd = 0 moves 9.3 pC, and benches/preset_bgr.sp (doc/blocks/preset.md) reads it within
1 mV of the level after 452, 886 and 193 ns at tt, slow and fast, and 931 ns at slow transistors
and −40 °C. The step to the second level, after 15 cycles at vd = 0, takes 453, 905, 193 and
983 ns. What is left of the step when cnt_en rises is missing from c₊ and added to c₋, so the count
difference, and with it Kvco, reads low. The trim then picks a code for a lower Kvco, and the loop
gain comes out high by the same fraction. The budget for the count is ±2 %, and the ±1 count of
each window already takes 1.74 % of it at the lowest Kvco (115 counts apart), which leaves
0.26 %.

The table gives the shortfall of c₊ − c₋ against fully settled counts, from
`model/preset_count.py --params tests/cases/params_CORNER.json --step-s STEP --wait 70 100` with
STEP the time of the step to the second level above (the event model takes the step as one
exponential through the 1 mV point), and of one window from preset_bgr.sp's own vd waveform
through preset_count's waveform_shortfall, on 2026-12-21. The count starts one cycle after the
wait.

| wait before the count | tt | slow | fast | slow, −40 °C | from |
|---|---|---|---|---|---|
| 70 cycles (0.71 µs) | 0.001 % | 0.144 % | 0.000 % | 0.222 % | event model |
| 70 cycles (0.71 µs) | 0.001 % | 0.114 % | 0.000 % | 0.202 % | preset_bgr.sp waveform |
| 100 cycles (1.01 µs) | 0.000 % | 0.022 % | 0.000 % | 0.039 % | event model |
| 100 cycles (1.01 µs) | 0.000 % | 0.014 % | 0.000 % | 0.021 % | preset_bgr.sp waveform |

With 70 cycles the larger C1 would have taken 0.14 to 0.22 % of the 0.26 %. The wait is now 100
cycles, past the 1 mV point at every corner and at slow and cold, which leaves at most 0.04 % and
costs 0.6 µs of cold start.

## Lock and loss of lock

lkd passes a two-flop synchroniser, because the PFD samples it on a delayed ref or on fb. The lock
counter runs only after the release, where div_rst is low, and lock is declared after 32
consecutive cycles of lkd low. Without lock 400 cycles (4 µs) after a wake, or after a short loss,
the logic runs the full calibration without the bias wait. Without lock 4 µs after a
calibration's release it sets cal_err and parks as above.

Once locked, 32-cycle window counts repeat. Loss of lock is a count 2 or more away from 32·M, or
lkd high in 2 of the last 8 cycles. It sets lol (sticky) and clears locked. If the loss came from a
count, or lkd is high in 2 of the next 8 cycles, the logic recalibrates without the bias wait.
Otherwise it waits for lock again under the 4 µs timeout.

## Standby and overrides

- Standby raises pd, holds div_rst high and keeps the preset at the level calibration ended on (vd
  = 0 when a calibration was cut short). Written during a calibration count, it takes effect when
  that count has been read, so a search is left between trials.
- A wake with valid set releases pd, presets the stored codes and level for 45 cycles (0.3 µs for
  the blocks and 0.15 µs for the preset) and releases the loop. The 4 µs relock timer starts at the
  wake. A wake without valid runs the calibration.
- trim_ovr alone replaces the computed trim code, and the counts are still made. band_ovr alone
  replaces the search by one trial in the override band. With both set a calibration makes no count.
  It presets the override codes and the level in BAND for 46 cycles (45 after a wake), releases the
  loop and waits for lock. The lines may start anywhere on this path, so at slow a move through
  bgr's buffers (up to 1.29 µs from −ΔV to +ΔV) can still be under way at the release, and the loop
  takes the rest. The loop bench uses this path: it writes the codes in standby and wakes.
  In its settling run q is held at 32·M from the stimulus, because that run has no fcount, so the
  count check after lock passes by construction there.
- valid is cleared by reset, restart, an msel change, a change of override (either enable, or an
  enabled override value), cal_err and the start of every calibration. It is set only at a release
  that follows a successful calibration or the override path.
- An msel change or a change of override starts a calibration without the bias wait, or, in standby,
  only clears valid. restart starts one with the bias wait.

## Ports

| port | dir | function |
|---|---|---|
| ref_clk | in | 100 MHz reference (ref is a SystemVerilog keyword) |
| rst_n | in | asynchronous reset, low active, held low until VBG has settled (Bias wait) |
| lkd | in | PFD lock window, high when the last phase error exceeded it |
| q[11:0] | in | fcount |
| addr[2:0], wdata[7:0], we | in | register write, taken on the ref edge |
| rdata[7:0] | out | register at addr, one cycle after addr is set |
| msel[1:0], band[2:0], trim[4:0] | out | ratio, band and pump trim codes |
| pd | out | high powers down ring, dividers, pump and output buffer |
| sel[1:0] | out | preset: 0 off, 1 vd = 0, 2 +ΔV, 3 −ΔV |
| div_rst | out | high holds divm and the PFD in reset |
| cnt_en, cnt_clr | out | fcount enable and clear |
| locked, lol, cal_err, busy, valid | out | status, as in STATUS |

## Registers

| addr | name | bits | reset | access | function |
|---|---|---|---|---|---|
| 0 | CTRL | [1:0] msel | 2 | rw | M = 6 + msel. A write with msel = 3 is dropped whole and sets msel_err |
| | | [2] standby | 0 | rw | standby while set |
| | | [3] restart | 0 | w | full calibration with the bias wait, reads 0 |
| | | [4] band_ovr | 0 | rw | band from BAND |
| | | [5] trim_ovr | 0 | rw | trim from TRIM |
| 1 | BAND | [2:0] band | write 0, read 4 | rw | written: override band. Read: active band |
| | | [5:4] level | 1 | rw | written: override release level (1 vd = 0, 2 +ΔV, 3 −ΔV, 0 taken as 1). Read: level used on release and held in standby |
| 2 | TRIM | [4:0] trim | 16 | rw | written: override code. Read: active code |
| 3 | STATUS | [0] locked | 0 | r | lock declared |
| | | [1] lol | 0 | r, w1c | loss of lock since the last clear |
| | | [2] cal_err | 0 | r | last calibration failed, cleared when one starts |
| | | [3] busy | 1 | r | calibrating, waking or acquiring |
| | | [4] valid | 0 | r | band and trim belong to the current msel |
| | | [5] msel_err | 0 | r, w1c | an msel = 3 write was refused |
| 4 | STATE | [3:0] | 0 | r | sequencer state, below |
| 5 | KVCO | [7:0] | 0 | r | (c₊ − c₋) / 2 of the last Kvco counts |
| 6 | COUNT_LO | [7:0] | 0 | r | last count read from fcount, low byte |
| 7 | COUNT_HI | [3:0] | 0 | r | last count, high bits |

State codes: 0 bias wait, 1 start, 2 search trial, 3 count at +ΔV, 4 rest at vd = 0, 5 count at
−ΔV, 6 check, 7 trim, 8 preset, 9 acquire, 10 locked, 11 loss watch, 12 standby, 13 wake,
14 parked after cal_err.

## d_cosim vectors

rtl/sporl_cosim.sv puts sporl_ctrl behind one input and one output vector, and rtl/sporl_logic.v is
the top that vlnggen needs to name the library. `make cosim` builds build/cosim/sporl_logic.so.
In the d_cosim instance each vector is listed most significant bit first:

    alogic [we wdata7 ... wdata0 addr2 addr1 addr0 q11 ... q0 lkd rst_n ref_clk]
    + [rdata7 ... rdata0 valid busy cal_err lol locked cnt_clr cnt_en div_rst sel1 sel0 pd
    +  trim4 ... trim0 band2 band1 band0 msel1 msel0] null sporl_logic
    .model sporl_logic d_cosim simulation="build/cosim/sporl_logic.so"

| din bits | signal | dout bits | signal |
|---|---|---|---|
| 0 | ref_clk | 1:0 | msel |
| 1 | rst_n | 4:2 | band |
| 2 | lkd | 9:5 | trim |
| 14:3 | q | 10 | pd |
| 17:15 | addr | 12:11 | sel |
| 25:18 | wdata | 13 | div_rst |
| 26 | we | 14, 15 | cnt_en, cnt_clr |
| | | 16 to 20 | locked, lol, cal_err, busy, valid |
| | | 28:21 | rdata |

tests/test_cosim.py proves the order. It runs the library in an ngspice deck with d_source stimuli,
writes the override codes in standby, wakes, lets lock, loss of lock and an acquisition timeout
happen, and reads every output and five register values back through dac_bridge.

## Event model

model/events.py closes the loop between reference edges. It reads the parameter set that the model
bench fits at each corner (tests/cases/params_tt.json, params_slow.json and params_fast.json), or
the hand-typed design point at tt (tests/cases/params_design.json).

- The PFD is tri-state. The first edge sets UP or DN, the second sets the other, and both clear
  reset_s later. Edges arriving during the reset are lost, and div_rst holds both low.
- Each pump switch turns on dead_zone_s after its PFD output, so pulses shorter than that give no
  charge. UP drives icp_a[trim] into vcp and out of vcn, DN the reverse.
- For the first pump_charge.excess_s of a lone UP or DN pulse the current is g·icp_a[trim], with g
  the pump's measured charge gain at that code (pump_charge.gain_by_code, interpolated in log Icp).
  A small phase error thus sees g·Icp and a large one Icp plus a fixed extra charge, as in the
  model bench's charge curve. A set without pump_charge runs at Icp alone.
- Each line is the half circuit: C2 to ground and R to its C1 plate. A constant current I moves the
  charge C2·v + C1·v1 by I·dt, and v − v1 relaxes with τ = R·C1·C2/(C1 + C2) towards
  I·R·C1/(C1 + C2). Lines are clipped to 0 and vdd25.
- The preset pulls both lines and plates to VCM ± vd/2 exponentially. A move to vd = 0 takes its
  time constant from settle_s, the time from 2 V off to 1 mV, and a move to ±ΔV from step_s, the
  time from vd = 0 to within 1 mV of +ΔV. The two differ because vd = 0 is set by the preset's
  own shorts and ties, while ±ΔV comes through bgr's level buffers.
- The ring's phase is the integral of f(band, vcp − vcn) plus ring_vcm_hz_v times the common-mode
  error, by three-point Gauss-Legendre on each segment between events. f interpolates the measured
  points and extends the end slopes.
- divm restarts at the first ÷4 rise after div_rst falls, and its first fb edge follows the ÷4 fall
  M − 0.5 cycles later. fb reaches the PFD fb_path_delay_s plus fb_delay_s after the ring's edge.
- fcount counts ÷4 rises while cnt_en is high. lkd is the OR of two samplers, each set lkd_window_s
  after its own edge when the other edge is still missing.
- pd stops the ring and the pump, which restart wake_s after pd falls. A band change reaches the
  ring band_settle_s after the control moves, and every control moves 0.2 ns after the ref edge.

## Testbench

tests/logic/cases.py runs sporl_ctrl in Icarus through cocotb 2.1.0 and closes it around the event
model one reference period at a time (model/closed_loop.py). tests/logic/run.py runs every case on
params_design.json, params_tt, params_slow and params_fast, lists each miss by name and prints
failures. With --case and --trace FILE it writes every reference cycle of the chosen cases (state,
codes, sel, count, vd, ring frequency, last phase error) to a CSV file. Timing is taken from the
logic's own lock flag: a time is the later of the flag and the start of 32 cycles within 50 ps at
the PFD. Every lock also checks that the last phase error was inside the lkd window when the flag
rose.

The loop gain after trim is g·Icp·R·Kvco/N at the settled vd, against 47 µA·4.95 kΩ·1050 MHz/V/32,
with g the pump's charge gain at the trim code (1 in a set without pump_charge). The check holds
the first plan's 47 µA·6.5 kΩ·800 MHz/V/32, which is the same product within 0.05 %. R
belongs in it because Icp follows VBG over an rppd resistor, so Icp and the filter's R move
against each other over the corners, and their product sets the bandwidth.

| case | checks |
|---|---|
| cold_start (M = 6, 7, 8) | lock within 10 µs, codes equal to the mirror's for the counts made, \|vd\| ≤ 0.3 V, status, loop gain within ±17 % |
| no_band_reaches (slow and fast) | the ring scaled until band 7 at +ΔV is 10 % under 3.2 GHz, or band 0 at −ΔV 10 % over 2.4 GHz: cal_err, band 7 or 0 kept, parked preset, not busy, and a reachable msel locks afterwards |
| msel_change_in_standby | valid cleared by the write, the wake searches, lock at the new ratio within 10 µs |
| msel_change_while_locked | valid and locked cleared, lock at the new ratio within 10 µs |
| msel_3_refused | msel kept, lock kept, msel_err set and cleared by a write of 1 |
| standby_during_search (counts 0 to 3) | standby written in each of the first four calibration counts (the fourth is the first Kvco count where the search ends after three trials): the count finishes, pd follows, no new count, valid clear, lock within 10 µs of the wake |
| relock_from_standby | ring 1.5 % fast after standby, no calibration count, relock within 2 µs |
| wake_band_lost | at M = 7 the ring drifts in standby until the old band misses 2.8 GHz by 3 % at its outer point, flat beyond it: it slows and a higher band must be found, or, when the old band is 7, it speeds up and a lower band must be found. The relock times out after 4 µs, and the search locks in the new band within 14 µs of the wake |
| ref_phase_jump (±3 ns) | lol within 20 cycles, locked cleared, lock again within 10 µs, lol sticky and cleared by a write of 1 |
| trim_override | trim code 20 used, other codes equal to the mirror's |
| both_overrides_from_standby | no calibration count, override codes used, valid set, relock within 2 µs |
| restart_during_search | the count stops at once, lock within 10 µs of the restart |
| count_error_lowest_kvco (low, high) | the band nearest 2.4 GHz brought to 600 MHz/V, each ±ΔV count one count off its nearest integer on the side that hurts, loop gain within ±17 % |

model/ctrl_math.py mirrors the band search, the release level and the trim arithmetic in Python for
the model's linear part. tests/test_ctrl_math.py runs the trim unit over every count difference
(1 to 4095) and ratio, and 120 whole calibrations on random count tables, in Icarus, and finds them
equal to the mirror.

The reset test (tests/logic/reset_tb.sv) asserts reset with every input unknown and runs 300 cycles
after it, and prints the number of output bits that were ever unknown as reset_unknown.

benches/logic.py is the sign-off bench. It prints failures (the cases, plus the fcount run) and
reset_unknown. In its fcount run the logic, through d_cosim, counts its first search trial on the
transistor fcount from $SIGNOFF_NETLIST at the corner's header and reads the count back over its
register port. The ÷4 clock of a 2.4 GHz ring (0.6 GHz) comes through a kit buffer in two bursts
of 20 cycles, one across each edge of the count window, because every clock cycle on the
transistors costs about 1.3 s of CPU and the middle of the window proves nothing that
benches/fcount.sp does not. The bench measures the edges of en, which follow the ref edges by
1.07 ns (d_cosim's 1 ns output delay, the bridge and the buffer), and stops unless each lies within
0.3 ns of where the clock bursts were placed. Every ck rise is 0.7 ns or more away from them, so
the count must be exactly the 26 rises inside the window.

The logic fault (tests/faults/logic_valid_msel.patch, the [[fault]] logic_valid_msel) leaves valid
set on an msel write, so a wake after a ratio change would reuse the old band. On a patched copy
the testbench misses msel_change_in_standby and msel_change_while_locked on each of the four sets,
and prints failures = 8.

## Results

The figures below come from the RTL in Icarus against the event model, from `tests/logic/run.py`
(the cases), `model/timing.py --params tests/cases/params_SET.json` (cold start and relock; `make
timing` on the design set) and `make logic`, on 2026-12-21, with the trim law 36·M/Δ, the 150,
100 and 46 cycle waits and the last Kvco count on the lock point's side. The design set carries the
loaded lines of the filter for 1050 MHz/V (4.96 kΩ, 62.25 pF, 2.95 pF, lines_ac.sp).

| figure, design set | M = 6 | M = 7 | M = 8 |
|---|---|---|---|
| cold start (µs) | 9.23 | 8.99 | 9.06 |
| release after reset (µs) | 8.25 | 8.25 | 8.23 |
| band, trim | 2, 15 | 4, 15 | 5, 16 |
| settled vd (V) | 0.121 | −0.011 | 0.071 |
| loop gain after trim (%) | +0.5 | −0.3 | +0.1 |
| relock from standby (µs) | 1.47 | 1.23 | 1.31 |

On the design set every case passes (failures_design = 0). The relock with the ring 1.5 % fast
takes 0.97 µs, both_overrides_from_standby 1.31 µs, and wake_band_lost moves from band 4 to 5 and
locks 12.34 µs after the wake. In count_error_lowest_kvco the differences read 113 and 117 against
115.20 exact, trim 23 and 22 are picked, and the loop gain reads +3.0 and −0.8 %.

The corner sets (params_tt, params_slow, params_fast) were fitted on 2026-12-21 to the pump at 0.43
of the plan's current and to the 47 pF filter, so they do not describe the loop that the new trim
law is for. On them the trim picks codes 15 to 16 at tt, 22 to 24 at slow and 7 to 9 at fast, as
the plan expects, but the loop gain g·Icp·R·Kvco/N reads +13 to +19 % at tt, +38 to +41 % at slow
and +47 to +55 % at fast, because their pump delivers 2.0 to 2.8 times its Icp near lock and their
R is 6.5 kΩ. `tests/logic/run.py` therefore prints failures = 11 (cold_start at tt M = 8 and at
every ratio at slow and fast, count_error_lowest_kvco at slow and fast), all on the loop-gain check.
Their cold starts are 9.08, 9.44 and 9.11 µs at tt, 8.68, 9.36 and 9.05 µs at slow and 9.45, 9.16
and 9.30 µs at fast (M = 6, 7, 8), and relock 1.51, 1.61 and 1.80 µs at worst. The sets are to be
written again with `make params` once the linear pump is in.

`make logic` printed failures = 11, failures_design = 0, reset_unknown = 0 and fcount_count = 26,
in 93 s of wall and 92 s of CPU. Its fcount run now follows the first search trial at 1540 to
1860 ns. The 21 cases take 10 to 12 s of CPU on one parameter set. On a copy with
tests/faults/logic_valid_msel.patch the design set misses msel_change_in_standby and
msel_change_while_locked (failures = 2).

The earlier figures with the 192·M/(7Δ) law and the 100, 70 and 15 cycle waits are in this file's
history; cold start on the design set was then 7.96, 7.75 and 7.75 µs.

## Not covered

- The event model holds the pump matched and the lines leak-free, so it reads no static phase.
- The event model takes the preset step to −ΔV equal to the step to +ΔV, which is the only one the
  model bench measures (preset_bgr.sp reads them equal within 0.1 ns).
- The fcount run is at tt only, and no case drives a metastable q or lkd.
- The logic has not been through the OpenROAD flow.
