.subckt lvshift in inb out outb vdd12 vdd25 vss

* CASCODE BIAS
* The pull-downs are thin-oxide nmos under hv cascodes, 2.5 times stronger per width than an hv
* nmos with 1.2 V on its gate. casc sits one lv pmos gate voltage above vdd12, so a foot node
* left floating by its off input device rises no higher than about vdd12.
XMcasc_src casc vdd12 vdd25 vdd25 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcasc_diode vdd12 vdd12 casc casc sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCcasc casc vss cap_cmim w=35u l=35u  $ the cascodes' gate charge at each edge moves casc by under 0.1 V

* OUT PATH
* gate_out's pull-up has its gate on in, so it is weakly on, and draws current, only while in is
* high.
XMn_foot_out foot_out in vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMc_gate_out gate_out casc foot_out vss sg13_hv_nmos w=40u l=0.45u ng=10 as=8.4p ad=8.4p ps=49.7u pd=49.7u
XMp_gate_out gate_out in vdd25 vdd25 sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* out's rise sets the overdrive of the pump's sink switches, whose sources follow the top of the
* edge. With a 10/6 um inverter the last 0.25 V took about 50 ps at tt and the pump's charge per
* pulse followed the pulse width. The 20/12 um inverter needs the 40 um cascode and the 20 um
* pull-up on gate_out so that out still turns with outb at both ends of a pulse.
XMp_out out gate_out vdd25 vdd25 sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMn_out out gate_out vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* OUTB PATH
* The same pull-down stage drives outb from inb through an lv inverter, so that both stages draw
* their static current only while in is high. The pass gate and the inverter together stand in
* for the out inverter's delay. The inverter's pmos is small so that outb falls no earlier than
* out rises, and the 14 um pull-up matches outb's rise to out's fall.
XMn_pass pass vdd12 inb vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMp_pass pass vss inb vdd12 sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMp_in_late in_late pass vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMn_in_late in_late pass vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMn_foot_outb foot_outb in_late vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMc_outb outb casc foot_outb vss sg13_hv_nmos w=28u l=0.45u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
XMp_outb outb in_late vdd25 vdd25 sg13_hv_pmos w=14u l=0.45u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u

* WIRE LOADS
Cwire_casc casc vss 2f
Cwire_gate_out gate_out vss 3f
Cwire_pass pass vss 2f
Cwire_in_late in_late vss 2f
Cwire_out out vss 5f
Cwire_outb outb vss 5f
.ends lvshift
