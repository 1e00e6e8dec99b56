# bgr

The bias cell is a Brokaw bandgap of npn13G2 and rppd on vdd25, followed by a voltage-to-current
converter that sets VBG across a 60 kΩ rppd resistor, cascoded PMOS mirrors that copy that current
to the blocks, and three level amplifiers for vcm, vcmp and vcmn. Every current is VBG/R in rppd,
and every level is a resistor ratio of VBG, so the pump current and the CML swings do not move with
the sheet resistance, and ΔV = vcmp − vcmn follows VBG.

## Design

- The core runs 5 µA in each branch at 27 °C. Q2 has eight emitters against one in Q1, so R1
  (11 kΩ) carries ΔVbe ≈ 55 mV, and R2 sets the PTAT share for zero slope at 1.04 V on the base.
  With the kit's HBT model the zero-slope base voltage is 1.038 V, so Ra and Rb scale it to
  1.2 V at the output of M5.
- The collector pair is cascoded by two npn13G2 on ncasc. Without them the collector-base
  capacitance of Q2 carried the supply-following swing of c2 into the base and held VBG rejection
  at 16 to 18 dB above 5 MHz.
- c2 is tied to vdd25 by 5 pF, which is both the dominant pole of the core loop and what keeps
  the gate of M5 moving with vdd25. M5 is kept small (2/2 µm) because its drain junction and
  overlap to vdd25 inject supply ripple straight into vref.
- The start-up pulls c2 down while vref is below an NMOS threshold. Msc clamps the gate of Ms3 at
  about 1.3 V, so the pull is 0.15 to 0.5 mA and not the full saturation current of Ms3.
- The V-to-I amplifier has an NMOS input pair at 1.2 V with NMOS cascodes on ncasc, so that the
  swing of pbias does not reach vref through the gate-drain overlap. Its 40 µA tail is a copy of
  M5, so it exists as soon as the core runs, and it is large enough to slew the 10 pF on pbias
  within the start-up budget.
- Every PMOS mirror unit is 4/2 µm at 5 µA over a 26 kΩ source resistor, with a 2/0.5 µm
  cascode on pcasc. The source resistors lower the mirror's transconductance and with it the
  current error from any ripple left on pbias. pbias has 10 pF and pcasc 1 pF to vdd25, so both
  follow the supply above the loop bandwidths.
- The levels come from their own 20 µA copy into a ladder of twelve units matched to Rset, so
  ltop sits at VBG and a level event never disturbs the current reference. The amplifiers have a
  gain of 1.5 so that their PMOS input pairs see 0.57 to 1.1 V over the whole vcm range.
- Each level amplifier is a single stage loaded by 20 pF. A PMOS pair over 40 µA feeds starved
  NMOS diodes (17.5 µA taken by the sinks, 2.5 µA left), which drive the NMOS output 20:1 and,
  through a second mirror, the PMOS output 20:1. The stage idles at 60 to 70 µA and can deliver
  about 450 µA either way. The feedback divider is 39 kΩ and 78 kΩ, low enough that its own time
  constant stays near 1 ns.
- Every cap_cmim has its bottom plate on vdd25 or vss, so the bottom-plate parasitic lands on a
  supply. The cell holds about 80 pF of cap_cmim, 60 pF of it in the three level capacitors.
- Self-heating is off in the four core transistors (selft=0). At 5 µA it is negligible, and its
  thermal node made the operating point fail at −40 °C.
- The cell carries a .nodeset on its main nodes. Gmin and source stepping follow the off state
  and lose it where the start-up ends it, and ngspice's transient fallback then left slow nodes
  unsettled by a few millivolts. With the seed, Newton converges directly at every corner.

## Ports

| port | function |
|---|---|
| vbg | VBG through 20 kΩ, for gates and observation only |
| icp_ref | 20 µA sourced from vdd25 into the pump's ibias |
| ibias0..ibias6 | 25 µA each, sourced from vdd25 (ring, div2 ×2, outbuf, ugb ×2, cmfb) |
| vcm, vcmp, vcmn | buffered levels, vcm ± VBG/8 |
| vdd25, vss | 2.5 V supply and ground |

## Setting vcm

vcm is set by the subcircuit parameter vcm_set (default 1.2), which moves resistance between the
top and bottom of the ladder while the two middle units stay fixed. vcm = vcm_set · VBG / 1.2 and
vcmp − vcmn = VBG / 4 at every setting. We checked vcm_set = 1.0 and 1.5 at slow and fast with
benches/bgr.sp on a copy of the cell with vcm_set changed (vcm 1.005 to 1.007 V and 1.496 to
1.502 V, ΔV 0.299 to 0.301 V), and the 10 pC recovery at 1.5 V and slow with benches/bgr_load.sp
(82 ns).

## Results

All figures come from the schematic with the estimated wire loads. The current outputs drive
diode-connected hv NMOS stand-ins that sit near 0.9 V, and each level carries 0.5 pF for the gates
and switches it drives. Currents in the PSRR figures are referred to VBG through VBG/I, the VBG
ripple that would cause the same current ripple.

| figure | tt | slow | fast | target | deck |
|---|---|---|---|---|---|
| VBG | 1.1999 V | 1.2057 V | 1.1963 V | 1.2 V ± 2 % | bgr.sp |
| VBG at −40 / 27 / 125 °C (tt) | 1.1996 / 1.1999 / 1.1944 V | | | ± 2 % | bgr_temp.sp |
| icp_ref | 19.995 µA | 17.90 µA | 22.36 µA | 20 µA at tt | bgr.sp |
| ibias0..6 | 24.994 µA | 22.38 µA | 27.95 µA | 25 µA at tt | bgr.sp |
| pin range within 2 % of the 0.9 V current | 0 to 2.04 V | 0 to 1.85 V | 0 to 2.21 V | 0.6 to 1.5 V | bgr_pin.sp |
| current change from 0.9 V to 1.5 V | −0.01 % | −0.17 % | −0.005 % | | bgr_pin.sp |
| vcm | 1.2019 V | 1.2049 V | 1.2012 V | 1.2 V | bgr.sp |
| vcmp − vcmn | 0.2997 V | 0.3003 V | 0.2994 V | 0.3 V | bgr.sp |
| power, including the sourced currents | 1.74 mW | 1.46 mW | 2.11 mW | 2 mW | bgr.sp |
| start-up, VBG within 1 % | 0.62 µs | 0.66 µs | 0.55 µs | 1 µs | bgr_start.sp |
| start-up, icp_ref and ibias within 1 % | 0.65 µs | 0.81 µs | 0.57 µs | | bgr_start.sp |
| start-up, all levels within 1 % | 0.76 µs | 1.06 µs | 0.62 µs | | bgr_start.sp |
| PSRR, worst of VBG and currents, 1 to 20 MHz | 33.8 dB | 34.4 dB | 32.7 dB | 30 dB | bgr_psrr.sp |
| PSRR of VBG at 1 / 5 / 20 MHz | 39.4 / 36.0 / 38.8 dB | 37.8 / 37.3 / 38.2 dB | 40.9 / 34.3 / 38.8 dB | 30 dB | bgr_psrr.sp |
| 10 pC recovery to 1 mV, worst level and sign | 57 ns | 85 ns | 52 ns | 100 ns | bgr_load.sp |
| level excursion from 10 pC | 445 mV | 418 mV | 473 mV | | bgr_load.sp |
| disturbance on the other two levels | 2.2 mV | 1.7 mV | 2.8 mV | | bgr_load.sp |
| level shift at ±150 µA steady load | 92 mV | 137 mV | 60 mV | | bgr_drive.sp |
| level shift at ±300 µA steady load | 264 mV | 413 mV | 190 mV | | bgr_drive.sp |

VBG stays within −0.45 % and +0.48 % of 1.2 V over the three corners and the temperature sweep,
with 5.5 mV of spread from −40 to 125 °C at typical. The output currents follow 1/R of rppd by
design, −10.5 % at slow and +11.8 % at fast, and 3.4 % over temperature at typical because of
rppd's own temperature coefficient.

## Figures outside their budget

- Power is 2.11 mW at the fast corner (1.74 mW at typical). The sourced currents rise 12 % with
  the low sheet resistance and the supply is 5 % higher. Level drive was kept first.
- The levels can deliver about 450 µA, but a steady load moves them, by 92 mV at 150 µA at
  typical, because each level amplifier is a single stage whose closed-loop output resistance is
  about 600 Ω. The plan's loads on the levels are gates and switch charge, so no steady current is
  drawn in use. A slow integrating correction would remove the shift, but its integrator would
  need a reset at power-up to keep the levels within the start-up time, so it is not in this cut.
- At slow the levels reach 1 % at 1.06 µs, 60 ns past the 1 µs the logic waits. VBG and the
  currents are within 1 µs at every corner.
- During start-up vref overshoots to 1.7 to 2.2 V for about 0.2 µs, and icp_ref peaks at 30 µA
  at fast, before settling.

## Failures

- The V-to-I latched off at −40 °C. The cascode bias pcasc took its sink current from pbias, the
  output of the same loop. pcasc now takes its sink from the core's own copy (Mcs on ntail).
- icp_ref showed 44 dB supply rejection at low frequency against 68 dB for the ibias outputs. Its
  source-resistor node shared a name with the cascode bias branch, which tied the two together.
  The node was renamed.
- VBG rejection fell to 15 dB above 5 MHz. pbias, which follows vdd25, coupled into vref through
  the gate-drain overlap of the V-to-I input device. The input pair was cascoded.
- A 10 pF filter on the vbg pin brought the core's phase margin to about 22°, because it sat
  behind only 10 kΩ from the loop node. It was removed, and the pin now has a 20 kΩ isolation
  resistor and no capacitor.
- Core rejection stayed at 16 to 18 dB above 5 MHz. The collector-base capacitance of Q2 coupled
  the supply-following swing of c2 into the base. npn cascodes were added on both collectors.
- The first cascode bias of two narrow diodes sat at 2.3 V and saturated Q2c (25 mV across it),
  and with narrower M5 the slow corner left 53 mV. Wide 20/1 µm diodes bring ncasc to 1.4 V and
  leave 0.34 V across Q2c at slow.
- With M5 at 12/2 µm the rejection was 26 dB at 10 MHz, set by M5's drain junction and overlap to
  vdd25. M5 is 2/2 µm.
- A 10 pC dump took 190 ns to recover and disturbed the other levels by 55 mV. The input pair's
  gate capacitance kicked the tap, and through the shared ladder moved the V-to-I node. The levels
  got their own current-fed ladder and a smaller input pair (10/0.45 µm).
- Recovery then stalled near 90 to 120 ns on a slow tail. The 100 kΩ/200 kΩ feedback divider had
  a time constant near 10 ns that its compensation capacitor did not match. The divider is now
  39 kΩ/78 kΩ without a capacitor.
- The levels took 3.5 µs to start. ncasc and the tap capacitors were charged by a few microamps.
  Those capacitors were cut to 0.5 pF and the V-to-I tail was raised to 40 µA.
- The operating point failed at −40 °C with the HBT thermal node returning NaN, and later the
  transient fallback failed at typical with diode loads. Self-heating is off in the core, the
  start-up gate is clamped, and the cell carries a .nodeset.
- The estimated wire loads on pbias and pcasc (40 fF each to vss) brought icp_ref rejection to
  29.6 dB at 16 MHz. The pbias capacitor went from 5 pF to 10 pF and the pcasc capacitor from
  0.5 pF to 1 pF.
