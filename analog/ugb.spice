.subckt ugb in out ibias pd vdd25 vss

* BIAS
* 25 uA from bgr sets every current; the cascode branches run at 5 uA
XMb0 ibias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMb1 pbias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMb2 pbias pbias vdd25 vdd25 sg13_hv_pmos w=25u l=1u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
XMb3 pcasb ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb4 pcasb pcasb vdd25 vdd25 sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb5 ncasb pbias vdd25 vdd25 sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMb6 ncasb ncasb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIRS
* nmos pair covers the upper part of 0.6 to 1.9 V, pmos pair the lower part
XMtn ntail ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMn_out fold_a out ntail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMn_in fold_b in ntail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMtp ptail pbias vdd25 vdd25 sg13_hv_pmos w=25u l=1u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
XMp_out sink_a out ptail vdd25 sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMp_in sink_b in ptail vdd25 sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* FOLDED CASCODE
* 40 uA per side, so the nmos pair can never starve the cascodes
XMta fold_a pbias vdd25 vdd25 sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMtb fold_b pbias vdd25 vdd25 sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMca mirror pcasb fold_a vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcb stage1 pcasb fold_b vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMna mirror ncasb sink_a vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMnb stage1 ncasb sink_b vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* same current density as the output device, so stage1 idles at the mirror voltage
XMba sink_a mirror vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMbb sink_b mirror vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OUTPUT STAGE
* class A, about 240 uA idle against at most 90 uA drawn by the pump
XMo out stage1 vss vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMq out pbias vdd25 vdd25 sg13_hv_pmos w=90u l=0.5u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u

* COMPENSATION
* 0.15 pF Miller with a 1.5 kOhm zero resistor, 60 to 75 degrees over load and input range
XCc comp out cap_cmim w=10u l=10u
XRz stage1 comp vss rppd w=1u l=6u

* POWER DOWN
* shorting the bias diode stops every branch; out then floats with the pump's dummy
XSpd ibias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cwire_in in vss 3f
Cwire_out out vss 5f
Cwire_stage1 stage1 vss 2f
Cwire_mirror mirror vss 2f
Cwire_fold_a fold_a vss 2f
Cwire_fold_b fold_b vss 2f
Cwire_pbias pbias vss 5f
Cwire_ibias ibias vss 20f

.ends ugb
