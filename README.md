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

RESULTS_TABLE

## Using it

The tools needed are ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, GNU
make, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on signoff/pending.

The main job, the loop at N = 32 at the typical corner, printing its lock figures:

    make loop

The tests as CI runs them (the unit tests of the measurement code, then `signoff run
signoff/sporl.toml`, whole, followed by signoff/pending):

    make test

Other targets: `make bench-NAME CORNER=tt` runs one block bench (benches/NAME.sp), `make
loop-full` runs the whole loop on transistors alone for 1.5 µs, `make loop-behavioural` runs the
loop on the behavioural stand-ins of tests/behavioural, and `make plots` draws the tuning curves
and the lock transient into doc/plots.
