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
pump deliver 1.74 to 2.02 times Icp per unit of offset. The level shifters move the width
difference at the switches by about 15 ps for 10 ps at the PFD (at slow), and the current
overshoots in pulses this short. Beyond 250 ps of offset the slope is Icp again, and a period of
10 ns in place of the deck's 5 ns gives the same g within 2 % (1.72 against 1.74 at tt). The zero
of the charge curve also predicts the static phase, 3.7 ps at tt and 16.0 ps at slow, against
0.6 and 17.6 ps from the loop's settling runs. The bench prints the same figures with g = 1
(bw_min_icp_only_mhz and so on) beside the model's own.

For the loop bench, benches/model.py gives fit_for_loop, the part of the fit that the comparison
needs (the bands next to 3.2 GHz, Icp, the filter and the PFD), and trajectory, the model's phase
error at each reference edge after a step. trajectory takes the event model's when model/timing.py
provides one, and until then the sampled linear loop's. The latter carries g at every offset, so
its first cycles after a 1 ns step run faster than a pump whose slope is Icp beyond 250 ps.

The loop bench runs fit_for_loop at its corner beside the transistor check run and calls
linear.trajectory itself, because its settling run differs from a plain phase step in two ways:

- The loop runs at the bench's own trim code. The model takes that code's current from its own
  pump table and multiplies it by g.
- The preset leaves vd at its level (0 or ±ΔV from bgr) and not at the lock point, so the ring
  also starts with a frequency error. trajectory takes start_vd, the preset level less the
  model's own lock point, as the lines' and plates' starting difference.

Both trajectories are taken about their settled value and start on the first reference edge after
the logic's release, whose measured offset is the step. loop.step_error_pct is the largest
difference over every cycle to the end of the settling run, as a share of the step. The bench also
prints step_error_icp_only_pct, the same comparison with g = 1.

The table holds the comparison against the schematic's settling run. tt comes from
`signoff sim signoff/sporl.toml loop --corner tt`, slow and fast from `make loop-record
CORNER=CORNER` (doc/loop_slow.md, doc/loop_fast.md), all on 2026-12-21.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| step_error_pct | ≤ 20 % | 65.9 | 27.2 | 84.6 |
| step_error_icp_only_pct | | 3.9 | 15.9 | 4.4 |
| measured step (ps) | | +1098 | −824 | −937 |
| start_vd, preset less the model's lock point (V) | | −0.071 | +0.004 | +0.057 |
| cycle of the largest difference | | 11 | 5 | 9 |

The comparison misses at every corner because g holds only near lock. At tt and fast the preset starts
the ring 2.3 % slow and 2.2 % fast, and the phase error stays beyond 250 ps for the first 50 and
40 cycles, where the pump's slope is Icp, so the model with g corrects about twice as fast as the
run. At slow the step is
nearly a pure phase step and leaves 250 ps after 6 cycles, and even Icp alone reads 15.9 %. The
trajectory needs the pump's charge against its offset (the fit measures it from −450 to +450 ps),
in place of one slope.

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

Every figure comes from the model fitted to the schematic at that corner (source "schematic"),
from `benches/model.py --corner CORNER --plot --write-params` run on 2026-12-20 with lpf's C2 at
1.71 pF. The rows' limits are the specification's.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| bw_min_mhz | ≥ 3 MHz | 7.03 | 7.81 | 8.00 |
| bw_max_mhz | ≤ 5 MHz | 7.38 | 8.22 | 8.12 |
| pm_min_deg | ≥ 55° | 54.4 | 49.2 | 54.6 |
| jitter_rms_ps | ≤ 8 ps, stretch 6 | 5.06 | 6.07 | 4.10 |
| jitter_no_ref_rms_ps |  | 5.05 | 6.07 | 4.09 |
| supply_jitter_pp_ps | ≤ 15 ps, stretch 8 | 29.7 | 62.4 | 30.1 |
| pump charge gain g |  | 1.74 | 2.02 | 1.89 |
| bw_min_icp_only_mhz (g = 1) |  | 3.80 | 3.74 | 3.94 |
| bw_max_icp_only_mhz (g = 1) |  | 4.00 | 4.00 | 4.00 |
| pm_min_icp_only_deg (g = 1) |  | 60.6 | 60.4 | 59.9 |
| jitter: ring |  | 3.54 | 3.81 | 3.16 |
| jitter: bgr into the ring bias |  | 3.56 | 4.69 | 2.55 |
| jitter: pump and filter |  | 0.56 | 0.54 | 0.51 |
| jitter: reference |  | 0.21 | 0.23 | 0.23 |
| ring's free-running L(1 MHz), dBc/Hz |  | -83.9 | -83.3 | -84.4 |
| supply: ring from vdd25, ps pp |  | 5.3 | 19.0 | 11.9 |
| supply: feedback path from vdd12, ps pp |  | 23.6 | 42.6 | 17.8 |
| supply: worst at MHz |  | 2 | 5 | 2 |
| supply: worst at M |  | 7 | 7 | 8 |
| supply: worst at gain |  | 0.83 | 1.17 | 0.83 |
| static phase from the charge curve, ps |  | -3.7 | -16.0 | 2.2 |
| relock_us | ≤ 2 µs | 1.52 | 1.78 | 1.36 |
| coldstart_us | ≤ 10 µs | 8.00 | 8.31 | 7.92 |

relock_us and coldstart_us come from model/timing.py, the RTL against the event model on the
fitted set (doc/logic.md), with the logic's 70-cycle wait before each Kvco count. They were added
by the reruns of 2026-12-21 (`benches/model.py --corner CORNER --write-params`), which split the
preset's two times in the set and gave the same figures for every other row, at 278, 315 and 362 s
of CPU at tt, slow and fast.

The fitted parameters:

| parameter | tt | slow | fast |
|---|---|---|---|
| R, loaded half circuit (kΩ) | 6.510 | 7.278 | 5.828 |
| C1 (pF) | 47.12 | 51.79 | 42.43 |
| C2 (pF) | 2.251 | 2.403 | 2.101 |
| Icp at codes 0, 16, 31 (µA) | 23.94, 47.10, 88.11 | 21.16, 41.80, 78.21 | 27.24, 53.34, 99.65 |
| trim at M = 6, 7, 8 | 8, 8, 10 | 10, 11, 14 | 4, 6, 6 |
| bands at M = 6, 7, 8 | 2, 4, 5 | 5, 7, 7 | 0, 1, 3 |
| PFD reset pulse (ps) | 237 | 329 | 176 |
| ref and fb to the pump switches (ps) | 639, 637 | 929, 922 | 452, 453 |
| lock detector window (ps) | 300 | 400 | 300 |
| dead zone (ps) | 0.0 | 0.0 | 0.0 |
| τp, charge delay (ps) | 807 | 1116 | 608 |
| τfb, ring to fb (ps) | 299 | 405 | 228 |
| feedback path per volt of vdd12, vdd25 (ps/V) | -347, -21.6 | -557, -25.8 | -256, -4.2 |
| ring's response to the pair's common mode (MHz/V) | 19.5 | 10.2 | 30.2 |
| preset from 2 V off (settle_s), to +ΔV (step_s) (ns) | 100, 349 | 336, 680 | 32, 151 |
| VCM, ΔV (V) | 1.4975, 0.2999 | 1.5020, 0.3006 | 1.4957, 0.2996 |
| slowest wake: pump sink (ns) | 110 | 115 | 101 |
| wake of div2, cml2cmos (ns) | 9.1, 8.0 | 10.3, 10.5 | 6.8, 6.9 |
| band step settling (ns) | 0.52 | 0.39 | 0.29 |

## Cost

CPU seconds of each stage, from the bench's own log of the runs above, on a machine that other
simulations kept loaded (load average about 6 of 8). The same bench took 272 to 362 s at tt, 355 to
425 s at slow and 398 to 470 s at fast over the runs of 2026-12-20, so a run at slow lies near the
400 s budget, not safely under it. The eight band transients, the PFD and pump deck and the
impulse sensitivity run take half of it.

| stage | tt | slow | fast |
|---|---|---|---|
| bgr seed | 1 | 6 | 4 |
| ring bands | 91 | 118 | 128 |
| ring input | 1 | 2 | 1 |
| bgr | 3 | 10 | 9 |
| pump current | 6 | 6 | 8 |
| loaded lines | 18 | 59 | 23 |
| pfd and pump | 49 | 50 | 47 |
| ring sensitivities (each band a ratio uses) | 63 | 43 | 66 |
| impulse sensitivity | 40 | 46 | 45 |
| ring noise | 13 | 20 | 9 |
| ring wake and band step | 21 | 18 | 18 |
| pump wake | 8 | 6 | 6 |
| preset | 20 | 17 | 15 |
| feedback path | 29 | 26 | 20 |
| whole bench (User time) | 362 | 425 | 398 |

## Open points

- bandwidth_high and phase_margin miss at every corner because of g. With g = 1 the loop would
  meet both with room (4.0 MHz and 60°). The cure belongs to the level shifters and the pump, or
  to a trim that aims at g·Icp, and the transistor loop's comparison (loop.step_error_pct) will
  show whether the model's g holds.
- supply_jitter misses at every corner. The feedback path's vdd12 sensitivity (finding L2) gives
  18 to 43 ps pp and waits for the quiet feedback rail (fbreg). The ring's own vdd25 response at
  slow (46 MHz/V in band 7, finding L11) gives 19 ps pp.
- The fault that halves the filter resistor (tests/faults/filter_resistor_half.patch) is not
  caught. Checked by hand at tt, it gives 3.49 to 3.64 MHz and 54.5°, so bandwidth_high turns
  from a miss into a pass while bandwidth_low stays above 3 MHz. With g = 1 the same fault reads
  2.21 MHz and 47.3°.
- The preset needs 349 to 680 ns for the step to +ΔV with bgr's levels, against the 150 ns of the
  plan. The logic now waits 0.71 µs before a Kvco count, which leaves the count difference 0.02 %
  low at slow (doc/logic.md).
- The trim arithmetic is read from model/ctrl_math.py, which comes with the logic and takes the
  count difference. The bench stops with an error without it.
- The jitter at slow (6.07 ps) is just over the stretch row. Most of it is bgr's noise current on
  the ring's bias (4.7 ps) and the ring's own (3.8 ps).
- A run at slow costs 355 to 425 s of CPU against a 400 s budget (Cost).
