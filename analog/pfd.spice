.subckt pfd ref fb up upb dn dnb lkd rst vdd12 vss

* INPUT BUFFERS
Xbuf_ref ref_buf ref vdd12 vss sg13g2_buf_1
Xbuf_fb fb_buf fb vdd12 vss sg13g2_buf_1

* PHASE FLIP-FLOPS
Xff_up up_q up_qb ref_buf vdd12 clear_b vdd12 vss sg13g2_dfrbp_1
Xff_dn dn_q dn_qb fb_buf vdd12 clear_b vdd12 vss sg13g2_dfrbp_1

* RESET AND MASK
* Through the flip-flop's own reset the pulse is about 370 ps at typical, too long for the slow
* corner. The outputs are therefore gated off by mask, the clear delayed by three inverters, and
* the flip-flops finish their reset behind it. The inverter count sets the reset pulse.
Xclear clear_b up_q dn_q rst vdd12 vss sg13g2_a21oi_1
Xmask1 mask1 clear_b vdd12 vss sg13g2_inv_1
Xmask2 mask2 mask1 vdd12 vss sg13g2_inv_1
Xmask3 mask mask2 vdd12 vss sg13g2_inv_1
Xgate_up up_pulse up_qb mask vdd12 vss sg13g2_nor2_2
Xgate_dn dn_pulse dn_qb mask vdd12 vss sg13g2_nor2_2

* UP DRIVERS
* up goes through a pass gate and one inverter, upb through two inverters, so they cross together.
XMp_up_inv up_inv up_pulse vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ small, the nor2 output sets the pulse
XMn_up_inv up_inv up_pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn_up_pass up_pass vdd12 up_inv vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same delay as upb_pre
XMp_up_pass up_pass vss up_inv vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp_up up up_pass vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ 74 fF shifter input
XMn_up up up_pass vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp_upb_pre upb_pre up_inv vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_upb_pre upb_pre up_inv vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp_upb upb upb_pre vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ 21 fF shifter input
XMn_upb upb upb_pre vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DN DRIVERS
XMp_dn_inv dn_inv dn_pulse vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn_dn_inv dn_inv dn_pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn_dn_pass dn_pass vdd12 dn_inv vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp_dn_pass dn_pass vss dn_inv vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp_dn dn dn_pass vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMn_dn dn dn_pass vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp_dnb_pre dnb_pre dn_inv vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_dnb_pre dnb_pre dn_inv vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp_dnb dnb dnb_pre vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMn_dnb dnb dnb_pre vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* LOCK DETECTOR
* Each sample clock is the buffered edge through a delay gate and an RC step. The gate delay
* tracks the flip-flop and the reset pulse over the corners; the RC part (11 kohm, 37 fF) moves
* less and holds the window near 0.3 ns.
Xdly_ref ref_late ref_buf vdd12 vss sg13g2_dlygate4sd3_1
Xrc_ref_drv ref_rc_in ref_late vdd12 vss sg13g2_inv_1
XR_ref ref_rc_in ref_rc vss rppd w=0.5u l=21u
XC_ref ref_rc vss cap_cmim w=5u l=5u
Xrc_ref_out ref_sample ref_rc vdd12 vss sg13g2_inv_1
Xdly_fb fb_late fb_buf vdd12 vss sg13g2_dlygate4sd3_1
Xrc_fb_drv fb_rc_in fb_late vdd12 vss sg13g2_inv_1
XR_fb fb_rc_in fb_rc vss rppd w=0.5u l=21u
XC_fb fb_rc vss cap_cmim w=5u l=5u
Xrc_fb_out fb_sample fb_rc vdd12 vss sg13g2_inv_1
Xseen_up up_seen up_seen_b ref_sample up_pulse rst_b vdd12 vss sg13g2_dfrbp_1
Xseen_dn dn_seen dn_seen_b fb_sample dn_pulse rst_b vdd12 vss sg13g2_dfrbp_1
Xrst_inv rst_b rst vdd12 vss sg13g2_inv_1
Xlock lkd up_seen dn_seen vdd12 vss sg13g2_or2_1

* WIRE LOADS
Cwire_up up vss 5f
Cwire_upb upb vss 5f
Cwire_dn dn vss 5f
Cwire_dnb dnb vss 5f
Cwire_clear clear_b vss 3f
Cwire_mask mask vss 3f
.ends pfd
