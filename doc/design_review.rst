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
     - benches/preset.sp, settling from ±2 V on C1. The model's relock case with a stale C1 is
       pending with the model.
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
       and fast. Bandwidth and PM with the fitted poles are pending with the model.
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
     - benches/osc.py prints ring_vdd12_ppm_v_max over every band. The model's supply part takes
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
     - benches/cp_lock.sp prints dmp − vcp and dmn − vcn. The mismatch bench with samples is
       pending with the pump bench.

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
       105 µs to 1 %), held by the row band_switch_bypass in signoff/sporl.toml. The event
       model's settling is pending with the model.
   * - 2
     - Supply noise reaching the ring through the control pair's common mode was in no bench. At
       100 MHz/V of common mode the true total neared 17.5 ps pp.
     - supply_jitter
     - The ring's response to common mode is measured, and the lines' response to each rail is
       measured with the pump pulsing.
     - benches/osc.py prints ring_vcm_mhz_v_max. The lines' rail response is pending with the pump
       bench and the model.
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
     - Pending with the logic's testbench.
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
       calibration is pending.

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
     - Pending with the logic's testbench.
   * - 3
     - A vd = 0 preset on wake throws away the lock point. At the worst loop corner relock took 1.91
       to 1.99 µs of the 2 µs allowed.
     - relock
     - Calibration stores the nearest of −ΔV, 0 and +ΔV, and wake presets it.
     - Pending with the model.
   * - 4
     - The PFD's reset also silences lkd, so a lock count running under div_rst declares a false
       lock and the relock timeout never fires.
     - logic_bench
     - The lock counter is held clear while div_rst is high.
     - Pending with the logic's testbench.
   * - 5
     - An msel write or a lasting loss of lock led nowhere, and a ratio change needs up to 0.67 V of
       vd in one band.
     - lock, bandwidth
     - Both rerun the search and the Kvco count without the bias wait.
     - Pending with the logic's testbench.
   * - 6
     - Releasing from the −ΔV preset makes the loop move up to 0.6 V, 2.26 µs at the worst corner.
     - cold_start
     - Calibration ends on the nearest preset.
     - Pending with the model.
   * - 7
     - A wake that found the band-switch level discharged would have reached only 31 % of it in 2 µs.
     - relock
     - The band-switch level and its drivers stay powered in standby (ring on vdd12, not pd).
     - benches/ring_band.sp shows the level's settling. Standby is pending with the logic.
   * - 8
     - The open loop's crossover is 1.9 to 2.8 MHz, below 3 MHz, if bandwidth were read as crossover.
     - bandwidth_low
     - Bandwidth is the closed loop's −3 dB frequency, as architecture.md states.
     - Pending with the model.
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
     - Pending with the model and the logic.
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
