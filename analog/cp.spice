.subckt cp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 vss

* EXPONENT DECODE
* trim4..3 select the reference diode width: 28, 20, 14 or 10 units
Xdec_nand en4 trim4 trim3 vdd12 vss sg13g2_nand2_1
Xdec_inv en6 trim4 vdd12 vss sg13g2_inv_1
Xdec_nor en8 trim4 trim3 vdd12 vss sg13g2_nor2_1

* REFERENCE DIODE
* 2/2 um units at 0.7 to 2 uA. Each group has its own lv source switch, sized per unit so
* every unit sees the same drop, including the groups that are always on.
XMd10 ibias ibias dsrc10 vss sg13_hv_nmos w=2u l=2u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd4 ibias ibias dsrc4 vss sg13_hv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd6 ibias ibias dsrc6 vss sg13_hv_nmos w=2u l=2u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd8 ibias ibias dsrc8 vss sg13_hv_nmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSd10 dsrc10 vdd12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd4 dsrc4 en4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd6 dsrc6 en6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd8 dsrc8 en8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MANTISSA OUTPUTS
* 20 fixed units plus 4, 2 and 1 from trim2..0, steps of 1/27 to 1/20
XMo20 pgate ibias osrc20 vss sg13_hv_nmos w=2u l=2u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo4 pgate ibias osrc4 vss sg13_hv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo2 pgate ibias osrc2 vss sg13_hv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo1 pgate ibias osrc1 vss sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSo20 osrc20 vdd12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSo4 osrc4 trim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSo2 osrc2 trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSo1 osrc1 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS REFERENCE
* wide-swing stack, so the reference drain sits where the source drains sit. 0.64 of one source,
* the first plan's ratio, so Icp is 1.57 times the mirror current, 47 uA at trim 16
XMpr pref_mid pgate vdd25 vdd25 sg13_hv_pmos w=122.6u l=1u ng=15 as=23.37p ad=25.66p ps=136.4u pd=136.9u
XMprc pgate pcasc pref_mid vdd25 sg13_hv_pmos w=122.6u l=0.5u ng=15 as=23.37p ad=25.66p ps=136.4u pd=136.9u

* CASCODE BIAS
* pcasc follows the exponent only. The 20 um diode splits the 0.48 V left above a 1.9 V line at
* slow between source and cascode so that both stay saturated up to trim 27.
XMbp_load pcasc ibias bsrc vss sg13_hv_nmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSbp bsrc vdd12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp pcasc pcasc vdd25 vdd25 sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* a quarter of Icp, so that ncasc and its decoupling wake within the pump's budget
XMbn_feed bn_mid pgate vdd25 vdd25 sg13_hv_pmos w=48u l=1u ng=6 as=13.12p ad=9.12p ps=66.8u pd=50.3u
XMbn_feedc ncasc pcasc bn_mid vdd25 sg13_hv_pmos w=48u l=0.5u ng=6 as=13.12p ad=9.12p ps=66.8u pd=50.3u
XMbn ncasc ncasc vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SINK REFERENCE
* a quarter of Icp into the cmc diode; the cmfb adds or removes its correction here
XMcf cf_mid pgate vdd25 vdd25 sg13_hv_pmos w=48u l=1u ng=6 as=13.12p ad=9.12p ps=66.8u pd=50.3u
XMcfc cmc pcasc cf_mid vdd25 sg13_hv_pmos w=48u l=0.5u ng=6 as=13.12p ad=9.12p ps=66.8u pd=50.3u
XMnrc cmc ncasc nr_mid vss sg13_hv_nmos w=18u l=1u ng=3 as=4.92p ad=5.16p ps=25.4u pd=25.5u
XMnr nr_mid cmc vss vss sg13_hv_nmos w=18u l=0.9u ng=3 as=4.92p ad=5.16p ps=25.4u pd=25.5u

* SOURCES
* 8 um fingers like the reference; wide for the 0.48 V of headroom at the slow corner
XMsp sp_mid pgate vdd25 vdd25 sg13_hv_pmos w=192u l=1u ng=24 as=37.6p ad=36.48p ps=217.1u pd=201.1u
XMspc src_p pcasc sp_mid vdd25 sg13_hv_pmos w=192u l=0.5u ng=24 as=37.6p ad=36.48p ps=217.1u pd=201.1u
XMsn sn_mid pgate vdd25 vdd25 sg13_hv_pmos w=192u l=1u ng=24 as=37.6p ad=36.48p ps=217.1u pd=201.1u
XMsnc src_n pcasc sn_mid vdd25 sg13_hv_pmos w=192u l=0.5u ng=24 as=37.6p ad=36.48p ps=217.1u pd=201.1u

* SINKS
* 6 um fingers as in the cmc diode, wide for 0.6 V of headroom at 76 uA. The sinks are twice the
* hv minimum length against flicker. The cascodes are long for output resistance.
XMkp kp_mid cmc vss vss sg13_hv_nmos w=72u l=0.9u ng=12 as=15.96p ad=13.68p ps=88.9u pd=76.6u
XMkpc snk_p ncasc kp_mid vss sg13_hv_nmos w=72u l=1u ng=12 as=15.96p ad=13.68p ps=88.9u pd=76.6u
XMkn kn_mid cmc vss vss sg13_hv_nmos w=72u l=0.9u ng=12 as=15.96p ad=13.68p ps=88.9u pd=76.6u
XMknc snk_n ncasc kn_mid vss sg13_hv_nmos w=72u l=1u ng=12 as=15.96p ad=13.68p ps=88.9u pd=76.6u

* SWITCHES
* up sources into vcp and sinks from vcn, dn the reverse; the idle half of each pair
* steers into the dummy. The line pmos are 16 um so that they drop about 60 mV at trim 27 at slow.
* The dummy pmos are 10 um. Their drop costs no output resistance, and with equal widths the
* charge that the pair's gate edges leave on src at the start of a pulse drained into the line
* for longer than a lock pulse lasts, so the longer of two pulses carried more than Icp per ps.
XWup_p vcp upb src_p vdd25 sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XWup_pd dum_p up src_p vdd25 sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XWdn_n vcn dnb src_n vdd25 sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XWdn_nd dum_n dn src_n vdd25 sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XWdn_p vcp dn snk_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWdn_pd dum_p dnb snk_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWup_n vcn up snk_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWup_nd dum_n upb snk_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DUMMY NODES
* The dummies carry the steered current at switching speed on 1 pF, and the ugb on dmp and dmn
* restores them through 1 kOhm with a 1 ns time constant. The RC sits here, at the switches, so
* that the buffer's output stays its own feedback point and its ports do not change.
XRdum_p dmp dum_p vss rppd w=2u l=7.4u
XRdum_n dmn dum_n vss rppd w=2u l=7.4u
XCdum_p dum_p vss cap_cmim w=25.8u l=25.8u
XCdum_n dum_n vss cap_cmim w=25.8u l=25.8u

* BIAS DECOUPLING
* Every switch edge kicks the cascode gates and the source gate through the devices' overlap
* capacitance, and the kick moves the current of the other pair.
XCpgate vdd25 pgate cap_cmim w=25.8u l=25.8u
XCpcasc vdd25 pcasc cap_cmim w=18.2u l=18.2u
XCncasc ncasc vss cap_cmim w=18.2u l=18.2u

* POWER DOWN
* the bgr current keeps flowing, into the shorted diode
XSpd_trim ibias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSpd_cmc cmc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSpd_ncasc ncasc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cwire_vcp vcp vss 10f
Cwire_vcn vcn vss 10f
Cwire_dmp dmp vss 5f
Cwire_dmn dmn vss 5f
Cwire_dum_p dum_p vss 5f
Cwire_dum_n dum_n vss 5f
Cwire_src_p src_p vss 3f
Cwire_src_n src_n vss 3f
Cwire_snk_p snk_p vss 3f
Cwire_snk_n snk_n vss 3f
Cwire_pgate pgate vss 10f
Cwire_pcasc pcasc vss 10f
Cwire_ncasc ncasc vss 5f
Cwire_cmc cmc vss 10f
Cwire_ibias ibias vss 20f

.ends cp
