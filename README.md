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

| row | figure (unit) | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| range_low | osc.f_min_ghz (GHz) | ≤ 2.4 | 1.809 | 1.555 | 2.109 | schematic |
| range_high | osc.f_max_ghz (GHz) | ≥ 3.2 | 4.418 | 3.541 | 5.536 | schematic |
| band_overlap | osc.overlap_min_pct (%) | ≥ 30 | 55.0 | 41.7 | 65.2 | schematic |
| vd_lock (own row and goal) | osc.vd_lock_max (V) | ≤ 0.3 | 0.083 | 0.139 | 0.133 | schematic |
| ring_vdd25 (own row) | osc.ring_vdd25_ppm_v_max (ppm/V) | ≤ 3500 | 3264 | 3997, missed | 4035, missed | schematic |
| ring_vdd12_static, ring_vdd12_1mhz (own rows) | ring_band (ppm/V) | ≤ 200 | 0.0, 4.3 | 8.7, 15.3 | 0.0, 3.7 | schematic |
| ring_drift_vd, ring_drift_kvco (own rows) | ring_drift (V, MHz/V) | ≤ 0.35, ≥ 600 | 0.111, 626 | | | schematic, −40 to 125 °C |
| fb_path_vdd12 (own row) | fbpath.path_vdd12_ps_v (ps/V) | ≤ 35 | 12.9 | 15.6 | 18.5 | schematic |
| fbreg_rejection (own row) | fbreg.bgr_reg_psrr_min_db (dB) | ≥ 14 | 34.0 | 33.9 | 33.3 | schematic |
| fbreg_start, fbreg_phase_margin (own rows) | µs, ° | ≤ 1, ≥ 60 | 0.033, 82.1 | 0.201, 78.9 | 0.028, 86.3 | schematic |
| pfd_reset_pulse (own row) | pfd.reset_pulse_ps (ps) | 150 to 400 | 245 | 343 | 181 | schematic |
| cm_margin (own row) | cmfb.cm_margin_min_deg (°), codes 4 and 27 | ≥ 60 | 76.5 | 73.4 | 77.2 | schematic |
| lock_typical, lock | loop.locked | 1 | 1 | 1 | 1 | schematic, ring and dividers fitted in the settling run |
| static_phase_loop | loop.static_phase_ps (ps) | ≤ 40 | 0.53 | 0.32 | 0.34 | schematic, settling run |
| power | loop.power_mw (mW) | ≤ 40 at tt | 24.1 | 22.2 | 26.4 | schematic, check run |
| model_agreement | loop.step_error_pct (%) | ≤ 20 | 1.73 | 5.61 | 5.53 | model against schematic |
| model_agreement_half_gain, _double_gain (own rows) | loop (%) | ≥ 20 | 70.3, 52.0 | 78.0, 51.2 | 47.9, 47.8 | model against schematic |
| bandwidth_low | model.bw_min_mhz (MHz) | ≥ 3 | 4.13 | 4.24 | 3.92 | model |
| bandwidth_high | model.bw_max_mhz (MHz) | ≤ 5 | 4.22 | 4.51 | 4.23 | model |
| phase_margin | model.pm_min_deg (°) | ≥ 55 | 60.3 | 59.3 | 59.9 | model |
| jitter | model.jitter_rms_ps (ps) | ≤ 8 (stretch 6) | 4.79 | 4.47 | 5.20 | model, an estimate |
| supply_jitter | model.supply_jitter_pp_ps (ps) | ≤ 15 (stretch 8) | 12.26 | 14.93 | 15.57, missed | model |
| relock | model.relock_us (µs) | ≤ 2 | 1.42 | 1.75 | 1.42 | model, the RTL against the event model |
| cold_start | model.coldstart_us (µs) | ≤ 10 | 9.39 | 9.71 | 9.27 | model, the RTL against the event model |
| model_loop_current (own row) | model.loop_current_error_pct (%) | ≤ 10 | 12.5, missed | 14.0, missed | 12.4, missed | model against schematic |
| trim_code_low, trim_code_high (own rows) | model (code) | ≥ 4, ≤ 27 | 15, 16 | 22, 24 | 7, 10 | model |
| logic_bench | logic.failures | ≤ 0 | 0 | | | RTL against the model's sets |
| logic_design (own row) | logic.failures_design | ≤ 0 | 0 | | | RTL against the design-point set |
| logic_reset | logic.reset_unknown | ≤ 0 | 0 | | | RTL |
| flow rows | | | pending | | | flow (not built) |
| ref_spur | pump.spur_dbc (dBc) | ≤ −35 | −87.8 | −85.7 | −97.5 | schematic |
| static_phase_mismatch | pump.static_phase_ps (ps), 10 samples at tt | ≤ 40 | 12.1 (worst) | | | schematic |
| pump_static_phase (own row) | pump.static_phase_ps (ps) | ≤ 40 | 0.41 | 1.40 | 0.01 | schematic |
| pump_charge_slope_low, _high (own rows) | pump, codes 4 and 27, ±5 to ±300 ps | ≥ 0.8, ≤ 1.2 | 0.953, 1.102 | 0.990, 1.145 | 0.906, 1.114 | schematic |

The bandwidth and phase-margin rows hold at the temperature of the last calibration. With the
codes held, a move across −40 to 125 °C takes the bandwidth out of 3 to 5 MHz. It falls below
3 MHz after warming from a cold calibration and rises above 5 MHz after cooling from a hot one. A
restart write (CTRL[3]) recalibrates.

Every figure in the table comes from one clean clone's CI run (`.ci/run`, 2026-12-21, commit
ab417a7, `signoff run signoff/sporl.toml`). Its spec check ended OPEN (40 of 46 items, every miss on
signoff/pending), and the run ended SIGNOFF FAIL because the planted sink-gate fault stopped the
pump bench with an error instead of failing its row; that item now stands on signoff/pending too
(sporl:faults:pump_sink_gate), and the faults run again in the same clone (`signoff run
--only faults`, which repeats the clean spec runs first) then read OPEN. The CI run took 2052 s of wall and 10877 s of user and 58 s of system
CPU on 8 cores (the spec runs 1247 s of wall, the faults 746 s). The loop picks band 5, 7 and 3
(Kvco 1051, 763 and 1404 MHz/V from its own ring runs, trim 16, 24 and 9) at tt, slow and fast.
The figures of doc/model.md come from `make params` runs of the same fit on the same day, and they
agree with the table; the parameter sets in tests/cases/ that those runs wrote serve the logic's
testbench alone.

In that run the settling run at tt comes within 50 ps of its settled offset 0.71 µs after the
release and the logic declares lock 0.68 µs after it; at slow 0.78 and 0.58 µs, at fast 0.42 and
0.57 µs. The check run moves the C1 plates 1.18, 1.19 and 1.09 times the change that the settling
run's measured pump current predicts, because the chain delivers 3 to 13 % more charge per unit of
offset near lock than its DC current. The loop bench took 1641, 1615 and 1888 s of CPU and 20, 19
and 21 minutes of wall at tt, slow and fast with the other benches beside it: the settling run
865, 815 and 878 s, the check run 521, 506 and 715 s and the model's fit 209, 239 and 237 s. The
settling run spends 522 ns in the logic's writes and wake before the release and runs 1.8 µs after
it at a 100 ps step. doc/runs/ holds the benches' printouts of the CI run of commit 00f4d39 (`make
records`); the run above was not recorded there, because a later partial run in the same clone
emptied its folder. The plots doc/plots/tuning_tt.png and doc/plots/lock_tt.png were not redrawn
after the changes of 2026-12-21.

benches/pump.py runs the PFD, level shifters, pump, buffers, CM amplifier, filter and preset with
bgr in lock, with the ring's gain from two of its own vd points in the same run. It measures the
charge curve at codes 4 and 27 and the static phase at the trim code, and took 267, 283 and 267 s
of CPU at tt, slow and fast in the CI run above, and 63 to 74 s for each of its ten mismatch
samples, which run only the static phase.

The whole loop on transistors alone at tt (`make loop-full`, doc/loop_full_tt.md, 1.5 µs simulated
in 9553 s of CPU, with the cells before the changes above) locks as well: within 50 ps of its settled offset after 0.77 µs, a static phase of
2.9 ps, vd = 72 mV and 22.4 mW. Its lock time and vd agree with the settling run's within 5 ns and 1
mV, which supports the fitted ring and dividers of the two-run scheme.

The lock row needs both runs. The settling run must stay within 50 ps of its settled offset for
the last 32 cycles and drift less than 5 ps over the last 20. The check run stops at the first fb
edge after the divider's release and starts the reference 60 ps later, so fb leads by about 130 ps
from the settled offset. It must then count eight ÷4 clocks in each of ten fb periods, keep the
mean fb period within 0.2 % of 10 ns, and move the C1 plates within ±50 % of the change that the
pump predicts: 2 Icp Σ x (1 − exp(−(t_end − t)/τ)) / (C1 + C2), with x = e − s each cycle's offset
from the settled one and τ = R C1 C2 / (C1 + C2) for the loaded lines at the passive corner. Icp is
the settling run's measured pump current (its charge per cycle against its phase offset), which is
the transistor pump's at the bench's code and corner, so the check leans on nothing fitted. The
prediction takes the charge as linear in the offset at the settling run's current, so the chain's
extra gain near lock reads as a ratio above 1 (1.09 to 1.19 in the CI run), well inside the
±50 %. The logic must also hold locked at the end of the settling run, with valid set and
cal_err clear.

The check run also measures the ring's gain on transistors. N over each fb period is the ring's
mean frequency over it, and a least-squares fit against vd averaged over the same period, with a
term for the ring's steady drift, gives check_kvco_mhz_v. The bench prints it against the fitted
model's Kvco in the same band at the same vd (model_kvco_mhz_v, kvco_error_pct): 1077 against
1053 MHz/V (2.3 %) at tt, 772 against 762 (1.3 %) at slow and 1430 against 1401 (2.1 %) at fast in
the CI run.

The row model_agreement compares the settling run with the model, and everything in it comes
from the bench's own run. The bench first measures the ring: all eight bands at vd = 0, then the
band nearest 3.2 GHz at ±0.3 V, each step as two ngspice runs side by side. Its band, Kvco, trim
and preset come from those runs, which took 46, 56 and 58 s of CPU at tt, slow and fast in the CI
run, and the settling and check runs start after them. benches/model.py's
loop-only fit then runs beside the settling and check runs, and the model takes nothing from the
loop's runs. The sets in tests/cases/ serve the logic's testbench alone. The model's sampled loop (model/linear.py)
runs at the bench's trim code with the model's own pump current and charge law, from the measured
step and from the preset level less the model's own lock point. Both trajectories are taken about
their settled offset and start on the first reference edge after the release. step_error_pct is
their largest difference over the whole settling run as a share of the step (doc/model.md). The
bench prints the same comparison against the model with its loop gain halved and doubled
(step_error_half_pct, step_error_double_pct). Rows of the project's own hold both at 20 % or more,
so that model_agreement is shown to tell a loop gain that is wrong by a factor of 2. In the CI run
they read 70.3 and 52.0 % at tt, 78.0 and 51.2 % at slow and 47.9 and 47.8 % at fast, against
1.73, 5.61 and 5.53 % for step_error_pct. The model's trajectory takes the pump's DC current,
because the step (about 1 ns) runs mostly where the chain's slope is within a few percent of 1,
while its bandwidth, margin, noise and supply figures take the measured charge gain near lock.

doc/crossings.md holds each block's bench at the crossings of the corners (slow and cold, fast and
hot at low supply, and passives against transistors), from `make crossings`.

Block figures at tt, all from the schematic, each from its own bench in benches/ (doc/blocks has
the corners and the date of each run; doc/benches/tt.md holds every figure of every deck at tt from
`make benches` on 2026-12-20, before the pump, the CM amplifier, the PFD and the shifters changed):

| block | figure | tt |
|---|---|---|
| ring | Kvco by band, power | 726 to 1259 MHz/V, 8.57 mW (osc) |
| ring | response to control common mode, to vdd12 | −6.4 MHz/V, 2.6 ppm/V (make osc-sensitivities) |
| ring | band step 3 to 4, within 0.1 % | 1.8 ns (ring_band.sp) |
| ring | drift at a fixed code, −40 to 125 °C | −60 to −171 ppm/K by band, budget 150 (ring_drift.py) |
| div2, outbuf | power, output swing | 2.20 mW each, 394 mV per side into its load (div2.sp, outbuf.sp) |
| cml2cmos | duty at 0.8 GHz, delay against vdd12 | 49.5 %, 344 ps/V (cml2cmos.sp) |
| divm | ÷6, ÷7, ÷8 at 0.8 GHz, restart | correct, first fb M − 0.5 ck cycles after the first ck (divm.sp) |
| fcount | count of 32 reference periods at 0.8 GHz | 256 (fcount.sp) |
| pfd | reset pulse, lkd at ±0.2 ns and ±2 ns, width transfer at ±5 ps | 245 ps, 0 and 1 (pfd.sp), 1.04 (pfd_transfer.sp) |
| lvshift | out and outb rise, out against outb at a pulse's start and end, up against dn | 36 and 68 ps, −5.8 and +4.3 ps, 0 ps (lvshift.sp) |
| cp | Icp at codes 0, 16, 31, up/dn mismatch | 23.9, 47.0, 88.1 µA, 0.10 % (cp.sp) |
| ugb, cmfb | offset, CM phase margin with the pump held on at codes 4 and 27, lines' CM 1.5 µs into lock | −0.13 mV, 76.5° and 88.6°, +5.4 mV (ugb.sp, cmfb.sp, cm_release.sp) |
| lpf | R, C1, C2 per half circuit | 4.951 kΩ, 61.85 pF, 2.316 pF (lpf.sp) |
| lpf with its loads | R, C1, C2 per loaded line | 4.960 kΩ, 62.25 pF, 2.950 pF (lines_ac.sp) |
| preset | settling from ±2 V on C1 to 1 mV, common-mode step at release | 37.9 ns, −0.96 mV (preset.sp) |
| bgr | VBG, PSRR 1 to 20 MHz (ibias1..6, ibias0), power | 1.1999 V, 33.6 and 24.5 dB, 2.13 mW (bgr.sp, bgr_psrr.sp) |
| fbreg | vq12 at the path's load, rejection 1 to 20 MHz, own power, least phase margin | 1.183 V, 39.4 dB, 0.27 mW, 82° (fbreg.sp, fbreg_loop.py) |
| feedback path on fbreg | delay against vdd12, against vdd25 (static) | 14.3 ps/V, 1.40 ps/V (fbpath.sp) |

Figures that miss a budget of the plan are listed on signoff/pending or in doc/blocks with their
reason, among them the pump chain's slope near lock (3 to 13 % above Icp against +4 % and −6 %),
the level shifter at slow (outb rises in 95 ps, a 150 ps pulse is lost on out, and the width
transfer is 6.4 % off against 5 %), the PFD and shifters' 570 µW against 0.5 mW, the ring's Kvco
at the 3.2 GHz lock point at slow and fast (767 and 1405 MHz/V against 800 to 1300) and the supply
rejection of bgr's PTAT ring bias (ibias0) near 1 MHz (22 to 26 dB against 30 dB).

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

.ci/run ends by printing its wall time and the CPU time (user and system) of every process it ran.

The logic: `make rtl` lints and compiles it, `make cosim` builds its d_cosim library, `make logic`
runs its sign-off bench (testbench, reset test and the count on the transistor fcount), and
`make timing` prints cold start and relock of the RTL against the event model on the design-point
set. `python3 tests/logic/run.py` runs the testbench alone.

The model figures come from the CI run above, and doc/model.md explains them. The PFD, level
shifters and pump deliver 0.91 to 1.15 times Icp per unit of phase error over ±5 to ±300 ps at
codes 4 and 27, with Icp at 47 µA at trim 16, and the model reads 3.92 to 4.51 MHz and at least
59.3° with the measured gain near lock.

After a change to a cell or to the model's fit, `make params CORNER=tt` (slow, fast) rewrites the
model's set for that corner in tests/cases/, which the logic's testbench reads. The logic's bench
stops when one of the four sets is missing or a corner's set no longer matches the cells and the
fitting code. `make records CHECKOUT=DIR
DATE=YYYY-MM-DD` writes what loop, osc, model and pump printed in a signoff run in that checkout to
doc/runs/.

Other targets: `make bench-NAME CORNER=tt` runs one block bench (benches/NAME.sp), `make loop-full`
runs the whole loop on transistors alone for 1.5 µs, `make osc-sensitivities` adds the ring's
response to the control pair's common mode and to vdd12 to osc's figures (no row reads them, so CI
does not run them), `make drift` reads the ring's drift over temperature at a fixed code,
`make fbreg-loop` reads fbreg's loop gain with the loop opened, `make loop-behavioural` runs the
loop on the behavioural stand-ins of tests/behavioural, `make plots` draws the tuning curves and the
lock transient into doc/plots, `make params` writes tests/cases/params_CORNER.json for the logic's
testbench, and `make noise-plot` draws the model's phase noise by source.
