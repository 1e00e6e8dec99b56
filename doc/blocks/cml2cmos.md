# cml2cmos

The converter turns the ÷4 CML clock from the second div2 into complementary 1.2 V CMOS. Each
side has its own chain of three lv inverters on vdd12. A 150 fF MIM capacitor blocks the CML level,
and a 30 kΩ rppd resistor from the first inverter's output back to its input biases that inverter
at its own trip point. The input crossing then lands on the trip point whatever vdd12, process
or temperature do to it, so the duty cycle follows the divider's own 50 % and the threshold does
not add a vdd12 term to the delay. The coupling corner is about 35 MHz, well below the 0.5 GHz
floor of the input.

The first inverter (6/3 µm) is a self-biased amplifier that draws a steady current at its trip
point. It is followed by a 4/2 µm inverter and a 6/4.5 µm driver. The driver is sized for the
clock input of divm, which measures 60 fF (cml2cmos_ref.sp). The NMOS is wider than usual to even out the
rise and fall of out into that load. The chain from in has three inversions, so out is in phase
with ip. outb drives the counter's sg13g2_dfrbp_1 clock pin.

There is no bias pin, and the cell takes nothing from vdd25. The port is kept for the plan's port
list. In analog/sporl.spice the vdd12 pin is tied to fbreg's vq12, so the converter's rail no
longer follows vdd12. pd opens the first inverters' footers and a small PMOS holds their outputs
high, so out and outb rest at vdd12 with no static current. While pd is high the coupling capacitors charge to
vdd12 through the feedback resistors, and after pd falls they return to the trip point in a few
times 4.5 ns.

## Ports

| port | use |
|---|---|
| ip, in | ÷4 CML clock from the second div2 |
| out | CMOS clock in phase with ip, to divm ck |
| outb | complement of out, to fcount ck |
| pd | high stops the converter, out and outb rest high |
| vdd12, vdd25, vss | supplies (vdd12 is fbreg's vq12 in sporl), vdd25 unused |

## Figures at typical

All figures are from the schematic at tt, 27 °C, from `benches/cml2cmos.sp` unless noted. The
source is the divided clock as div2 delivers it, 0.36 V per side below vdd25 through 1.18 kΩ with
40 ps edges. out drives the real divm (ratio 8, fb loaded with 10 fF), and outb drives a real
sg13g2_dfrbp_1.

| figure | value | deck |
|---|---|---|
| duty of out, outb at 0.8 GHz | 49.5 %, 50.1 % | cml2cmos.sp |
| duty of out, outb at 1.3 GHz | 48.9 %, 50.1 % | cml2cmos.sp |
| delay, input crossing to out rising at 0.8 GHz, vdd12 = 1.14, 1.2, 1.26 V | 209.6, 186.5, 168.4 ps | cml2cmos.sp |
| c2c_delay_ps_per_v (delay falls as vdd12 rises) | 344 ps/V | cml2cmos.sp |
| power from vdd12 at 0.8 GHz, 1.3 GHz (loads included) | 0.31 mW, 0.45 mW | cml2cmos.sp |
| input capacitance per side at 0.8 GHz | 42.6 fF | cml2cmos.sp |
| out, outb with pd high | 1.2 V, 1.2 V | cml2cmos.sp |
| first out edge after pd falls | 3.4 ns | cml2cmos.sp |
| duty of the cycle 25 ns after pd falls | 49.5 % | cml2cmos.sp |
| lv FO4 delay at 1.2 V, and its change per volt of vdd12 | 65.3 ps, 78.6 ps/V | cml2cmos_ref.sp |
| divm clock-input capacitance (ck low) | 59.9 fF | cml2cmos_ref.sp |

The vdd12 current read 29 ns into power-down is 0.31 µA at typical. That is the coupling
capacitors still charging through the feedback resistors, not a static path.

| corner | duty out at 1.3 GHz | delay at 1.2 V | c2c_delay_ps_per_v | power at 0.8 GHz |
|---|---|---|---|---|
| slow (ss, 125 °C) | 47.5 % | 231.8 ps | 396 ps/V | 0.26 mW |
| typical | 48.9 % | 186.5 ps | 344 ps/V | 0.31 mW |
| fast (ff, −40 °C) | 49.7 % | 145.9 ps | 269 ps/V | 0.43 mW |

The duty stays within 45 to 55 % on both outputs at every corner, and the converter wakes well
inside 0.3 µs at every corner.

The cell is unchanged by the move to vq12, and its bench still drives the vdd12 pin from a
source at the corner's level. A rerun of the schematic on 2026-12-21 (`make bench-cml2cmos
CORNER=tt`, `slow` and `fast`, 532, 568 and 601 s of CPU) gave the figures above again.

## Figures that miss the budget

The feedback path (cml2cmos, divm and the PFD's fb side less its ref side) is allowed 35 ps/V of
vdd12 at slow and fast. The converter alone moves 396 ps/V of its own rail at slow. Every lv CMOS
stage in this kit carries a large share of that on its own. A fan-out-of-4 inverter measures
84.8 ps and 92.4 ps/V at slow (cml2cmos_ref.sp), and a converter needs two or three stages to get
from a 0.36 V clock to a 60 fF load. The threshold term is already removed by the self-bias, so
what is left is the intrinsic delay of the stages. The budget could not be met by sizing, so the
converter and divm now run from fbreg's vq12, and a kit buf_4 on vdd12 brings divm's output back
to vdd12 before the PFD. The path then moves 14 to 19 ps/V of vdd12 over the corners, and 469 to
694 ps/V of vq12 (benches/fbpath.sp, doc/blocks/fbreg.md).

The divm clock input is 60 fF, where 10 to 15 fF was planned, and it is the reason for the third
inverter stage.

## Failures

- The first cut had a 0.6/1.5 µm self-biased inverter and one driver. Its delay was 390 ps and
  the duty of out fell to 37.8 % at 1.3 GHz. The first stage was too weak for a ±0.15 V input, and
  divm's clock input is 60 fF. We made the first stage five times wider and added a third stage.
- A bipolar preamplifier on vdd25 (0.14 mA pair, 0.67 V swing) in front of a small inverter gave
  300 ps in a scratch bench with a 60 fF load, because the inverter it could afford to drive was
  too small for the next stage. A larger inverter would need several times the preamplifier
  current, more than the power share, so we dropped it.
- The operating point did not converge with pd high, because the TSPC divider's clock sat high.
  The bench now takes the operating point with pd low and raises pd during the transient.
- With a real div2 as the source, the operating point failed at slow with vdd12 = 1.2 V (npn
  self-heating returned NaN). The bench uses a resistive CML source instead, and the pair is
  covered by benches/div2.sp.
