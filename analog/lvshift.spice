.subckt lvshift in inb out outb vdd12 vdd25 vss

* OUT PATH
* The pull-up of gate_out has its gate on in, so it is strong while in is low and only weakly on
* (1.3 V of gate drive) while in is high. No latch has to flip.
* The weak pull-ups here and in the outb stage draw about 0.35 mA from vdd25 while in is high.
XMn_gate_out gate_out in vss vss sg13_hv_nmos w=28u l=0.45u ng=7 as=6.72p ad=5.52p ps=40.4u pd=31.8u  $ only 1.2 V of gate drive, so wide
XMp_gate_out gate_out in vdd25 vdd25 sg13_hv_pmos w=9u l=0.45u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  $ restores gate_out at the pulse end
XMp_out out gate_out vdd25 vdd25 sg13_hv_pmos w=12u l=0.45u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ rising edge under 80 ps at slow
XMn_out out gate_out vss vss sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* OUTB PATH
* The low-voltage inverter takes the place of the hv stage in the out path, and the pass gate in
* front of it delays outb by about 40 ps at slow and 10 ps at tt, so that out and outb cross
* near mid-rail. It tracks the hv stage over the corners better than a pair of inverters, which
* delayed outb by twice that at slow.
XMn_pass pass vdd12 inb vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=6.68u pd=6.68u
XMp_pass pass vss inb vdd12 sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMp_gate_outb gate_outb pass vdd12 vdd12 sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMn_gate_outb gate_outb pass vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMn_outb outb gate_outb vss vss sg13_hv_nmos w=48u l=0.45u ng=12 as=9.6p ad=9.6p ps=58.4u pd=58.4u  $ 1.2 V gate against the weak pull-up
XMp_outb outb gate_outb vdd25 vdd25 sg13_hv_pmos w=9u l=0.45u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u  $ light, so the pulse keeps its width at slow

* WIRE LOADS
Cwire_gate_out gate_out vss 3f
Cwire_pass pass vss 2f
Cwire_gate_outb gate_outb vss 4f
Cwire_out out vss 5f
Cwire_outb outb vss 5f
.ends lvshift
