.subckt pfd ref fb up upb dn dnb lkd rst vdd12 vss

* INPUT BUFFERS
Xbuf_ref ref_buf ref vdd12 vss sg13g2_buf_1
Xbuf_fb fb_buf fb vdd12 vss sg13g2_buf_1

* PHASE FLIP-FLOPS
Xff_up up_q up_qb ref_buf vdd12 clear_b vdd12 vss sg13g2_dfrbp_1
Xff_dn dn_q dn_qb fb_buf vdd12 clear_b vdd12 vss sg13g2_dfrbp_1

* RESET AND MASK
* Through the flip-flop's own reset the pulse is about 370 ps at typical, too long for the slow
* corner. The outputs are therefore gated off by the clear delayed by two inverters, and the
* flip-flops finish their reset behind it. The inverter count sets the reset pulse.
Xclear clear_b up_q dn_q rst vdd12 vss sg13g2_a21oi_1
Xmask mask clear_b vdd12 vss sg13g2_inv_2
* Each gate has its own last inverter, sized well above the gate's input. A shared line carried
* one gate's output kick into the other's start, and a weak inverter's edge followed its own
* gate's state, both by 0.03 to 0.09 ps at 5 ps of offset.
XMp_up_mask_b up_mask_b mask vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn_up_mask_b up_mask_b mask vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp_dn_mask_b dn_mask_b mask vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn_dn_mask_b dn_mask_b mask vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP GATE
* Every node from Q_N to the shifter must settle well inside the reset pulse, or a pulse's end
* moves with its width. Q_N therefore drives one small inverter, and the gate is a nand of lv
* devices with the signal device next to the output, in place of a kit nor2 whose series pull-up
* had not reached the rail when the mask arrived.
XMp_up_set up_set up_qb vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn_up_set up_set up_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp_up_gate up_pulse_b up_set vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp_up_mask up_pulse_b up_mask_b vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn_up_gate up_pulse_b up_set up_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_up_mask up_stack up_mask_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp_up_pulse up_pulse up_pulse_b vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ lock detector sample
XMn_up_pulse up_pulse up_pulse_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DN GATE
XMp_dn_set dn_set dn_qb vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn_dn_set dn_set dn_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp_dn_gate dn_pulse_b dn_set vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp_dn_mask dn_pulse_b dn_mask_b vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn_dn_gate dn_pulse_b dn_set dn_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_dn_mask dn_stack dn_mask_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp_dn_pulse dn_pulse dn_pulse_b vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn_dn_pulse dn_pulse dn_pulse_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* UP DRIVERS
* up goes through three inverters, upb through two and a pass gate, so they cross together.
XMp_up_stage1 up_stage1 up_pulse_b vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_up_stage1 up_stage1 up_pulse_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp_up_stage2 up_stage2 up_stage1 vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMn_up_stage2 up_stage2 up_stage1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp_up up up_stage2 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 85 fF shifter input
XMn_up up up_stage2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMp_upb_stage1 upb_stage1 up_pulse_b vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMn_upb_stage1 upb_stage1 up_pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_upb_pass upb_pass vdd12 upb_stage1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ same delay as up_stage2
XMp_upb_pass upb_pass vss upb_stage1 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp_upb upb upb_pass vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ 50 fF shifter input
XMn_upb upb upb_pass vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* DN DRIVERS
XMp_dn_stage1 dn_stage1 dn_pulse_b vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_dn_stage1 dn_stage1 dn_pulse_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp_dn_stage2 dn_stage2 dn_stage1 vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMn_dn_stage2 dn_stage2 dn_stage1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp_dn dn dn_stage2 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMn_dn dn dn_stage2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMp_dnb_stage1 dnb_stage1 dn_pulse_b vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMn_dnb_stage1 dnb_stage1 dn_pulse_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_dnb_pass dnb_pass vdd12 dnb_stage1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp_dnb_pass dnb_pass vss dnb_stage1 vdd12 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp_dnb dnb dnb_pass vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMn_dnb dnb dnb_pass vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* LOCK DETECTOR
* Each sample clock is the buffered edge through a delay gate and an RC step. The gate delay
* tracks the flip-flop and the reset pulse over the corners; the RC part (11.3 kohm, 37 fF) moves
* less and holds the window near 0.3 ns.
Xdly_ref ref_late ref_buf vdd12 vss sg13g2_dlygate4sd3_1
Xrc_ref_drv ref_rc_in ref_late vdd12 vss sg13g2_inv_1
XR_ref ref_rc_in ref_rc vss rppd w=0.5u l=22u
XC_ref ref_rc vss cap_cmim w=5u l=5u
Xrc_ref_out ref_sample ref_rc vdd12 vss sg13g2_inv_1
Xdly_fb fb_late fb_buf vdd12 vss sg13g2_dlygate4sd3_1
Xrc_fb_drv fb_rc_in fb_late vdd12 vss sg13g2_inv_1
XR_fb fb_rc_in fb_rc vss rppd w=0.5u l=22u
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
Cwire_up_mask up_mask_b vss 2f
Cwire_dn_mask dn_mask_b vss 2f
.ends pfd
