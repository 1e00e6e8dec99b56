.subckt fcount ck en clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd12 vss

* CLOCK GATE
* Single-phase latch, open while ck is low, so the gated clock never carries a runt. With en held
* low every internal node stays put and ck only swings transistor gates, so the cell is static.
XMl_u1 l_u en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl_p1 l_b ck l_u vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl_n1 l_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl_u2 l_v l_b vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl_p2 enl ck l_v vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl_n2 enl l_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xand gck enl ck vdd12 vss sg13g2_and2_1

* CLEAR
Xclr_inv clrn clr vdd12 vss sg13g2_inv_2

* RIPPLE COUNTER
* each stage toggles on the fall of the stage before it
Xbit0 q0 qn0 gck qn0 clrn vdd12 vss sg13g2_dfrbp_1
Xbit1 q1 qn1 qn0 qn1 clrn vdd12 vss sg13g2_dfrbp_1
Xbit2 q2 qn2 qn1 qn2 clrn vdd12 vss sg13g2_dfrbp_1
Xbit3 q3 qn3 qn2 qn3 clrn vdd12 vss sg13g2_dfrbp_1
Xbit4 q4 qn4 qn3 qn4 clrn vdd12 vss sg13g2_dfrbp_1
Xbit5 q5 qn5 qn4 qn5 clrn vdd12 vss sg13g2_dfrbp_1
Xbit6 q6 qn6 qn5 qn6 clrn vdd12 vss sg13g2_dfrbp_1
Xbit7 q7 qn7 qn6 qn7 clrn vdd12 vss sg13g2_dfrbp_1
Xbit8 q8 qn8 qn7 qn8 clrn vdd12 vss sg13g2_dfrbp_1
Xbit9 q9 qn9 qn8 qn9 clrn vdd12 vss sg13g2_dfrbp_1
Xbit10 q10 qn10 qn9 qn10 clrn vdd12 vss sg13g2_dfrbp_1
Xbit11 q11 qn11 qn10 qn11 clrn vdd12 vss sg13g2_dfrbp_1

* WIRE LOADS
Cwire_ck ck vss 3f
Cwire_enl enl vss 1f
Cwire_gck gck vss 3f
Cwire_clrn clrn vss 12f
Cwire_qn0 qn0 vss 2f
Cwire_qn1 qn1 vss 2f
Cwire_qn2 qn2 vss 2f
Cwire_qn3 qn3 vss 2f
Cwire_qn4 qn4 vss 2f
Cwire_qn5 qn5 vss 2f
Cwire_qn6 qn6 vss 2f
Cwire_qn7 qn7 vss 2f
Cwire_qn8 qn8 vss 2f
Cwire_qn9 qn9 vss 2f
Cwire_qn10 qn10 vss 2f
Cwire_qn11 qn11 vss 1f
.ends fcount
