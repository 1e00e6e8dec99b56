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
- **Plan's Kvco window missed at the corners.** Kvco at the 3.2 GHz lock reads 767 MHz/V at slow
  (band 7) and 1405 MHz/V at fast (band 3), against 800 and 1300. Three designs were tried:
  Rdeg in rhigh with a T^1.4 bias (corner spread of Kvco/f 2.2×, scratch runs), a bias one third
  PTAT (1.7×, but its VBG/R share needed the low-compliance mirror above), and the PTAT bias that
  is in the cell (1.9×). The PTAT share that holds the drift is what widens the spread, because
  fast is cold and slow is hot.
- **vdd25 read 2400 ppm/V high in band 4 at slow.** osc first read vdd25 in a run stepping through
  the bands, and the charge a band change draws from vswf follows the outputs' level. vdd25 is now
  read band by band, each run from its own operating point.
- **bgr decks failed their operating point after the .nodeset left the cell.** The decks carry the
  guess now, with the nodes near vdd25 written below it. preset_bgr.sp also needs gmin = 1e-10, and
  bgr_drive.sp still fails at slow under a steady level load, swept out from zero or not.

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
