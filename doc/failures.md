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
  bgr's core, as the deck changed), after a NaN in the thermal-node limiter. The same ring bench
  with gear ran through. Gear at 10 ps reads the ring 1.3 % slow at vd = +0.3 V, and at 5 ps within
  0.23 % of the 4 ps trapezoidal bench, so a transistor run that fails this way is repeated with
  gear at 5 ps, and the loop prints check_gear or full_gear.
- **Loop seed failed at tt under signoff.** With signoff's netlist, whose cells come in another
  order, the seed deck's operating point failed in Newton and in every stepping, while the same
  deck with the project's netlist converged. The seed now retries with gmin = 1e-10, and its point
  still seeds the real deck, which converges from it with the default gmin.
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
- **Sinks 19 % low.** The cmc diode had a different finger width from the sinks. It now matches.
- **Pump output resistance 0.49 MΩ at slow, 0.42 MΩ at trim 31.** Cascodes in triode at a 1.9 V
  line. Wider sources and cascodes and a higher cascode bias.
- **Pump wake read 219 ns.** A trapezoidal-rule artefact at the default tolerances. The pump's
  transient benches run at reltol = 1e-5.
- **ugb phase margin 19°.** Long devices put the first-stage poles low and the output stage ran at
  40 µA. Short devices, 240 µA in the output stage and a smaller Miller capacitor.
- **CM amplifier 55.6° with the pump on.** 20/1 µm output mirrors. 10/0.5 µm mirrors give 62°.

## Filter, preset and bias

- **lpf R 0.4 % low.** The segment length came from a hand fit. Each segment is 0.05 µm longer.
- **Loaded lines' C2 2.39 pF against 2.25 pF (open).** The ring's steering gates (0.39 pF) and the
  pump, buffers, CM amplifier and preset (0.20 pF) load each line with 0.59 pF, past the 0.45 pF
  allowance. lpf's own C2 is to come down from 1.80 to 1.66 pF once the model can confirm the phase
  margin.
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
- **Feedback path 64 to 122 ps/V of vdd12 against 35 ps/V (open).** benches/fbpath.sp at slow,
  tt and fast. vq12 plays no part. The PFD's fb input sees an edge ending at vq12 while the ref
  edge ends at vdd12, so the first gate on each side moves differently with vdd12. A larger fb
  reservoir in divm (0.5 pF) left slow at 125 ps/V, faster PFD input stages in a copy of the PFD
  gave 87 and 46 ps/V at slow and fast, and a ref buffer on vq12 gave 44 ps/V at slow. The fix
  needs the PFD's fb side on the quiet rail with a level-independent input, or a ref that does not
  follow vdd12. fb_path_vdd12 stays on signoff/pending.
