.subckt cml2cmos ip in out outb pd vdd12 vdd25 vss

* INPUT COUPLING
* The CML level is blocked and each first inverter biases itself at its own trip point,
* so the crossing does not move with the vdd12 threshold. The bottom plate faces the CML side.
XCcp ap ip cap_cmim w=10u l=10u  ; 150 fF, about 5x the first gate
XCcn an in cap_cmim w=10u l=10u
XRfp ap bp vss rppd w=0.5u l=58u  ; 30 k, corner near 35 MHz
XRfn an bn vss rppd w=0.5u l=58u

* SELF-BIASED AMPLIFIER
XM1pp bp ap vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; wide enough to slew on a 0.3 V peak-to-peak input
XM1pn bp ap fp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM1fp fp pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; footer, opens in power-down
XM1up bp pdb vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds bp high in power-down
XM1np bn an vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM1nn bn an fn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM1fn fn pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM1un bn pdb vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BUFFERS
XM2pp cp bp vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2pn cp bp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2np cn bn vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2nn cn bn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT DRIVERS
* sized for the 60 fF clock input of divm, with a wide NMOS to even out the duty cycle
XM3pp outb cp vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM3pn outb cp vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XM3np out cn vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM3nn out cn vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* POWER DOWN
* out and outb rest high
XMpdp pdb pd vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
Cwire_ip ip vss 15f  ; with the coupling cap bottom plate
Cwire_in in vss 15f
Cwire_ap ap vss 2f
Cwire_an an vss 2f
Cwire_bp bp vss 2f
Cwire_bn bn vss 2f
Cwire_out out vss 5f
Cwire_outb outb vss 5f
.ends cml2cmos
