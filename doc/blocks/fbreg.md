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
  peaks of the converter and divider.
- A 24 kΩ bleed draws 50 µA. With the path in power-down nothing else loads vq12, and the pass
  gate's pole falls with the pass current.

The tail bias through Rb is a second feedback loop, and a positive one. The loop-gain bench
opens the error amplifier's gate, Rb and the start-current switch together for that reason.

## Results

All figures are from the schematic with estimated wire loads, from runs of 2026-12-21. The
bench `benches/fbreg.sp` (`make bench-fbreg CORNER=...`) drives vbg from 1.2 V behind 20 kΩ and
loads vq12 with 3.2 kΩ for the path's running current. `benches/fbreg_loop.py`
(`make fbreg-loop CORNER=...`) opens the loop and loads fbreg with nothing, with cml2cmos and
divm at their operating point, and with those and 3.2 kΩ more. `benches/fbpath.sp` runs the whole
path behind bgr.

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| vq12 with no load, 0.37 mA, 0.74 mA | 1.212, 1.183, 1.153 V | 1.216, 1.178, 1.138 V | 1.210, 1.187, 1.163 V | fbreg.sp |
| output resistance, no load to 0.74 mA | 82 Ω | 110 Ω | 66 Ω | fbreg.sp |
| quiescent current, power | 108 µA, 0.27 mW | 93 µA, 0.22 mW | 134 µA, 0.35 mW | fbreg.sp |
| power from vdd25 with 0.37 mA on vq12 | 1.18 mW | 1.08 mW | 1.31 mW | fbreg.sp |
| rejection of vdd25, static, 1 MHz, 20 MHz | 56, 54, 39 dB | 50, 49, 39 dB | 58, 56, 40 dB | fbreg.sp |
| least rejection, 1 to 20 MHz | 39.4 dB | 38.7 dB | 40.2 dB | fbreg.sp |
| load step 0.37 to 0.74 mA and back: shift, overshoot, settling to 1 mV | 30 mV, 0 %, 99 and 91 ns | 39 mV, 0 %, 133 and 119 ns | 24 mV, 0 %, 77 and 72 ns | fbreg.sp |
| phase margin, no load, path, path + 3.2 kΩ | 82°, 107°, 111° | 79°, 105°, 109° | 86°, 112°, 115° | fbreg_loop.py |
| unity-gain frequency, same loads | 6.4, 5.7, 4.9 MHz | 4.8, 4.5, 3.9 MHz | 7.9, 7.3, 6.3 MHz | fbreg_loop.py |
| gain margin, same loads | 40, 38, 38 dB | 42, 40, 39 dB | 38, 34, 34 dB | fbreg_loop.py |
| bgr's vbg within 1 %, after the 100 ns vdd25 ramp | 0.69 µs | 0.61 µs | 0.61 µs | fbreg.sp |
| vq12 within 1 %, after bgr's vbg | 33 ns | 81 ns | 28 ns | fbreg.sp |
| peak of vq12 during the start | 1.184 V | 1.183 V | 1.233 V | fbreg.sp |

A phase margin above 90° comes from the output zero. The load steps settle without overshoot at
every corner.

With bgr in front (fbpath.sp, the path's own load, pd high), vq12 follows vbg's own rejection,
38.0, 31.0 and 39.6 dB at 1 MHz at tt, slow and fast, and 52, 51 and 52 dB static.

## In the feedback path

The path bench (`benches/fbpath.sp`, also run as `signoff sim signoff/sporl.toml fbpath --corner
slow` and `fast`) times one fb edge in each of three clock bursts, with vdd12 at the corner's
value less and plus 30 mV, and then with 4.8 kΩ more on vq12. A delay is the time from the ip
crossing to the PFD's dn flip-flop less the time from the ref pin to its up flip-flop. The delay
against vdd25 is the delay against vq12 times vq12's transfer from vdd25, read from a 50 mV step
and a 1 MHz sine on vdd25 with the clock stopped, cml2cmos in pd and the 4.8 kΩ still on vq12.

| figure | tt | slow | fast |
|---|---|---|---|
| path delay (fb side less ref side) | 221.7 ps | 267.4 ps | 182.1 ps |
| path_vdd12_ps_v | 81 ps/V | 122 ps/V | 64 ps/V |
| delay against vq12 | 538 ps/V | 632 ps/V | 371 ps/V |
| path_vdd25_ps_v, static | 1.3 ps/V | 1.7 ps/V | 0.95 ps/V |
| path_vdd25_1m_ps_v, 1 MHz | 6.8 ps/V | 17.9 ps/V | 3.9 ps/V |
| cml2cmos and divm current, 0.8 GHz, M = 6 | 0.374 mA | 0.350 mA | 0.404 mA |
| vq12 during the timed edge | 1.183 V | 1.187 V | 1.178 V |

The path current is about a third of the 1 to 1.5 mA the plan allowed, so fbreg's share of the
budget is its own 0.2 to 0.35 mW and the 0.8 to 1.1 mW that the path now draws from vdd25 in
place of 0.4 to 0.5 mW from vdd12.

## Figures that miss

The path moves 64 to 122 ps/V of vdd12 against the 35 ps/V of the row fb_path_vdd12, although
vq12 takes no part in it. The PFD's fb input now sees an edge that ends at vq12, while the ref
input's edge ends at vdd12 like the PFD's own supply, so the first gate on each side changes its
delay differently with vdd12. Measured on the same bench at slow:

| case | path_vdd12_ps_v at slow | at fast |
|---|---|---|
| as drawn | 122 | 64 |
| divm's fb reservoir 0.5 pF in place of 0.2 pF | 125 | 66 |
| PFD input buffers as inv_4 then inv_1, in a copy of the PFD, reservoir 0.5 pF | 87 | 46 |
| ref driven from a buffer on vq12, so both edges end at the same level, reservoir 0.5 pF | 44 | |

None of these is in analog/. The last case shows that about two thirds of the figure is the
level difference at the PFD's inputs and the rest is the shape of divm's fb edge against the
buffer's. The row needs either the PFD's fb input moved into the quiet domain with an input stage
whose delay does not depend on the level of its input, or a ref that does not follow vdd12.
