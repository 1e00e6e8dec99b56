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
       └──► sporl_ctrl (SystemVerilog) ──► band, trim, msel, pd, sel, div_rst, cnt_en, cnt_clr
 bgr ──► Icp reference, CML and amplifier bias, VCM and VCM ± ΔV/2
 fbreg ──► vq12 from vdd25 against vbg, the rail of cml2cmos and divm
```

Every block is a hand-written SPICE subcircuit of kit devices in analog/, and analog/sporl.spice
is the top level. doc/architecture.md is the plan, doc/design_review.rst the review of it, and
doc/failures.md the design failures met on the way.

## Results

Every figure below comes from the schematic (kit devices with estimated wire loads) or from the
model fitted to it; nothing is extracted from a layout yet. The logic's rows come from its
testbench, the RTL against the event model (doc/logic.md). Each figure names the bench that made
it. The loop figures come from the two-run scheme of benches/loop.py, because
the whole loop on transistors costs 6 to 10 s of CPU per simulated nanosecond (doc/failures.md):
a settling run with the pump, filter, preset, PFD, level shifters and bgr on transistors and the
ring and dividers behavioural, fitted to the ring's own bench at the corner, and a check run of ten
reference cycles with every block on transistors, started in lock.

In the settling run the logic runs the loop. sporl_ctrl acts through d_cosim
(build/cosim/sporl_logic.so, `make cosim`), and its msel, band, trim, pd, sel and div_rst reach
the blocks through dac_bridges and kit buffers (sg13g2_buf_1). The bench writes its band, trim and
preset level with both overrides set while the logic is in standby, then wakes it. The logic
presets for 45 cycles, releases the divider and the PFD on the 52nd reference edge (522 ns into
the run) and declares lock from the PFD's lkd. Its clock comes from a second kit buffer on the
reference source through an adc_bridge, and lkd reaches it through another, so no bridge sits in
the PFD's ref or fb path. Two stand-ins remain in this run:

- The fitted divider holds its phase while div_rst is high. Its first fb edge comes 1 ns after
  the next reference edge when the ring starts slow at the preset level, and 1 ns before it when
  the ring starts fast, so that the phase step and the frequency error point the same way.
- q holds 256 (32·M) from the stimulus, because the run has no fcount. The logic's count check
  after lock therefore passes by construction there.

Before the settling run the bench runs the logic alone on the same writes, in under a second of
CPU. It stops with a message that names the wrong field unless the logic releases the written
codes and level with valid set, and also when no release comes within 100 cycles. The check run
keeps fixed levels for the codes from bench sources through the same kit buffers, because it
starts in lock from the settling run's state and makes no register write.

| row | figure (unit) | limit | tt | slow | fast | source | bench, run |
|---|---|---|---|---|---|---|---|
| range_low | osc.f_min_ghz (GHz) | ≤ 2.4 | 1.809 | 1.555 | 2.109 | schematic | osc, A |
| range_high | osc.f_max_ghz (GHz) | ≥ 3.2 | 4.418 | 3.541 | 5.537 | schematic | osc, A |
| band_overlap | osc.overlap_min_pct (%) | ≥ 30 | 55.2 | 41.8 | 65.3 | schematic | osc, A |
| vd_lock (own row and goal) | osc.vd_lock_max (V) | ≤ 0.3 | 0.083 | 0.139 | 0.133 | schematic | osc, A |
| ring_vdd25 (own row) | osc.ring_vdd25_ppm_v_max (ppm/V) | ≤ 3500 | 2433 | 3186 | 3193 | schematic | osc, A |
| ring_vdd12_static, ring_vdd12_1mhz (own rows) | ring_band (ppm/V) | ≤ 200 | 0.0, 4.3 | 8.7, 15.3 | 0.0, 3.7 | schematic | ring_band, A |
| ring_drift_vd, ring_drift_kvco (own rows) | ring_drift (V, MHz/V) | ≤ 0.35, ≥ 600 | 0.109, 625 | | | schematic | ring_drift, A |
| fb_path_vdd12 (own row) | fbpath.path_vdd12_ps_v (ps/V) | ≤ 35 | 14.3 | 15.6 | 18.9 | schematic | fbpath, A |
| fbreg_rejection (own row) | fbreg.bgr_reg_psrr_min_db (dB) | ≥ 14 | 32.1 | 34.1 | 33.5 | schematic | fbreg, A |
| lock_typical, lock | loop.locked | 1 | 1 | 1 | 1 | schematic, ring and dividers fitted in the settling run | loop, B |
| static_phase_loop | loop.static_phase_ps (ps) | ≤ 40 | 3.44 | 10.2 | 1.3 | schematic, settling run | loop, B |
| power | loop.power_mw (mW) | ≤ 40 at tt | 22.4 | 17.8 | 27.5 | schematic, check run | loop, B |
| model_agreement | loop.step_error_pct (%) | ≤ 20 | 65.9 | 27.2 | 84.6 | model against schematic | loop, B, missed |
| bandwidth_low | model.bw_min_mhz (MHz) | ≥ 3 | 3.58 | 4.16 | 5.24 | model | model, C |
| bandwidth_high | model.bw_max_mhz (MHz) | ≤ 5 | 3.60 | 4.25 | 5.34 | model | model, C, missed at fast |
| phase_margin | model.pm_min_deg (°) | ≥ 55 | 60.5 | 59.5 | 58.4 | model | model, C |
| jitter | model.jitter_rms_ps (ps) | ≤ 8 (stretch 6) | 5.20 | 4.68 | 4.70 | model, an estimate | model, C |
| supply_jitter | model.supply_jitter_pp_ps (ps) | ≤ 15 (stretch 8) | 14.2 | 15.3 | 13.3 | model | model, C, missed at slow |
| relock | model.relock_us (µs) | ≤ 2 | 1.93 | 1.66 | 1.99 | model, the RTL against the event model | model, C |
| cold_start | model.coldstart_us (µs) | ≤ 10 | 8.31 | 8.23 | 8.53 | model, the RTL against the event model | model, C |
| logic_bench | logic.failures | ≤ 0 | 5 | | | RTL against the model's sets | logic, D, missed (fast set) |
| logic_design (own row) | logic.failures_design | ≤ 0 | 0 | | | RTL against the design-point set | logic, D |
| logic_reset | logic.reset_unknown | ≤ 0 | 0 | | | RTL | logic, D |
| flow rows | | | pending | | | flow (not built) | |
| ref_spur | pump.spur_dbc (dBc) | ≤ −35 | −71.8 | −62.5 | −83.0 | schematic | pump, E |
| static_phase_mismatch | pump.static_phase_ps (ps), 10 samples at tt | ≤ 40 | 23.4 (worst) | | | schematic | pump, E |
| pump_static_phase (own row) | pump.static_phase_ps (ps) | ≤ 40 | 4.4 | 13.1 | 1.3 | schematic | pump, E |

Runs, all on 2026-12-21: A is `signoff sim signoff/sporl.toml BENCH --corner C` on the final ring,
bgr and fbreg (doc/blocks). B is the loop bench with the logic in the settling run
(`signoff sim ... loop --corner tt`, `make loop-record CORNER=slow` and `fast`, doc/loop_*.md),
run before the ring, bgr and the pump's reference current changed; CI's run holds the figures of
the present cells. C is `benches/model.py --corner C --write-params` on the present cells, which
also wrote tests/cases/params_*.json. D is `tests/logic/run.py` on those sets. E is the pump bench
with the pump's reference at 0.43 of the plan's (doc/blocks/cp.md).

At tt (`signoff sim signoff/sporl.toml loop --corner tt`, 2026-12-21) the loop picks band 5
(Kvco 1050 MHz/V, trim code 10) and presets vd = 0. The settling run starts 1.10 ns late, comes
within 50 ps of its settled offset 0.75 µs after the release, and settles at vd = 72 mV with a
static phase of 3.4 ps. The logic declares lock 0.83 µs after the release and holds it to the end
with valid set and no loss of lock. The check run counts eight ÷4 clocks in each of ten fb periods
(10.012 ns) and, started 133 ps early, moves the C1 plates 1.43 mV the right way (1.32 times the
prediction). At slow (`make loop-record CORNER=slow`, doc/loop_slow.md) the loop picks band 7 (Kvco
872 MHz/V, trim 14, preset +ΔV), starts 0.83 ns early, comes within 50 ps after 0.34 µs, and
settles at vd = 0.298 V with a static phase of 10.2 ps. The logic locks 0.41 µs after the release.
At fast (`make loop-record CORNER=fast`, doc/loop_fast.md) it picks band 3 (Kvco 1231
MHz/V, trim 6, preset vd = 0), starts 0.94 ns early, comes within 50 ps after 0.60 µs and settles
at vd = −56 mV with a static phase of 1.3 ps. The logic locks 0.76 µs after the release.

The bench took 14.8 minutes of wall and 1505 s of CPU at tt: 87 s to pick the codes, 694 s for the
settling run, 580 s for the check run beside it, 145 s for the model's fit after the settling run
and 0.1 s for the logic alone. At slow it took 14.9 minutes and 1596 s. At fast it took 20.8 minutes and 2224 s, over the 16 minutes
and about 1700 s aimed for: 888 s for the settling run, 903 s for the check run and 268 s for the
model's fit, whose ring sweep runs from band 7 down to band 3 there (loop-cost on
signoff/pending). The settling
run spends 522 ns in the logic's writes and wake before the release, and it takes a 100 ps step in
place of 50 ps, which two trial runs at tt showed to move no cycle's phase error by more than 15 ps
after a 0.9 ns step and the settled offset by 0.06 ps.

The tt record of that bench (`make loop-record CORNER=tt`, doc/loop_tt.md, with 1.4 µs of
settling and the lines started at the preset level, on the cells before the ring, bgr and pump
changes) locks as well, with a static phase of 1.2 ps and step_error_pct = 66.1 %, in 17.0 minutes
and 1656 s of CPU.

On the present cells, `signoff sim signoff/sporl.toml loop --corner tt` (2026-12-21, 1913 s of CPU,
19.8 minutes) missed lock: the settled offset drifted 5.12 ps over the last 20 cycles and the check
moved the C1 plates 1.87 times the prediction from Icp alone (doc/failures.md). The bench now runs
the settling run 1.8 µs after the release and predicts the check's charge with the pump's charge
gain near lock; on that run's check the prediction reads 1.26 and step_error_pct 6.6 %. CI's run
holds the present figures at each corner.
The plots doc/plots/tuning_tt.png and doc/plots/lock_tt.png come from the bench before the logic and were not redrawn.

The pump rows come from `signoff sim signoff/sporl.toml pump` at each corner on 2026-12-20
(doc/blocks/cp.md). benches/pump.py runs the PFD, level shifters, pump, buffers, CM amplifier,
filter and preset with bgr in lock, with the ring's gain from two of its own vd points in the same
run, and takes 51 to 85 s of CPU a run.

The whole loop on transistors alone at tt (`make loop-full`, doc/loop_full_tt.md, 1.5 µs simulated
in 9553 s of CPU, with the cells before the changes above) locks as well: within 50 ps of its settled offset after 0.77 µs, a static phase of
2.9 ps, vd = 72 mV and 22.4 mW. Its lock time and vd agree with the settling run's within 5 ns and 1
mV, which supports the fitted ring and dividers of the two-run scheme.

The lock row needs both runs. The settling run must stay within 50 ps of its settled offset for
the last 32 cycles and drift less than 5 ps over the last 20. The check run stops at the first fb
edge after the divider's release and starts the reference 60 ps later, so fb leads by about 130 ps
from the settled offset. It must then count eight ÷4 clocks in each of ten fb periods, keep the
mean fb period within 0.2 % of 10 ns, and move the C1 plates within ±50 % of the change that the
pump predicts: 2 Icp Σ (x + (g − 1) clip(x, w)) (1 − exp(−(t_end − t)/τ)) / (C1 + C2), with Icp the
settling run's measured pump current (its charge per cycle against its phase offset), x = e − s
each cycle's offset from the settled one, g and w the pump's charge gain near lock and the width over
which it holds, from the model's PFD and pump deck at the corner, and τ = R C1 C2 / (C1 + C2) for the
loaded lines at the passive corner. The logic
must also hold locked at the end of the settling run, with valid set and cal_err clear.

The row model_agreement compares the settling run with the model. The bench runs benches/model.py's
loop-only fit at the corner (ring bands near 3.2 GHz, pump current, loaded lines, PFD and pump)
after the settling run and beside the check run, and takes nothing from the loop's runs for it.
The model's sampled loop (model/linear.py) then runs at the bench's trim code with the pump's
charge gain, from the measured step and from the preset level less the model's own lock point.
Both trajectories are taken about their settled offset and start on the first reference edge after
the release. step_error_pct is their largest difference over the whole settling run as a share of
the step (doc/model.md).

doc/crossings.md holds each block's bench at the crossings of the corners (slow and cold, fast and
hot at low supply, and passives against transistors), from `make crossings`.

Block figures at tt, all from the schematic, each from its own bench in benches/ (doc/blocks has
the corners, and doc/benches/tt.md every figure of every deck at tt from `make benches` on
2026-12-20, when the pfd.sp of that record was today's pfd_timing.sp):

| block | figure | tt |
|---|---|---|
| ring | Kvco by band, power | 726 to 1259 MHz/V, 8.57 mW (osc) |
| ring | response to control common mode, to vdd12 | −6.4 MHz/V, 2.6 ppm/V (osc) |
| ring | band step 3 to 4, within 0.1 % | 1.8 ns (ring_band.sp) |
| ring | drift at a fixed code, −40 to 125 °C | −60 to −171 ppm/K by band, budget 150 (ring_drift.py) |
| div2, outbuf | power, output swing | 2.20 mW each, 394 mV per side into its load (div2.sp, outbuf.sp) |
| cml2cmos | duty at 0.8 GHz, delay against vdd12 | 49.5 %, 344 ps/V (cml2cmos.sp) |
| divm | ÷6, ÷7, ÷8 at 0.8 GHz, restart | correct, first fb M − 0.5 ck cycles after the first ck (divm.sp) |
| fcount | count of 32 reference periods at 0.8 GHz | 256 (fcount.sp) |
| pfd | reset pulse, lkd at ±0.2 ns and ±2 ns | 235 ps, 0 and 1 (pfd.sp) |
| lvshift | edges, out against outb, up against dn | 42 to 80 ps, 9 ps, 0.00 ps (lvshift.sp) |
| cp | Icp at codes 0, 16, 31, up/dn mismatch | 10.4, 20.5, 38.4 µA, 0.21 % (cp.sp) |
| ugb, cmfb | offset, CM phase margin, lines' CM in the first 300 ns of lock | −0.035 mV, 64.4°, −2.0 mV (ugb.sp, cmfb.sp, cm_release.sp) |
| lpf | R, C1, C2 per half circuit | 6.501 kΩ, 47.01 pF, 1.80 pF (lpf.sp) |
| lpf with its loads | R, C1, C2 per loaded line | 6.511 kΩ, 47.55 pF, 2.44 pF against 2.25 (lines_ac.sp) |
| preset | settling from ±2 V on C1 to 1 mV, common-mode step at release | 29 ns, −1.6 mV (preset.sp) |
| bgr | VBG, PSRR 1 to 20 MHz (VBG/R outputs, PTAT outputs), power | 1.1999 V, 33.6 and 24.5 dB, 2.13 mW (bgr.sp, bgr_psrr.sp) |
| fbreg | vq12 at the path's load, rejection 1 to 20 MHz, own power, least phase margin | 1.183 V, 39.4 dB, 0.27 mW, 82° (fbreg.sp, fbreg_loop.py) |
| feedback path on fbreg | delay against vdd12, against vdd25 (static) | 14.3 ps/V, 1.40 ps/V (fbpath.sp) |

Figures that miss a budget of the plan are listed on signoff/pending or in doc/blocks with their
reason, among them the loaded lines' C2 (2.44 pF against 2.25 pF), the level shifter at slow (a
150 ps pulse is dropped and outb's edges are 118 ps and 93 ps), the buffers' offsets with mismatch
(16 mV against 3 mV), the ring's Kvco at the 3.2 GHz lock point at slow and fast (767 and
1405 MHz/V against 800 to 1300) and the supply rejection of bgr's PTAT outputs near 1 MHz (22 to
26 dB against 30 dB).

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

The logic: `make rtl` lints and compiles it, `make cosim` builds its d_cosim library, `make logic`
runs its sign-off bench (testbench, reset test and the count on the transistor fcount), and
`make timing` prints cold start and relock of the RTL against the event model on the design-point
set. `python3 tests/logic/run.py` runs the testbench alone.

The model figures come from `signoff sim signoff/sporl.toml model --corner CORNER` on 2026-12-21,
and doc/model.md explains them. Near lock the PFD, level shifters and pump deliver 2.1 to 2.8 times
Icp per unit of phase error, so the pump's current is 0.43 of the plan's and the model reads 3.56
to 5.02 MHz and at least 58.9°. The bandwidth is over 5 MHz by 0.02 MHz at fast.

Other targets: `make bench-NAME CORNER=tt` runs one block bench (benches/NAME.sp), `make loop-full`
runs the whole loop on transistors alone for 1.5 µs, `make drift` reads the ring's drift over
temperature at a fixed code, `make fbreg-loop` reads fbreg's loop gain with the loop opened,
`make loop-behavioural` runs the loop on the behavioural stand-ins of tests/behavioural, `make plots`
draws the tuning curves and the lock transient into doc/plots, `make params` writes
tests/cases/params_CORNER.json for the logic's testbench, and `make noise-plot` draws the model's
phase noise by source.
