.subckt ugb in out ibias pd vdd25 vss

* BIAS
* 25 uA from bgr sets every current; the cascode branches run at 5 uA
XMb0 ibias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMb1 pbias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMb2 pbias pbias vdd25 vdd25 sg13_hv_pmos w=25u l=1u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
XMb3 pcasb ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb4 pcasb pcasb vdd25 vdd25 sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb5 ncasb pbias vdd25 vdd25 sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* long, so that ncasb leaves the 2 um mirror about 0.45 V of drain voltage
XMb6 ncasb ncasb vss vss sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIRS
* nmos pair covers the upper part of 0.6 to 1.9 V, pmos pair the lower part
* 35 uA tails for more input gm against the folded branches' current mismatch
XMtn ntail ibias vss vss sg13_hv_nmos w=28u l=2u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
* 30u/1u for matching, at the cost of capacitance on the folding nodes
XMn_out fold_a out ntail vss sg13_hv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMn_in fold_b in ntail vss sg13_hv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMtp ptail pbias vdd25 vdd25 sg13_hv_pmos w=35u l=1u ng=2 as=11.9p ad=6.65p ps=71.36u pd=35.76u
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
* 2 um long for matching, the largest share of the offset at 0.5 um. stage1 idles about
* 0.26 V below the mirror, which costs 0.1 to 0.3 mV of offset
XMba sink_a mirror vss vss sg13_hv_nmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMbb sink_b mirror vss vss sg13_hv_nmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* OUTPUT STAGE
* class A, about 240 uA idle against at most 90 uA drawn by the pump
XMo out stage1 vss vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMq out pbias vdd25 vdd25 sg13_hv_pmos w=90u l=0.5u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u

* COMPENSATION
* 0.33 pF Miller with a 2.8 kOhm zero resistor, for the lower poles of the longer mirror and the
* pump's 1 kOhm and 1 pF on the output
XCc comp out cap_cmim w=14.7u l=14.7u
XRz stage1 comp vss rppd w=1u l=10.5u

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
