.subckt fbreg vbg vq12 vdd25 vss

* REFERENCE ISOLATION
* vbg is bgr's 20 k output. Only a gate hangs on it, behind 100 k, so no DC current is drawn and
* the pair's gate charge reaches bgr's core only slowly. A filter capacitor here slowed bgr's
* start, so there is none.
XRf vbg ref vss rppd w=0.5u l=190u

* START BIAS
* Mst feeds the tail while vq12 is low, so the loop can leave the all-off state. Msh takes that
* current away once vq12 is up, so vdd25 does not reach the tail through it.
XMst ns vss vdd25 vdd25 sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; about 2 uA
XMsh ns vq12 vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMns ns ns vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMts cs ns vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=6

* RUNNING BIAS
* The tail current comes from vq12 itself, about 30 uA, so it is clean and it grows with vq12
* during the start, which limits the pass current and keeps vq12 from following bgr's overshoot.
XRb vq12 nb vss rppd w=0.5u l=125u  ; 65 k
XMnb nb nb vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt cs nb vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6

* CASCODE BIAS
* Two diodes fed through 310 k put vc near 1.5 V, ground referenced.
XRc vdd25 vc vss rppd w=0.5u l=600u
XMc1 vc vc vm vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc2 vm vm vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ERROR AMPLIFIER
* The pair's drains are cascoded, because the pass gate a follows vdd25 and its swing through
* the gate-drain overlap of Mx moved ref by 3 to 6 % of vdd25 at 5 to 20 MHz. Mpm mirrors 4/5 of
* the y side into a, so Mpd carries only the difference and its gain is about 4.5.
XMy dy vq12 cs vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; small gate, little charge kicked into vbg
XMx dx ref cs vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMyc y vc dy vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMxc a vc dx vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMpy y y vdd25 vdd25 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5
XMpm a y vdd25 vdd25 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
XMpd a a vdd25 vdd25 sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; 1/75 of the pass

* PASS DEVICE
* Wide enough for twice the path's current at slow and 2.375 V with a above the cascode's
* headroom.
XMpass vq12 a vdd25 vdd25 sg13_hv_pmos w=90u l=0.45u ng=9 as=18.6p ad=18.6p ps=104u pd=104u

* OUTPUT
* The output node is the dominant pole. 270 pF behind 39 ohm puts a zero near 15 MHz against the
* pass gate's pole, and 30 pF directly on vq12 carries the clock-rate current peaks.
XRbleed vq12 vss vss rppd w=0.5u l=46u  ; 50 uA, keeps the pass gate's pole up with the path in pd
XMcap vss vq12 vss vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=60
XResr vq12 vz vss rppd w=10u l=1.5u
XMcapz vss vz vss vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=530

* WIRE LOADS
Cwire_vbg vbg vss 10f
Cwire_ref ref vss 2f
Cwire_cs cs vss 3f
Cwire_a a vss 10f
Cwire_y y vss 3f
Cwire_vq12 vq12 vss 50f  ; rail to cml2cmos and divm
.ends fbreg
