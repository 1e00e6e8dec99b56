# fbreg

fbreg is the feedback path's own supply. It regulates vq12 to bgr's vbg (1.2 V) from vdd25, and
cml2cmos's CMOS side and divm run from vq12 in place of vdd12. The PFD and fcount stay on vdd12.
Like bgr, fbreg has no power-down and stays on in standby.

The pass device is a 90/0.45 µm hv PMOS from vdd25. Its gate sits on a diode-connected copy
(1/75 of its width), so the pass current is a mirror of what the error amplifier leaves in that
diode, and the gate follows vdd25 at every frequency. The error amplifier is an hv NMOS pair with
vq12 on one gate and vbg on the other. The vq12 side drives a diode whose 4/5 mirror feeds the
gate node against the vbg side, which gives the gate node a gain of about 4.5 without making it a
high-impedance node. The output node carries 300 pF of thin-oxide MOS capacitance and is the
dominant pole.

## Ports

| port | use |
|---|---|
| vbg | bgr's 1.2 V reference through bgr's 20 kΩ, read by a gate only |
| vq12 | regulated 1.2 V to cml2cmos (its vdd12 port) and divm (its vdd12 port) |
| vdd25 | 2.5 V supply |
| vss | ground |

## Design

- vbg reaches the pair through 100 kΩ of rppd and no capacitor. A 0.5 pF filter there, and a
  pair with four times the gate area, held bgr's own start back by 0.1 to 0.8 µs, because bgr's
  reference node has only a few microamperes to spare during its start.
- The pair's drains are cascoded from a ground-referenced 1.5 V. Without the cascodes the pass
  gate, which follows vdd25, reached the vbg input through the pair's gate-drain overlap and held
  the rejection at 31 dB near 5 MHz.
- The tail current (about 30 µA) comes from vq12 through 65 kΩ into an NMOS diode. While vq12 is
  low a 2 µA start current from vdd25 feeds the tail instead, and an NMOS on vq12 takes it away
  once vq12 is up. The pass current is then at most 75 times the tail, so vq12 rises at about
  2 V/µs and does not follow bgr's start-up overshoot (vbg reaches 2.0 V at typical).
- 270 pF of the output capacitance sits behind 39 Ω. The zero near 15 MHz restores the phase that
  the pass gate's pole takes, and the other 30 pF on vq12 itself carries the clock-rate current
  peaks of the converter and divider. The capacitance is thin-oxide NMOS in inversion, which
  holds about eight times the capacitance of cap_cmim in the same area.
- A 24 kΩ bleed draws 50 µA. With the path in power-down nothing else loads vq12, and the pass
  gate's pole falls with the pass current.

The tail bias through Rb is a second feedback loop, and a positive one. The loop-gain bench
opens the error amplifier's gate, Rb and the start-current switch together for that reason.

## Results

All figures are from the schematic with estimated wire loads, from runs on 2026-12-21.
`benches/fbreg.sp` (`make bench-fbreg CORNER=...`) drives vbg from 1.2 V behind 20 kΩ and loads
vq12 with 3.2 kΩ for the path's running current. A second copy starts from zero behind bgr for the
start-up, and a third copy behind bgr gives the rejection of the pair by AC.
`benches/fbreg_loop.py` (`make fbreg-loop CORNER=...`, and bench fbreg_loop under signoff) opens
the loop and loads fbreg with nothing, with cml2cmos and divm at their operating point, and with
those and 3.2 kΩ more. The loop figures below are from `signoff sim signoff/sporl.toml
fbreg_loop --corner ...`.

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| vq12 with no load, 0.37 mA, 0.74 mA | 1.212, 1.183, 1.153 V | 1.216, 1.178, 1.138 V | 1.210, 1.187, 1.163 V | fbreg.sp |
| output resistance, no load to 0.74 mA | 82 Ω | 110 Ω | 66 Ω | fbreg.sp |
| quiescent current, power | 108 µA, 0.27 mW | 93 µA, 0.22 mW | 134 µA, 0.35 mW | fbreg.sp |
| power from vdd25 with 0.37 mA on vq12 | 1.18 mW | 1.08 mW | 1.31 mW | fbreg.sp |
| rejection of vdd25, static, 1 MHz, 20 MHz | 56, 54, 39 dB | 50, 49, 39 dB | 58, 56, 40 dB | fbreg.sp |
| least rejection, 1 to 20 MHz | 39.4 dB | 38.7 dB | 40.2 dB | fbreg.sp |
| behind bgr: rejection at 1 MHz, least from 1 to 20 MHz | 32.8, 32.1 dB | 35.6, 34.1 dB | 39.3, 33.5 dB | fbreg.sp |
| load step 0.37 to 0.74 mA and back: shift, overshoot, settling to 1 mV | 30 mV, 0 %, 99 and 91 ns | 39 mV, 0 %, 133 and 119 ns | 24 mV, 0 %, 77 and 72 ns | fbreg.sp |
| phase margin, no load, path, path + 3.2 kΩ | 82.1°, 106.8°, 110.5° | 78.9°, 104.6°, 109.2° | 86.3°, 112.1°, 114.7° | fbreg_loop.py |
| unity-gain frequency, same loads | 6.4, 5.7, 4.9 MHz | 4.8, 4.5, 3.9 MHz | 7.9, 7.3, 6.3 MHz | fbreg_loop.py |
| gain margin, same loads | 40, 38, 38 dB | 42, 40, 39 dB | 38, 34, 34 dB | fbreg_loop.py |
| bgr's vbg within 1 %, after the 100 ns vdd25 ramp | 0.69 µs | 0.61 µs | 0.61 µs | fbreg.sp |
| vq12 within 1 %, after bgr's vbg | 33 ns | 81 ns | 28 ns | fbreg.sp |
| peak of vq12 during the start | 1.184 V | 1.183 V | 1.233 V | fbreg.sp |
| CPU time of the deck | 49 s | 58 s | 66 s | fbreg.sp |

A phase margin above 90° comes from the output zero. The load steps settle without overshoot at
every corner. Behind bgr, vq12 follows vbg's own response to vdd25, which sets the rejection of
the pair from 1 to 20 MHz. The project's rows fbreg_start (at most 1 µs) and fbreg_phase_margin
(at least 60°) hold at the three corners.

## Crossings

`python benches/crossings.py --only fbreg --jobs 1` ran benches/fbreg.sp at the crossings of the
corners (doc/crossings.md has their conditions). Both rails are 5 % low at slow and cold and at
fast and hot. The runs took 37 to 46 s of CPU each.

| figure | slow, −40 °C | fast, 125 °C, low rails | fast, slow passives | slow, fast passives |
|---|---|---|---|---|
| vq12 with no load, 0.37 mA | 1.210, 1.179 V | 1.215, 1.178 V | 1.210, 1.184 V | 1.216, 1.181 V |
| quiescent power, power with 0.37 mA | 0.21, 1.06 mW | 0.45, 1.28 mW | 0.30, 1.26 mW | 0.26, 1.12 mW |
| least rejection 1 to 20 MHz, alone and behind bgr | 38.9, 33.4 dB | 37.7, 32.4 dB | 39.3, 34.2 dB | 39.5, 33.4 dB |
| load step: shift, overshoot, settling down and up | 34 mV, 0 %, 121 and 103 ns | 34 mV, 0 %, 108 and 107 ns | 27 mV, 0 %, 92 and 85 ns | 35 mV, 0 %, 110 and 100 ns |
| bgr's start, vq12 after bgr | 0.71 µs, 37 ns | 0.66 µs, 33 ns | 0.79 µs, 31 ns | 0.60 µs, 92 ns |
| peak of vq12 during the start | 1.186 V | 1.154 V | 1.469 V | 1.196 V |

With fast transistors and slow passives vq12 peaks at 1.47 V during the start, 0.27 V above its
final value, on the thin-oxide devices of cml2cmos and divm. This is open (doc/failures.md).

## In the feedback path

`benches/fbpath.sp` (bench fbpath under signoff, row fb_path_vdd12) runs bgr, fbreg, cml2cmos,
divm, the buf_4 that brings fb back to vdd12 and the PFD with its level shifters, from zero
supplies. The clock is the second div2's swing (0.36 V per side below vdd25) through its 1.18 kΩ
load, and ref comes from a matched buf_4 on vdd12. The bench times one fb edge in each of three
clock bursts, with vdd12 at the corner's value less 30 mV, plus 30 mV, and plus 30 mV with
4.8 kΩ more on vq12. A delay is the time from the ip crossing to the PFD's dn flip-flop less the
time from the ref pin to its up flip-flop. The delay against vdd25 is the delay against vq12
times vq12's static transfer from vdd25 behind bgr, read from a 50 mV step with the clock stopped.

| figure | tt | slow | fast |
|---|---|---|---|
| path delay (fb side less ref side) | 294.3 ps | 364.3 ps | 239.2 ps |
| path_vdd12_ps_v (row fb_path_vdd12, at most 35 ps/V) | 14.3 ps/V | 15.6 ps/V | 18.9 ps/V |
| delay against vq12 | 575 ps/V | 694 ps/V | 469 ps/V |
| path_vdd25_ps_v, static | 1.40 ps/V | 1.90 ps/V | 1.21 ps/V |
| delay against vdd25 at 1 MHz (vq12 slope times the 1 MHz transfer behind bgr above) | 13.1 ps/V | 11.5 ps/V | 5.1 ps/V |
| cml2cmos and divm current, 0.8 GHz, M = 6 | 0.374 mA | 0.350 mA | 0.404 mA |
| vq12 at the timed edge | 1.182 V | 1.186 V | 1.178 V |
| vq12 dip from the path's wake to its timed edge, within the burst | 34.1, 8.5 mV | 40.7, 9.0 mV | 32.9, 8.4 mV |
| CPU time of the deck | 78 s | 67 s | 71 s |

Each side's delay moves by about 670 ps/V of vdd12 at slow, and the path figure is the 2 % that
is left of the difference, so it depends on the ref buffer matching the one after divm. The buf_4
after divm moves little on its own, because its first stage pulls down from vdd12 with a gate
drive fixed by vq12 and slows as vdd12 rises, while its second stage speeds up. Before the buffer
was added the PFD took fb directly, and the path moved 64, 81 and 122 ps/V at fast, tt and slow.
With the bursts 0.2 µs earlier the path read 3.5 ps/V at slow in place of 15.6 ps/V. That run
did not print vq12 at each edge, so the cause is not known. At 0.7 mV of vq12 between the two
bursts it would be the whole difference, and the present timing keeps that within 0.07 mV
(vq12_drift_mv). A 1 MHz sine on vdd25 in an earlier version of the path bench read vq12's rejection behind bgr
as 38.0, 30.8 and 39.6 dB at tt, slow and fast, from the peak-to-peak of a transient. The AC
figures of fbreg.sp are used above.

The model's path deck (feedback_path in model/fit.py) now runs cml2cmos and divm on fbreg with
the buf_4, steps vq12 in series with fbreg's output, and takes the vdd25 figure as that slope
times fbreg's largest transfer from 1 to 20 MHz, with an ideal vbg. Called by hand at each corner
on 2026-12-21 (70 s of CPU for the three corners) it gave:

| figure | tt | slow | fast |
|---|---|---|---|
| clock to fb, without the PFD | 296.5 ps | 371.9 ps | 238.8 ps |
| delay against vdd12 | −10.7 ps/V | −12.6 ps/V | +1.3 ps/V |
| delay against vq12 | −504 ps/V | −626 ps/V | −445 ps/V |
| vq12 against vdd25, largest from 1 to 20 MHz | 0.0087 | 0.0085 | 0.0091 |
| delay against vdd25 | −4.4 ps/V | −5.3 ps/V | −4.0 ps/V |

The path draws 0.35 to 0.40 mA from vq12 at 0.8 GHz, about a third of the 1 to 1.5 mA that the
plan allowed. fbreg with this load takes 1.08 to 1.31 mW from vdd25, of which 0.22 to 0.35 mW is
its own quiescent power, in place of about 0.4 to 0.5 mW that the path drew from vdd12. The buf_4
switches 100 MHz on vdd12 and adds a few microwatts.
