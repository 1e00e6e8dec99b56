.subckt preset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 vss

* SELECT DECODE
* minimum lv gates on vdd12
Xinv1_n sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv1_p sel1b sel1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv0_n sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv0_p sel0b sel0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel = 1
Xzero_na zero_l sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xzero_nb zero_l sel0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xzero_pa zero_s sel1 vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xzero_pb zero_l sel0b zero_s vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xzero_in zero_lb zero_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xzero_ip zero_lb zero_l vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel = 2
Xplus_na plus_l sel1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xplus_nb plus_l sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xplus_pa plus_s sel1b vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xplus_pb plus_l sel0 plus_s vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xplus_in plus_lb plus_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xplus_ip plus_lb plus_l vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel = 3
Xminus_na minus_l sel1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xminus_nb minus_l sel0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xminus_pa minus_s sel1b vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xminus_pb minus_l sel0b minus_s vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xminus_in minus_lb minus_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xminus_ip minus_lb minus_l vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEVEL SHIFTERS
* 1 um / 1 um latch pmos against 2 um hv pull-downs, so a 1.14 V input still flips it at slow
Xzero_ln1 zero_hb zero_l vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xzero_ln2 zero_h zero_lb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xzero_lp1 zero_hb zero_h vdd25 vdd25 sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xzero_lp2 zero_h zero_hb vdd25 vdd25 sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xplus_ln1 plus_hb plus_l vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xplus_ln2 plus_h plus_lb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xplus_lp1 plus_hb plus_h vdd25 vdd25 sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xplus_lp2 plus_h plus_hb vdd25 vdd25 sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xminus_ln1 minus_hb minus_l vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xminus_ln2 minus_h minus_lb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xminus_lp1 minus_hb minus_h vdd25 vdd25 sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xminus_lp2 minus_h minus_hb vdd25 vdd25 sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE DRIVERS
* on drives the nmos switch gates and onb the pmos gates, 4 um / 10 um for about 2 ns at slow
Xzero_dn1 zero_on zero_hb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xzero_dp1 zero_on zero_hb vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xzero_dn2 zero_onb zero_h vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xzero_dp2 zero_onb zero_h vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xplus_dn1 plus_on plus_hb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xplus_dp1 plus_on plus_hb vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xplus_dn2 plus_onb plus_h vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xplus_dp2 plus_onb plus_h vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xminus_dn1 minus_on minus_hb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xminus_dp1 minus_on minus_hb vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xminus_dn2 minus_onb minus_h vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xminus_dp2 minus_onb minus_h vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PLATE SWITCHES
* The nmos carries the current near VCM. The pmos helpers are kept narrow because every
* micron of hv pmos leaks about 3 pA from its well at 125 C.
* 40 um short in two mirrored halves: 2 V on C1 to 1 mV in 30 ns
Xps_na c1p zero_on c1n vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Xps_nb c1n zero_on c1p vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Xps_pa c1p zero_onb c1n vdd25 sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xps_pb c1n zero_onb c1p vdd25 sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 um ties, small against their 5 kOhm
Xpzp_n tie_c1p zero_on vcm vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpzp_p tie_c1p zero_onb vcm vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpzn_n tie_c1n zero_on vcm vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpzn_p tie_c1n zero_onb vcm vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 80 um to vcmp, where the nmos has only 1.0 V of drive at slow; 40 um to vcmn
Xppp_n c1p plus_on vcmp vss sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
Xppp_p c1p plus_onb vcmp vdd25 sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xppn_n c1n plus_on vcmn vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Xpmp_n c1p minus_on vcmn vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Xpmn_n c1n minus_on vcmp vss sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
Xpmn_p c1n minus_onb vcmp vdd25 sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* LINE SWITCHES
* Small, to stay inside the 0.1 pF share of C2. The lines follow the plates through 6.5 kOhm.
* 6 um short and 4 um ties, 2 um pmos helpers
Xls_n vcp zero_on vcn vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xls_p vcp zero_onb vcn vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlzp_n tie_vcp zero_on vcm vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlzp_p tie_vcp zero_onb vcm vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlzn_n tie_vcn zero_on vcm vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlzn_p tie_vcn zero_onb vcm vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlpp_n vcp plus_on vcmp vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlpp_p vcp plus_onb vcmp vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlpn_n vcn plus_on vcmn vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlmp_n vcp minus_on vcmn vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlmn_n vcn minus_on vcmp vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlmn_p vcn minus_onb vcmp vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VCM TIES
* 5 kOhm in each tie, with the switch on the vcm side where it stays near VCM, keeps the four
* paths linear and alike, so the charge that the local shorts move never reaches bgr.
Xrtie_c1p c1p tie_c1p vss rppd w=1u l=19.1u
Xrtie_c1n c1n tie_c1n vss rppd w=1u l=19.1u
Xrtie_vcp vcp tie_vcp vss rppd w=1u l=19.1u
Xrtie_vcn vcn tie_vcn vss rppd w=1u l=19.1u

* RELEASE COMPENSATION
* Every nmos switch that opens at release leaves its channel charge on the lines and plates, a
* common-mode step of -18 mV (sel = 1) to -22 mV (sel = 2, 3) at tt, which the CM loop only
* removes at the pump's pulse duty. Each node therefore carries an nmos dummy, drain and source
* on the node, whose gate rises on the same edge. The sizes null the step at tt. Because the
* dummies conduct while their group is off, they add their gate capacitance to the nodes.
Xdz_vcp vcp zero_onb vcp vss sg13_hv_nmos w=4.6u l=0.45u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u
Xdz_vcn vcn zero_onb vcn vss sg13_hv_nmos w=4.6u l=0.45u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u
Xdz_c1p c1p zero_onb c1p vss sg13_hv_nmos w=28u l=0.45u ng=4 as=7.14p ad=5.32p ps=44.04u pd=29.52u
Xdz_c1n c1n zero_onb c1n vss sg13_hv_nmos w=28u l=0.45u ng=4 as=7.14p ad=5.32p ps=44.04u pd=29.52u
Xdp_vcp vcp plus_onb vcp vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xdp_vcn vcn plus_onb vcn vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xdp_c1p c1p plus_onb c1p vss sg13_hv_nmos w=56u l=0.45u ng=8 as=11.9p ad=10.64p ps=73.4u pd=59.04u
Xdp_c1n c1n plus_onb c1n vss sg13_hv_nmos w=56u l=0.45u ng=8 as=11.9p ad=10.64p ps=73.4u pd=59.04u
Xdm_vcp vcp minus_onb vcp vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xdm_vcn vcn minus_onb vcn vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xdm_c1p c1p minus_onb c1p vss sg13_hv_nmos w=56u l=0.45u ng=8 as=11.9p ad=10.64p ps=73.4u pd=59.04u
Xdm_c1n c1n minus_onb c1n vss sg13_hv_nmos w=56u l=0.45u ng=8 as=11.9p ad=10.64p ps=73.4u pd=59.04u

* WIRE LOADS
Cwire_vcp vcp vss 10f
Cwire_vcn vcn vss 10f
Cwire_c1p c1p vss 15f
Cwire_c1n c1n vss 15f
Cwire_vcm vcm vss 20f
Cwire_vcmp vcmp vss 20f
Cwire_vcmn vcmn vss 20f
Cwire_zero_on zero_on vss 15f
Cwire_zero_onb zero_onb vss 15f
Cwire_plus_on plus_on vss 15f
Cwire_plus_onb plus_onb vss 15f
Cwire_minus_on minus_on vss 15f
Cwire_minus_onb minus_onb vss 15f

.ends preset
