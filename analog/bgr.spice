.subckt bgr vbg icp_ref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vcm vcmp vcmn vdd25 vss

* BROKAW CORE
* Self-heating is off in the core devices. It is negligible at 5 uA, and its thermal node
* made the operating point fail to converge at -40 C.
XQ1 k1 base ecom vss npn13G2 Nx=1 selft=0
XQ2 k2 base e2 vss npn13G2 Nx=8 selft=0  $ 8:1 area, 55 mV across R1
XQ1c c1 ncasc k1 vss npn13G2 Nx=1 selft=0
XQ2c c2 ncasc k2 vss npn13G2 Nx=1 selft=0  $ keeps c2 swing off the Q2 base
XR1 e2 ecom vss rppd w=1u l=42u  $ 11 k, 5 uA a branch at 27 C
XR2 ecom vss vss rppd w=1u l=126u  $ PTAT gain for zero slope at 1.04 V
XM3 c1 c1 vdd25 vdd25 sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM4 c2 c1 vdd25 vdd25 sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM5 vref c2 vdd25 vdd25 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small drain, low supply injection
XRa vref base vss rppd w=1u l=124u  $ scales 1.04 V to 1.2 V
XRb base vss vss rppd w=1u l=797u
XCc2 c2 vdd25 cap_cmim w=57.74u l=57.74u  $ 5 pF, dominant pole, c2 follows vdd25
XRiso vref vbg vss rppd w=1u l=77u  $ 20 k, pin load stays out of the loop

* START-UP
* su is high until vref passes an NMOS threshold, then Ms3 lets go of c2. Msc holds su near
* 1.3 V, which limits the pull on c2 to 0.15 to 0.5 mA and so the overshoot of vref.
XMs1 su vref vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2 su vss vdd25 vdd25 sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 0.8 uA
XMsc su su vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3 c2 su vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* BIAS FROM THE CORE
* These follow M5, so they exist as soon as the core runs and never wait on pbias.
XM5b ntail c2 vdd25 vdd25 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8  $ 40 uA, slews pbias in 0.35 us
XMnt ntail ntail vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
XMkn ncasc c2 vdd25 vdd25 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 uA
XMkd1 ncasc ncasc kd vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ wide, 1.4 V keeps Q2c out of saturation at slow
XMkd2 kd kd vss vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCcn ncasc vss cap_cmim w=18.26u l=18.26u
XMcs pcasc ntail vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2  $ 5 uA

* VOLTAGE TO CURRENT
* Rset carries VBG/Rset = 20 uA. The input pair is cascoded so that pbias does not reach vref
* through the gate-drain overlap.
XMvt vtail ntail vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
XMva pva vref vtail vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMvb pvb x vtail vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMka pbias ncasc pva vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMkb vload ncasc pvb vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRla vdd25 sla vss rppd w=0.5u l=50u m=4
XMla pbias vload sla vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
XRlb vdd25 slb vss rppd w=0.5u l=50u m=4
XMlb vload vload slb vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
XRvi vdd25 svi vss rppd w=0.5u l=50u m=4
XMvi dvi pbias svi vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
XMvic x pcasc dvi vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
XRset x vss vss rppd w=1u l=233.3u  $ 60 k
XCgl pbias vdd25 cap_cmim w=81.65u l=81.65u  $ 10 pF, pbias follows vdd25 above the loop bandwidth

* CASCODE AND SINK BIAS
* Every PMOS unit is 4/2 um at 5 uA over a 26 k source resistor (0.13 V). pcasc sits one
* unit Vsg plus 0.44 V below vdd25, which leaves about 0.45 V across each mirror device.
XRcb vdd25 scb vss rppd w=0.5u l=50u
XMcb gcb gcb scb vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRcas gcb pcasc vss rppd w=0.5u l=170u
XCcas pcasc vdd25 cap_cmim w=25.82u l=25.82u
XRnb vdd25 snb vss rppd w=0.5u l=50u
XMnbp dnb pbias snb vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnbc nbias pcasc dnb vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnb nbias nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2  $ 2.5 uA units
XCnb nbias vss cap_cmim w=36.51u l=36.51u

* PTAT DISTRIBUTION
* One cascoded copy of M3 carries the core's 5 uA branch out to a diode of its own, so c1, inside
* the core loop, carries a single extra gate. pptat then feeds the PTAT outputs.
XMpt1 dpt1 c1 vdd25 vdd25 sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 5 uA PTAT
XMpt1c nptat pcasc dpt1 vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpt2 nptat nptat vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
XMpt3 dpt3 nptat vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=10  $ 25 uA
XMpt3c pptat ncasc dpt3 vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ holds dpt3 against vdd25, wide for headroom at 125 C
XRpt4 vdd25 spt4 vss rppd w=0.5u l=25u m=5
XMpt4 pptat pptat spt4 vdd25 sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u m=5
XCpt pptat vdd25 cap_cmim w=81.65u l=81.65u  $ 10 pF, pptat follows vdd25 from 1 MHz up

* OUTPUT CURRENTS
* ibias0 is a PTAT copy of pptat, so the ring's swing over VT holds with temperature. icp_ref
* stays a VBG/R copy: a PTAT pump current would carry its temperature into the loop gain that
* the trim sets from the counted Kvco alone. Both scale with 1/R in rppd, so Icp times the
* filter resistance does not move with process.
XRscp vdd25 scp vss rppd w=0.5u l=50u m=4
XMocp dcp pbias scp vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4  $ 20 uA
XMccp icp_ref pcasc dcp vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
* ibias0 feeds the ring's npn reference and its follower, two vbe up, so its cascode has a bias of
* its own that leaves 0.25 V across the copies at 125 C and keeps the output out of triode at
* -40 C and 2.375 V.
XRpb0 vdd25 spb0 vss rppd w=0.5u l=25u m=15
XMpb0 db0 pptat spb0 vdd25 sg13_hv_pmos w=12.37u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u m=15  $ 75 uA at 27 C
XMcb0 ibias0 pcasc0 db0 vdd25 sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=15
XRk0 vdd25 sk0 vss rppd w=0.5u l=130u  $ 66 k at 5 uA
XMk0 pcasc0 pcasc0 sk0 vdd25 sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ replica of one cascode unit
XMk0s pcasc0 ntail vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2  $ 5 uA
XCk0 pcasc0 vdd25 cap_cmim w=25.82u l=25.82u  $ 1 pF
XRsb1 vdd25 sb1 vss rppd w=0.5u l=50u m=5
XMob1 db1 pbias sb1 vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5
XMcb1 ibias1 pcasc db1 vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
XRsb2 vdd25 sb2 vss rppd w=0.5u l=50u m=5
XMob2 db2 pbias sb2 vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5
XMcb2 ibias2 pcasc db2 vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
XRsb3 vdd25 sb3 vss rppd w=0.5u l=50u m=5
XMob3 db3 pbias sb3 vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5
XMcb3 ibias3 pcasc db3 vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
XRsb4 vdd25 sb4 vss rppd w=0.5u l=50u m=5
XMob4 db4 pbias sb4 vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5
XMcb4 ibias4 pcasc db4 vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
XRsb5 vdd25 sb5 vss rppd w=0.5u l=50u m=5
XMob5 db5 pbias sb5 vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5
XMcb5 ibias5 pcasc db5 vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
XRsb6 vdd25 sb6 vss rppd w=0.5u l=50u m=5
XMob6 db6 pbias sb6 vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5
XMcb6 ibias6 pcasc db6 vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5

* LEVEL LADDER
* A 20 uA copy into a ladder matched to Rset puts VBG on ltop, with its own mirror so that
* level events never reach x. vcm = vcm_set * VBG / 1.2, and vcmp - vcmn = VBG / 4 always.
* The amplifiers have a gain of 1.5, so the taps sit at two thirds of each level.
.param vcm_set=1.5
.param bottom_units={20*vcm_set/3-1}
XRlf vdd25 slf vss rppd w=0.5u l=50u m=4
XMlf dlf pbias slf vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
XMlfc ltop pcasc dlf vdd25 sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
XRtop ltop tapp vss rppd w=1u l={19.44u*(10-bottom_units)}
XRdp tapp tapm vss rppd w=1u l=19.44u  $ one twelfth of Rset
XRdn tapm tapn vss rppd w=1u l=19.44u
XRbot tapn vss vss rppd w=1u l={19.44u*bottom_units}
XCtp tapp vss cap_cmim w=18.26u l=18.26u
XCtm tapm vss cap_cmim w=18.26u l=18.26u
XCtn tapn vss cap_cmim w=18.26u l=18.26u

* LEVEL AMPLIFIER VCMP
* PMOS pair over 40 uA into starved NMOS diodes (17.5 uA taken by the sinks, 2.5 uA left).
* The diodes drive the output devices 20:1, so the stage idles at 60 to 70 uA and can
* deliver about 450 uA.
XRtp vdd25 stp vss rppd w=0.5u l=50u m=8
XMtp tailp pbias stp vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
XMip dap tapp tailp tailp sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ small gate, little kick into the tap
XMfp dbp fbp tailp tailp sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMsap dap nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=7
XMsbp dbp nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=7
XMdap dap dap vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnop vcmp dap vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=20
XMdbp dbp dbp vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcbp pgp dbp vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMpdp pgp pgp vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpop vcmp pgp vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
XRfp vcmp fbp vss rppd w=1u l=150u  $ 39 k and 78 k, divider time constant about 1 ns
XRgp fbp vss vss rppd w=1u l=300u
XClp vcmp vss cap_cmim w=115.5u l=115.5u  $ 20 pF, 10 pC moves the level by 0.5 V at most

* LEVEL AMPLIFIER VCM
XRtm vdd25 stm vss rppd w=0.5u l=50u m=8
XMtm tailm pbias stm vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
XMim dam tapm tailm tailm sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfm dbm fbm tailm tailm sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMsam dam nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=7
XMsbm dbm nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=7
XMdam dam dam vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnom vcm dam vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=20
XMdbm dbm dbm vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcbm pgm dbm vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMpdm pgm pgm vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpom vcm pgm vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
XRfm vcm fbm vss rppd w=1u l=150u
XRgm fbm vss vss rppd w=1u l=300u
XClm vcm vss cap_cmim w=115.5u l=115.5u

* LEVEL AMPLIFIER VCMN
XRtn vdd25 stn vss rppd w=0.5u l=50u m=8
XMtn tailn pbias stn vdd25 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
XMin dan tapn tailn tailn sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfn dbn fbn tailn tailn sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMsan dan nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=7
XMsbn dbn nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=7
XMdan dan dan vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnon vcmn dan vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=20
XMdbn dbn dbn vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcbn pgn dbn vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMpdn pgn pgn vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpon vcmn pgn vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
XRfn vcmn fbn vss rppd w=1u l=150u
XRgn fbn vss vss rppd w=1u l=300u
XCln vcmn vss cap_cmim w=115.5u l=115.5u

* WIRE LOADS
Cwire_vbg vbg vss 10f
Cwire_vref vref vss 10f
Cwire_c2 c2 vss 5f
Cwire_x x vss 10f
Cwire_pbias pbias vss 40f
Cwire_pcasc pcasc vss 40f
Cwire_nbias nbias vss 30f
Cwire_ncasc ncasc vss 10f
Cwire_ltop ltop vss 5f
Cwire_tapp tapp vss 5f
Cwire_tapm tapm vss 5f
Cwire_tapn tapn vss 5f
Cwire_fbp fbp vss 5f
Cwire_fbm fbm vss 5f
Cwire_fbn fbn vss 5f
Cwire_vcmp vcmp vss 20f
Cwire_vcm vcm vss 20f
Cwire_vcmn vcmn vss 20f
Cwire_icp_ref icp_ref vss 10f
Cwire_ibias0 ibias0 vss 10f
Cwire_pcasc0 pcasc0 vss 10f
Cwire_pptat pptat vss 20f
Cwire_nptat nptat vss 5f
Cwire_ibias1 ibias1 vss 10f
Cwire_ibias2 ibias2 vss 10f
Cwire_ibias3 ibias3 vss 10f
Cwire_ibias4 ibias4 vss 10f
Cwire_ibias5 ibias5 vss 10f
Cwire_ibias6 ibias6 vss 10f

.ends bgr
