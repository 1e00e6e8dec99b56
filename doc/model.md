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
| PFD and pump | pfd, lvshift, cp, ugb, cmfb, lpf, preset | delays, reset pulse, dead zone, the width transfer of each stage, and the lock detector's window |
| pump charge | pfd, lvshift, cp, ugb, ugb, cmfb, lpf, preset | the charge per cycle against the fb offset at the trim code, from benches/sporlsim/charge.py |
| pump wake | bgr, lvshift, cp, ugb, cmfb | the source, the sink and both buffers after pd falls |
| preset | bgr, lvshift, cp, ugb, cmfb, lpf, preset | settling to 1 mV from C1 2 V off after a standby, and from vd = 0 to +ΔV |
| feedback path | cml2cmos, divm | delay from the divided clock to fb, and its change per volt of each rail |

Some decks place marked stand-ins, for reasons that the decks state:

- bgr's operating point needs the transient fallback at slow and fast (doc/failures.md), which
  every AC run and every noise run would repeat. The AC and noise decks therefore take bgr's
  measured outputs as fixed sources, and bgr's share is added from the bgr deck: its vcm into the
  lines, its ring bias into the ring, and its noise into the ring's bias. bgr's noise into the
  pump and the buffers moves both lines alike or scales up and down together, so it is left out.
- The pump charge deck takes bgr's outputs as sources too, measured by a deck of bgr alone at the
  same corner, as the pump bench does (doc/blocks/cp.md).
- An oscillator has no operating point to take an AC run about, so the lines decks carry the
  ring's measured line load as a capacitor.
- Until benches/pump_rails.sp and benches/fbpath.sp are in the tree, the loaded lines deck and
  the feedback path deck stand in for them. The feedback path deck leaves out the PFD, whose fb
  side less its ref side moves under 0.1 ps/V (benches/pfd.sp).

## Loop

The open-loop gain is the plan's, with the delays the fit measures:

    G(s) = 2·Icp·Z(s)·Kvco / (s·N) · exp(−sT/2) / (1 + s·τp) · exp(−s·τfb)

Z is the half circuit of the fitted R, C1 and C2, and Kvco is the slope at the settled vd of the
band that the search picks (the band nearest the target at vd = 0). Icp is the pump current at the
code that the logic's arithmetic (model/ctrl_math.py, trim_code) picks from the counts at ±ΔV, with
ΔV taken from bgr. The counts are also taken one up and one down in both orders, so the spread of
bw_min_mhz, bw_max_mhz and pm_min_deg covers the ±1 count error. The bench prints the least and
the largest code over that spread (trim_code_min and trim_code_max), which rows of the project's
own hold within 4 to 27, clear of the bottom and top eighth of the range. τp is the delay from the
ref edge to the centroid of the charge that an offset adds, less half the offset, and τfb the delay
from the ring to fb through both div2, cml2cmos and divm.

The pump chain's charge per reference cycle is measured, not assumed. The fit runs the pump's
charge measurement (benches/sporlsim/charge.py, the same one that the pump bench runs at codes 4
and 27) at its own trim code. It finds the zero-charge offset and reads the slope of the charge
against the fb offset over Icp, from that zero to ±5, ±20, ±100 and ±300 ps beyond it. The set
keeps the curve as pump_charge (code, icp_a, zero_s, and an [offset, slope] pair for each point).

In lock the phase error stays within a few picoseconds, so the loop's small-signal gain takes the
charge slope there: Icp in G(s) is the DC current at the code times the charge gain near lock,
the mean of the four slopes within ±20 ps (linear.charge_gain, printed as
charge_gain_near_lock). Bandwidth, phase margin, the noise transfer and the supply figures all use
it. The trajectory and the event model, whose errors after a step or a wake run to hundreds of
picoseconds, take the charge as Icp times the error, which is where the measured slope returns to
within a few percent of 1 (±300 ps). The bench prints each slope (charge_slope_p5 to
charge_slope_m300) and loop_current_error_pct, the largest difference over the eight points of the
model's small-signal loop current from the slope times the charge deck's Icp. A row of the
project's own holds it within 10 %, so it reads how far the chain departs from one current over
the offsets that the loop meets. The DC current and the charge deck's Icp differ only in bgr (held
in the pump current deck, its measured outputs as sources in the charge deck) and in the lines'
levels (VCM against VCM ± vd/2), to within a fraction of a percent.

Sets written before the model became linear carry the pump's charge as two figures (gain_by_code
and excess_s, with curve_s and curve_code). model/events.py and model/params.py refuse such a set
with a message that asks for `make params`, because the linear model would drop the charge gain
that such a set's loop was fitted with.

The fit also splits the width difference of up and dn into its stages at ±10 ps
(pump_stage_pfd, pump_stage_shifter and pump_stage_switches): the PFD's width difference over the
offset, the shifters' over the PFD's, and the pump's charge over Icp against the shifters' width
difference. They show where a slope away from 1 comes from.

For the loop bench, benches/model.py gives fit_for_loop, the part of the fit that the comparison
needs (the bands next to 3.2 GHz, Icp, the filter, the PFD and the pump's charge curve), and
trajectory, the model's phase error at each reference edge after a step: the event model's when
model/timing.py provides one, and otherwise the sampled linear loop's, which takes the charge of
each edge as icp_a times its error.

The loop bench runs fit_for_loop at its own corner beside its settling and check runs, at every
corner, and takes no set from tests/cases/. It calls linear.trajectory itself, because its
settling run differs from a plain phase step in two ways:

- The loop runs at the bench's own trim code, whose current the model takes from its own pump
  table.
- The preset leaves vd at its level (0 or ±ΔV from bgr) and not at the lock point, so the ring
  also starts with a frequency error. trajectory takes start_vd, the preset level less the
  model's own lock point, as the lines' and plates' starting difference.

Both trajectories are taken about their settled value and start on the first reference edge after
the logic's release, whose measured offset is the step. loop.step_error_pct is the largest
difference over every cycle to the end of the settling run, as a share of the step. The bench also
prints step_error_half_pct and step_error_double_pct, the same comparison with the model's loop
gain halved and doubled (loop_at's gain), which rows of the project's own hold at 20 % or more.

The table holds the comparison against the schematic's settling run from `make loop CORNER=tt`
(slow, fast) on 2026-12-21, each with the model fitted in the same run.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| step_error_pct | ≤ 20 % | 1.73 | 5.61 | 5.53 |
| step_error_half_pct, step_error_double_pct | ≥ 20 % (own) | 70.3, 52.0 | 78.0, 51.2 | 47.9, 47.8 |
| measured step (ps) | | +1100 | −852 | +1063 |
| start_vd, preset less the model's lock point (V) | | −0.040 | +0.044 | −0.019 |
| cycle of the largest difference | | 5 | 12 | 16 |
| pump current, settling run against the model (µA) | | 45.1, 47.2 | 56.6, 58.1 | 37.2, 39.6 |
| Kvco, check run against the model (MHz/V) | | 1077, 1053 | 772, 762 | 1430, 1401 |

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

Every figure comes from the model fitted to the schematic at that corner, from `make params
CORNER=tt` (slow, fast) on 2026-12-21, which runs the same fit and figures as the model bench and
writes the set. The rows' limits are the specification's, and those of the project's own are
marked as such.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| bw_min_mhz, bw_max_mhz | ≥ 3 MHz, ≤ 5 MHz | 4.13, 4.22 | 4.24, 4.51 | 3.92, 4.23 |
| pm_min_deg | ≥ 55° | 60.3 | 59.3 | 59.9 |
| bandwidth at M = 6, 7, 8 (MHz) |  | 4.16, 4.13, 4.22 | 4.33, 4.29, 4.40 | 3.92, 4.23, 4.00 |
| trim at M = 6, 7, 8 |  | 15, 15, 16 | 22, 22, 24 | 7, 10, 9 |
| trim_code_min, trim_code_max | ≥ 4, ≤ 27 (own) | 15, 16 | 22, 24 | 7, 10 |
| code and Icp of the charge curve |  | 16, 47.09 µA | 24, 58.08 µA | 9, 39.60 µA |
| zero-charge offset there (ps) |  | −0.44 | +1.25 | +0.11 |
| charge slope at −5, +5 ps |  | 1.068, 1.093 | 1.142, 1.126 | 1.027, 1.093 |
| charge slope at −20, +20 ps |  | 1.084, 1.088 | 1.130, 1.123 | 0.991, 1.005 |
| charge slope at −100, +100 ps |  | 1.024, 1.018 | 1.064, 1.066 | 0.957, 0.959 |
| charge slope at −300, +300 ps |  | 0.964, 0.964 | 0.992, 0.994 | 0.915, 0.920 |
| charge_gain_near_lock |  | 1.083 | 1.130 | 1.029 |
| loop_current_error_pct | ≤ 10 % (own) | 12.5 | 14.0 | 12.4 |
| stages at ±10 ps: PFD, shifters, switches |  | 1.03, 1.03, 1.03 | 1.01, 1.05, 1.07 | 1.03, 1.03, 0.91 |
| jitter_rms_ps | ≤ 8 ps, stretch 6 | 4.79 | 4.47 | 5.20 |
| jitter by source: ring, bgr, pump and filter, reference (ps) |  | 3.87, 2.76, 0.60, 0.17 | 3.51, 2.71, 0.53, 0.17 | 4.30, 2.84, 0.66, 0.17 |
| supply_jitter_pp_ps | ≤ 15 ps, stretch 8 | 12.26 | 14.93 | 15.57 |
| supply: ring from vdd25, ps pp |  | 10.76 | 13.65 | 14.66 |
| supply: feedback path from vdd12, ps pp |  | 0.77 | 0.88 | 0.08 |
| supply: control pair from vdd25, ps pp |  | 0.62 | 0.27 | 0.75 |
| supply: worst at MHz, M, gain |  | 1, 7, 0.83 | 1, 7, 0.83 | 2, 6, 0.83 |
| relock_us | ≤ 2 µs | 1.42 | 1.75 | 1.42 |
| coldstart_us | ≤ 10 µs | 9.39 | 9.71 | 9.27 |
| CPU of the whole run (s) |  | 320 | 409 | 335 |

The chain's slope near lock is 3 to 13 % above Icp and its slope at ±300 ps 1 to 8 % below, so no
single current fits the curve within 10 % and loop_current_error_pct misses at every corner. The
model's bandwidth takes the gain near lock. supply_jitter misses at fast, nearly all of it the
ring's response to vdd25, which the whole transistor loop showed to be larger than the model's
(M11 in doc/design_review.rst), so those figures are not yet evidence. Both stand on
signoff/pending.

relock_us and coldstart_us come from model/timing.py, the RTL against the event model on the
fitted set (doc/logic.md). relock_us runs from the wake to the start of 32 cycles within 50 ps of
phase, and relock_flag_us to the logic's lock flag. coldstart_us runs from the reset's release to
the later of the two, with coldstart_phase_us and coldstart_flag_us beside it. model/timing.py
prints all five, and the model bench passes them on.

The fitted parameters (same runs):

| parameter | tt | slow | fast |
|---|---|---|---|
| R, loaded half circuit (kΩ) | 4.959 | 5.541 | 4.445 |
| C1 (pF) | 62.38 | 68.21 | 56.21 |
| C2 (pF) | 2.973 | 3.184 | 2.754 |
| bands at M = 6, 7, 8 | 2, 4, 5 | 4, 6, 7 | 0, 1, 3 |
| Kvco at 3.2 GHz (MHz/V) | 1054 | 757 | 1405 |
| preset from 2 V off (settle_s), to +ΔV (step_s) (ns) | 126, 453 | 433, 867 | 39, 194 |
| slowest wake (ns) | 159 | 157 | 150 |

## Cost

The whole model bench took 320, 409 and 335 s of CPU at tt, slow and fast in the runs above, three
corners side by side with other simulations on the machine. The stages' own times are in each
run's log (build/model/CORNER).

## Open points

- loop_current_error_pct misses at every corner and supply_jitter at fast (above, and
  signoff/pending).
- The pump chain's gain near lock is outside the plan's +4 % and −6 % (charge-budget on
  signoff/pending).
- bgr's noise on the ring's bias (2.7 to 2.8 ps of the 4.5 to 5.2 ps) is not filtered
  (bgr-ring-noise on signoff/pending).
- The trim arithmetic is read from model/ctrl_math.py, which comes with the logic and takes the
  count difference. The bench stops with an error without it.
