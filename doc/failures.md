# Design failures

Each entry is a failure met while building the first loop, with its cause and the fix. The
block notes in doc/blocks carry the figures of each.

## Loop and benches

- **Stand-in loop stopped at 478 ns.** The loop of behavioural stand-ins (tests/behavioural) ended
  with "timestep too small" at 478 ns at typical, and at 239 ns with gear integration or a 5 ps step
  limit. Moving the reference phase, the bridge delays, the DAC edges or the divider model did not
  move it, and swapping the PFD stand-in for the transistor PFD moved it only to 533 ns. The cause is
  in the XSPICE bridges of the divider stand-ins and was not isolated further. The settling run of
  benches/loop.py uses an analog fitted oscillator and divider instead, with no XSPICE at all, and
  it settles.
- **Whole-loop operating point in NaN.** With bgr in a large deck, gmin and source stepping follow
  bgr's off state and the operating point fails, and the kit's transient fallback leaves bgr
  unstarted after 100 ns. The benches now run bgr alone at the corner first and hold its core and
  levels by .ic while the deck's point is found (benches/sporlsim/seed.py).
- **Ring kick by .ic.** An .ic on the ring's output held it off its balanced point and the whole
  operating point failed. The loop decks kick the ring with a 100 ps current pulse instead.
- **vdd25 sensitivity read 731000 ppm/V.** The bgr seed was taken at the nominal vdd25 and also
  held in the decks stepped by ±50 mV, so bgr was still settling during the measurement. Each vdd25
  of benches/osc.py now has its own deck and its own seed, which gives 309 ppm/V in band 5.
- **Whole-loop operating point failed at slow and fast.** Even with bgr held, Newton stalled on
  the floating bias and latch nodes, and with self-heating on the npn13G2 thermal nodes sent gmin
  stepping to NaN. Every loop deck now carries rshunt = 1 TΩ, and the operating point of the same
  deck without self-heating is given to the real deck as a .nodeset (seed.whole).
- **Transistor check run stopped at 82 ps at fast.** With trapezoidal integration at a 10 ps step,
  "timestep too small" came at 82 ps in one HBT or another (the output load's tail, div2's tail or
  bgr's core, as the deck changed), after a NaN in the thermal-node limiter. Plain trapezoidal
  integration does not damp the thermal nodes' history. The transistor runs now carry
  `.option xmu=0.49`, a little damping, and run through at fast at 10 ps. The gear fallback at 5 ps,
  which took the check run at fast to 2921 s of CPU, is gone. The check run prints the ring's
  frequency against the ring bench's fit at its own vd (check_ring_fit_error_pct).
- **xmu = 0.49 does not cure the ring bench.** The band deck of benches/sporlsim/bands.py with
  xmu = 0.49 at a 10 ps step stopped at 92 ps at fast with the same NaN, in bgr's core npn, while
  plain trapezoidal integration at 4 ps runs through. That deck has no whole-deck seed, so its
  operating point comes through gmin stepping. The ring benches stay at plain trapezoidal and 4 ps,
  and the comparison with the loop is made by check_ring_fit_error_pct.
- **Loop seed failed at tt under signoff.** With signoff's netlist, whose cells come in another
  order, the seed deck's operating point failed in Newton and in every stepping, while the same
  deck with the project's netlist converged. The seed now retries with gmin = 1e-10, and its point
  still seeds the real deck, which converges from it with the default gmin. The retry caught every
  error at first. It now runs only when the log reports a failed operating point (gmin or source
  stepping, transient op, iteration limit), says so on stderr, and the loop prints seed_gmin_retry.
- **Lock figures could not fail on a broken loop.** correction_ok was only the sign of the C1
  change, so 0.01 mV passed where about 2 mV was due. count_ok accepted a 1 % fb period error,
  about 35 mV of vd away from the fit, and the settling test accepted a steady drift. The check now
  holds the C1 change within ±50 % of the change that the pump's measured current and the run's
  own phase offsets predict, the mean fb period within 0.2 % of 10 ns, and the settled offset's
  drift over the last 20 cycles under 5 ps (tests/test_loop.py).
- **Check run's mean fb period 0.25 % long.** Over ten cycles the mean fb period is exactly 10 ns
  plus a tenth of the change of the phase offset, so it measures how much of the check's own phase
  step the loop removes. At tt a 273 ps step was almost all removed in ten cycles, which read
  10.0254 ns, and at slow a 171 ps step overshot to +61 ps, which read 10.0232 ns. The reference
  now starts 60 ps after the first fb edge, about 130 ps from the settled offset at the PFD with
  the bench buffer, which keeps the step's own share of the period near 0.15 %.
- **Check run's C1 change 24 to 45 % over the prediction.** After a long idle the sinks run strong,
  because the CM amplifier's output went to a rail while the pump sent no pulse (the cm-release
  row). In the check at fast the vcp sink took 6.5 fC a cycle against 4.2 fC from the vcn source
  (sense sources on a copy of sporl.spice), so the pump's differential gain was about 1.3 times the
  settling run's Icp, which the CM loop has long trimmed there. The smaller the step, the slower
  the CM loop recovers, and the larger the excess (1.24 at tt with a 273 ps step, 1.45 with 124 ps).
  The check holds with the ±50 % band, and the excess goes once cmc is parked during div_rst.
- **Restart run before the check.** The check deck was run once for 26 ns to find the divider's
  restart latency, then again with the reference placed by it. The check run now stops at the
  first fb edge after the release, starts the reference then and resumes, so fb leads by the
  bench's delay and the latency needs no run of its own. The check also starts from the fit's
  lock vd rather than from the settling run's end, so the two runs go side by side.
- **Failed measures and empty figures were dropped.** parse_figures skipped every line with
  "failed" in it, and an echo of a vector that a failed measure never made printed "name = ", which
  matched no figure. A deck that kept one name through a loop of runs kept the last good value.
  Every failed measure and every figure line without a finite number now fails the run, and the
  decks of pfd use a name of their own for each measure.
- **Goals on deck benches measured nothing.** signoff runs a bench only for a row, so the goals on
  ring_band and pfd had no figure. They are rows of the project's own in signoff/sporl.toml now.
- **ring_band found no edge at slow.** Thirteen periods of band 0 at 1.28 GHz did not fit in the
  7.5 ns after the start. The vdd12 runs are 14 ns long.
- **osc timed out at fast.** With every bench of the sign-off sharing the cores, osc at fast took
  over 30 minutes. Its time-out is 60 minutes.
- **Transistor loop far over 30 minutes.** The whole transistor loop costs about 10 s of CPU per
  simulated ns at a 10 ps step limit in its first nanoseconds (26 s at 2 ps), and 6.4 s over the
  whole 1.5 µs at tt (9553 s, doc/loop_full_tt.md). CI uses the two-run scheme, and the full run is
  the make target loop-full.
- **CI took 57 minutes.** The loop at fast was the critical path, with its check run in gear, the
  settling run, seed, restart run and check one after another, and the pfd deck took 15 minutes a
  corner in twelve 90 ns runs. The loop's two runs now go side by side on KLU, the restart run is
  gone, the band sweep runs in two halves, and pfd.sp reads its rows from one 120 ns run at a 20 ps
  step. Under `signoff sim` the loop takes 1470 to 1690 s of CPU and 15 to 17 minutes a corner, and
  pfd.sp 34 to 38 s. The offset sweep and the supply runs of the old pfd deck are pfd_timing.sp
  (10 minutes at tt), outside CI. The loop is still over the 1300 s and 15 minutes aimed for at its
  slowest corner (loop-cost on signoff/pending). Ten cycles on every transistor at a 10 ps step
  cost 800 to 950 s by themselves, and the settling run, which runs beside them, needs its 1.5 µs
  to reach a 5 ps drift at tt.
- **Loop bench stopped on a TypeError after the merge of main.** The windowed band sweep
  (benches/sporlsim/bands.py) had dropped the run length that loop.py and pump.py pass. sweep takes
  it again and does not use it, because every point is held for one window.
- **The logic lost lock in the settling run.** In a trial settling run at tt with the logic through
  d_cosim (2026-12-21, the run alone, with the codes the bench picked at tt that day), q was held at 0. The logic
  declared lock from lkd 0.91 µs after the release and set lol at its first 32-cycle count, which
  read 0 against 256. The settling run has no fcount, so q now holds 256 from the stimulus, and the
  count check after lock is proven by the logic's own benches only.
- **A step against the ring's frequency error did not settle in 1.3 µs.** The same trial run
  placed the first fb edge 0.9 ns early. The preset starts the ring 2.3 % slow at tt (vd = 0
  against a lock point of 71 mV), so the phase error swung through zero to +1.32 ns, and the run
  ended with 7.6 ps of drift over its last 20 cycles against 5 ps. The fitted divider now places
  its first edge late when the ring starts slow and early when it starts fast. At tt the loop then
  came within 50 ps after 0.75 µs.
- **The settling run's operating point failed at slow with the logic.** d_cosim drives every
  output low in the operating point, and its reset values arrive 1 ns later, so the preset was off
  and div_rst low there. At slow gmin and source stepping failed and the transient fallback stopped
  in bgr's core ("timestep too small", `make loop-record CORNER=slow`, 2026-12-21). The deck now
  starts the lines and plates at the preset level by .ic, as the check run does, and the operating
  point converges at slow and fast in 12 s of CPU.
- **The logic's wake made the settling run dearer.** The wake takes 45 reference cycles and the
  writes before it seven, so the release comes 522 ns into the run, which cost about 190 s of CPU
  at a 50 ps step. The settling run now takes a 100 ps step, which saves 19 %. Two trial runs at
  tt agreed within 15 ps in every cycle after a 0.9 ns step, 0.06 ps in the settled offset and
  0.6 mV in vd.

- **The loop missed lock at tt with the final cells.** `signoff sim signoff/sporl.toml loop --corner
  tt` (2026-12-21, 1913 s of CPU) settled to a static phase of 11.5 ps but drifted 5.12 ps over
  the last 20 cycles against 5 ps, and the check run moved the C1 plates 1.87 times the predicted
  change. With the pump's DC current at 0.43 of the first plan's, the loop runs on Icp alone beyond
  the high-gain width, so a 1.1 ns step settles with a slow tail, and 1.4 µs after the release was
  too short. The check run's offsets fall from −124 to −1 ps within its ten cycles, half of them
  inside the width where the pump delivers g·Icp, so a prediction from Icp alone was too small.
  The settling run now lasts 1.8 µs after the release, and the prediction takes g and the width
  from the model's PFD and pump deck at the corner, which reads 1.26 on that run's check. The
  model's trajectory took g at every offset and read step_error_pct 66 %; with g over the fitted
  width and Icp beyond it read 6.6 % on the same run.

- **The loop's check missed at fast.** CI's run of 2026-12-21 (commit c8e0b2d) locked at fast in
  the settling run, with the logic declaring lock, but the check run moved the C1 plates 1.56 times
  the predicted change against ±50 %. Its offsets run from −127 to −12 ps, between the PFD and pump
  deck's ±10 and ±100 ps points, and the two-figure charge model (g = 2.88 over a width of 5.1 ps,
  the width taken from the charge at 250 ps and beyond) reads the charge there short. The model's
  fit now hands on the deck's measured charge per cycle at all twelve offsets, and the check
  predicts from that curve, straight between its points and scaled to the bench's code by g − 1.
  `signoff sim signoff/sporl.toml loop --corner fast` (2026-12-21) read 1.081 on the curve against
  1.564 with the two-figure model from the same waves, and lock = 1.

- **The check run at slow logged a failed Newton solve.** Its log read "doAnalyses: Too many
  iterations without convergence" at the first stop of the transient, which ngspice held back from
  its operating point. Newton from the seed's .nodeset stopped on a singular matrix at the internal
  base of div2a's reference npn, and dynamic gmin stepping then failed 19 of its steps (one on a NaN
  in the thermal limiter, seen with `set ngdebug`) before it completed. itl1 = 1000, a .nodeset of
  the deck's own hot solution with the thermal nodes, the default sparse solver in place of KLU,
  noopiter, gminfactor = 2 and optran did not remove it.
  The cause is where ngspice 45 starts a VBIC device. In the first iteration every junction sits
  at vcrit, which ngspice takes from the model's saturation current at tnom (27 °C) but with the
  thermal voltage of the deck's temperature. For an npn13G2 of Nx = 1 at slow that is 1.22 V and
  about 475 A at 125 °C, against 0.91 V and 10 mA at 27 °C and 0.70 V and 43 nA at −40 °C.
  Newton does not come back from there, whatever the .nodeset, because a .nodeset reaches none of
  a device's internal nodes ("Nodeset on non-existent node"). One diode-connected npn13G2 at the
  slow models needed gmin stepping at 125 °C at every bias tried from 0.6 to 0.75 V, and at 85 °C
  and above, while it converged in Newton at 80 °C and below. A copy of the model without the
  temperature terms of its saturation currents converged in Newton at 125 °C. Every deck of the
  loop bench at slow went through gmin stepping, and only the check run, which stops and resumes,
  printed the held-back message.
  The check deck now marks every npn13G2 off before its run (`alter @q...[off]=1`, 92 devices,
  seed.off_lines), which starts its junctions at 0 V and its internal nodes beside its terminals.
  The flag acts only while the operating point is found. The check's operating point at slow then
  converges in Newton with no stepping and a clean log, in 7.5 s of CPU against 44 s. The HBTs
  start off only above 27 °C, because at fast (−40 °C) the same start ended in a NaN of the thermal
  limiter and gmin stepping. At tt and fast the deck is unchanged and its log stays clean. Against
  the operating point that gmin stepping found, the new one differs by at most 80 µV, and the
  output load's thermal nodes by 1.4 mK. Only the flip-flops of the disabled fcount differ, which
  now keep the seed's states.
  The check run alone at slow (check_job in benches/loop.py with the codes that the bench picked,
  transistor level, 2026-12-21) read a C1 step of −1.198813 mV before and −1.198806 mV after, a mean fb period of
  10.0122008 ns both times, and Kvco 747.2675 and 747.2657 MHz/V at vd = −46.085 mV. It took
  713 s of CPU before and 654 s after, seed included.

- **The check run at fast stopped 92 ps in.** On the cells of the linear pump, `make loop
  CORNER=fast` stopped with "Timestep too small" in the output load's tail HBT, whose thermal
  limiter received a NaN. The same deck ran through the whole check with ngspice's own sparse
  solver in place of KLU (631 s of CPU), and with xmu = 0.3 (530 s). The check run now runs once
  more without KLU when its time step collapses, and prints check_solver_retry; any other failure,
  or a second one, still stops the bench.

- **A run read an empty .spiceinit.** The loop bench's check seed failed at tt with "Unknown
  model type pspnqs103va", because each run rewrote the folder's .spiceinit in place while
  another ngspice beside it, in the same folder, was starting. .spiceinit is now written to a
  temporary file and renamed over the old one, and left alone when it is already current.

- **The planted sink-gate fault stopped the pump bench instead of failing its row.** In the clean
  clone's CI of 2026-12-21 (commit ab417a7) tests/faults/pump_sink_gate.patch made benches/pump.py
  exit with "no zero of the charge within 3 searches" at tt and "the charge does not rise with the
  fb offset" at slow and fast, so signoff's fault check found no value of pump_static_phase and
  failed. With eight searches in a scratch copy, tt also ended on the second error. The charge
  curves at codes 4 and 27 now run before the static phase, and a grossly broken pump has no
  monotonic curve to measure. Not mended; on signoff/pending.

## CI

- **CI failed on a new machine.** .ci/run installed apt packages without apt-get update, pinned
  versions that the registry no longer served, and installed python3-venv for Debian's python3
  while the Makefile built its venv with whatever python3 came first on PATH (a pyenv shim that
  needs HOME). It now updates first, installs make, python3.13 and python3.13-venv unpinned, and
  the Makefile builds the venv with /usr/bin/python3.13 and pip without its cache.

## CI cost

- **osc ran windows and runs that no row reads.** Two common-mode windows in every band's sweep
  and the two vdd12 runs fed only ring_vcm_mhz_v_max and ring_vdd12_ppm_v_max, which no row reads.
  They now run only under `make osc-sensitivities`. With the old and new bench side by side
  (2026-12-21), osc took 305 s of CPU against 430 s at tt and 363 s against 516 s at fast. The
  rows' figures moved a little, because each window reads the band changes before it in its run
  (the charge they draw from vswf returns over microseconds): f_max by −104 ppm at tt and −215 ppm
  at fast, the least overlap by −0.15 points, and vd_lock_max by +0.2 mV at tt and not at all at
  fast. Kvco of band 7 moved −0.4 % at fast, so osc's figures hold to about 0.1 %.
- **ring_drift ran ±0.3 V in every band.** Only the bands picked at either temperature need them.
  The bench now reads every band's centre in one run at each temperature, then −0.3, 0 and +0.3 V
  in the picked bands (2, 4 and 5 at tt) in a second: 191 s of CPU against 233 s side by side at
  tt. The second run's history differs from the single run's, so vd_other_max moved from 0.1092 to
  0.1109 V and kvco_other_min from 625.1 to 625.7 MHz/V.
- **The settling run's time-step trials moved its phase errors.** With XSPICE devices in the
  deck ngspice sets trtol = 1 for the whole run. At tt (2026-12-21) the run at trtol = 1 took
  48464 time points and 877 s of CPU. xtrtol = 7, 3 and 2 took 30450, 36146 and 39734 points
  (572, 855 and 963 s, on a machine whose load changed between runs) but moved one cycle's phase
  error by up to 62, 53 and 32 ps and the settled offset by −0.6, −3.7 and −2.0 ps, against the
  15 ps and 0.06 ps that the step limit's cut was held to. trtol = 7 before the release alone (a
  stop 5 ns before it, xtrtol unset, resume) saved 4 % of the points. A run that only stops and
  resumes at 100, 516, 1021 and 1521 ns, with nothing else changed, moved one cycle by 12.6 ps and
  the settled offset by 0.16 ps, as much as that trial, so the 0.06 ps bound lies below what a
  restart of the step sequence alone moves. The step limit cannot change inside a run, because a
  resume takes it again from the tran line. None of these is adopted. The same stops show where
  the CPU goes: 17 % before the release, 31 % in the first 0.5 µs after it and 52 % in the last
  1.3 µs, with 11359 rejected time points against 48476 accepted.
- **The model's ring decks each found their operating point from nothing.** A ring deck's
  operating point took 1.45 s of gmin stepping at tt, and ring_static pays it for each of its five
  runs. The band runs now start Newton from the band before them, and the sensitivity and impulse
  runs from their band's run, which converges at once at tt and fast. At slow a deck steps from any
  start, even its own solution, and then takes twice as long (5.8 against 12.2 s for a short run),
  so the first such deck ends the handing on. The noise points after the first share one deck.
  Side by side at tt (2026-12-21) the ring's part of the fit took 180 s of CPU against 204 s (band
  runs 94 against 101 s, sensitivities 38 against 49, impulse run 37 and 37, noise 11 against 17).
  The ring table moved by 3·10⁻⁹, the sensitivities by 2·10⁻⁴ at most (vdd25), the impulse
  sensitivity by 1·10⁻⁵ and the noise by 8·10⁻⁶; supply_jitter_pp_ps read 14.7752 against
  14.7763 and jitter_rms_ps 5.30800 against 5.30787.
- **Shorter first windows moved the ring's curve.** Sizing the first band's windows from 1.5 GHz
  (band 0) or 2.5 GHz (band 7 in the loop's own fit) in place of 1 GHz saved 5 and 17 s, but band
  7 at +0.3 V read 946 ppm lower and band 0 up to 36 ppm. After a step of vd the ring's frequency
  keeps settling for nanoseconds (self-heating; two periods after a step differ by 650 ppm in band
  3), so a shorter window reads it earlier. The first windows stay at 1 GHz. The other bands'
  windows settle for about one cycle, so their readings likely carry up to 0.1 % of the same
  error. That was not measured.

## Model and its benches

- **bgr's operating point needs the transient fallback at slow and fast.** Newton fails there even
  from a full .nodeset of the converged point. In a scratch copy without the three level amplifiers
  it converged at once, so the cause lies in them. Each AC or noise run then paid about 5 s for its
  operating point, and a DC sweep of the pump's 32 trim codes took 182 s. The model's AC and noise
  decks now take bgr's measured outputs as marked stand-ins and add bgr's own share from a deck of
  bgr alone, and the trim codes are stepped in a transient with bgr held (5 s).
- **The lines' AC deck never finished with the ring in it.** The operating point fell back to a
  transient, in which the ring oscillates, so it never settled (11 minutes at slow without an
  answer). The ring's load on the lines is now measured in an AC deck of its own and placed as a
  marked capacitor.
- **A 1 GH feed holding vd hung the same fallback.** With C1 it made a 0.2 Hz resonance. A
  noiseless 10 nS conductance holds vd now, and the fit takes it out.
- **Kicks read ±40 ps of shift.** Falling edges were read on the rising edges' grid and wrapped at
  half a period. Each edge series now has its own anchor, and each phase is kicked with +q and then
  −q, a whole number of periods apart, so that an error in the period cancels.
- **The pump's charge gain read 30 % low at a 50 ps step.** The charge at ±10 ps of offset moved
  with the step. At 20 ps the trapezoidal run agrees with gear within 2 % at tt.
- **At a 20 ps step the charge gain read 19 % high at fast and 7 % low at slow.** Against a 2 ps
  step, the widths at ±10 ps came from too few points on each edge. The deck now runs at 10 ps,
  which agrees within 1.5 % at the three corners.
- **The event model ran the pump at Icp for every phase error.** Its relock and cold start then
  ignored the charge gain that sets the loop's bandwidth, and read slower than the model's loop
  once the pump current was lowered. The fit now gives the gain at each trim code that the logic
  picks and the width over which it holds (the extra charge at 250 to 450 ps over g − 1), and the
  event model applies g for that long at the start of each lone pulse.
- **The ring's wake window was too short at slow.** div2 first toggled 9 ns after pd fell. The
  wake run is 20 ns long, at half the step of the frequency runs.
- **Rails deck read 0.42 V/V of common mode per volt of vdd25 at 1 MHz.** The lines' common mode
  was still settling from the start over the 1 µs window, and taking out a straight line left
  part of that in the 1 MHz component. benches/pump_rails.sp now runs once without tones and takes
  that run's components from the others, which gives 0.145 V/V.
- **The model bench stopped at the trim code after the logic was merged.** model/linear.py and
  model/fit.py call trim_code(count_plus, count_minus, msel), while the logic's model/ctrl_math.py
  takes the count difference, trim_code(delta, msel). The bench raised a TypeError after its bgr
  seed at every corner. benches/model.py now passes the difference.
- **Every corner's timing run would have built in one folder.** benches/model.py runs
  model/timing.py, which built the RTL and wrote its results as timing_params.json in
  build/logic/cocotb for every corner, so corners run side by side could overwrite each other.
  model/timing.py takes --build, and the bench points it at the corner's own run folder.
- **The model's phase-step trajectory settles too fast.** linear.trajectory applies the pump's
  charge gain (1.88 at tt) at every offset. In the loop's settling run the offset stays beyond
  250 ps for the first 50 cycles, where the pump delivers Icp alone, and the gain only holds near
  lock. At tt the largest difference was 65.9 % of the 1.10 ns step with the gain and 3.9 % with
  Icp alone (`signoff sim signoff/sporl.toml loop --corner tt`), at slow 27.2 % and 15.9 %
  and at fast 84.6 % and 4.4 % (`make loop-record CORNER=slow` and `fast`). The row model_agreement stays a miss until the trajectory takes
  the pump's charge against its offset from the fit.

- **The ring's noise deck found no operating point at slow with the new ring.** With every ring
  output held at a bias point of the cycle, the operating point at 125 °C went to NaN in the
  reference npn at six of the twelve points, and after one failure every later point in the same
  run started from NaN. A .nodeset, a larger gmin, more iterations and a noiseless Thevenin
  stand-in for the bias did not hold at every point. rshunt = 1e8 finds all twelve at slow but
  fails at tt, where 1e12 finds them all; where both converge the spectra agree within 0.05 %. The
  deck now runs every point at 1e12 and reruns the points without an operating point at 1e8,
  then 1e10, and says so. At slow the failed attempts cost about 300 s of CPU. A point that
  converges takes about 4 s and one that fails about 50 s, so each point is now a deck of its own
  that starts with the shunt that served the point before it; the stage took 104, 26 and 34 s at
  slow, tt and fast (`signoff sim signoff/sporl.toml model`, 2026-12-21) against 532 s at slow.
- **The model's wake run stopped at tt after the merge of the new ring.** Plain trap hit "The
  temperature limiting function received NaN" in a divider npn at 11.4 ns and then a time step
  too small. The wake run takes trap with xmu = 0.49 and runs through in 19 s.

- **No operating point with the switches closed in the lines deck.** With the retimed shifters
  (20/12 µm out inverter) `make params` stopped at tt and slow in model/fit.py's lines deck:
  gmin stepping, source stepping and the transient operating point all failed once up and dn were
  held high, also from a fresh start, with gmin 1e-10, more steps, or rshunt down to 1 GΩ. A full
  .nodeset from the earlier shifter's solution converged, so it was the start and not the
  circuit. A held-high shifter pulls its output to vdd25 through its pmos and the other to ground
  (0.045 V on gate_out at tt), so the deck now holds each switch gate at vdd25 times 1 or 0 with a
  controlled source. Against the earlier shifters in the same deck, the noise with the switches
  closed agrees within 0.01 % and the lines' response to vdd25 within about 10 %, on a term that
  is small beside the ring's.

## Oscillator and dividers

- **Ring latched.** The fast pair's collectors made each stage non-inverting. Swapping them fixed it.
- **Steered tail saturated.** Steering the whole tail through the hv pair needs 1.0 V of gate-source
  drop at 0.4 mA. The tail is now fixed tails plus a small resistor-degenerated steered part.
- **Band 0 moved −9090 ppm/V of vdd25.** Junction capacitance of a 10-emitter fast tail on a node
  that follows vdd25. A 4-emitter tail gives −1585 ppm/V.
- **vdd12 reached the band switches.** The first band-switch filter (1 MΩ) passed about four times
  the allowed 160 ppm/V at 1 MHz. R and C were doubled, for a corner of 5.86 kHz.
- **div2 swing moved with temperature.** Mirror emitters ran at four times the reference's density.
  Every emitter now runs at the reference density.
- **div2 transients stopped.** The npn self-heating node returned NaN in a follower at step limits of
  10 to 40 ps. The divider benches hold the step to 5 ps.
- **outbuf swing 284 mV at slow.** The tails' base current took a fifth of the reference. A follower
  now drives the tail bases.
- **cml2cmos 390 ps and 37.8 % duty at 1.3 GHz.** Its first stage was too weak for divm's 60 fF
  clock input. The first stage is five times wider, with a third stage added.
- **divm's output moved twice as much with vdd12.** Two 3 µm pMOS in series pulled fb up. One wide
  pull-up with a local reservoir now times the edge.

- **Ring drifted −804 to −1168 ppm/K at a fixed code.** benches/ring_drift.py at typical, −40
  to 125 °C. Holding device groups at 27 °C one at a time split it in band 5 into the ring's tail
  mirror (−407 ppm/K), the switching HBTs themselves (−493), bgr's bias (−69) and the loads (−58).
  The tails ran at 2 to 6 times the reference emitter's density against 0.13 V of degeneration. A
  ring bias rising about 3400 ppm/K, tried first in a scratch copy of bgr, left vd = ±0.3 V at −124
  to +236 ppm/K. Every tail now runs at the reference's 75 µA per emitter (Nx 8, 3 and 2 for 0.6,
  0.225 and 0.15 mA), the reference current is PTAT from bgr's core, and the drift at vd = 0 is −60
  to −171 ppm/K. The band picked at either extreme meets every target at the other within 0.11 V.
- **Kvco fell 1.8× from −40 to 125 °C with a PTAT bias.** The steered current is vd over a fixed
  rppd resistor while the tails rise with T. With Rdeg in rhigh (−2300 ppm/K) and a bias rising as
  T^1.4 the fall was 1.42× at typical (scratch runs), but rhigh's process spread widened Kvco's
  corner spread to 2.2×. Rdeg stays in rppd, the pump's reference is PTAT as well, so Icp·Kvco holds
  at a fixed trim, and the drift row holds Kvco at the far extreme (625 MHz/V against 600).
- **Ring moved −12000 to −18000 ppm/V of vdd25.** The emitter nodes ef and es carry the steering
  drains, whose capacitance falls about 5 fF/V as vdd25 lifts ef, and the ring's frequency rises
  about 0.1 to 0.3 % per fF on those nodes (capacitive peaking in the switching pairs). Holding the
  drains at a fixed voltage in a scratch copy gave −1000 to −4000 ppm/V, the tails' own collector
  junctions most of the rest. 0.85 kΩ of rppd in series with each steering drain hides the drain
  capacitance from ef and es, and loads of 300 Ω instead of 371 Ω keep the ef dips clear of the
  steering pair at slow. The ring now reads +1300 to +3200 ppm/V, highest in band 0. With 1 kΩ band
  0 read 3529 ppm/V at slow.
- **A plain diode reference moved the ring +6000 to +8000 ppm/V of vdd25.** Without the follower
  the tails' base current came out of ibias, and avalanche in the tails lowers that current as
  vdd25 raises their collectors. The follower is back, and bgr's ibias0 output was re-biased so
  that it stays out of triode at the follower's 1.8 V.
- **ibias0 with a VBG/R share moved 13000 ppm/V of vdd25.** Its low-compliance cascode left 0.2 V
  across the source-degenerated VBG/R mirror devices, which then ran at the edge of triode. ibias0
  is all PTAT now, from copies with 0.2 to 0.25 V across them.
- **Band switches driven from the vbg pin knocked bgr down.** The drivers drew each band change's
  gate charge through bgr's 20 kΩ pin resistor from its core, and with 1 pF on vsw the core lost
  its phase margin. In a 170 ns osc run VBG fell from 1.2 to 1.0 V. The drivers now run from
  vswf, vsw through 200 kΩ into 10 pF, and a band change dips vswf by 26 to 37 mV.
- **Band 7 moved −836 ppm/V of vdd12.** The drivers' pull-down NMOS had its gate on the band
  input, a vdd12 level, and held the switch gates against the ring's ripple with an on-resistance
  that moved with vdd12. Three inverters on vswf now drive each bit, and the first stage's PMOS is
  an hv device, whose leakage from vswf at slow (input at 1.09 V against 1.21 V) read 165 ppm/V.
- **osc stopped on "timestep too small" at a PWL corner.** A breakpoint cut the step to nothing
  and an HBT's thermal node in outbuf went to NaN. The windowed benches move their sources with
  tanh edges of about 50 ps.
- **vdd12 read 80 ppm apart in band 7 between two runs.** In a run that steps through the bands,
  a band change draws charge from vswf that returns over microseconds, and the charge depended on
  the band inputs' level. ring_band.sp reads vdd12 band by band, each from its own operating point,
  and osc moves the vdd12 level only after each band edge.
- **ring_band_freq.sp with bgr failed its operating point in NaN.** The Python benches seed bgr
  from a run of its own, which a plain deck cannot do, so the wake deck uses a PTAT stand-in.
- **Model bench failed at slow with the new ring.** The noise deck holds the ring's outputs at
  bias points of its cycle, and at slow the operating point of two of those points ends in NaN,
  with the ring's reference npn named. A .nodeset of the ring's bias nodes, gmin = 1e-10, more
  Newton iterations and bias currents on div2 and outbuf did not help. Not fixed, and at tt and
  fast the model runs.
- **Plan's Kvco window missed at the corners.** Kvco at the 3.2 GHz lock reads 767 MHz/V at slow
  (band 7) and 1405 MHz/V at fast (band 3), against 800 and 1300. Three designs were tried:
  Rdeg in rhigh with a T^1.4 bias (corner spread of Kvco/f 2.2×, scratch runs), a bias one third
  PTAT (1.7×, but its VBG/R share needed the low-compliance mirror above), and the PTAT bias that
  is in the cell (1.9×). The PTAT share that holds the drift is what widens the spread, because
  fast is cold and slow is hot.
- **vdd25 read 2400 ppm/V high in band 4 at slow.** osc first read vdd25 in a run stepping through
  the bands, and the charge a band change draws from vswf follows the outputs' level. vdd25 is now
  read band by band, each run from its own operating point.
- **Every band's vdd25 run measured one band.** The band-by-band vdd25 runs set the code on their
  sources but had no resistor from the sources to the ring's band inputs, which floated. Every run
  read the same ring (2.117 GHz at tt, near band 0), and each band's figure was that ring's change
  divided by the band's own frequency, so the row ring_vdd25 read 2389, 3183 and 3259 ppm/V at tt,
  slow and fast. With the inputs driven (`python3 benches/osc.py --corner CORNER`, 2026-12-21) it
  reads 3264, 3997 and 4035 ppm/V, over 3500 in bands 3 to 7 at slow and 2 to 7 at fast (on
  signoff/pending). Band 5 at tt now agrees with the model's ring deck (3188 ppm/V) within 2.4 %,
  where osc read 1581. A unit test checks that every band input is driven in both kinds of run.

## Phase detector and pump

- **Reset pulse 552 ps.** The kit flip-flop's reset to Q_N takes several internal stages. The
  outputs are now gated off by the delayed clear.
- **lkd read 0, then 1, at every offset.** The samplers first caught Q inside its setup time, then
  long after the masked pulse. They now sample the masked pulse through the delay gate.
- **upb ran 60 ps ahead of up.** up drove the shifter's 84 fF input and upb its 3 fF. Each input now
  has its own inverter, and the PFD drivers are sized per load.
- **Level shifter passed no pulse.** A cross-coupled latch on 16 µm pull-downs did not flip within
  the pulse from 1.2 V gates. It is now a stage whose pull-up is gated by the input.
- **PFD rows passed on a broken PFD.** pfd_lkd_lead and pfd_lkd_lag read lkd at ±2 ns only, so lkd
  stuck high passed, and pfd_rst_held read only that up, dn and lkd stayed low, which a dead PFD
  does. pfd.sp now runs every offset in one run and each row needs both sides: lkd low at zero and
  ±0.2 ns and high at ±2 ns, and after rst a 2 ns up pulse and lkd high. Copies with lkd tied high,
  tied low and with both flip-flops unclocked fail every row they touch (signoff sim at tt).
- **Sinks 19 % low.** The cmc diode had a different finger width from the sinks. It now matches.
- **Pump output resistance 0.49 MΩ at slow, 0.42 MΩ at trim 31.** Cascodes in triode at a 1.9 V
  line. Wider sources and cascodes and a higher cascode bias.
- **Pump wake read 219 ns.** A trapezoidal-rule artefact at the default tolerances. The pump's
  transient benches run at reltol = 1e-5.
- **ugb phase margin 19°.** Long devices put the first-stage poles low and the output stage ran at
  40 µA. Short devices, 240 µA in the output stage and a smaller Miller capacitor.
- **CM amplifier 55.6° with the pump on.** 20/1 µm output mirrors. 10/0.5 µm mirrors give 62°.
- **Static phase 53.3 ps in mismatch sample 7.** The pump bench's ten samples at tt read 2.0 to
  53.3 ps against 40 ps (CI run of 2026-12-21 on c8e0b2d), and in sample 7 the buffers held dmp
  and dmn +7.1 and −7.3 mV off the lines against the plan's 3 mV. The ugb's input pairs (0.45 µm)
  and the nmos mirror of its folded cascode (8/0.5 µm) were short, and the mirror carried the
  largest share of the offset. The nmos pair is now 30/1 µm on 35 µA tails and the mirror 7/2 µm,
  and the Miller capacitor went from 0.15 to 0.29 pF with 2.8 kΩ for the mirror's lower pole. The
  same samples now read 0.9 to 33.0 ps, with the buffers within 2.8 mV (dmp) and 4.2 mV (dmn) of
  the lines (`signoff sim signoff/sporl.toml pump --corner tt` on 2026-12-21, schematic). Sample 7
  still reads 33.0 ps with buffer offsets of +0.4 and −1.8 mV, so most of its 0.72 fC at zero
  offset is the pump's own mismatch.

- **Near lock the PFD and pump deliver 1.8 to 2.8 times Icp per unit of offset.** The model
  bench's PFD and pump deck reads the net charge per cycle at fb offsets of 0, ±10, ±100 and ±250
  to ±450 ps. Around the zero of that curve the slope was 1.82 to 1.84 Icp at tt and 1.96 to 2.01
  at fast with the first pump current, while beyond 250 ps it is Icp. With it the model's
  bandwidth was 7.4 to 8.5 MHz and its phase margin 53 to 54° (10 ps step). Every stage adds to it.
  For ±10 ps at the fb input, the PFD's outputs differ by 1.12 to 1.20 times the offset, the level
  shifters pass 1.05 (fast) to 1.43 (slow) times that, and the switches' charge is 1.31 (tt) to
  2.14 (fast) times the shifters' width difference over Icp. The switches' share grows as Icp
  falls. We did not make the stages independent of each other in the time available, and designed
  the loop for the measured g instead, in three tries:
  1. Filter scaled by g (R over 1.95, C1 and C2 times 1.95), in a scratch copy at slow. The
     preset deck did not settle from 2 V off within its run, and the event model with the filter
     and both preset times scaled by 1.95 failed the logic's cold start and relock case at M = 8.
     The extra C1 would also cost about 15 000 µm².
  2. Pump current halved (pump reference 163.4 µm). bandwidth 4.01 to 4.18 MHz at tt, 4.62 to
     5.09 at slow and 5.22 to 5.43 at fast, phase margin 60.1, 57.8 and 58.5°, relock 1.62, 1.68
     and 1.78 µs (model/timing.py on the runs' sets with the charge gain added). g rose to 2.04 to
     2.08, 2.39 to 2.49 and 2.55 to 2.64, because the extra charge falls less than Icp, least at
     fast.
  3. Pump current at 0.43 of the first (pump reference 187.9 µm), kept. bandwidth 3.56 to 3.71
     MHz at tt, 4.10 to 4.54 at slow and 4.81 to 5.02 at fast (M = 6, trim 4), phase margin 60.6,
     59.0 and 58.9°, relock 1.95, 1.71 and 1.98 µs. g is 2.10 to 2.15, 2.48 to 2.58 and 2.72 to
     2.83. A still lower current would buy the last 0.02 MHz at fast only with the relock row, so
     bandwidth_high stays open at fast.
  The figures are the model's, from `signoff sim signoff/sporl.toml model --corner CORNER` on
  2026-12-21. Lowering the loop gain also raises the jitter at slow, where bgr's noise on the
  ring's bias is the largest share (7.1 ps of 8.5 ps at 4.1 to 4.5 MHz, against 4.7 of 6.1 ps at
  7.8 to 8.2 MHz).
- **Level shifter widths apart at slow.** A 250 ps pulse came out as 197 ps on out and 166 ps on
  outb, and a 150 ps pulse was lost, because both 1.2 V-gated stages fell slowly against their weak
  pull-ups. Resized stages match the widths within 4 ps, and an lv pass gate holds out and outb
  within 9 ps of each other at every corner. A 150 ps pulse still does not pass at slow, where the
  PFD's own pulse is 328 ps (doc/blocks/lvshift.md, with three other topologies tried).
- **Common mode dipped about 20 mV at release (cm-release).** The CM amplifier's hold, which
  stops it while div_rst is high so that cmc sits on the pump's replica diode, did not change the
  dip (−19.3 mV after 300 ns in lock at tt against −18.6 mV without it, cm_release.sp). The
  waveform showed the step within 2 ns of the release edge, before any pump pulse. It is the
  channel charge of the preset's nmos switches, −18 mV from sel = 1 and −22 mV from sel = 2 or 3,
  which the CM loop removes only at the pump's pulse duty. Each line and plate now carries an nmos
  dummy per switch group that turns on at release.
- **CM margin fell to 58.3° with the sinks at 0.9 µm.** Twice the hv minimum length nearly
  doubles the gate capacitance on cmc, whose pole moved toward the CM crossover (51.8° with the
  sinks also twice as wide). The cmfb's degeneration went from 13 to 18.7 kΩ, which gives 62.1°
  at fast.
- **Preset from ±2 V took 234 ns at slow with bgr (open).** benches/preset_bgr.sp at slow, against
  150 ns, at bgr's VCM of 1.50 V where the nmos switches have little drive. It was 253 ns before
  the release dummies. Wider pmos helpers would cost about 3 pA of leakage per µm at 125 °C.
- **preset_bgr.sp operating point failed with the release dummies.** "Transient op failed,
  timestep too small" at tt. The deck now carries 1 TΩ shunts on every node, as the loop decks do.
- **Pump bench's Icp deck took 4 s a code.** With bgr in the deck, each operating point failed
  Newton, gmin and source stepping and ended in the transient fallback, and a DC sweep of the code
  did the same at each step. The bench takes bgr's icp_ref into the pump once, at trim 16, and
  sweeps the codes from a source of that current.
- **Pump bench over its CPU budget.** The transient in lock cost 1 s of CPU per simulated ns at a
  50 to 100 ps step limit, most of it between pulses where nothing moves. A 500 ps limit halved
  it, and moved the zero-charge offset by 0.3 ps at tt. The offsets and the ripple come from one
  run.

- **The pump bench and the model read different gains of one pump.** The model's PFD and pump
  deck (5 ns cycles, bgr's outputs as sources, 10 ps step limit, slope of a cubic through ±10 and
  ±100 ps) read 2.02, 2.47 and 2.59 times Icp at tt, slow and fast, and the pump bench (bgr in the
  deck, 500 ps step limit, a line through ±25 ps) 1.79, 2.87 and 3.03. The two decks measured
  different points of a curved charge with different steps. One measurement now serves both
  (benches/sporlsim/charge.py, doc/blocks/cp.md), and on the same cells it reads 2.02 and 2.04 at
  ±5 ps at tt, trim 10.
- **Charge slopes at ±5 ps scattered by a factor of two at coarse steps.** At tt, trim 10, the
  slope from the zero-charge offset to −5 and +5 ps read 1.56 and 3.47 at a 500 ps step limit,
  1.58 and 3.44 at 100 ps, 3.78 and 1.98 at 40 ps and 1.82 and 2.37 at 20 ps, against 2.02 and
  2.04 at 10 ps and 2.04 and 2.03 at 5 ps. The charge of repeated cycles at one offset agreed
  within 0.0002 fC at every step, so each step limit moved each offset's charge by its own bias
  against the 0.16 fC that 5 ps adds. trtol = 1 or reltol = 1e-4 at 500 ps did not cure it. The
  measured cycles now run at 10 ps, which a 5 ps run confirms within 2 %, and only the search
  that places them runs at 200 ps.
- **bgr in the pump's lock deck spent two thirds of its CPU on the operating point.** Dynamic and
  true gmin stepping failed and source stepping found the point after 24 of the deck's 35 s at tt,
  even with bgr's core held by .ic. With bgr's measured outputs as sources the point took about
  3 s with gmin stepping that completes, and the transient after it 8 s against 10 s. The charge
  deck takes bgr that way now.
- **Held by .ic, the dummies took cycles to settle in mismatch samples.** The charge deck first
  started dmp and dmn at the lines' levels by .ic, as the lock deck before it did. In mismatch
  samples at tt a buffer holds its dummy a few mV off its line, so it saturated against the hold:
  the dummy swung 75 to 260 mV in the first cycle after the operating point, that cycle carried
  3 to 8 fC, and the last settling cycle and the first measured one still differed by up to 27 %
  of the charge that 5 ps adds (sample 8: 26.5 %, zero-charge offset −12.27 ps). With the dummies
  left to their buffers, sample 8 reads 0.18 % and −12.70 ps. Only the lines and plates are started
  by .ic now.
- **bgr's output deck needed gmin stepping with the 1 TΩ shunts.** From the seed's .nodeset,
  Newton finds bgr's point at once without shunts (0.6 s) and fails into true gmin stepping with
  them (3.4 s). The deck has no shunts.
- **A seed from another trim code slowed the charge deck's operating point.** At tt the search at
  code 27 took 4.0 s with the .nodeset of the code 4 run against 2.7 s without, while the
  measurement seeded from its own search took 1.6 s against 3.4 s. Each code starts afresh and
  seeds its later decks from its first.

- **The relock at fast passed 2 µs when the buffers improved.** With the buffers' longer nmos pair
  and mirror (analog/ugb.spice, 2026-12-21), `make params` read the pump's charge gain near lock
  at fast as 2.59 to 2.70 (2.88 to 3.02 before) over 9.2 ps (5.1 ps), so bw_max_mhz fell from
  5.34 to 4.72 MHz and met its row, the mismatch samples' static phase fell to 33.0 ps and met
  its row, and two of the logic's five misses at fast went. The relock at fast rose from 1.99 to
  2.11 µs, because its last settling is the loop's and the bandwidth at fast is now lower. The
  buffers are kept; the relock row stands on signoff/pending with what is left to shorten.

- **The CM loop's margin fell below 60°.** `make bench-cmfb` on 2026-12-21 read 52.6°, 53.7° and
  50.3° at tt, slow and fast with the buffers of that morning, and 52.8°, 53.9° and 50.4° with the
  lower-offset buffers, against 64.4°, 65.2° and 62.1° on 2026-12-20. The pump's reference and
  trim changed between the two days; which change moved it is not yet traced, and no fix is made
  (signoff/pending, cm-margin).

- **CM loop margin below 60° at the low codes.** With the pump back at 47 µA and its buffers'
  RC dummies, benches/cmfb.sp read 52.8°, 53.9° and 50.4° at tt, slow and fast with the pump held
  on at trim 16. The pole at cmc falls with the code because the cmc diode and the sinks scale
  with the trim, so trim 4 was lower still. 0.3 pF across each pair's degeneration puts a zero
  near 29 MHz, and the deck now runs at codes 4 and 27 with bgr's currents and vcm: 73.4° or more
  at every corner (doc/blocks/cmfb.md).

## Filter, preset and bias

- **lpf R 0.4 % low.** The segment length came from a hand fit. Each segment is 0.05 µm longer.
- **Loaded lines' C2 2.39 pF against 2.25 pF.** The ring's steering gates (0.39 pF) and the
  pump, buffers, CM amplifier and preset load each line, past the 0.45 pF allowance. The model's
  fit of the loaded lines gave C2 = 2.335 pF at tt with lpf at 1.80 pF, so the other cells add
  0.54 pF (lines_ac.sp, with the ring balanced at vd = 0, read 0.59 pF). lpf's C2 units are now
  23.72 µm, 1.715 pF per line (lpf.sp), and the loaded C2 is 2.251 pF. The model's phase margin at
  tt rose from 53.9 to 54.4° (60.2 to 60.6° with Icp alone).
- **Loaded lines' C2 2.44 pF against 2.25 pF.** The ring's steering gates (0.39 pF) and the
  pump, buffers, CM amplifier and preset (0.25 pF, the preset's release dummies included) load each
  line with 0.64 pF, past the 0.45 pF allowance. The filter for 1050 MHz/V drops the allowance and
  trims its own C2 to what the loaded line leaves of 2.95 pF (below).
- **Loaded lines fitted near 0 V.** lines_ac.sp left the lines to the idle pump, so they floated
  and the 1 TΩ shunts held them at 0.04 V at tt. The loads read 0.684 pF there against 0.634 pF
  at VCM, and with the filter for 1050 MHz/V the operating point failed at slow after 330 s of CPU
  (the ring's reference HBT). lpf_preset.sp lost its operating point at tt with the new cell for
  the same reason (a singular matrix behind the open switches). Both decks now hold the lines at
  VCM through 1 MH inductors, which the admittance leaves out exactly, and converge at every
  corner without a nodeset. lpf's C2 units were trimmed on the corrected figure (27.62 µm, loaded
  C2 2.950 pF at tt).
- **preset_bgr.sp stopped at slow on the 61.7 pF filter.** The settle from 2 V took longer than the
  deck's 300 ns window, so its measure failed. The windows are 0.5 µs and 1.5 µs now.
- **Preset settle from 2 V at 402 ns at slow with bgr (open).** On the 61.7 pF filter, against
  150 ns (234 ns on 47 pF). The zero group's nmos switches have little drive at VCM = 1.5 V at slow.
  The logic's 50-cycle wait before the first trial after a move still covers it (doc/logic.md).
- **690 µA through vcm during a preset.** Bare transmission gates conduct unevenly at 0.2 and 2.2 V.
  5 kΩ ties in series, with the switch on the vcm side, bring the peak to 125 µA.
- **Plates read 80 and 84 fF off.** One four-finger short put its drain diffusion on one plate. Two
  mirrored halves now.
- **Step to +ΔV 292 ns at slow.** The nmos switch to vcmp had 1.0 V of gate drive. It is twice as
  wide, 248 ns at slow.
- **V-to-I latched off at −40 °C.** Its cascode bias came from its own output. It now comes from
  the core.
- **VBG rejection 15 to 18 dB above 5 MHz.** Three couplings in turn (the V-to-I input overlap,
  Q2's collector-base capacitance, M5's drain). Cascoded input pair, npn cascodes, M5 at 2/2 µm.
- **Levels took 3.5 µs to start, and a 10 pC dump took 190 ns to recover.** Large capacitors on
  slow bias nodes and a shared ladder. Smaller capacitors, a 40 µA V-to-I tail, and a ladder of
  the levels' own.
- **bgr operating point failed at −40 °C.** The HBT thermal node returned NaN. Self-heating is off
  in the core devices, the start-up gate is clamped, and the cell carried a .nodeset, which has
  since moved to the decks (below).
- **bgr's core fell over at fast.** Fifteen PTAT copies hung straight on c1, inside the core loop,
  and a transient from the operating point ran down to zero current. One copy now carries the PTAT
  current out to a distribution of its own (nptat, pptat).
- **PTAT outputs at 13 to 15 dB of supply rejection.** pptat did not follow vdd25 above 1 MHz and
  the copies had no source resistors. 10 pF from pptat to vdd25, 13 kΩ source resistors and a
  smaller ibias0 cascode (its drain junction to vdd25 set the rejection at 20 MHz) bring icp_ref
  and ibias0 to 24.5 dB at 1 MHz and 32 dB and more from 5 MHz. The rest at 1 MHz is the Brokaw
  core's own PTAT current, which follows the core loop's supply ripple there. A filter slow enough
  to remove it (a 20 pF pole near 0.8 MHz on nptat gave 32 dB) held the PTAT outputs 3 µs at
  start-up, so it is not in the cell.
- **bgr decks failed their operating point after the .nodeset left the cell.** The decks carry the
  guess now, with the nodes near vdd25 written below it. preset_bgr.sp converges from the guess with
  the 1 TΩ shunts it carries. bgr_drive.sp's operating point under a steady level load did not
  converge at slow, swept out from zero or not, so the deck steps the load in a transient from the
  unloaded working point and reads each level after a 3 µs hold (the same shifts as the sweep at tt
  within 0.5 mV).
- **bgr_pin.sp took 9 minutes of CPU at slow.** At slow the DC sweeps of the pins fail Newton at
  each point and go through gmin and source stepping (4.7 s for the whole deck at tt). ibias0's pin
  is now ramped at 0.1 V/µs in a transient, which reads 2.17 V at tt as the sweep did, and the run
  at slow finishes in 562 s of CPU, most of it in the sweep of icp_ref's and ibias1's pin. That
  sweep is left as it is because the deck is not part of CI.

- **A PTAT pump reference left the loop gain after calibration on the calibration's temperature.**
  icp_ref came from bgr's PTAT distribution (15.6, 20.0 and 25.8 µA at −40, 27 and 125 °C) so that
  Icp·Kvco holds at a fixed code, but the trim sets the code from the counted Kvco alone and the
  preset's ΔV comes from VBG. A calibration at 125 °C then leaves the loop gain ×1.33 and one at
  −40 °C ×0.78, and the model with Icp alone read the bandwidth at fast 22 % low. icp_ref is a
  VBG/R copy again (19.99 µA at tt, bgr.sp), and only the ring's bias is PTAT. A PTAT Icp would
  need ΔV made from the same PTAT mix (icp-ptat-trim on signoff/pending).

## Logic

- **Count errors at their worst sign were too small.** The event model first read each ±ΔV count as
  the floor or the ceiling of the exact count, which is off by no more than the fractional part, so
  the high case read only 0.82 count high. Each count is now moved one count from its nearest
  integer on the side that hurts, 1.8 to 2.2 counts on the difference.
- **The logic bench's fcount run took 458 s.** The deck clocked the transistor fcount at 0.8 GHz
  from 0 to 1.5 µs. The clock now runs only around the first count, at 0.6 GHz (the ÷4 clock of a
  2.4 GHz ring), and the run takes about 240 s.
- **A fast ring read as a slow one for the first cycles after release.** The first fb edge lags
  ref by the fb path delay (1.2 ns), so the pump first drives up even when the ring is fast. The
  event model's sign test now looks 40 cycles after the release.
- **The preset settles in 0.35 to 0.68 µs with bgr's level buffers (open for the preset).** The
  model bench's preset deck, with bgr and every cell on the lines, takes 336 ns at slow to bring C1
  from 2 V off to 1 mV, and 680 ns for the step from vd = 0 to +ΔV, as vcmp − vcmn sags 57 mV and
  recovers. benches/preset.sp, with ideal levels behind 500 Ω, reads 30 ns. The plan allows
  150 ns. The logic started a Kvco count 0.51 µs after a ±ΔV preset, which left the count
  difference 0.13 % low at slow. It now waits 70 cycles (0.71 µs), which leaves 0.02 % and adds
  0.4 µs to every calibration.
- **The event model took one preset time for every move.** The fitted set's settle_s held the
  larger of the two preset figures, the step to +ΔV (349 to 680 ns), and the event model read it as
  the time from 2 V off to 1 mV. A ±ΔV step therefore settled with a time constant 25 % short,
  and a move to vd = 0 two to five times too slowly. The set now holds both figures (settle_s
  from 2 V off into vd = 0, step_s from vd = 0 to +ΔV), written by model/fit.py, and the event
  model takes step_s for ±ΔV and settle_s for vd = 0.
- **wake_band_lost found no band to move to at slow.** At slow the cold start at M = 7 picks band 7
  and locks at vd = −0.16 V, and the case let the ring slow down, so it needed a band above 7 and
  stopped at its own guard before the wake. The set-up was at fault, not the logic. When the old
  band is 7 the ring now speeds up until band 7 misses 2.8 GHz by 3 % at −0.3 V, and the case
  requires a band below it. At slow the relock times out, the search finds band 6, and the loop
  locks 10.95 µs after the wake.
- **The loop gain after trim read +17.6 % at fast, M = 7.** The check compared Icp·Kvco/N with
  47 µA·800 MHz/V/32. Icp follows VBG over an rppd resistor, so at fast it is 13 % above typical at
  every code while the filter's R is 10.5 % below, and the product Icp·R, which sets the bandwidth
  with Kvco/N, stays within 2 % of the design point. The trim cannot see Icp and is not meant to.
  The check now takes Icp·R·Kvco/N against 47 µA·6.5 kΩ·800 MHz/V/32 and reads +5.5 % for that
  case. Neither the RTL nor the event model was wrong.
- **The fcount run still took 240 to 310 s.** Nearly all of it went into the 216 cycles of ck,
  about 73 time points each, at about 18 ms of CPU per point in the kit's MOS models. The clock
  now runs in two bursts of 20 cycles, one across each edge of the count window, and the run
  takes 63 s. A measured en edge 1.07 ns after its ref edge showed d_cosim's 1 ns output delay,
  which the placement of the bursts now allows for.
- **Eleven cases miss with the pump current at 0.43 of the plan's (open).** At fast, cold_start
  and count_error_lowest_kvco read the loop gain g·Icp·R·Kvco/N after trim at +18 to +27 %
  against ±17 %, because g is 2.7 to 2.8 there against 2.1 at tt. At slow, cold_start at M = 8,
  standby_during_search and restart_during_search end at vd = 0.300 V, just past the 0.3 V check,
  with band 7's lock point at 0.29999 V. The same slow set with the first pump current and no
  charge gain passes every case, so the lower loop gain leaves vd just above the lock point when
  the flag rises. The check first read Icp alone (−55 % everywhere) and now reads g·Icp.
- **The bias wait missed bgr at slow and fbreg's allowance.** The logic waited 1 µs after reset.
  bgr's ibias0 reaches 1 % in 1.16 µs at slow and its levels in 1.14 µs (bgr_start.sp), and fbreg's
  row lets vq12 come up to 1 µs after VBG, so the first trial could count a ÷4 clock whose bias or
  rail was still moving. The wait is 150 cycles now, with vq12 measured at 0.64 to 0.80 µs.
- **The 70-cycle Kvco wait was short for the larger C1.** On 30.85 pF between the plates a step to
  ±ΔV through bgr reaches 1 mV in 0.91 µs at slow and 0.98 µs at slow and −40 °C, and with 70
  cycles the count difference read up to 0.22 % low of the 0.26 % left in its budget. The wait is
  100 cycles, which leaves 0.04 %.
- **A release at 1 mV put cold start past 10 µs.** After the −ΔV count the release level could be
  +ΔV, a 2ΔV move through bgr that takes 1.08 µs to 1 mV at slow and 1.29 µs at slow and −40 °C,
  and the lines' common mode swings by up to 190 mV on the way. Waiting for it gave 10.39 µs of
  cold start on the design set. The count on the lock point's side of vd = 0 now comes last, so the
  release moves the preset at most to vd = 0 through its own shorts (0.43 µs at worst), the move
  starts at the check with the trim worked out during it, and cold start is 9.23 µs.
- **make logic's fcount run found no en edge after the bias wait changed.** The run placed the
  clock bursts around the first trial at 1040 to 1360 ns, and the longer wait moved it to 1540 to
  1860 ns. The bench's window, bursts and read cycles follow it now.

## Crossings of the corners

`make crossings` ran each block's bench at slow and cold, fast and hot at 5 % low rails, and the
passives at their slow corner against fast transistors and the reverse (doc/crossings.md). Every
run completed and the project's rows on pfd.sp and ring_band.sp held. The misses below are
against the budgets in doc/blocks and are open.

- **bgr's VBG 2.2 % low at fast and hot with low rails.** 1.1733 V against 1.2 V ± 2 %, and
  1.214 V at slow transistors with fast passives. Not yet traced.
- **Level shifters drop a 150 ps pulse at slow and cold.** outb passes nothing and out 36 ps, and
  with slow transistors and fast passives both pass nothing. A 250 ps pulse comes out 197 ps and
  166 ps there, as at slow. The PFD's reset pulse is 326 to 329 ps at those crossings.
- **cml2cmos moves 772 ps/V of vdd12 at slow and cold,** twice its 396 ps/V at slow, against
  35 ps/V for the whole feedback path.
- **Ring's static vdd12 sensitivity −42400 ppm/V in band 0 at slow and cold** against 200 ppm/V
  (ring_band.sp). The band-switch gates ran from vdd12 through their filter. With the drivers on
  vsw the ring reads at most 33.9 ppm/V static and 52.3 ppm/V at 1 MHz over the four crossings.
- **Pump source output resistance 1.5 to 2.0 MΩ at trim 16 and 0.15 to 0.23 MΩ at trim 31** at
  the two hot crossings against 1 MΩ, with 39 to 49 pA of line leakage at 125 °C.
- **CM loop phase margin 56.0° and 56.6° at the two hot crossings** against 60°, and the ugb's
  least phase margin 52.3° and 50.7° there (55.3° at fast).
- **div2's wake figure reads −0.03 ns at slow and cold.** The bench takes the supply current 4 to
  6 ns after pd falls as final, which there is 0.24 µA against 5.4 µA at tt, so 90 % of it is
  reached at once. The figure is not a wake time at that crossing, and the bench needs a longer
  window or a check that the cell has woken.
- **fbreg sags to 0.864 V at twice the path's load at slow and cold (open).** fbreg.sp at slow
  transistors and −40 °C (`signoff sim` on a scratch configuration of that crossing, 2026-12-21)
  reads vq12 1.179 V at the path's current but 0.864 V at twice it, an output resistance of 641 Ω
  against 66 to 110 Ω at tt, slow and fast. Its start is unaffected (0.75 µs). Not yet traced.

## Feedback path and its regulator

- **vq12 followed bgr's start to 1.9 V.** The first fbreg took its tail current from the pair's
  common source, so with vbg overshooting to 2 V during bgr's start the regulator drove vq12 after
  it. The tail now comes from vq12 itself, with a small start current from vdd25 that is switched
  off once vq12 is up, so vq12 rises at about 2 V/µs and peaks at 1.18 to 1.23 V.
- **vq12 stayed at zero.** The start current and the resistor from vq12 fed one diode, and at
  vq12 = 0 the resistor drained the start current. Each now has its own diode.
- **bgr started 0.1 to 0.8 µs later behind fbreg.** A 0.5 pF filter at the pair's vbg input, and
  a pair with four times the gate area, drew charge from bgr's reference node while it started.
  The filter is gone and the pair is 10/0.5 µm.
- **Rejection 31 dB near 5 MHz.** The pass gate follows vdd25 and reached the vbg input through the
  pair's gate-drain overlap, moving ref by 3 to 6 % of vdd25. The pair's drains are cascoded from a
  ground-referenced 1.5 V, for 39 dB or more from 1 to 20 MHz.
- **Phase margin 49° with no load.** The gate node's pole falls with the pass current, while the
  loop's gain does not. A zero from 39 Ω in series with 270 pF of the output capacitance and a
  50 µA bleed bring the least margin to 79° at slow.
- **Loop gain read with the wrong sign.** Opening the loop at the sense gate alone left the tail
  bias through Rb closed, a positive loop with a gain above 1 on its own. benches/fbreg_loop.py
  opens the sense gate, Rb and the start switch together.
- **Path bench operating point.** With bgr, fbreg and the path in one deck, Newton, gmin and source
  stepping all failed, and ngspice's transient operating point failed at bgr's core in two runs of
  three. benches/fbpath.sp starts every run from zero supplies instead.
- **Path bench stopped in bgr's core.** "Timestep too small" in bgr's Q1 came in about a quarter of
  the runs while the converter and divider woke during bgr's start, with steps above 1 ns, when the
  extra load was switched off, and in the quiet phases with the clock parked at its mid level,
  where the converter and divider wander. The bench holds pd high outside the clock bursts, limits
  the step to 1 ns, leaves the extra load on to the end and steps vdd25 up by 50 mV over 100 ns.
  Its five runs since, at the three corners and under signoff at slow and fast, ran through.
- **Path delays quantised to 1 ps.** ngspice keeps a measured time to seven digits, 1 ps at 1.6 µs.
  Delays are now read as trig and targ pairs.
- **Path delay moved by 7 ps between two bursts at slow.** In lock the later of the PFD's up and dn
  outputs races the reset mask, so its rising edge depends on where the mask falls. The bench reads
  the PFD's two flip-flops, after which both sides are the same.
- **The clock source shorted the PFD's dn output.** The CML source's nodes were named dp and dn.
  They are ip and in now.
- **Feedback path 64 to 122 ps/V of vdd12 against 35 ps/V.** benches/fbpath.sp at slow, tt and
  fast, with vq12 taking no part. The PFD's fb input saw an edge ending at vq12 while the ref edge
  ended at vdd12, so the first gate on each side moved differently with vdd12. A larger fb
  reservoir in divm (0.5 pF) left slow at 125 ps/V, and faster PFD input stages in a copy of the
  PFD gave 87 and 46 ps/V at slow and fast. divm's output now reaches the PFD through a kit buf_4
  on vdd12, matched to the one that drives ref. Its first stage pulls down from vdd12 with a gate
  drive fixed by vq12 and slows as vdd12 rises, its second stage speeds up, and the two nearly
  cancel. The path reads 14.3, 15.6 and 18.9 ps/V at tt, slow and fast.
- **Path bench 108 s of CPU at slow.** The 1 MHz sine on vdd25 took 1.4 µs of the 4.3 µs run at
  a 1 ns step. The sine is gone, the run ends 0.7 µs after the vdd25 step (70 s at slow), and the
  1 MHz transfer of bgr with fbreg is read by AC in benches/fbreg.sp. Moving the bursts 0.2 µs
  earlier as well stopped the run at fast in bgr's Q1 at the first wake, so they stay where they
  were.
- **Path bench read no figure after a change.** Measures on v(vdd25) and a new current probe
  failed at all three corners because the deck's save list did not hold them, and signoff
  reported the row as not measured. The probe is gone again, because a 10 ns burst draws much of
  its charge from vq12's capacitors and the burst average did not give fbreg's power.
- **fbreg.sp operating point with bgr powered.** The AC copy behind bgr made gmin and source
  stepping fail, and ngspice's transient fallback left the quiescent current 5 µA off. That copy
  is powered only for the AC run.
- **Model path deck read vq12 following vdd25 at 0.35 V/V.** The AC run took its operating point
  with the clock parked, where the converter's AC-coupled stages sit at their trip points as
  amplifiers and the clock's common mode follows vdd25. fbreg itself regulated there (1.182 V,
  0.41 mA from vdd25 at slow). The AC run now holds pd high, so it reads fbreg's own transfer,
  0.0085 to 0.0091 V/V.
- **vq12 peaks at 1.47 V during the start at fast transistors with slow passives (open).** Seen in
  benches/fbreg.sp at that crossing only, 0.27 V above the final value. At the other crossings
  and corners the peak is 1.15 to 1.23 V. Not yet traced.

## PFD and level shifters

- **The PFD and shifters stretched the width difference.** benches/pfd_transfer.sp on the cells
  of 2026-12-20 read the difference of the up_h and dn_h widths at 1.35, 1.61 and 1.26 times a
  5 ps offset at tt, slow and fast, falling to 1.04 to 1.12 at 300 ps. A pulse's end is a
  transition that starts from whatever level each node reached while the pulse lasted, and few
  nodes had settled within a 235 ps lock pulse. The kit nor2 pulled up through two 2.24 µm pmos in
  series, the inverter behind it drove about five times its own input, and up was still 80 mV
  below the rail 20 ps before the mask at tt. In the shifter the 1.2 V-gated hv stages were still
  mid-swing when a 250 ps pulse ended at slow. A wider pulse ended from a more settled level, and
  later. Every stage now drives about three times its own input, the mask gate is a nand behind
  a small inverter on Q_N, and the shifter pulls down through cascoded thin-oxide nmos. The
  transfer is within 3.0 % of 1 at every corner (doc/blocks/pfd.md).
- **A shared mask line coupled up and dn.** With one inverter driving both gates' mask inputs,
  the edge of one gate's output kicked the line and moved the other gate's start by ±0.035 ps at
  5 ps of offset, a slope that appears only near zero offset. Each gate then got its own kit
  inv_1, whose fall followed its own gate's state and put 0.09 ps of the end into the difference
  at slow. The two mask inverters are now lv devices of 4/2 µm, above twice their gate's input.
- **upb's first inverter drove six times its input.** A 2/1 µm inverter into the pass gate and a
  12 fF inverter gave upb 8 % more width difference than up at tt. It is 6/3 µm now.
- **Reset pulse 326 ps at tt with four mask inverters.** The nand's 2 µm mask pmos and the
  inverters' own loads made the end path slow, which would have put slow near 450 ps against
  400 ps. Two inverters and a 4 µm mask pmos give 245, 343 and 181 ps at tt, slow and fast.
- **Lock window edge below 0.25 ns at fast.** The new gate delays the sampled pulse by one stage,
  and with the 21 µm resistor lkd read high at 0.25 ns at fast (pfd_lkd.sp). The resistor is
  22 µm now.
- **Cross-coupled shifter with cascoded pull-downs did not flip.** Its 2 µm pmos could not lift
  the other side against the 12/5 µm output inverter within a 250 ps pulse at slow, and with casc
  at 2.1 V a floating foot node rose to 1.67 V, above what a thin-oxide device may see. casc now
  comes from an lv pmos diode on vdd12, and the stage has no latch.
- **Two equal shifter paths drew current outside the pulse.** Driving outb's stage from inb
  directly leaves its pmos weakly on whenever inb is high, 97 % of the time in lock, and the
  shifter took 457 µW at slow. outb's stage takes the complement of inb through an lv inverter,
  so both stages draw current only while in is high.
- **Plain 1.2 V-gated hv pull-downs were too slow at slow.** With 40 and 48 µm hv nmos the
  shifter's delay was 220 ps at slow, a 150 ps pulse was lost, and the transfer at 250 ps was
  1.30. The cascoded thin-oxide pull-downs give 183 ps and pass 150 ps.
- **PFD and shifters 547 µW at tt against 0.5 mW.** The first cascoded shifter (36 µm cascodes,
  22 and 20 µm pmos) took 175 µW each (pfd_timing.sp). The cascodes are 28 µm, the pmos 14 and
  18 µm, and the PFD's final drivers 16/8 µm, for 491 µW. The transfer at slow went from 1.0 %
  to 3.0 % off.
- **out and outb crossed 31 ps apart at slow.** With a 4 µm pull-down in the out inverter, out
  fell late at the end of the pulse, and the pass gate of 3/6 µm in outb's path set outb early.
  The inverter's nmos is 6 µm and the pass gate 2.5/5 µm, for −21 to +27 ps at the corners and
  crossings.
- **Transfer bench: measures failed at slow.** At fb +300 ps the up_h pulse ended after the
  13.5 ns stop. The runs stop at 14.5 ns. The first version also indexed a vector by an element of
  another in a let (diff_out[state[2]]), which ngspice does not parse, so the index goes through a
  vector of its own.
- **out's 10/6 µm inverter left the top of its edge slow.** Into the pump's gates the last 0.25 V
  of out took about 50 ps at tt, and the pump's nmos sink switches, a few hundred mV above their
  threshold, follow it with their sources. Through the pump that edge alone added 0.14 to 0.18 to
  the charge slope near lock at tt and code 4 (doc/blocks/cp.md). The inverter is 20/12 µm.
- **A 30 µm out pull-up alone stretched out against outb.** The larger inverter loaded gate_out
  and raised its own threshold, so out fell 81 ps after outb rose and its pulse was 74 ps longer
  than outb's at tt, against 30 ps. The pump read well with it, partly because of the longer out
  pulse. gate_out now has a 40 µm cascode and a 20 µm pull-up, the inverter is 20/12 µm, and
  outb's lv inverter pmos (6 µm) and pull-up (14 µm) retime outb, for 7 to 27 ps at the start and
  16 to 22 ps at the end over the corners (scratch copy of the pump bench's deck).
- **The retimed shifters cost power and slow margin.** With the 20/12 µm out inverter and its
  retimed stages, pfd_timing.sp reads 570 µW for the PFD and both shifters in lock at tt (508 µW
  before, both over 0.5 mW), pfd_transfer.sp 6.4 % off at slow (over 5 %), and lvshift.sp loses a
  150 ps pulse at slow and has outb rising in 95 ps there. These are open (doc/blocks/lvshift.md).
- **A 40 µm out pull-up read worse at slow than 30 µm.** The larger gate load slowed gate_out, and
  the pump's slope near zero at slow and code 4 rose from 1.13 to 1.18 in a scratch copy of the
  pump bench's deck.

## Pump

- **The charge bench's first runs stopped with "timestep too small".** Two causes. When the
  zero-charge offset came out as −0.01 ps, the up and dn edges were breakpoints 0.01 ps apart; the
  offset is now rounded to 0.1 ps. With abstol = 1e-15 the Newton iteration on the zero-volt line
  probes did not converge at some pulse edges (trouble at vqn#branch); benches/cp_charge.sp runs at
  reltol = 1e-5 with the default abstol.
- **The charge bench read a stand-in pump 3 to 50 % off at ±5 to ±20 ps.** An ideal pump of
  behavioural sources switches within about 2 ps and read 1.45 at ±5 ps with a 50 ps step limit.
  On the transistor pump the ±5 ps figures moved by up to 3 % between 20, 10 and 5 ps of step and
  by 1.0 % between 5 and 2.5 ps, so the bench runs at 5 ps and its unit test runs the stand-in at
  1 ps.
- **Cross-coupled gates for make-before-break tripled the charge near lock.** A NOR pair on each
  pmos pair and a NAND pair on each nmos pair made each switch wait for its partner, but hv gates
  driving a switch and the partner's input did not finish within the 250 ps overlap (the pmos dummy
  gate reached 0.9 V), so the current split between line and dummy for most of the pulse and the
  charge rose 3.0 Icp per unit of offset at ±5 ps, code 4, tt (50 ps step limit). Skewed
  inverters on each gate (1.11 against 1.05 for the direct drive at the same step) and two-stage
  buffers with a skewed first stage (1.16 and 1.25 against 1.04 at a 20 to 25 ps step) were worse
  as well. The switches stay on the shifters' outputs (doc/blocks/cp.md).
- **Output resistance 0.26 MΩ at slow, trim 27.** With 128 µm sources and 10 µm pmos switches the
  source cascode had 41 mV at a 1.9 V line and 74 µA, and the 48 µm sinks had 0.24 V at 0.6 V. The
  sources and the reference grew by 1.5 times, the pcasc diode from 8 to 20 µm, the pmos switches
  to 16 µm and the sinks to 72 µm, which gives 1.42 MΩ (source) and 1.21 MΩ (sink) there. A 28 µm
  pcasc diode left the sources too little and read 0.68 MΩ.
- **Line leakage 125 pA at slow with half-size dummies on the lines.** Dummies of half the switch
  width, driven in the opposite phase, added their source and drain junctions to each line. They
  moved the charge curve by about −2 % at every offset without narrowing it (tt, code 4: 0.941 to
  1.033 with them, 0.961 to 1.051 without), so they were taken out, and the leakage is 62 pA.
- **Pump wake 334 ns at slow.** The 1 pF decoupling on ncasc charged from Icp/8 and the one on
  pcasc from the exponent's 8 units. The cascode capacitors are 0.5 pF and ncasc is now fed with
  Icp/4, which gives 176 ns.
- **The ugb bench failed on its settling measures.** Behind the pump's 1 kΩ and 1 pF, the buffer's
  error after the 88 µA step stayed below +3 mV, so the measure of the last crossing of +3 mV
  failed. The settling time is now the last time outside ±3 mV in each window.
- **ugb margin 60.6° at slow with the dummy RC.** The 1 kΩ in series with 1 pF loads the output
  below the crossover. The Miller capacitor went from 0.29 to 0.33 pF, which gives 64.5°.
- **Through the PFD and shifters the pump delivered 1.35 Icp per unit of offset near lock.** The
  pump bench at tt read 1.09 to 1.35 at code 4 and 1.00 to 1.22 at code 27 on the cells of
  2026-12-21, while cp_charge.sp and pfd_transfer.sp each read within a few per cent of 1. The
  switch edges leave charge on src and snk at the start of each pulse, and it reaches the line
  only while the switch stays closed. The nodes take 100 to 200 ps to settle, longer than a lock
  pulse lasts after its edges, so the longer pulse of a pair carried more than Icp·x. The
  shifter's slow out edge set most of that charge and the equal line and dummy pmos the rest. The
  shifter's out inverter is 20/12 µm and the dummy pmos 10 µm (doc/blocks/cp.md, Through the PFD
  and shifters).
- **Narrower pmos switches cost output resistance.** All four pmos switches at 8 µm took the curve
  to 1.17 near zero, but the source's output resistance at slow and code 27 fell to 0.54 MΩ
  (cp.sp), against 1 MΩ. Only the dummies are narrower.
- **Wider nmos switches made the curve worse.** At 12 µm the curve read 1.40 near zero and 1.28 at
  100 ps, against 1.41 and 1.22 at 4 µm, because the larger gate load slowed out.
- **Making the nmos pair make before it breaks made the curve worse.** With clean ramps, outb's
  fall delayed by 39 ps or more past out's rise read 1.27 and 1.17 at ±5 and ±100 ps against 1.16
  and 1.09, because the pmos pair then breaks for as long.
- **12 µm dummies left slow at 1.136.** The pump bench read 0.93 to 1.14 over the corners with
  12 µm dummy pmos. With 10 µm the slow corner comes down and fast code 4 at 300 ps comes to about
  0.91.
- **A hold capacitor on xcp.cmc held nothing.** In a scratch copy of the charge deck, cmc is a
  port of cp, so xcp.cmc named a node that does not exist, and ngspice made a new floating one.
  The copy read the same as the original. The hold goes on the outer net.
- **The pump bench's code 4 slopes carry 3.8 % from the CM amplifier's offset.** The charge deck
  starts the lines at VCM, where the cmfb's output is not zero: its pmos output mirror works at
  about 1.8 V of drain voltage against 1 V at its diode. cmc sits at 0.6847 V against 0.6798 V on
  the pump's own reference, the sinks run 7.7 % above nominal at code 4, and the CM loop does not
  move cmc noticeably within the deck's cycles. This is open with the cmfb and the bench.
