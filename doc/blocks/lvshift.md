# lvshift

The level shifter turns the PFD's complementary 1.2 V pulses into complementary 2.5 V drives
for the pump's steering switches. Two copies are used, one for up and upb and one for dn and dnb,
so the up and dn paths match by construction.

## Design

An hv NMOS with only 1.2 V on its gate is weak (27 µA/µm at slow against 200 µA/µm with
2.375 V), and a stage built on it is still mid-swing when a lock pulse ends at slow. The pump
integrates the difference of the up and dn widths, so every node must settle well inside the
narrowest pulse, or a pulse's end moves with its width (see Width transfer below). The shifter
therefore pulls down through thin-oxide NMOS under hv cascodes, and it has no latch.

- casc, the cascodes' gate, sits one lv pmos gate voltage above vdd12 (1.48 V at slow, 1.58 V at
  tt, 1.65 V at fast). An hv PMOS of 0.5/2 µm with its gate on vdd12 feeds a 6 µm lv PMOS diode
  into vdd12, and a 35 × 35 µm cap_cmim holds casc against the cascodes' gate charge. With 1.4 V
  or more of gate drive the cascode carries about 2.5 times the current of a 1.2 V-gated hv NMOS
  of its width, and the thin-oxide device under it (12 µm) adds little input capacitance.
- A foot node, between a thin-oxide device and its cascode, floats up while its input is low.
  It stops near casc less one hv threshold, 1.13 V at slow and 1.28 V at fast, so no thin-oxide
  device sees more than its own supply and a few tens of mV.
- gate_out is pulled down by a 28 µm cascode over the 12 µm thin-oxide NMOS on in and pulled up
  by a 14 µm hv PMOS whose gate is also in. While in is low the PMOS has the full 2.5 V. While
  in is high it keeps 1.3 V of gate drive and stays weakly on, so gate_out settles near ground
  with a small static current. An hv inverter (10/6 µm) turns gate_out into out.
- outb is the same stage (28 µm cascode, 18 µm PMOS) driving the pump directly, on in_late, the
  complement of inb through an lv pass gate and an lv inverter (12/6 µm). Both stages then draw
  their static current only while in is high, which is about 2.5 % of the time in lock. The pass
  gate and the inverter stand in for the out inverter's delay, so out and outb cross together.
- Both shifters have their own bias, so that one shifter's edges do not move the other's casc.

The out and outb widths must match because the pump's sink switches are hv NMOS that need their
gate about 0.7 V above a 1.3 to 1.5 V source. When outb falls before out rises, or out falls before
outb rises, both sink switches of a pair are open for that time.

## Ports

| port | function |
|---|---|
| in, inb | 1.2 V pulse and its complement from the PFD |
| out, outb | 2.5 V drive and its complement to the pump switches |
| vdd12 | supply of the pass gate and the lv inverter, and the reference of casc |
| vdd25, vss | supply |

## Results

RESULTS_PLACEHOLDER
