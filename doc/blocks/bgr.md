# bgr

The bias cell is a Brokaw bandgap of npn13G2 and rppd on vdd25, followed by a voltage-to-current
converter that sets VBG across a 60 kΩ rppd resistor, cascoded PMOS mirrors that copy that current
to the blocks, a distribution of the core's own PTAT branch current for the ring, and
three level amplifiers for vcm, vcmp and vcmn. Every current is VBG/R or a PTAT current over R in
rppd,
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
- The PTAT output (ibias0 for the ring) copies M3, the core's 5 µA branch, through one cascoded
  copy into an NMOS diode (nptat) and an NMOS mirror into a PMOS diode (pptat), so c1, inside the
  core loop, carries a single extra gate. pptat has 10 pF to vdd25, and every PTAT unit is 12/2 µm
  at 5 µA over a 13 kΩ source resistor.
- icp_ref is a 20 µA copy on pbias, a VBG/R current like ibias1..6. The trim sets the pump code
  from the counted Kvco alone, so a PTAT pump current would carry the calibration's temperature
  into the loop gain.
- ibias0 feeds the ring's npn reference and its follower, two vbe up (1.5 to 1.8 V). Its 3/0.5 µm
  cascodes have their own gate bias pcasc0, a replica cascode unit 0.33 V below vdd25 over a 66 kΩ
  resistor at 5 µA, so the output stays out of triode at −40 °C and 2.375 V while the copies keep
  0.25 V across them at 125 °C.
- The cell carries no .nodeset. Every deck that holds bgr gives Newton a guess of its working
  point (the bgr decks in a .nodeset, the Python benches through benches/sporlsim/seed.py, whose
  nodes near vdd25 follow the supply given).

## Ports

| port | function |
|---|---|
| vbg | VBG through 20 kΩ, for gates and observation only |
| icp_ref | 20 µA, VBG/R, sourced from vdd25 into the pump's ibias |
| ibias0 | 75 µA at 27 °C, PTAT, sourced from vdd25 into the ring's ibias |
| ibias1..ibias6 | 25 µA each, sourced from vdd25 (div2 ×2, outbuf, ugb ×2, cmfb) |
| vcm, vcmp, vcmn | buffered levels, vcm ± VBG/8 |
| vdd25, vss | 2.5 V supply and ground |

## Setting vcm

vcm is set by the subcircuit parameter vcm_set (default 1.5), which moves resistance between the
top and bottom of the ladder while the two middle units stay fixed. vcm = vcm_set · VBG / 1.2 and
vcmp − vcmn = VBG / 4 at every setting. We checked vcm_set = 1.0 and 1.5 at slow and fast with
benches/bgr.sp on a copy of the cell with vcm_set changed (vcm 1.005 to 1.007 V and 1.496 to
1.502 V, ΔV 0.299 to 0.301 V), and the 10 pC recovery at 1.5 V and slow with benches/bgr_load.sp
(82 ns).

## Results

All figures come from the schematic with the estimated wire loads, from `make bench-NAME
CORNER=CORNER` on 2026-12-21. The VBG/R outputs drive diode-connected hv NMOS stand-ins that sit
near 0.9 V, ibias0 drives a copy of the ring's npn reference and follower, and each level carries
0.5 pF for the gates and switches it drives. Currents in the PSRR figures are referred to VBG
through VBG/I, the VBG ripple that would cause the same current ripple.

icp_ref's current at tt and the start-up rows come from the present cell, the start-up rows from
the runs of doc/logic.md. The other rows were measured while icp_ref was four PTAT units on pptat,
before it became a copy on pbias, and were not run on the present cell. icp_ref's current at slow
and fast, its drift over temperature and its supply rejection are not measured.

| figure | tt | slow | fast | target | deck |
|---|---|---|---|---|---|
| VBG | 1.1999 V | 1.2057 V | 1.1962 V | 1.2 V ± 2 % | bgr.sp |
| VBG at −40 / 27 / 125 °C (tt) | 1.1996 / 1.1999 / 1.1944 V | | | ± 2 % | bgr_temp.sp |
| icp_ref | 19.99 µA | not measured | not measured | 20 µA at tt | bgr.sp |
| ibias0 | 75.15 µA | 87.28 µA | 65.19 µA | 75 µA at tt | bgr.sp |
| ibias0 at 125 °C over −40 °C | 1.621 | 1.637 | 1.561 | PTAT 1.66 | bgr_temp.sp |
| ibias0 pin, the ring's reference | 1.684 V | 1.536 V | 1.777 V | | bgr.sp |
| ibias0 from 2.5 to 2.375 V at −40 °C | −0.03 % | −0.02 % | +0.48 % | out of triode | bgr.sp |
| ibias0 cascode there | 0.239 V | 0.231 V | 0.242 V | | bgr.sp |
| ibias0 within 1 % of its 1.2 V value up to | 2.17 V | 1.89 V | 2.37 V | | bgr_pin.sp |
| ibias1..6 | 24.99 µA | 22.38 µA | 27.95 µA | 25 µA at tt | bgr.sp |
| ibias1 pin range within 2 % of the 0.9 V current | 0 to 2.04 V | 0 to 1.86 V | 0 to 2.21 V | 0.6 to 1.5 V | bgr_pin.sp |
| vcm | 1.4975 V | 1.5020 V | 1.4957 V | 1.5 V | bgr.sp |
| vcmp − vcmn | 0.2999 V | 0.3006 V | 0.2996 V | 0.3 V | bgr.sp |
| power, including the sourced currents | 2.13 mW | 1.84 mW | 2.49 mW | 2 mW | bgr.sp |
| start-up, VBG within 1 % | 0.64 µs | 0.64 µs | 0.56 µs | 1 µs | bgr_start.sp |
| start-up, icp_ref within 1 % | 0.66 µs | 0.81 µs | 0.57 µs | 1 µs | bgr_start.sp |
| start-up, ibias0 within 1 % | 0.86 µs | 1.16 µs | 0.71 µs | 1 µs | bgr_start.sp |
| start-up, all levels within 1 % | 0.81 µs | 1.14 µs | 0.64 µs | | bgr_start.sp |
| 10 µs supply ramp at −40 °C, VBG | 1.1996 V | 1.2049 V | 1.1963 V | | bgr_start.sp |
| PSRR of VBG, 1 to 20 MHz | 34.6 dB | 35.4 dB | 33.4 dB | 30 dB | bgr_psrr.sp |
| PSRR of ibias1..6, 1 to 20 MHz | 33.6 dB | 33.6 dB | 32.5 dB | 30 dB | bgr_psrr.sp |
| PSRR of ibias0, worst from 1 to 20 MHz | 24.5 dB | 25.8 dB | 21.7 dB | 30 dB | bgr_psrr.sp |
| 10 pC recovery to 1 mV, worst level and sign | 54 ns | 82 ns | 53 ns | 100 ns | bgr_load.sp |
| level excursion from 10 pC | 444 mV | 419 mV | 472 mV | | bgr_load.sp |
| disturbance on the other two levels | 2.4 mV | 1.8 mV | 3.1 mV | | bgr_load.sp |
| level shift at ±150 µA steady load | 94 mV | 141 mV | 60 mV | | bgr_drive.sp |
| level shift at ±300 µA steady load | 268 mV | 395 mV | 192 mV | | bgr_drive.sp |

VBG stays within −0.45 % and +0.48 % of 1.2 V over the three corners and the temperature sweep
at typical. The VBG/R outputs follow 1/R of rppd by design, −10.5 % at slow and +11.8 % at fast.
ibias0 rises 1.56 to 1.64 times from −40 to 125 °C, against 1.66 for a PTAT current over rppd,
and at the slow and fast corners it carries both the process and the corner's temperature.
In the 10 µs ramp at −40 °C, VBG and ibias0 are within 1 % before the ramp ends at tt and slow, and
2.6 and 3.0 µs after it at fast.

## Bench cost

Every deck was run again after the merge of main on 2026-12-21 with `make bench-NAME
CORNER=CORNER`, one ngspice thread each, and gave the figures above other than icp_ref's current
and the start-up rows. CPU time from /usr/bin/time:

| deck | tt | slow | fast |
|---|---|---|---|
| bgr.sp | 6 s | 7 s | 8 s |
| bgr_temp.sp | 4 s | 4 s | 3 s |
| bgr_pin.sp | 5 s | 562 s | 9 s |
| bgr_psrr.sp | 1 s | 3 s | 6 s |
| bgr_start.sp | 9 s | 8 s | 8 s |
| bgr_load.sp | 88 s | 87 s | 92 s |
| bgr_drive.sp | 2 s | 3 s | 6 s |

## Figures outside their budget

- Power is 2.13 mW at typical and 2.49 mW at fast. The ring's 75 µA and the PTAT distribution
  add about 0.38 mW to the 1.74 mW of the first cut, and at fast the VBG/R currents rise 12 % with
  the low sheet resistance and the supply is 5 % higher.
- ibias0 rejects the supply by 22 to 26 dB near 1 MHz, against 30 dB. The Brokaw core's PTAT
  branch current follows the core loop's own supply ripple there. A 20 pF pole near 0.8 MHz on
  nptat lifted the distribution's rejection near 1 MHz to 32 dB, but held its output for 3 µs at
  start-up, so it is not in the cell.
- At slow ibias0 reaches 1 % at 1.16 µs and the levels at 1.14 µs, past the 1 µs of the plan. The
  logic's 1.5 µs bias wait covers them from a 100 ns supply ramp, not from the end of a 10 µs ramp
  at fast (doc/logic.md).
- The levels can deliver about 450 µA, but a steady load moves them, by 94 mV at 150 µA at
  typical and 141 mV at slow, because each level amplifier is a single stage whose closed-loop
  output resistance is about 600 Ω. The plan's loads on the levels are gates and switch charge,
  so no steady current is drawn in use. A slow integrating correction would remove the shift, but
  its integrator would need a reset at power-up to keep the levels within the start-up time, so it
  is not in this cut.
- During start-up vref overshoots to 1.7 to 2.2 V for about 0.2 µs before settling.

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
  start-up gate is clamped, and every deck gives Newton a guess of the working point.
- The estimated wire loads on pbias and pcasc (40 fF each to vss) brought icp_ref rejection to
  29.6 dB at 16 MHz. The pbias capacitor went from 5 pF to 10 pF and the pcasc capacitor from
  0.5 pF to 1 pF.
- The failures of the PTAT outputs and of ibias0's cascode are in doc/failures.md.
