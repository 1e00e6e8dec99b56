.subckt lvshift in inb out outb vdd12 vdd25 vss

* OUT PATH
* The pull-up of gate_out has its gate on in, so it is strong while in is low and only weakly on
* (1.3 V of gate drive) while in is high. No latch has to flip, so a 150 ps pulse gets through.
* The weak pull-ups here and in the outb stage draw about 0.35 mA from vdd25 while in is high.
XMn_gate_out gate_out in vss vss sg13_hv_nmos w=24u l=0.45u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ only 1.2 V of gate drive, so wide
XMp_gate_out gate_out in vdd25 vdd25 sg13_hv_pmos w=9u l=0.45u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  $ restores gate_out at the pulse end
XMp_out out gate_out vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u  $ edges under 50 ps into the pump
XMn_out out gate_out vss vss sg13_hv_nmos w=3.75u l=0.45u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u

* OUTB PATH
* The low-voltage inverter takes the place of the hv stage in the out path, so outb moves with out.
XMp_gate_outb gate_outb inb vdd12 vdd12 sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u  $ drives the wide hv pair below
XMn_gate_outb gate_outb inb vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XMn_outb outb gate_outb vss vss sg13_hv_nmos w=36u l=0.45u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u  $ 1.2 V gate against the weak pull-up
XMp_outb outb gate_outb vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u  $ rising edge matched to out

* WIRE LOADS
Cwire_gate_out gate_out vss 3f
Cwire_gate_outb gate_outb vss 4f
Cwire_out out vss 5f
Cwire_outb outb vss 5f
.ends lvshift
