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
* wide-swing stack, so the reference drain sits where the source drains sit
XMpr pref_mid pgate vdd25 vdd25 sg13_hv_pmos w=81.7u l=1u ng=10 as=17.97p ad=15.52p ps=102.4u pd=85.5u
XMprc pgate pcasc pref_mid vdd25 sg13_hv_pmos w=81.7u l=0.5u ng=10 as=17.97p ad=15.52p ps=102.4u pd=85.5u

* CASCODE BIAS
* pcasc follows the exponent only, which keeps 0.23 to 0.32 V across the sources at typical
XMbp_load pcasc ibias bsrc vss sg13_hv_nmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSbp bsrc vdd12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp pcasc pcasc vdd25 vdd25 sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* one eighth of Icp
XMbn_feed bn_mid pgate vdd25 vdd25 sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMbn_feedc ncasc pcasc bn_mid vdd25 sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMbn ncasc ncasc vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SINK REFERENCE
* a quarter of Icp into the cmc diode; the cmfb adds or removes its correction here
XMcf cf_mid pgate vdd25 vdd25 sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMcfc cmc pcasc cf_mid vdd25 sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMnrc cmc ncasc nr_mid vss sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMnr nr_mid cmc vss vss sg13_hv_nmos w=12u l=0.9u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* SOURCES
* 8 um fingers like the reference; wide for the 0.48 V of headroom at the slow corner
XMsp sp_mid pgate vdd25 vdd25 sg13_hv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMspc src_p pcasc sp_mid vdd25 sg13_hv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMsn sn_mid pgate vdd25 vdd25 sg13_hv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMsnc src_n pcasc sn_mid vdd25 sg13_hv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u

* SINKS
* 6 um fingers as in the cmc diode, wide for 0.6 V of headroom at 88 uA. The sinks are twice the
* hv minimum length against flicker; the larger gate on cmc cost the CM loop about 13 degrees,
* which the cmfb's degeneration buys back. The cascodes are long for output resistance.
XMkp kp_mid cmc vss vss sg13_hv_nmos w=48u l=0.9u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMkpc snk_p ncasc kp_mid vss sg13_hv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMkn kn_mid cmc vss vss sg13_hv_nmos w=48u l=0.9u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMknc snk_n ncasc kn_mid vss sg13_hv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* SWITCHES
* up sources into vcp and sinks from vcn, dn the reverse; the idle half of each pair
* steers into the dummy
XWup_p vcp upb src_p vdd25 sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XWup_pd dmp up src_p vdd25 sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XWdn_n vcn dnb src_n vdd25 sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XWdn_nd dmn dn src_n vdd25 sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XWdn_p vcp dn snk_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWdn_pd dmp dnb snk_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWup_n vcn up snk_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWup_nd dmn upb snk_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
