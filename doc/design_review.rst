Design review
=============

The plan was reviewed four times before and during the first transistor work, each time by
reviewers who had no part in it and who worked from the specification and the plan alone. They
worked concrete cases by arithmetic on the plan's equations and the kit's model cards, ran no
circuit simulation, and reported only faults they could show. The plan in architecture.md carries
every fix below. A finding whose test is listed as pending stays open on signoff/pending until that
part is built.

Severity names the specification row that the fault would break, or what it costs.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A capacitor across the lines counts twice in the half circuit, so C2 reached about 4.5 pF and
       C1/C2 about 10. Phase margin fell to 52° at typical and about 48° with parasitics.
     - phase_margin
     - No capacitor across the lines. C2 is 2.25 pF per line in all, 1.8 pF of cap_cmim and at most
       0.45 pF of line parasitics. Icp re-centred at 47 µA for PM 58.8°.
     - benches/lpf.sp fits the filter alone (R, C1, C2). benches/lines_ac.sp fits the loaded
       lines (pump, buffers, CM amplifier, preset and ring input) at tt: R 6.511 kΩ, C1 47.12 pF,
       C2 2.388 pF, of which the loads are 0.590 pF against 0.45 pF. The model bench fits the
       loaded lines at every corner; with lpf's C2 trimmed to 1.71 pF they read 2.251 pF at tt and
       pm_min_deg is 54.4°, 49.2° and 54.6° at tt, slow and fast (doc/model.md), below 55° because
       of the pump's charge gain near lock. With the preset's release dummies and C2 at 1.80 pF
       lines_ac.sp reads C2 2.440 pF, so the trim is to be taken again from the model's fit.
   * - 2
     - The preset reached only the lines, and C1 sat behind 13 kΩ (τ = 306 ns), so settling to 1 mV
       took 2 µs. A wake from a drifted C1 slipped 11 cycles and relocked in 2.3 µs.
     - relock
     - R split into 6.5 kΩ per line with the C1 plates as ports. The preset drives lines and plates
       together and holds vd = 0 through standby.
     - benches/preset.sp, settling from ±2 V on C1. The model's relock_us runs the RTL's wake
       against the event model with the preset's settling measured with bgr (doc/model.md).
   * - 3
     - With up or dn sampled 1.25 ns after ref, a leading fb up to 8.75 ns read as lock. A wake with
       the ring fast declared lock with fb 2.1 ns early.
     - logic_bench, relock, cold_start
     - lkd samples up 0.5 ns after ref or dn 0.5 ns after fb, through matched delays.
     - benches/pfd.sp, fb leading and lagging by 0.2, 0.5, 2 and 8 ns at tt, slow and fast: lkd reads
       0 at ±0.2 ns and 1 from ±0.5 ns, alike for both signs. Rows of the project's own in
       signoff/sporl.toml hold lkd at ±2 ns at every corner. The logic's testbench (tests/logic)
       checks at every lock that the last phase error lies inside the lkd window when the flag
       rises, and its relock_from_standby case wakes with the ring 1.5 % fast. ref_phase_jump raises
       lol for a 3 ns jump of either sign. The cases have run on the design-point set and on the
       sets fitted at tt, slow and fast.
   * - 4
     - The sizing put 3.2 GHz at the top of band 7 at slow and 2.4 GHz near the bottom of band 0 at
       fast, where Kvco collapses. The bandwidth fell to 2.6 MHz.
     - bandwidth_low, lock after extraction
     - Every target is met with |vd| ≤ 0.3 V in the picked band. Kvco at least 600 MHz/V at 2.4 GHz
       and 800 MHz/V at 3.2 GHz.
     - benches/osc.py prints vd_lock_max (the row vd_lock and a goal, at most 0.3 V) and Kvco by band at every corner.
       The model takes Kvco as the slope at the settled vd for each ratio (benches/model.py).
   * - 5
     - The trim budget summed to 21 % against a +20 % window, and the count error was ±4.2 % at
       48 counts. Bandwidth reached 5.4 MHz.
     - bandwidth_high
     - 128-cycle Kvco windows, trim steps of at most 6 %, preset levels from VBG. Worst sum ±17 %.
     - The logic's count_error_lowest_kvco case sets the band to 600 MHz/V at 2.4 GHz and moves
       each ±ΔV count one count the wrong way, both signs. The loop gain after trim
       (Icp·R·Kvco/N) reads −0.4 to +1.7 % on the design point and on the sets fitted at tt, slow
       and fast. The model's bandwidth and phase-margin rows take the fitted poles and the trim that
       the logic's arithmetic picks from the counts (doc/model.md).
     - The model's bandwidth spread takes the trim that the logic's arithmetic picks with the
       counts ±1 in both orders: 7.0 to 8.2 MHz over the corners, because the pump delivers 1.7 to
       2.0 times Icp near lock (3.7 to 4.0 MHz with Icp alone).
   * - 6
     - A wake reused codes from another ratio and stayed 23 % fast with nothing to recover.
     - no lock, logic_bench
     - A valid bit for the current msel, an msel write starts calibration, a failed relock falls back
       to calibration.
     - The logic's testbench cases msel_change_in_standby, msel_change_while_locked,
       standby_during_search (each of the first four counts), restart_during_search and
       wake_band_lost.
       Each ends locked at the new target, within 10 µs of the change or 14 µs of a lost wake.
   * - 7
     - The band switches carried the 1.2 V rail into the frequency, 27 to 54 ps pp.
     - supply_jitter
     - Band-switch gates driven from a level filtered below 30 kHz, at most 2×10⁻⁴ per volt of vdd12.
     - benches/osc.py --sensitivities (make osc-sensitivities, outside CI) prints
       ring_vdd12_ppm_v_max over every band. The model's supply part takes
       the ring's static vdd12 response through the band-switch filter: under 0.3 ps pp.
   * - 8
     - The supply budget was taken at 3.2 GHz and nominal gain. At 2.4 GHz and the low gain edge the
       ring alone gave 11.3 ps, 15.5 ps in sum.
     - supply_jitter
     - Ring sensitivity given as a fraction, at most 3.5×10⁻³ per volt of vdd25, and the budget
       taken at every ratio and both gain edges.
     - benches/osc.py prints ring_vdd25_ppm_v_max. The model's supply part sweeps every ratio and
       both gain edges: 29.7, 62.4 and 30.1 ps pp at tt, slow and fast, with the ring's vdd25 share
       5.3, 19.0 and 11.9 ps pp.
   * - 9
     - The retiming flop and cml2cmos moved the feedback path 80 to 120 ps/V, not 30.
     - supply_jitter
     - The whole feedback path moves at most 35 ps/V of vdd12 at slow.
     - benches/cml2cmos.sp, benches/divm.sp and benches/pfd.sp print each share. At slow cml2cmos
       alone moves 396 ps/V and divm 53 ps/V, so the budget is missed, and supply_jitter stays on
       signoff/pending with that reason. The model's path deck reads 347, 557 and 256 ps/V at tt,
       slow and fast, 23.6, 42.6 and 17.8 ps pp of supply jitter.
   * - 10
     - The buffers' offset was left out of the static phase budget, 36 to 41 ps in sum.
     - static_phase
     - Buffer offset at most 3 mV and counted, reset pulse at most 400 ps at slow.
     - benches/cp_lock.sp prints dmp − vcp and dmn − vcn. The pump bench's ten mismatch samples at tt
       give the row static_phase_mismatch, with dmp − vcp and dmn − vcn beside it.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band-switch filter (τ ≥ 5.3 µs) was still charging during the search, so the search
       picked too slow a band and settling took 24 µs.
     - cold_start
     - A bypass input shorts the filter resistor from reset until calibration ends and during every
       band change.
     - benches/ring_band.sp, power-up and a band step with and without bypass (0.05 µs against
       105 µs to 1 %), first. After the first loop the filter and its
       bypass went (L5 below): the drivers run from VBG and the event model takes the band
       step's settling measured on the ring.
   * - 2
     - Supply noise reaching the ring through the control pair's common mode was in no bench. At
       100 MHz/V of common mode the true total neared 17.5 ps pp.
     - supply_jitter
     - The ring's response to common mode is measured, and the lines' response to each rail is
       measured with the pump pulsing.
     - benches/osc.py --sensitivities (make osc-sensitivities, outside CI) prints
       ring_vcm_mhz_v_max. The model's supply part takes the lines' response to
       each rail with the pump pulsing, from its own lines deck.
   * - 3
     - A band picked at −40 °C has about 2.5 % of range left, which a 150 ppm/K drift to 125 °C uses
       up while locked.
     - lock over temperature
     - The ring's drift at a fixed code is budgeted at 150 ppm/K and the bands are to be sized for
       it.
     - benches/ring_drift.py (make drift, doc/ring_drift_tt.md) confirms the case on the schematic:
       the first-cut ring drifts −804 to −1168 ppm/K at typical, and a band picked at −40 °C needs
       vd = 0.63 V at 125 °C for 2.8 GHz. Open, listed on signoff/pending (ring-drift).
   * - 4
     - A wake that never locks waited forever, and a calibration started by a failed relock kept
       the valid bit.
     - relock, logic_bench
     - Loss of lock armed only after lock, a 4 µs relock timeout, and the valid bit cleared whenever
       calibration starts.
     - The logic's testbench: relock_from_standby, wake_band_lost (the relock timeout goes into a
       full calibration) and every calibration's valid bit.
   * - 5
     - The relock budget assumed the blocks' wake-up time. At 0.7 µs of wake at slow, relock took
       2.05 µs while the model printed 1.65.
     - relock
     - Every pd-switched block wakes within 0.3 µs at slow with bgr's bias.
     - The cells' own wake benches (benches/cp_wake.sp, div2.sp, outbuf.sp, cml2cmos.sp) give 93 ns
       at slow for the pump and a few ns for the rest. The release of pd on the whole loop with
       bgr's bias is pending (wake-time on signoff/pending).
   * - 6
     - The pump ran during the Kvco counts and pulled the preset levels by 19 mV, reading Kvco 6 %
       low and setting Icp 7 % high.
     - bandwidth_high
     - A PFD reset (rst) tied to div_rst holds up and dn low while the preset is on.
     - benches/pfd.sp checks that rst holds up, dn and lkd low (the row pfd_rst_held in signoff/sporl.toml).
       benches/preset_bgr.sp checks the preset's levels with bgr driving them. The model's
       preset deck with bgr gives the settling that the logic's 70-cycle wait before a count
       covers (preset-settle on signoff/pending).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A typical range of 1.9 to 4.2 GHz puts 2.4 GHz at vd = −0.36 V in band 0 at fast, and leaves
       3.9 % at slow for extraction.
     - range_low, range_high
     - Typical range 1.8 to 4.4 GHz.
     - benches/osc.py at every corner (f_min_ghz, f_max_ghz, vd_lock_max).
   * - 2
     - Binary search can leave the lock point a band step away, up to vd = 0.35 V, outside the span
       Kvco is measured over.
     - vd rule, bandwidth
     - The neighbour of the last trial is counted too, and the nearer count wins. cal_err is set when
       the target lies outside the counts at ±ΔV.
     - The logic's testbench: no_band_reaches (cal_err, the nearest band kept) and the cold starts
       at each ratio on each corner's set.
   * - 3
     - A vd = 0 preset on wake throws away the lock point. At the worst loop corner relock took 1.91
       to 1.99 µs of the 2 µs allowed.
     - relock
     - Calibration stores the nearest of −ΔV, 0 and +ΔV, and wake presets it.
     - The model's relock_us (the RTL's wake against the event model) at every corner.
   * - 4
     - The PFD's reset also silences lkd, so a lock count running under div_rst declares a false
       lock and the relock timeout never fires.
     - logic_bench
     - The lock counter is held clear while div_rst is high.
     - The logic's testbench checks at every lock, in every case, that the last phase error lies
       inside the lkd window.
   * - 5
     - An msel write or a lasting loss of lock led nowhere, and a ratio change needs up to 0.67 V of
       vd in one band.
     - lock, bandwidth
     - Both rerun the search and the Kvco count without the bias wait.
     - The logic's testbench: msel_change_in_standby, msel_change_while_locked and
       ref_phase_jump.
   * - 6
     - Releasing from the −ΔV preset makes the loop move up to 0.6 V, 2.26 µs at the worst corner.
     - cold_start
     - Calibration ends on the nearest preset.
     - The model's coldstart_us (the RTL against the event model) at every corner.
   * - 7
     - A wake that found the band-switch level discharged would have reached only 31 % of it in 2 µs.
     - relock
     - The band-switch level and its drivers stay powered in standby (ring on vdd12, not pd).
     - benches/ring_band.sp shows the level's settling. The logic's standby cases keep the codes
       through standby. After the first loop the drivers run from VBG (L5 below).
   * - 8
     - The open loop's crossover is 1.9 to 2.8 MHz, below 3 MHz, if bandwidth were read as crossover.
     - bandwidth_low
     - Bandwidth is the closed loop's −3 dB frequency, as architecture.md states.
     - model/linear.py reads the closed loop's −3 dB frequency for bw_min_mhz and bw_max_mhz.
   * - 9
     - The longest transistor run had no CPU estimate, and three corners at 30 minutes take 90.
     - CI time
     - The loop bench prints its CPU time, and the two-run scheme stands in above 30 minutes.
     - benches/loop.py prints loop_cpu_s.
   * - 10
     - Kvco of 1300 MHz/V at N = 24 needs Icp = 21.7 µA, below the 25 µA trim floor.
     - bandwidth
     - No change. This ring's Kvco at 2.4 GHz is at most 1090 MHz/V (band 0 at fast, benches/osc.py),
       which needs 25.9 µA, and the pump reaches 23.9 µA at code 0.
     - benches/cp.sp prints Icp at codes 0, 16 and 31, benches/osc.py Kvco by band.

Changes the third review found sound: two level shifters in place of four (the 5 ps match still
covers the static phase budget), the bias share of the power budget, and the loop's bandwidth and
phase margin over ±19 % of gain after trim (3.12 to 4.86 MHz, at least 56.8°).

Review of the plan after the first cells
----------------------------------------

The fourth review took the plan as it stood once the cells existed (VCM at 1.5 V, the lock
detector's sampling, the level shifters' crossing, the waits after a ±ΔV preset, the pump's trim
range and the ring's load on the lines).

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sampling up 0.44 ns after it rises leaves no window at slow once a 0.40 ns reset pulse and the
       flip-flop's 0.19 ns setup are subtracted, so lkd would read high at zero error.
     - relock, lock
     - None needed. The cell samples the masked pulse, whose width does not count against the
       delay. The case does not hold for the circuit as built.
     - benches/pfd.sp at slow: lkd reads 0 at 0 and ±0.2 ns, and the threshold lies between 0.40 and
       0.45 ns.
   * - 2
     - A Kvco of 1300 MHz/V at N = 24 needs 21.4 µA, below the 24 µA floor, and the bandwidth then
       exceeds 5 MHz.
     - bandwidth_high
     - The trim serves Kvco up to 1160 MHz/V at 2.4 GHz, and the plan says so. This ring stays below
       it: 1090 MHz/V at most in band 0 at fast.
     - benches/osc.py (Kvco by band at every corner), benches/cp.sp.
   * - 3
     - A wake that presets the stored ±ΔV level moves 7.4 pC through bgr first, so relock closes at
       1.99 µs of 2 in the worst case.
     - relock
     - The preset holds the stored level through standby (1.79 µs in the same case).
     - The model's relock_us, the RTL's wake against the event model, at every corner.
   * - 4
     - While div_rst is high the sinks never reach the lines, so the CM amplifier's output runs to a
       rail, and at release the common mode moves at up to 2.9 V/µs until it recovers.
     - lock, static_phase
     - cmfb's hold input (tied to div_rst) stops the amplifier while the pump is held, so cmc sits
       on the pump's own replica diode. cmc moved only 15 mV between hold and lock, before and
       after. The dip was the preset's channel charge at release (−18 to −22 mV), which nmos
       dummies on the lines and plates now cancel: the common mode stays within 5 mV at release
       and within 3 mV over the first 300 ns in lock at every corner.
     - benches/cm_release.sp at tt, slow and fast; benches/preset.sp (release step).

Review after the first loop
---------------------------

The first transistor loop was read as at a design review: the leaf netlists, the benches and their
measurement code, the loop records, the sign-off configuration, the pending list and CI. The
readers took circuits, verification and style, ran a few operating points on copies at typical and
no transient, and ran a clean clone's CI once. Each finding below names the run or test that now
covers it, with the figure it gave.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring drifted −804 to −1168 ppm/K at a fixed code, because its tails ran at 1.9 to 6.1
       times the reference's emitter density against 0.13 V of degeneration. A band picked at
       −40 °C needed vd = 0.63 V at 125 °C for 2.8 GHz.
     - lock over temperature
     - Every tail at the reference's 75 µA per emitter, and a PTAT ring bias (ibias0) from bgr's
       core, so that the split between the tails and the swing over VT hold. The pump's
       reference stays VBG/R (finding 1 of the review below).
     - benches/ring_drift.py under signoff at tt, rows ring_drift_vd and ring_drift_kvco: the band
       picked at each end meets 2.4, 2.8 and 3.2 GHz at the other end within vd = 0.109 V, with
       Kvco at least 625 MHz/V there (signoff sim ring_drift, 2026-12-21, schematic). Band 7 still
       drifts −171 ppm/K against the 150 ppm/K budget (doc/blocks/ring.md). The drift rows at slow
       and fast are not run (ring-drift-corners on signoff/pending).
   * - L2
     - The feedback path alone broke supply_jitter: cml2cmos moved 396 ps/V and divm 53 ps/V of
       vdd12 at slow, 27 ps pp of fb edge for 30 mV peak.
     - supply_jitter
     - fbreg makes vq12 from vdd25 against VBG for cml2cmos and divm, and a kit buf_4 on vdd12
       after divm gives the PFD's fb input the same edge as its ref input.
     - benches/fbpath.sp under signoff, row fb_path_vdd12 at every corner: 14.3, 15.6 and
       18.9 ps/V at tt, slow and fast (schematic, 2026-12-21). The model's path deck runs the path
       on fbreg and carries it into supply_jitter, which stays on signoff/pending for its other
       shares.
   * - L3
     - Range at slow had 2.7 % left (3.287 GHz at vd = 0.297 V), and the reserve capacitor covered
       an extracted ring down to 0.59 of the schematic's speed.
     - range_high after extraction
     - The new tails returned range at slow, and the reserve capacitor is kept for the drawn
       ring's trim.
     - benches/osc.py at slow: f_max 3.541 GHz and vd_lock_max 0.139 V (signoff sim osc,
       2026-12-21, schematic). The extracted ring is not drawn yet (ring-layout on
       signoff/pending).
   * - L4
     - The loop's lock evidence was weak: only the sign of the C1 change, a 1 % period error and a
       steady drift would pass.
     - lock
     - The C1 change within ±50 % of the charge that the settling run's measured pump current and
       the check's phase errors predict, the mean fb period within 0.2 % of 10 ns, the settled
       offset's drift over the last 20 cycles under 5 ps.
     - tests/test_loop.py: seven and nine ÷4 clocks a period, a 1 % period error, a negative and a
       tiny C1 step and fb leading each fail. benches/loop.py applies all three at every corner, and loop.locked also needs the
       logic's locked status.
   * - L5
     - The band-switch gates carried vdd12 into the frequency, −39400 ppm/V static in band 0 at
       slow, and osc read only the GHz-rate path.
     - range and lock over supply
     - The drivers run from a new ring port vsw, tied to VBG at the top level. The filter, its
       bypass and the ring's vdd12 port are gone.
     - benches/ring_band.sp under signoff, rows ring_vdd12_static and ring_vdd12_1mhz in every
       band at every corner: at most 0, 8.7 and 0 ppm/V static and 4.3, 15.3 and 3.7 ppm/V at
       1 MHz at tt, slow and fast; at most 33.9 and 52.3 ppm/V at the four crossings
       (benches/crossings.py --only ring), all on the schematic, 2026-12-21.
   * - L6
     - bgr's ring-bias cascode was in triode at −40 °C and 2.375 V, and the ring bias moved about
       5400 ppm/V of vdd25 there.
     - supply_jitter, range at the cold low-supply crossing
     - ibias0's cascode has a bias of its own (a replica of one cascode unit) that leaves 0.25 V
       across the copies at 125 °C.
     - benches/bgr.sp at tt: ibias0 drops 0.026 % at −40 °C and 2.375 V with 0.24 V across its
       cascode (make bench-bgr, 2026-12-21). The ring_vdd25 row below covers the ring's share.
   * - L7
     - The level shifters passed a 250 ps pulse as 197 ps on out and 166 ps on outb at slow, and
       dropped a 150 ps pulse.
     - CM budget, static phase at slow
     - Resized stages with a pass gate in the true path, so out and outb switch together.
     - benches/lvshift.sp at slow: out and outb within 4 ps on the PFD's own 328 ps pulse. The
       150 ps pulse is still dropped at slow and outb's edges are 118 and 93 ps against the plan's
       80 ps (lvshift-slow on signoff/pending). The pump bench reads the lines' CM error in lock
       at every corner.
   * - L8
     - Own rows passed on a dead circuit (lkd stuck high, a dead PFD, vfilt at 0 V, osc's ideal
       fallback), the gmin retry hid every error, and ring_band.sp measured two runs under one
       name.
     - rows that cannot fail
     - Two-sided lkd and reset figures, a hard error for a missing cell under signoff, the retry only
       on a convergence failure and printed, distinct measure names, a failed measure failing the
       bench.
     - benches/pfd.sp's rows pfd_lkd_lead, pfd_lkd_lag and pfd_rst_held (each fails with lkd stuck
       at either level or a dead PFD, shown on a scratch copy); tests/test_block.py with garbled
       and failed-measure logs; tests for the seed's retry. The bypass row went with the bypass
       (L5).
   * - L9
     - .ci/run installed without apt-get update, with exact pins, and a venv package for another
       interpreter.
     - CI on a new machine
     - apt-get update first, no pins, python3.13 named in the Makefile and the README, pip without
       a cache.
     - .ci/run on a clean clone with an empty HOME, which ends with signoff's verdict.
   * - L10
     - CI took 57 minutes, the loop at fast in gear after a NaN in an HBT's thermal node.
     - nothing lands past 120 minutes
     - .option xmu=0.49 keeps the check run trapezoidal, the settling and check runs go side by
       side, KLU, a one-run pfd deck.
     - .ci/run prints its wall time, and signoff's report holds each bench's time (loop-cost and
       ci-time on signoff/pending while the aim is missed).
   * - L11
     - The ring moved 14255 ppm/V of vdd25 at slow and −6970 ppm/V at fast, against the plan's
       3500 ppm/V.
     - supply_jitter
     - The ring's bias from bgr, the steering drains behind 0.85 kΩ, and the tails at the
       reference's density.
     - benches/osc.py under signoff, row ring_vdd25 in every band at every corner, with bgr in
       the bench: 2433, 3186 and 3193 ppm/V at tt, slow and fast (schematic, 2026-12-21).

Review of the changes after the first loop
------------------------------------------

The plan's changes after the first loop (ring tails and a PTAT bias from bgr's core, band-switch
drivers on VBG, fbreg for the feedback path, cmfb parked while div_rst is high, the logic's
override path) were reviewed by a reader who had only the specification and the changed plan. The
reader worked the cases with a phase-domain model of the loop and single-device runs on the kit's
models, and ran none of the project's cells or benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 24 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PTAT pump reference carries g(T) into each code's current while the trim sets the code
       from the counted Kvco alone, so a calibration at 125 °C leaves the loop gain ×1.33 and one
       at −40 °C ×0.78.
     - bandwidth, phase_margin
     - The pump's reference stays VBG/R, so each calibration sets the loop gain at its own
       temperature. A PTAT Icp would need ΔV made from the same PTAT mix, which is not built.
     - benches/bgr.sp: icp_ref 19.99 µA at tt. A model run with the PTAT reference read the
       bandwidth with Icp alone 22 % low at fast (−40 °C), as the case predicts. Open as icp-ptat-trim on
       signoff/pending. With the codes held, a move across −40 to 125 °C takes the bandwidth out
       of 3 to 5 MHz, and a restart write recalibrates (kvco-drift-bound on signoff/pending).
   * - 2
     - Degeneration does not fit under the steered tail: the collector at 0.5 V costs 17 to 27 %
       of its current at ss 125 °C and turns the lines' common mode into frequency.
     - supply_jitter, range
     - Every tail, the steered one included, runs at the reference's emitter density.
     - analog/ring.spice; make osc-sensitivities prints ring_vcm_mhz_v_max, and the ring_drift rows hold the
       temperature behaviour at tt.
   * - 3
     - The PTAT tail widens the steering pair's overdrive when hot, so a band's span at 125 °C is
       about 14 % against 20 % at 27 °C, and ring_drift at tt misses the ss case.
     - range, lock over temperature
     - Bands checked at slow (ss, 125 °C), where the span is narrowest.
     - benches/osc.py at slow: band overlap 41.8 % against 30 % and vd_lock_max 0.139 V. Kvco at
       the 3.2 GHz lock point is 767 MHz/V at slow and 1405 MHz/V at fast against 800 to
       1300 MHz/V (ring-kvco-window), and ring_drift is not run at slow or fast
       (ring-drift-corners), both on signoff/pending.
   * - 4
     - vsw is VBG through bgr's 20 kΩ with no buffer, so the drivers' code-dependent current moves
       VBG and fbreg's reference.
     - minor
     - A follower for vsw in bgr.
     - Not built: vsw-follower on signoff/pending. The ring's own vdd12 rows pass with vsw on VBG.
   * - 5
     - The override path released the loop after three cycles, before the pd-switched blocks and
       the preset had settled, and waited for lock with no limit.
     - relock, model_agreement
     - The wake waits 45 reference cycles before the release, and a lock limit of 4 µs sets
       cal_err and stops.
     - The logic's testbench (both_overrides_from_standby, wake_band_lost, relock_from_standby) and
       the loop's settling run, where the logic wakes from standby with both overrides and locks at
       tt, slow and fast. bgr's PTAT outputs reach 1 % in 1.18 µs at slow against the 1 µs that
       the logic waits after reset (bgr-start-slow on signoff/pending).
   * - 6
     - The parked level in cmfb cannot follow the trim code or temperature, so the common mode
       moves up to 26 mV in the first cycle after release away from trim 16.
     - minor
     - cmc parks on the pump's own replica diode, which follows the trimmed mirror.
     - benches/cm_release.sp at tt, slow and fast: the common mode stays within 5 mV at release.
       It was not rerun at the pump's lower current of 2026-12-21.
   * - 7
     - The 35 ps/V row on vdd12 no longer covers the path on vq12, and fbreg had no rejection
       figure. A kit flip-flop moves 540 ps/V at slow.
     - supply_jitter
     - The path's delay per volt of vq12 is measured and fbreg's rejection is a row.
     - benches/fbpath.sp prints 575, 694 and 469 ps/V of vq12 at tt, slow and fast; benches/fbreg.sp
       with the row fbreg_rejection (at least 14 dB from 1 to 20 MHz behind bgr): 32.1, 34.1 and
       33.5 dB. The model's supply part takes both.
   * - 8
     - ibias0 now comes from the PTAT core, whose rejection the plan did not state, and the ring's
       sensitivity to its bias (S_I) was not printed.
     - supply_jitter
     - osc runs the ring from bgr, so the ring_vdd25 row holds both paths.
     - benches/osc.py row ring_vdd25: 3264, 3997 and 4035 ppm/V at tt, slow and fast, over the row
       at slow and fast (on signoff/pending). bgr's PTAT outputs reject 22 to 27 dB
       near 1 MHz against 30 dB (bgr-ptat-psrr), and S_I is not printed (ring-bias-sensitivity),
       both on signoff/pending.

Checked and found sound by the same review: the spread at the design point with Icp following
1/R, relock on the normal wake path, cold start, the PTAT swing in the switching pairs, the static
phase budget, the crossing between vq12 and vdd12, power, the vsw ripple path and fbreg's load
step at wake.

Review of the loop designed for the pump's charge gain
------------------------------------------------------

The last changes (the pump's DC current at 0.43 of the first plan's so that g·Icp near lock meets
the design gain, icp_ref back to VBG/R with ibias0 PTAT, fbreg with the buf_4 before the PFD, and
the logic's 45-cycle wait after a wake) were reviewed by a reader who had only the specification and
the plan. The reader worked the cases with a phase-domain model of the plan's equations, took the
shape of the pump's charge between the high-gain width and 250 ps as an assumption bounded by two
readings, and ran no ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 24 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim cannot see g, so the loop gain follows g from corner to corner: 3.59, 4.39 and 5.2 to
       5.4 MHz at tt, slow and fast with the trim exact. The spread of g leaves about ±4.5 % of the
       window for the trim's own errors against the ±17 % budgeted.
     - bandwidth_high, phase_margin
     - Remove or flatten g, or calibrate the loop gain itself.
     - The model's rows at every corner: bw_max_mhz 3.60, 4.25 and 5.34 MHz, pm_min_deg at least
       58.4° (benches/model.py, 2026-12-21). Open: bandwidth_high on signoff/pending, and the
       logic's five misses on the fast set (logic_bench).
   * - 2
     - Relock from a preset up to 0.15 V from the lock point slips a cycle, and with the pump's gain
       falling to Icp beyond the width it can take 2.01 to 2.16 µs after the wake.
     - relock
     - A preset nearer the lock point, a shorter wait, and the model fitted to the measured charge
       against offset.
     - The model's relock_us runs the RTL's wake against the event model, whose pump delivers g·Icp
       over a width fitted to the mean extra charge that the PFD and pump deck gives at offsets of
       250 to 450 ps, and Icp beyond: 1.93, 1.66 and 1.99 µs at tt, slow and fast. Met, with 0.01 µs left at
       fast. The charge between the width and 250 ps is not checked point by point.
   * - 3
     - The trim range sits about 1.3 times too high: codes 17 to 31 are never used and the low end
       clamps.
     - moderate
     - Move the range down.
     - The model prints the codes picked: 9 to 10 at tt, 16 to 17 at slow and 1 to 3 at fast. Not
       moved (trim-range on signoff/pending).
   * - 4
     - g was taken at one code, and it need not scale with the code.
     - moderate
     - Measure g at the trim's ends at every corner.
     - The model measures g at the lowest and highest code that the trim picks at each corner and
       interpolates between them (model/fit.py, pump_gain_by_code).
   * - 5
     - The high-gain width can be as small as the lock point's own offset (5 ps at fast), so a loop
       just outside it runs at Icp alone.
     - moderate
     - Tie the width to the static offset and tracking error.
     - The model prints the width: 34.0, 59.5 and 5.1 ps at tt, slow and fast, against a
       zero-charge offset of 4.4, 13.1 and 1.3 ps (pump bench). Open as pump-gain-width on
       signoff/pending.
   * - 6
     - The band search counts through cml2cmos on vq12, which may come up after the logic's 1 µs
       wait.
     - cold_start
     - Wait for vq12, or longer.
     - benches/fbreg.sp under signoff, row fbreg_start: vq12 within 1 % 0.033, 0.081 and 0.028 µs
       after VBG. bgr itself reaches 1 % in 1.18 µs at slow (bgr-start-slow on signoff/pending).
   * - 7
     - The plan said the drift rows bound the loop gain after calibration, but they bound Kvco only
       from below.
     - moderate
     - A bound on Kvco's drift at a fixed code, or a recalibration on a large temperature move.
     - The plan's claim is withdrawn. Open as kvco-drift-bound on signoff/pending.
   * - 8
     - The plan gave g as 2.1 to 3.0 and 2.1 to 2.8, never stated the design value, left the wake
       wait out of the relock budget and kept a note on the removed band-switch filter.
     - minor
     - Correct the plan.
     - doc/architecture.md states g per corner and the design value 2.29, adds the wait to the
       relock budget and drops the filter note.

Checked and found sound by the same review: the filter's process spread, the reference spur and
the static phase at the lower current, fbreg's headroom and rejection, the crossing from vq12 to
vdd12 at the buffer, power (31.5 of 40 mW) and the jitter's rise with the lower bandwidth.

Review after the logic and the model
------------------------------------

The project after the logic, the model and the pump bench was read as at a design review: the
pump-side leaves, the model's loop and its fitted sets, the benches' evidence, the sign-off
configuration, the pending list and CI. The readers ran copies of the pump decks at tt and of
cmfb.sp at fast, recomputed bandwidth and phase margin from the committed sets in their own code,
put a supply tone into the whole transistor loop at tt, and ran a clean clone's CI once.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The pump chain delivered 2.0 to 3.1 times Icp per unit of offset within 20 ps of lock and Icp
       beyond, set by the dummy nodes' kicks, steering pairs that break before they make, the PFD
       and shifters' width transfer and undecoupled bias nodes. The loop had been sized on that
       excess, at 0.43 of the plan's current.
     - bandwidth, phase margin, jitter, relock
     - Icp back at 47 µA at trim 16; 1 pF dummies behind 1 kΩ inside cp; pcasc, ncasc and pgate
       decoupled; PFD and shifters whose every node settles inside the reset pulse (width transfer
       within 3 % of 1, benches/pfd_transfer.sp). Make-before-break steering was tried three ways
       inside cp and made the charge worse (doc/blocks/cp.md).
     - benches/pump.py under signoff, rows pump_charge_slope_low and pump_charge_slope_high at
       codes 4 and 27. The slopes read 0.953 to 1.102 at tt, 0.990 to 1.146
       at slow and 0.906 to 1.114 at fast over ±5 to ±300 ps (pump bench, 2026-12-21, schematic),
       against 1.09 to 1.35 at tt before the change. The cause of what is left is in doc/blocks/cp.md.
   * - M2
     - The model's deck and the pump bench disagreed on the charge gain by up to 20 %.
     - bandwidth rows on the wrong gain
     - One charge measurement (benches/sporlsim/charge.py) that the model's fit and the pump bench
       both call. The model's small-signal gain takes its measured slope near lock.
     - benches/model.py row model_loop_current. It reads 12.5, 14.0 and 12.4 % at tt, slow and fast
       against 10 % (make params, 2026-12-21, model), because the slope near lock is 3 to 13 % above
       Icp and the far slopes 1 to 8 % below it; on signoff/pending after three attempts.
   * - M3
     - model_agreement could not tell a loop gain wrong by 2, and the check's Kvco agreed by
       construction.
     - model_agreement
     - The loop bench compares the settling run with the model at half and at twice its loop gain,
       and measures Kvco on transistors in the check run.
     - benches/loop.py, rows model_agreement_half_gain and model_agreement_double_gain (at least
       20 %). At half and twice the gain the comparison reads 70.3 and
       52.0 % at tt, 78.0 and 51.2 % at slow, 47.9 and 47.8 % at fast, against 1.73, 5.61 and 5.53 %
       for step_error_pct; the check's Kvco is 2.3, 1.4 and 2.1 % from the model's (make loop,
       2026-12-21, schematic against model).
   * - M4
     - The CM loop's margin fell with the trim code (42.8° at trim 3 at fast), and the bench ran
       trim 16 at VCM 1.2 V.
     - CM settling
     - A 0.3 pF zero across each sense pair's degeneration in cmfb; the bench runs codes 4 and 27
       at bgr's VCM with the pump held on.
     - benches/cmfb.sp under signoff, row cm_margin (at least 60°): 76.5°, 73.4° and 77.2° at tt,
       slow and fast (make bench-cmfb, 2026-12-21, schematic).
   * - M5
     - The ring's vdd25 sensitivity exceeded its row at a hot crossing, and the row is static while
       bgr's PTAT outputs reject vdd25 by 22 to 27 dB near 1 MHz.
     - supply_jitter over the ranges
     - A filtered or vdd25-rejecting ring bias; osc at every crossing and at tones.
     - Not built. ring_vdd25 (3264, 3997 and 4035 ppm/V at tt, slow and fast), bgr-ptat-psrr,
       ring-bias-sensitivity and m5-ring-vdd25-ranges on signoff/pending.
   * - M6
     - The logic's bench skipped a missing set silently and checked no digest.
     - logic_bench
     - All four sets required; a set whose digest does not match the cells stops the bench.
     - tests/test_logic_bench.py (a set missing, a stale digest).
   * - M7
     - fbreg's vq12 peaks at 1.469 V at start-up at fast transistors with slow passives.
     - thin-oxide rating
     - A clamp, a soft start or the pass gate held off.
     - Not built: crossings-fbreg-peak and m7-fbreg-start-peak on signoff/pending.
   * - M8
     - Ten mismatch samples give 33 ps of static phase against 40; σ near 20 ps is inferred, not
       measured.
     - static phase over production
     - Drive the shifters hard and measure the spread.
     - The shifters now pull down through cascoded thin-oxide devices. The 100-sample run is not
       built: m8-static-phase-spread on signoff/pending; the locked 10-sample row runs in CI.
   * - M9
     - bgr's noise on the ring's bias is the largest source near the loop's bandwidth.
     - jitter
     - Filter the ring's bias.
     - Not built: m9-bgr-noise on signoff/pending.
   * - M10
     - The loop bench took its ring, trim and model from the committed sets.
     - model_agreement, lock
     - The loop bench measures the ring and fits the model in its own run.
     - benches/loop.py: its band, Kvco, trim and preset come from its own ring runs, and the model
       from fit_for_loop beside the settling and check runs; tests/test_loop.py.
   * - M11
     - The whole transistor loop moves 23.4 ps pp for 10 mV at 2 MHz on vdd25 against the model's
       9.6 ps; the ring's own response in the loop is 2.8 times the model's.
     - supply_jitter
     - Find and mend the path into the ring, and measure the ring's response as the model uses it.
     - Not built: supply_jitter and m11-ring-supply-path on signoff/pending.

Review of the plan for the linear pump
--------------------------------------

The plan's changes after the logic and the model (the linear pump at 47 µA, the loop designed for
1050 MHz/V with the filter scaled, the trim law 36·M/Δ, the dummies' RC, make-before-break
steering and the CM margin at every code) were reviewed by a reader who had only the specification
and the changed plan. The reader worked the cases with the plan's equations, phase-domain runs and
the kit's passive corners, and ran no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 24 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain budget after trim (±17 %) left out the pump chain: a trim at +17 % with a charge
       slope at +20 % gives 5.84 MHz and 55.6°, and +5 % from the PFD and shifters alone already
       gives 5.03 MHz.
     - bandwidth_high, phase_margin
     - The near-lock slope (±5 and ±20 ps) is designed within +4 % and −6 % of Icp, and the model's
       small-signal gain takes the measured slope near lock, so the bandwidth rows see what is left.
     - benches/model.py: linear.charge_gain scales Icp in the loop's bandwidth, margin, noise and
       supply figures (tests/test_model.py). The chain's slope near lock is not within the budget:
       the charge gain near lock is 1.083, 1.130 and 1.029 at
       tt, slow and fast (charge-budget on signoff/pending), and the bandwidth with it reads 3.92 to
       4.51 MHz.
   * - R2
     - The logic's 1 µs wait after reset did not cover fbreg, whose vq12 feeds the ÷4 clock that
       the search counts.
     - cold_start
     - The bias wait covers bgr and fbreg.
     - BIAS_CYCLES = 150 (1.5 µs) in rtl/sporl_pkg.sv against bgr's 1.18 µs and fbreg's 0.20 µs
       after it at slow; coldstart_us from the model at every corner. 9.39, 9.71 and 9.27 µs against 10 µs (make params,
       2026-12-21, model).
   * - R3
     - The CM loop's gain follows the pump's duty, which the bench's codes do not cover.
     - CM margin
     - The margin is measured at the largest duty.
     - benches/cmfb.sp holds up and dn on, the largest gain the CM loop can have, at codes 4 and
       27 (row cm_margin). The pulsed CM-step bench that the review asked for (150 ps, 400 ps and
       5 ns pulses) is not built (r3-cm-duty-bench on signoff/pending).
   * - R4
     - One complementary drive cannot make before it breaks on both a PMOS and an NMOS pair.
     - charge linearity
     - Shape the crossing per pair inside cp.
     - Tried three ways inside cp and each made the charge slope worse (doc/blocks/cp.md, Pump in
       doc/failures.md); not built (r4-make-before-break on signoff/pending).
   * - R5
     - Kvco at 3.2 GHz falls outside the plan's window at slow and fast, and the drift budget fails
       at slow.
     - lock over temperature
     - Restate the window and run the drift rows at slow and fast.
     - Not built: ring-kvco-window and ring-drift-corners on signoff/pending.
   * - R6
     - The wait before a Kvco count was too short for the larger C1.
     - minor
     - Set the waits from the preset's settling on the new filter.
     - KVCO_SETTLE = 100 cycles and RELEASE_SETTLE = 46 cycles (rtl/sporl_pkg.sv) against the
       model's preset step of 453, 867 and 194 ns (make params, 2026-12-21, model) at tt, slow and fast.
