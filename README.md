# SPORL

SPORL is a 2.4 to 3.2 GHz integer-N clock multiplier in IHP SG13G2. It multiplies a 100 MHz
reference by N = 4M (M = 6, 7 or 8) and clocks the transmitters of a forwarded-clock die-to-die
link, beside switching logic that pulls its rails hard.

The loop is differential from the charge pump to the oscillator. That is the technique that sets
the design apart: the pump holds its idle branches at the output voltages with unity-gain buffers,
a common-mode amplifier pins the control pair to a reference, and a three-stage npn13G2 CML ring is
tuned by the difference of the pair through MOS gates. Supply and substrate noise that reach the
control lines arrive as common mode, which the ring barely sees (ring_vcm_mhz_v_max below against
Kvco), instead of riding on a single-ended control voltage.

```
 ref ──┬──► pfd ──► lvshift x2 ──► cp ══╦══ lpf ══╦══► ring ══════╦══► outbuf ══► clk_p, clk_n
       │     ▲ rst                 ugb x2 ║ cmfb    ║ preset        ║
       │     └── fb ◄── divm ◄── cml2cmos ◄── div2 ◄── div2 ◄══════╝
       │               (÷M, retimed)  ▲ ÷4 clock
       │                              └── fcount
       └──► logic (not built yet) ──► band, trim, msel, pd, sel, div_rst, bypass, cnt_en
 bgr ──► Icp reference, CML and amplifier bias, VCM and VCM ± ΔV/2
```

Every block is a hand-written SPICE subcircuit of kit devices in analog/, and analog/sporl.spice
is the top level. doc/architecture.md is the plan, doc/design_review.rst the review of it, and
doc/failures.md the design failures met on the way.

## Results

Every figure below comes from the schematic (kit devices with estimated wire loads). Nothing is
extracted from a layout yet, and no figure comes from the model, which is not built. The loop
figures come from the two-run scheme of benches/loop.py, because the whole loop on transistors
costs 6 to 10 s of CPU per simulated nanosecond (doc/failures.md). Its settling run has the pump,
filter, preset, PFD, level shifters and bgr on transistors and the ring and dividers behavioural,
fitted to the ring's own bench at the corner. Its check run has every block on transistors for ten
reference cycles, started in lock. The source column says which.

| row | figure | limit | tt | slow | fast | source | bench, run |
|---|---|---|---|---|---|---|---|
| range_low | f_min_ghz (GHz) | ≤ 2.4 | 1.665 | 1.280 | 2.132 | schematic | osc |
| range_high | f_max_ghz (GHz) | ≥ 3.2 | 4.417 | 3.287 | 5.772 | schematic | osc |
| band_overlap | overlap_min_pct (%) | ≥ 30 | 48.7 | 50.2 | 48.9 | schematic | osc |
| vd_lock (own row) | vd_lock_max (V) | ≤ 0.3 | 0.117 | 0.297 | 0.123 | schematic | osc |
| lock_typical, lock | locked | 1 | TT_LOCKED | SLOW_LOCKED | FAST_LOCKED | schematic, both runs | loop |
| static_phase_loop | static_phase_ps (ps) | ≤ 40 | TT_STATIC | SLOW_STATIC | FAST_STATIC | schematic, ring and dividers fitted | loop, settling run |
| power | power_mw (mW) | ≤ 40 at tt | TT_POWER | SLOW_POWER | FAST_POWER | schematic | loop, check run |
| pfd_reset_pulse (own row) | reset_pulse_ps (ps) | 150 to 400 | 237.0 | 329.2 | 176.4 | schematic | pfd.sp |
| pfd_rst_held, pfd_lkd_lead, pfd_lkd_lag (own rows) | 1 when both sides hold | 1 | 1 | 1 | 1 | schematic | pfd.sp |
| bandwidth, phase margin, jitter, supply jitter, relock, cold start | | | pending | | | model (not built) | |
| ref_spur, static_phase_mismatch | | | pending | | | pump bench (not built) | |
| logic and flow rows | | | pending | | | logic, flow (not built) | |

The osc figures are those of the first loop (benches/osc.py) and were not run again. The loop and pfd
figures come from `make loop-record CORNER=tt`, `slow` and `fast` (doc/loop_tt.md, doc/loop_slow.md,
doc/loop_fast.md) and from `signoff sim signoff/sporl.toml pfd` at each corner, all on RUN_DATE.

The lock row needs both runs. The settling run must stay within 50 ps of its settled offset for
the last 32 cycles and drift less than 5 ps over the last 20. The check run stops at the first fb
edge after the divider's release and starts the reference 60 ps later, so fb leads by about 130 ps
from the settled offset. It must then count eight ÷4 clocks in each of ten fb periods, keep the
mean fb period within 0.2 % of 10 ns, and move the C1 plates within ±50 % of the change that the
pump predicts: 2 Icp Σ (e − s) (1 − exp(−(t_end − t)/τ)) / (C1 + C2), with Icp the settling run's
measured pump current (its charge per cycle against its phase offset), e each cycle's offset, s the
settled offset and τ = R C1 C2 / (C1 + C2) for the loaded lines at the passive corner.

| loop figure | tt | slow | fast |
|---|---|---|---|
| band, Kvco (MHz/V), trim, preset vd (V) | TT_BAND | SLOW_BAND | FAST_BAND |
| lock time (µs), settled vd (V), drift over 20 cycles (ps) | TT_SETTLE | SLOW_SETTLE | FAST_SETTLE |
| settling run's Icp (µA) | TT_ICP | SLOW_ICP | FAST_ICP |
| check: first offset (ps), mean fb period (ns) | TT_PERIOD | SLOW_PERIOD | FAST_PERIOD |
| check: C1 change, predicted (mV), ratio | TT_C1 | SLOW_C1 | FAST_C1 |
| check: ring against its bench's fit (%) | TT_RING | SLOW_RING | FAST_RING |
| CPU of the bench (s), wall (s) | TT_COST | SLOW_COST | FAST_COST |

The check's C1 change reads 29 to 45 % over the prediction. After the idle before the first pulse
the sinks run strong (the cm-release item of signoff/pending), which raises the pump's gain in the
check above the settling run's, where the CM loop has long recovered. The ring in the check run,
with trapezoidal integration at xmu = 0.49 and a 10 ps step, runs within 0.3 % of the ring bench's
fit at 4 ps. The plots doc/plots/tuning_tt.png and doc/plots/lock_tt.png are from the earlier runs
of 2026-12-20.

The whole loop on transistors alone at tt (`make loop-full`, doc/loop_full_tt.md, 1.5 µs simulated
in 9553 s of CPU on 2026-12-20) locks as well: within 50 ps of its settled offset after 0.77 µs, a
static phase of 2.9 ps, vd = 72 mV and 22.4 mW. Its lock time and vd agree with the settling run's
within 5 ns and 1 mV, which supports the fitted ring and dividers of the two-run scheme.

doc/crossings.md holds each block's bench at the crossings of the corners (slow and cold, fast and
hot at low supply, and passives against transistors), from `make crossings`.

Block figures at tt, all from the schematic, each from its own bench in benches/ (doc/blocks has
the corners, and doc/benches/tt.md every figure of every deck at tt from `make benches` on
2026-12-20, when the pfd.sp of that record was today's pfd_timing.sp):

| block | figure | tt |
|---|---|---|
| ring | Kvco by band, power | 748 to 1161 MHz/V, 8.19 mW (osc) |
| ring | response to control common mode, to vdd12 | 19.3 MHz/V, 12 ppm/V (osc) |
| ring | band-switch level settling, bypass high and low | 0.05 µs, 105 µs (ring_band.sp) |
| ring | drift at a fixed code, −40 to 125 °C | −804 to −1168 ppm/K by band, budget 150 (ring_drift.py) |
| div2, outbuf | power, output swing | 2.20 mW each, 394 mV per side into its load (div2.sp, outbuf.sp) |
| cml2cmos | duty at 0.8 GHz, delay against vdd12 | 49.5 %, 344 ps/V (cml2cmos.sp) |
| divm | ÷6, ÷7, ÷8 at 0.8 GHz, restart | correct, first fb M − 0.5 ck cycles after the first ck (divm.sp) |
| fcount | count of 32 reference periods at 0.8 GHz | 256 (fcount.sp) |
| pfd | reset pulse, lkd at ±0.2 ns and ±2 ns | 237 ps, 0 and 1 (pfd.sp) |
| lvshift | edges, up against dn | 45 to 65 ps, 0.01 ps (lvshift.sp, pfd_timing.sp) |
| cp | Icp at codes 0, 16, 31, mismatch | 23.9, 47.0, 88.0 µA, 0.12 % (cp.sp) |
| ugb, cmfb | offset, CM error in lock | −0.035 mV, −26.7 mV (ugb.sp, cp_lock.sp) |
| lpf | R, C1, C2 per half circuit | 6.501 kΩ, 47.01 pF, 1.80 pF (lpf.sp) |
| lpf with its loads | R, C1, C2 per loaded line | 6.511 kΩ, 47.12 pF, 2.39 pF against 2.25 (lines_ac.sp) |
| preset | settling from ±2 V on C1 to 1 mV | 30 ns (preset.sp) |
| bgr | VBG, PSRR 1 to 20 MHz, power | 1.1999 V, 33.8 dB, 1.74 mW (bgr.sp, bgr_psrr.sp) |

Figures that miss a budget of the plan are listed on signoff/pending or in doc/blocks with their
reason, among them the ring's drift over temperature (doc/ring_drift_tt.md), the feedback path's
vdd12 sensitivity (cml2cmos alone 396 ps/V at slow against 35 ps/V for the path), the CM error
through the level shifters (−26.7 mV against 20 mV), the loaded lines' C2 (2.39 pF against
2.25 pF) and the ring's static vdd12 sensitivity in band 0 at slow (−39400 ppm/V against 200 ppm/V,
ring_band.sp).

## Using it

The tools needed are ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Debian's Python
3.13 at /usr/bin/python3.13 with its venv module (python3.13-venv), which is the interpreter of the
project's venv in build/venv, and `signoff`, the project's sign-off command. `make all` builds the
venv with that interpreter and installs requirements.txt without pip's cache, so it needs nothing
from HOME. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure stands on signoff/pending.

The main job, the loop at N = 32 at the typical corner, printing its lock figures:

    make loop

The tests as CI runs them (the unit tests of the measurement code, then `signoff run
signoff/sporl.toml`, whole, followed by signoff/pending):

    make test

Other targets:

- `make loop-record CORNER=slow` runs the loop and writes its figures to doc/loop_slow.md.
- `make bench-NAME CORNER=tt` runs one block deck (benches/NAME.sp), and `make benches` runs them
  all, JOBS at a time (2 by default), into doc/benches.
- `make crossings` runs each block's bench once at the crossings of the corners through a scratch
  configuration (build/crossings.toml) and writes doc/crossings.md.
- `make loop-full` runs the whole loop on transistors alone for 1.5 µs, and `make loop-behavioural`
  runs it on the behavioural stand-ins of tests/behavioural.
- `make drift` reads the ring's drift over temperature at a fixed code, and `make plots` draws the
  tuning curves and the lock transient into doc/plots.
