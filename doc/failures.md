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
- **The logic lost lock in the settling run.** In a trial settling run at tt with the logic through
  d_cosim (2026-12-21, the run alone, with the codes of doc/loop_tt.md), q was held at 0. The logic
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

## CI

- **CI failed on a new machine.** .ci/run installed apt packages without apt-get update, pinned
  versions that the registry no longer served, and installed python3-venv for Debian's python3
  while the Makefile built its venv with whatever python3 came first on PATH (a pyenv shim that
  needs HOME). It now updates first, installs make, python3.13 and python3.13-venv unpinned, and
  the Makefile builds the venv with /usr/bin/python3.13 and pip without its cache.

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
  with the step. At 20 ps the trapezoidal run agrees with gear within 2 %.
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

- **Ring drifts −804 to −1168 ppm/K at a fixed code (open).** benches/ring_drift.py at typical, −40
  to 125 °C. Holding device groups at 27 °C one at a time (each device's own temperature offset)
  split it in band 5 into the ring's tail mirror (−407 ppm/K), the switching HBTs themselves (−493),
  bgr's bias (−69) and the loads (−58). The tails run at 2 to 6 times the reference emitter's
  density, and the difference in Vbe grows with temperature against only 0.13 V of degeneration, so
  the fast tail falls 1130 ppm/K. A better mirror removes only its own share, so the fix is a ring
  bias that rises about 3400 ppm/K (5.5 PTAT units less 0.5 fixed). In a scratch copy of bgr that
  gave +80, +40 and −31 ppm/K in bands 0, 5 and 7 at vd = 0, but Kvco then fell from 1374 to 751
  MHz/V over temperature, and with Rdeg in rhigh vd = ±0.3 V still read −124 to +236 ppm/K. The fix
  is not in analog/ yet; ring-drift stays on signoff/pending.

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

- **Near lock the PFD and pump deliver 1.7 to 2.2 times Icp per unit of offset (open).** The
  model bench's PFD and pump deck reads the net charge per cycle at fb offsets of 0, ±10, ±100 and
  ±250 to ±450 ps. Around the zero of that curve the slope is 1.74 Icp at tt, 2.02 at slow and 1.89
  at fast, while beyond 250 ps it is Icp. The level shifters pass a pulse difference about 1.4
  times wider (at slow, ±10 ps at the PFD gives +9 and −22 ps at the switches) and the current
  overshoots in pulses this short. With it the model's bandwidth is 7.0 to 8.2 MHz and its phase
  margin 49 to 55°, against 3.7 to 4.0 MHz and 60° with Icp alone. A fix lies in the level shifters
  (out and outb matched, the reset pulse passed whole) or in a trim that aims at g·Icp.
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

## Filter, preset and bias

- **lpf R 0.4 % low.** The segment length came from a hand fit. Each segment is 0.05 µm longer.
- **Loaded lines' C2 2.39 pF against 2.25 pF.** The ring's steering gates (0.39 pF) and the
  pump, buffers, CM amplifier and preset load each line, past the 0.45 pF allowance. The model's
  fit of the loaded lines gave C2 = 2.335 pF at tt with lpf at 1.80 pF, so the other cells add
  0.54 pF (lines_ac.sp, with the ring balanced at vd = 0, read 0.59 pF). lpf's C2 units are now
  23.72 µm, 1.715 pF per line (lpf.sp), and the loaded C2 is 2.251 pF. The model's phase margin at
  tt rose from 53.9 to 54.4° (60.2 to 60.6° with Icp alone).
- **Loaded lines' C2 2.44 pF against 2.25 pF (open).** The ring's steering gates (0.39 pF) and the
  pump, buffers, CM amplifier and preset (0.25 pF, the preset's release dummies included) load each
  line with 0.64 pF, past the 0.45 pF allowance. lpf's own C2 is to come down from 1.80 to
  1.61 pF once the model can confirm the phase margin.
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
  in the core devices, the start-up gate is clamped, and the cell carries a .nodeset.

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
  (ring_band.sp).
- **Pump source output resistance 1.5 to 2.0 MΩ at trim 16 and 0.15 to 0.23 MΩ at trim 31** at
  the two hot crossings against 1 MΩ, with 39 to 49 pA of line leakage at 125 °C.
- **CM loop phase margin 56.0° and 56.6° at the two hot crossings** against 60°, and the ugb's
  least phase margin 52.3° and 50.7° there (55.3° at fast).
- **div2's wake figure reads −0.03 ns at slow and cold.** The bench takes the supply current 4 to
  6 ns after pd falls as final, which there is 0.24 µA against 5.4 µA at tt, so 90 % of it is
  reached at once. The figure is not a wake time at that crossing, and the bench needs a longer
  window or a check that the cell has woken.

