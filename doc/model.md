# Phase-domain model

The model is a set of parameters fitted at one corner to block decks of the schematic, and three
small pieces of arithmetic that read it: the linear loop (model/linear.py), the noise estimate
(model/noise.py) and the supply response (model/supply.py). benches/model.py runs the decks through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, builds the set, prints the model's figures and, with
--write-params, writes tests/cases/params_CORNER.json for the logic's testbench. The model takes
nothing from the loop's own runs.

## Fit

Every deck instantiates the cells through model/instances.py, which holds one instance line per
cell. A port change of a cell (the ring's vsw, cmfb's hold, the new fbreg) is an edit of that line.

| deck | cells | what it gives |
|---|---|---|
| ring bands | bgr, ring, div2, div2, cml2cmos, outbuf | f(band, vd) at vd = −0.3, 0 and +0.3 V, one transient per band with vd stepped |
| ring sensitivities | the same, in each band that a ratio uses | the ring's change per volt of its own vdd25 and vdd12, per volt of the pair's common mode and per ampere of its bias, each from its own run |
| impulse sensitivity | the same, at the lock point for 3.2 GHz | 20 kicks of ±5 fC into op0, ten phases of the cycle, and the cycle's bias points |
| ring noise | ring, div2, outbuf with each output held at a bias point | .noise at twelve bias points, weighted by each node's impulse sensitivity |
| ring wake and band step | as the band decks | wake of ring, div2, cml2cmos and outbuf after pd falls, then the settling after a step to the next band |
| ring input | ring with an ideal 25 µA bias | its load on each line and its bias pin's level |
| bgr | bgr with its loads | its outputs, their response to vdd25, and the noise current into the ring's bias |
| pump current | bgr, cp | Icp at all 32 codes, the code stepped in a transient |
| loaded lines | lvshift, cp, ugb, ugb, cmfb, lpf, preset | R, C1 and C2 of the half circuit, the noise on vd, and vd and the common mode against each rail, the pump idle and closed |
| PFD and pump | pfd, lvshift, cp, ugb, cmfb, lpf, preset | delays, reset pulse, the charge against the fb offset, and the lock detector's window |
| pump wake | bgr, lvshift, cp, ugb, cmfb | the source, the sink and both buffers after pd falls |
| preset | bgr, lvshift, cp, ugb, cmfb, lpf, preset | settling to 1 mV from C1 2 V off after a standby, and from vd = 0 to +ΔV |
| feedback path | cml2cmos, divm | delay from the divided clock to fb, and its change per volt of each rail |

Some decks place marked stand-ins, for reasons that the decks state:

- bgr's operating point needs the transient fallback at slow and fast (doc/failures.md), which
  every AC run and every noise run would repeat. The AC and noise decks therefore take bgr's
  measured outputs as fixed sources, and bgr's share is added from the bgr deck: its vcm into the
  lines, its ring bias into the ring, and its noise into the ring's bias. bgr's noise into the
  pump and the buffers moves both lines alike or scales up and down together, so it is left out.
- An oscillator has no operating point to take an AC run about, so the lines decks carry the
  ring's measured line load as a capacitor.
- Until benches/pump_rails.sp and benches/fbpath.sp are in the tree, the loaded lines deck and
  the feedback path deck stand in for them. The feedback path deck leaves out the PFD, whose fb
  side less its ref side moves under 0.1 ps/V (benches/pfd.sp).

## Loop

The open-loop gain is the plan's, with the delays the fit measures:

    G(s) = 2·g·Icp·Z(s)·Kvco / (s·N) · exp(−sT/2) / (1 + s·τp) · exp(−s·τfb)

Z is the half circuit of the fitted R, C1 and C2, and Kvco is the slope at the settled vd of the
band that the search picks (the band nearest the target at vd = 0). Icp is the pump current at the
code that the logic's arithmetic (model/ctrl_math.py, trim_code) picks from the counts at ±ΔV, with
ΔV taken from bgr. The counts are also taken one up and one down in both orders, so the spread of
bw_min_mhz, bw_max_mhz and pm_min_deg covers the ±1 count error. τp is the delay from the ref edge
to the centroid of the charge that an offset adds, less half the offset, and τfb the delay from
the ring to fb through both div2, cml2cmos and divm.

g is the pump's charge gain: the slope of the net charge per cycle against the fb offset, at the
offset where the charge is zero, over the DC Icp. Near lock the PFD, the level shifters and the
pump deliver 2.0 to 2.8 times Icp per unit of offset, and beyond 250 ps the slope is Icp again. The
fit reads g at the corner's trim code from the full deck, and at the least and the largest code
that the trim picks over the three ratios and the ±1 count error from a deck of the six points
within ±100 ps. The loop takes g at its own code, interpolated in log Icp between those, and the
bench prints g at each ratio (pump_gain_m6 and so on). g falls as Icp rises, so the spread over
the codes is small (2.48 to 2.58 at slow, codes 10 to 14).

The fit also splits g into its stages at ±10 ps (pump_stage_pfd, pump_stage_shifter and
pump_stage_switches): the PFD's width difference over the offset, the shifters' over the PFD's, and
the pump's charge over Icp against the shifters' width difference. Their product is g. The width
over which g holds (pump_excess_ps) is the extra charge at 250 to 450 ps, over Icp and g − 1.

The loop is designed for g·Icp. cp's reference sets Icp at 0.43 of the plan's, so that g·Icp at the
codes the trim picks comes near the plan's loop gain (doc/blocks/cp.md). The same figures with
g = 1 (bw_min_icp_only_mhz and so on) show the loop as a pump of the DC Icp alone would give it.

A period of 10 ns in place of the deck's 5 ns gave the same g within 2 % (1.72 against 1.74 at tt,
first pump current, 20 ps step). The zero of the charge curve also predicts the static phase,
which the pump bench measures in its own run.

For the loop bench, benches/model.py gives fit_for_loop, the part of the fit that the comparison
needs (the bands next to 3.2 GHz, Icp, the filter and the PFD), and trajectory, the model's phase
error at each reference edge after a step: the event model's when model/timing.py provides one,
and otherwise the sampled linear loop's.

The loop bench runs fit_for_loop at its own corner beside its settling and check runs, at every
corner, and takes no set from tests/cases/. It calls linear.trajectory itself, because its
settling run differs from a plain phase step in two ways:

- The loop runs at the bench's own trim code. linear.loop_at is given that code, so the pump
  current and the charge law are the model's at it.
- The preset leaves vd at its level (0 or ±ΔV from bgr) and not at the lock point, so the ring
  also starts with a frequency error. trajectory takes start_vd, the preset level less the
  model's own lock point, as the lines' and plates' starting difference.

Both trajectories are taken about their settled value and start on the first reference edge after
the logic's release, whose measured offset is the step. loop.step_error_pct is the largest
difference over every cycle to the end of the settling run, as a share of the step. The bench also
prints step_error_half_pct and step_error_double_pct, the same comparison with the model's loop
gain halved and doubled (loop_at's gain), which rows of the project's own hold at 20 % or more.

The table holds the comparison against the schematic's settling run, from the CI run of commit
00f4d39 on 2026-12-21 (doc/runs/loop_CORNER.md), with the model's committed set at each corner.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| step_error_pct | ≤ 20 % | 3.93 | 5.05 | 4.10 |
| step_error_icp_only_pct | | 3.93 | 16.67 | 5.95 |
| measured step (ps) | | +1104 | −841 | +1075 |
| start_vd, preset less the model's lock point (V) | | −0.040 | +0.041 | −0.021 |
| cycle of the largest difference | | 56 | 27 | 89 |

The trajectory takes the pump's charge as g Icp over the fitted width and Icp beyond it. A
trajectory that took g at every offset read 65.9, 27.2 and 84.6 % on the cells of the morning of
2026-12-21, because the phase error stays beyond 250 ps for the first 40 to 50 cycles at tt and
fast, where the pump's slope is Icp.

## Noise

The jitter is an estimate from .noise and impulse sensitivity, not from a noisy transient, and
it is printed as such. At 3.2 GHz each source's timing PSD at the output is:

| source | at the output |
|---|---|
| ring | S_x/(2πf)² · \|1 − H\|², S_x the weighted noise averaged over the cycle |
| bgr (ring bias) | S_i·(df/dI / f0)²/(2πf)² · \|1 − H\|² |
| pump and filter | S_vd·(Kvco/f0)²/(2πf)² · \|1 − H\|², S_vd from the pump idle and closed by duty |
| reference | (2·10^(L/10))/(2π·fref)² · \|H\|² |

The kick run takes 80 steps a cycle. In trial runs at slow with an earlier kick schedule, 100 and
200 steps agreed within 0.04 ps/fC at most phases (0.07 at one steep point) and 50 steps differed
from 100 by up to 0.06 ps/fC, against a peak of about 1.5 ps/fC. The final 80 steps were not
compared with 200.

We assume a reference of −150 dBc/Hz, flat from 10 kHz, since the specification gives none and
the reference is not part of the IP. jitter_no_ref_rms_ps is the same integral without it. Flicker
noise in the ring is taken as the cycle's mean of the weighted spectrum, an upper bound of its
upconversion. The PFD's, the level shifters' and the dividers' own timing noise is not counted.

`make noise-plot CORNER=tt` draws the output phase noise by source into doc/plots/noise_tt.png.

## Supply

Each path is taken through its own transfer and summed in magnitude, for 10 mV peak on vdd25 and
30 mV peak on vdd12, from 1 to 20 MHz in 1 MHz steps, at M = 6, 7 and 8 and with the loop gain at
0.83 and 1.17 of its value. supply_jitter_pp_ps is the worst.

- The ring, on its own rail and through bgr's ring bias, moves frequency, which reaches the output
  through 1 − H. Its vdd12 response goes through the band-switch filter, whose response is read in
  the ring input deck.
- The lines' vd and common mode, the pump idle and closed weighted by duty, with bgr's vcm added,
  reach the output through Kvco and the ring's common-mode response, and through 1 − H.
- The feedback path moves the fb edge, which the output follows through H.

## Results

Every figure comes from the model fitted to the schematic at that corner, from
`benches/model.py --corner CORNER --write-params` run on 2026-12-21 with the final ring, bgr
(icp_ref VBG/R, ibias0 PTAT), fbreg and cp's reference at 187.9 µm. The rows' limits are the
specification's.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| bw_min_mhz | ≥ 3 MHz | 3.58 | 4.16 | 5.24 |
| bw_max_mhz | ≤ 5 MHz | 3.60 | 4.25 | 5.34 |
| pm_min_deg | ≥ 55° | 60.5 | 59.5 | 58.4 |
| bandwidth at M = 6, 7, 8 (MHz) |  | 3.60, 3.58, 3.59 | 4.25, 4.22, 4.16 | 5.34, 5.27, 5.24 |
| trim at M = 6, 7, 8 |  | 9, 9, 10 | 16, 16, 17 | 1, 3, 3 |
| g at M = 6, 7, 8 |  | 2.12, 2.12, 2.10 | 2.50, 2.50, 2.48 | 3.02, 2.88, 2.88 |
| g's stages: PFD, shifters, switches |  | 1.18, 1.17, 1.52 | 1.12, 1.43, 1.55 | 1.20, 1.05, 2.26 |
| width over which g holds (ps) |  | 34.0 | 59.5 | 5.1 |
| jitter_rms_ps | ≤ 8 ps, stretch 6 | 5.20 | 4.68 | 4.70 |
| jitter_no_ref_rms_ps |  | 5.20 | 4.67 | 4.70 |
| supply_jitter_pp_ps | ≤ 15 ps, stretch 8 | 14.2 | 15.3 | 13.3 |
| supply: ring from vdd25, ps pp |  | 12.5 | 14.0 | 12.4 |
| supply: feedback path from vdd12, ps pp |  | 0.78 | 0.88 | 0.09 |
| supply: control pair from vdd25, ps pp |  | 0.86 | 0.33 | 0.75 |
| supply: worst at MHz, M, gain |  | 1, 7, 0.83 | 1, 7, 0.83 | 2, 6, 0.83 |
| bw_min_icp_only_mhz, bw_max_icp_only_mhz (g = 1) |  | 1.70, 1.72 | 1.61, 1.63 | 1.78, 1.84 |
| pm_min_icp_only_deg (g = 1) |  | 57.0 | 59.4 | 53.7 |
| relock_us | ≤ 2 µs | 1.93 | 1.66 | 1.99 |
| coldstart_us | ≤ 10 µs | 8.31 | 8.23 | 8.53 |

At fast the ring's Kvco at 3.2 GHz is 1405 MHz/V, so the trim picks codes 1 to 3, where the
switches' extra charge is largest against Icp, and the bandwidth passes 5 MHz. The split of the
jitter by source and the plot doc/plots/noise_tt.png come from earlier runs (2026-12-20) and were
not redrawn.

relock_us and coldstart_us come from model/timing.py, the RTL against the event model on the
fitted set (doc/logic.md). relock_us runs from the wake to the start of 32 cycles within 50 ps of
phase, and relock_flag_us to the logic's lock flag. coldstart_us runs from the reset's release to
the later of the two, with coldstart_phase_us and coldstart_flag_us beside it. model/timing.py
prints all five, and the model bench passes relock_us and coldstart_us on. In the table above,
relock_us is still the later of the two. The figures come with the logic's 70-cycle wait before
each Kvco count and the pump's charge gain over its fitted width. The relock at tt and fast has
little room left. It rose from 1.52 and 1.36 µs with the first pump current, because the loop
acquires at the lower Icp beyond the width where g holds and the pump's sink now wakes in 177 to
183 ns instead of 101 to 115 ns.

The fitted parameters:

| parameter | tt | slow | fast |
|---|---|---|---|
| R, loaded half circuit (kΩ) | 6.511 | 7.278 | 5.828 |
| C1 (pF) | 47.55 | 52.07 | 42.86 |
| C2 (pF) | 2.302 | 2.435 | 2.153 |
| Icp at codes 0, 16, 31 (µA) | 10.47, 20.60, 38.47 | 9.25, 18.29, 34.15 | 11.91, 23.31, 43.50 |
| bands at M = 6, 7, 8 | 2, 4, 5 | 5, 7, 7 | 0, 1, 3 |
| PFD reset pulse (ps) | 235 | 329 | 173 |
| τp, charge delay (ps) | 979 | 1278 | 792 |
| preset from 2 V off (settle_s), to +ΔV (step_s) (ns) | 96, 350 | 334, 681 | 30, 152 |
| slowest wake: pump sink (ns) | 179 | 183 | 177 |

| ref and fb to the pump switches (ps) | 634, 633 | 920, 913 | 447, 448 |
| lock detector window (ps) | 300 | 400 | 300 |
| dead zone (ps) | 0.0 | 0.0 | 0.0 |
| τfb, ring to fb (ps) | 299 | 405 | 228 |
| VCM, ΔV (V) | 1.4975, 0.2999 | 1.5020, 0.3006 | 1.4957, 0.2996 |
| band step settling (ns) | 0.52 | 0.39 | 0.29 |

## Cost

CPU seconds of each stage, from the bench's own log of the runs above, on a machine that other
simulations kept loaded (load average 2 to 6 of 8). The PFD and pump deck now runs at a 10 ps step,
and the second pump gain deck (the other end of the trim codes) adds 36 to 44 s, so a run at slow
(418 s) lies above the 400 s budget and one at fast (401 s) on it.

| stage | tt | slow | fast |
|---|---|---|---|
| bgr seed | 1 | 4 | 2 |
| ring bands | 63 | 79 | 78 |
| ring input | 1 | 3 | 1 |
| bgr | 2 | 8 | 5 |
| pump current | 6 | 6 | 5 |
| loaded lines | 12 | 45 | 17 |
| pfd and pump | 52 | 78 | 65 |
| pump gain at the other end of the trim codes | 44 | 39 | 36 |
| ring sensitivities (each band a ratio uses) | 56 | 42 | 62 |
| impulse sensitivity | 35 | 41 | 46 |
| ring noise | 8 | 17 | 11 |
| ring wake and band step | 17 | 18 | 24 |
| pump wake | 6 | 5 | 8 |
| preset | 19 | 13 | 18 |
| feedback path | 19 | 20 | 22 |
| whole bench (User time) | 342 | 418 | 401 |
| whole bench (wall) | 5 min 45 s | 7 min 1 s | 6 min 44 s |

## Open points

- bandwidth_high misses at fast by 0.02 MHz (5.02 MHz at M = 6, trim 4), where g is 2.83.
  phase_margin is met at every corner. A lower Icp would cost the relock row, which has 0.02 µs
  left at fast. The cure is to make each stage's timing independent of the other path's edge, so
  that g comes near 1, most of all in the switches at fast (2.14).
- jitter misses at slow (8.51 ps), where it passed with the loop at 7.8 to 8.2 MHz. bgr's noise on
  the ring's bias gives 7.1 ps of it and waits for bgr's rework.
- supply_jitter misses at every corner. The feedback path's vdd12 sensitivity (finding L2) gives
  17 to 39 ps pp and waits for the quiet feedback rail (fbreg). The ring's own vdd25 response at
  slow (46 MHz/V in band 7, finding L11) gives 36 ps pp.
- The fault that halves the filter resistor (tests/faults/filter_resistor_half.patch) was
  checked by hand at tt only, with `signoff sim signoff/sporl.toml model --corner tt` on a patched
  copy (2026-12-21). It gives 2.10 to 2.16 MHz and 46.4°, so bandwidth_low fails as the fault
  expects (and phase_margin and relock, 3.32 µs, with it). Slow and fast were not run with it.
- The preset needs 349 to 680 ns for the step to +ΔV with bgr's levels, against the 150 ns of the
  plan. The logic now waits 0.71 µs before a Kvco count, which leaves the count difference 0.02 %
  low at slow (doc/logic.md).
- The trim arithmetic is read from model/ctrl_math.py, which comes with the logic and takes the
  count difference. The bench stops with an error without it.
- A run at slow costs 418 s of CPU against a 400 s budget (Cost).
