.subckt divm ck msel1 msel0 rst fb vdd12 vss

* RATIO DECODE
* mnz is high for a ratio above 6, m6 for a ratio of 6
* msel = 3 divides by 8, the same as msel = 2
Xdec_or mnz msel0 msel1 vdd12 vss sg13g2_or2_1
Xdec_inv m6 mnz vdd12 vss sg13g2_inv_1

* RESET SYNCHRONISER
* Assertion is asynchronous through RESET_B and release is synchronous to ck. The ratio picks the
* stage that releases the counter, so the first fb edge comes about M ck cycles after rst falls.
Xrst_inv rstn rst vdd12 vss sg13g2_inv_1
Xsync1 run1 stop1 ck vdd12 rstn vdd12 vss sg13g2_dfrbp_1
Xsync2 run2 stop2 ck run1 rstn vdd12 vss sg13g2_dfrbp_1
Xsync3 run3 stop3 ck run2 rstn vdd12 vss sg13g2_dfrbp_1
Xsync4 run4 stop4 ck run3 rstn vdd12 vss sg13g2_dfrbp_1
Xrun_gate run mnz stop3 msel1 stop4 stop2 vdd12 vss sg13g2_a221oi_1
Xrun_inv halt run vdd12 vss sg13g2_inv_1

* NEXT STATE
* p = !((s3 + msel1)(s4 + m6)) closes the ring at s3, s4 or both for 6, 8 or 7
XMp_u1 p_u1 s3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp_p1 p msel1 p_u1 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp_u2 p_u2 s4 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp_p2 p m6 p_u2 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp_n1 p s3 p_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp_n2 p msel1 p_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp_n3 p_m s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp_n4 p_m m6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* q = !(s1b (s2 + s3)) pulls every state outside the ring back into it
XMq_p1 q x1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_u q_u s2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_p2 q s3 q_u vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq_n1 q x1 q_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq_n2 q_m s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq_n3 q_m s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COUNTER
* Four positive-edge TSPC flops in a shift ring, each with its inverted state on x and the true
* state on s. The second stage charges b only while a is low, so x never glitches.
* flop 1, input stage is a clocked NAND3 of p, q and run
XM1_u1 u1 p vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1_u2 u1 q vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1_u3 u1 run vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1_ap a1 ck u1 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um flops meet 1.3 GHz at slow
XM1_an1 a1 run t1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; three high, doubled
XM1_an2 t1 p t2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_an3 t2 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_vp v1 a1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_bp b1 ck v1 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_bn b1 ck w1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_wn w1 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_xp x1 b1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_xn x1 ck z1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_zn z1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_sp s1 x1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_sn s1 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flop 2
XM2_u u2 s1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_ap a2 ck u2 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_an a2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2_vp v2 a2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_bp b2 ck v2 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_bn b2 ck w2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_wn w2 a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_xp x2 b2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_xn x2 ck z2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_zn z2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_sp s2 x2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_sn s2 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flop 3
XM3_u u3 s2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_ap a3 ck u3 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_an a3 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3_vp v3 a3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_bp b3 ck v3 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_bn b3 ck w3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_wn w3 a3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_xp x3 b3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_xn x3 ck z3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_zn z3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_sp s3 x3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_sn s3 x3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flop 4
XM4_u u4 s3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_ap a4 ck u4 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_an a4 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4_vp v4 a4 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_bp b4 ck v4 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_bn b4 ck w4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_wn w4 a4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_xp x4 b4 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_xn x4 ck z4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_zn z4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_sp s4 x4 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_sn s4 x4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RETIMING FLOP
* Negative-edge TSPC whose input stage is a clocked NOR of x4 and halt, so fb = s4 and run, sampled
* on the ck fall half a cycle after the counter moves. fb rises through the one pMOS on ck.
XMr_up r_u halt vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; a fast ar leaves rf time to refill
XMr_ap ar x4 r_u vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr_an ar ck r_d vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMr_dn1 r_d x4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMr_dn2 r_d halt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMr_vp r_v ar vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr_bp br ck r_v vdd12 sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr_bn br ck r_w vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; br drives 15 um of gate
XMr_wn r_w ar vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* FB DRIVER
* A local reservoir holds rf at vdd12, so the timed edge sees the ck pMOS alone. rf sags to about
* |Vtp| through fb on each fall and refills in the ck high phase before the next rise, which it
* completes at 0.8 GHz but only to about 0.9 V at 1.3 GHz (slow corner), where the edge is later.
XMf_p1 rf br vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; refills rf within a ck high phase
XMf_p2 fb ck rf vdd12 sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; timed edge, one device from ck
XMf_n fb br vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; holds fb while rf empties
XMf_res vss rf vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.2 pF reservoir

* WIRE LOADS
Cwire_ck ck vss 8f
Cwire_fb fb vss 4f
Cwire_run run vss 3f
Cwire_halt halt vss 2f
Cwire_p p vss 2f
Cwire_q q vss 2f
Cwire_s1 s1 vss 2f
Cwire_s2 s2 vss 2f
Cwire_s3 s3 vss 3f
Cwire_s4 s4 vss 2f
Cwire_x1 x1 vss 1f
Cwire_x4 x4 vss 2f
Cwire_br br vss 3f
Cwire_rf rf vss 3f
.ends divm
