.subckt ring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 bypass ibias pd vdd12 vdd25 vss

* BIAS
* a follower drives the tail bases, so their base current stays out of the 25 uA reference
XQref ibias vbt eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=0.5u l=10u  ; 0.13 V degeneration at 25 uA
XQhelp vdd25 ibias vbt vss npn13G2 Nx=1
XRhelp vbt vss vss rppd w=0.5u l=30u  ; 55 uA keeps the follower fast
* pd sinks the reference current and starves the follower, so every tail stops
XMpd ibias pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; hv, ibias sits at 1.7 V

* STAGE 0
XRlp0 vdd25 op0 vss rppd w=2u l=2.6u  ; 371 Ohm, 0.3 V swing per side
XRln0 vdd25 on0 vss rppd w=2u l=2.6u
XQfp0 op0 op2 ef0 vss npn13G2 Nx=1  ; fast pair
XQfn0 on0 on2 ef0 vss npn13G2 Nx=1
XQsp0 op0 on0 es0 vss npn13G2 Nx=1  ; slow path, cross-coupled
XQsn0 on0 op0 es0 vss npn13G2 Nx=1
XQtf0 ef0 vbt etf0 vss npn13G2 Nx=4  ; 0.6 mA fixed fast tail, small collector
XRtf0 etf0 vss vss rppd w=2u l=0.75u
XQts0 es0 vbt ets0 vss npn13G2 Nx=4  ; 0.19 mA fixed slow tail
XRts0 ets0 vss vss rppd w=2u l=4.3u
XMsf0 ef0 vcp sf0 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; steering, 2 x Lmin against flicker
XMss0 es0 vcn ss0 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRdeg0 sf0 ss0 vss rppd w=1u l=15u  ; 4 kOhm sets Kvco
XQcf0 sf0 vbt ecf0 vss npn13G2 Nx=2  ; 0.14 mA steered tail
XRcf0 ecf0 vss vss rppd w=1u l=2.6u
XQcs0 ss0 vbt ecs0 vss npn13G2 Nx=2
XRcs0 ecs0 vss vss rppd w=1u l=2.6u

* STAGE 1
XRlp1 vdd25 op1 vss rppd w=2u l=2.6u
XRln1 vdd25 on1 vss rppd w=2u l=2.6u
XQfp1 op1 op0 ef1 vss npn13G2 Nx=1
XQfn1 on1 on0 ef1 vss npn13G2 Nx=1
XQsp1 op1 on1 es1 vss npn13G2 Nx=1
XQsn1 on1 op1 es1 vss npn13G2 Nx=1
XQtf1 ef1 vbt etf1 vss npn13G2 Nx=4
XRtf1 etf1 vss vss rppd w=2u l=0.75u
XQts1 es1 vbt ets1 vss npn13G2 Nx=4
XRts1 ets1 vss vss rppd w=2u l=4.3u
XMsf1 ef1 vcp sf1 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMss1 es1 vcn ss1 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRdeg1 sf1 ss1 vss rppd w=1u l=15u
XQcf1 sf1 vbt ecf1 vss npn13G2 Nx=2
XRcf1 ecf1 vss vss rppd w=1u l=2.6u
XQcs1 ss1 vbt ecs1 vss npn13G2 Nx=2
XRcs1 ecs1 vss vss rppd w=1u l=2.6u

* STAGE 2
XRlp2 vdd25 op2 vss rppd w=2u l=2.6u
XRln2 vdd25 on2 vss rppd w=2u l=2.6u
XQfp2 op2 op1 ef2 vss npn13G2 Nx=1
XQfn2 on2 on1 ef2 vss npn13G2 Nx=1
XQsp2 op2 on2 es2 vss npn13G2 Nx=1
XQsn2 on2 op2 es2 vss npn13G2 Nx=1
XQtf2 ef2 vbt etf2 vss npn13G2 Nx=4
XRtf2 etf2 vss vss rppd w=2u l=0.75u
XQts2 es2 vbt ets2 vss npn13G2 Nx=4
XRts2 ets2 vss vss rppd w=2u l=4.3u
XMsf2 ef2 vcp sf2 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMss2 es2 vcn ss2 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRdeg2 sf2 ss2 vss rppd w=1u l=15u
XQcf2 sf2 vbt ecf2 vss npn13G2 Nx=2
XRcf2 ecf2 vss vss rppd w=1u l=2.6u
XQcs2 ss2 vbt ecs2 vss npn13G2 Nx=2
XRcs2 ecs2 vss vss rppd w=1u l=2.6u

* FIXED LOAD
* reserve for the drawn parasitics: trim it after extraction to restore the band plan
XCfixp0 op0 vss cap_cmim w=7.4u l=7.4u
XCfixn0 on0 vss cap_cmim w=7.4u l=7.4u
XCfixp1 op1 vss cap_cmim w=7.4u l=7.4u
XCfixn1 on1 vss cap_cmim w=7.4u l=7.4u
XCfixp2 op2 vss cap_cmim w=7.4u l=7.4u
XCfixn2 on2 vss cap_cmim w=7.4u l=7.4u

* BAND CAPACITORS
XCb0p0 op0 sw0p0 cap_cmim w=3.55u l=3.55u
XCb1p0 op0 sw1p0 cap_cmim w=3.55u l=7.1u
XCb2p0 op0 sw2p0 cap_cmim w=7.1u l=7.1u
XCb0n0 on0 sw0n0 cap_cmim w=3.55u l=3.55u
XCb1n0 on0 sw1n0 cap_cmim w=3.55u l=7.1u
XCb2n0 on0 sw2n0 cap_cmim w=7.1u l=7.1u
XCb0p1 op1 sw0p1 cap_cmim w=3.55u l=3.55u
XCb1p1 op1 sw1p1 cap_cmim w=3.55u l=7.1u
XCb2p1 op1 sw2p1 cap_cmim w=7.1u l=7.1u
XCb0n1 on1 sw0n1 cap_cmim w=3.55u l=3.55u
XCb1n1 on1 sw1n1 cap_cmim w=3.55u l=7.1u
XCb2n1 on1 sw2n1 cap_cmim w=7.1u l=7.1u
XCb0p2 op2 sw0p2 cap_cmim w=3.55u l=3.55u
XCb1p2 op2 sw1p2 cap_cmim w=3.55u l=7.1u
XCb2p2 op2 sw2p2 cap_cmim w=7.1u l=7.1u
XCb0n2 on2 sw0n2 cap_cmim w=3.55u l=3.55u
XCb1n2 on2 sw1n2 cap_cmim w=3.55u l=7.1u
XCb2n2 on2 sw2n2 cap_cmim w=7.1u l=7.1u

* BAND SWITCHES
* switch width scales with its capacitor
XMb0p0 sw0p0 gate0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb1p0 sw1p0 gate1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMb2p0 sw2p0 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMb0n0 sw0n0 gate0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb1n0 sw1n0 gate1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMb2n0 sw2n0 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMb0p1 sw0p1 gate0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb1p1 sw1p1 gate1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMb2p1 sw2p1 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMb0n1 sw0n1 gate0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb1n1 sw1n1 gate1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMb2n1 sw2n1 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMb0p2 sw0p2 gate0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb1p2 sw1p2 gate1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMb2p2 sw2p2 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMb0n2 sw0n2 gate0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb1n2 sw1n2 gate1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMb2n2 sw2n2 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* BAND DRIVERS
* the inverters run from vfilt so the 1.2 V rail does not move the switch resistance
XMip0 gate0 band0 vfilt vfilt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin0 gate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip1 gate1 band1 vfilt vfilt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin1 gate1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip2 gate2 band2 vfilt vfilt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin2 gate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SUPPLY FILTER
XRfilt vdd12 vfilt vss rppd w=0.5u l=3800u  ; 2 MOhm, corner near 5 kHz
XMcfilt vss vfilt vss vss sg13_hv_nmos w=80u l=40u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 16 pF, hv gate for low leakage
* bypass shorts the filter resistor so vfilt settles within 0.1 us
XMbyp vfilt bypass_b vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbyip bypass_b bypass vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbyin bypass_b bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STAGE 2 LOAD ESTIMATE
* stands in for the div2 and outbuf inputs that stages 0 and 1 drive
Cbal_p2 op2 vss 6f
Cbal_n2 on2 vss 6f

* WIRE LOADS
Cwire_op0 op0 vss 8f
Cwire_on0 on0 vss 8f
Cwire_op1 op1 vss 8f
Cwire_on1 on1 vss 8f
Cwire_op2 op2 vss 8f
Cwire_on2 on2 vss 8f
Cwire_ef0 ef0 vss 2f
Cwire_es0 es0 vss 2f
Cwire_ef1 ef1 vss 2f
Cwire_es1 es1 vss 2f
Cwire_ef2 ef2 vss 2f
Cwire_es2 es2 vss 2f
Cwire_vcp vcp vss 15f
Cwire_vcn vcn vss 15f
Cwire_vbt vbt vss 10f
Cwire_gate0 gate0 vss 5f
Cwire_gate1 gate1 vss 5f
Cwire_gate2 gate2 vss 5f
Cwire_vfilt vfilt vss 5f
.ends ring
