.subckt ring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vsw ibias pd vdd25 vss

* BIAS
* Every tail runs at the reference's 75 uA per emitter, so the split between the tails holds over
* temperature. A follower drives the tail bases, so their base current, which avalanche in the
* tails moves with vdd25, stays out of ibias.
XQref ibias vbt eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=1u l=6.4u  ; 1.73 kOhm, 0.13 V at 75 uA, the unit of every tail resistor
XQhelp vdd25 ibias vbt vss npn13G2 Nx=1
XRhelp vbt vss vss rppd w=0.5u l=30u  ; 55 uA keeps the follower fast
* pd sinks the reference current and starves the follower, so every tail stops
XMpd ibias pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; hv, ibias sits near 1.8 V

* STAGE 0
XRlp0 vdd25 op0 vss rppd w=2u l=2.04u  ; 300 Ohm, smaller swing keeps the steering drains out of the ef dips
XRln0 vdd25 on0 vss rppd w=2u l=2.04u
XQfp0 op0 op2 ef0 vss npn13G2 Nx=1  ; fast pair
XQfn0 on0 on2 ef0 vss npn13G2 Nx=1
XQsp0 op0 on0 es0 vss npn13G2 Nx=1  ; slow path, cross-coupled
XQsn0 on0 op0 es0 vss npn13G2 Nx=1
XQtf0 ef0 vbt etf0 vss npn13G2 Nx=8  ; 0.6 mA fast tail
XRtf0 etf0 vss vss rppd w=1u l=6.4u m=8
XQts0 es0 vbt ets0 vss npn13G2 Nx=3  ; 0.225 mA slow tail
XRts0 ets0 vss vss rppd w=1u l=6.4u m=3
XRdf0 ef0 df0 vss rppd w=1u l=3.0u  ; 0.85 kOhm hides the drain capacitance, which follows vdd25, from ef
XRds0 es0 ds0 vss rppd w=1u l=3.0u
XMsf0 df0 vcp sf0 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; steering, 2 x Lmin against flicker
XMss0 ds0 vcn ss0 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRdeg0 sf0 ss0 vss rppd w=1u l=15u  ; 4 kOhm sets Kvco
XQcf0 sf0 vbt ecf0 vss npn13G2 Nx=2  ; 0.15 mA steered tail
XRcf0 ecf0 vss vss rppd w=1u l=6.4u m=2
XQcs0 ss0 vbt ecs0 vss npn13G2 Nx=2
XRcs0 ecs0 vss vss rppd w=1u l=6.4u m=2

* STAGE 1
XRlp1 vdd25 op1 vss rppd w=2u l=2.04u
XRln1 vdd25 on1 vss rppd w=2u l=2.04u
XQfp1 op1 op0 ef1 vss npn13G2 Nx=1
XQfn1 on1 on0 ef1 vss npn13G2 Nx=1
XQsp1 op1 on1 es1 vss npn13G2 Nx=1
XQsn1 on1 op1 es1 vss npn13G2 Nx=1
XQtf1 ef1 vbt etf1 vss npn13G2 Nx=8
XRtf1 etf1 vss vss rppd w=1u l=6.4u m=8
XQts1 es1 vbt ets1 vss npn13G2 Nx=3
XRts1 ets1 vss vss rppd w=1u l=6.4u m=3
XRdf1 ef1 df1 vss rppd w=1u l=3.0u
XRds1 es1 ds1 vss rppd w=1u l=3.0u
XMsf1 df1 vcp sf1 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMss1 ds1 vcn ss1 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRdeg1 sf1 ss1 vss rppd w=1u l=15u
XQcf1 sf1 vbt ecf1 vss npn13G2 Nx=2
XRcf1 ecf1 vss vss rppd w=1u l=6.4u m=2
XQcs1 ss1 vbt ecs1 vss npn13G2 Nx=2
XRcs1 ecs1 vss vss rppd w=1u l=6.4u m=2

* STAGE 2
XRlp2 vdd25 op2 vss rppd w=2u l=2.04u
XRln2 vdd25 on2 vss rppd w=2u l=2.04u
XQfp2 op2 op1 ef2 vss npn13G2 Nx=1
XQfn2 on2 on1 ef2 vss npn13G2 Nx=1
XQsp2 op2 on2 es2 vss npn13G2 Nx=1
XQsn2 on2 op2 es2 vss npn13G2 Nx=1
XQtf2 ef2 vbt etf2 vss npn13G2 Nx=8
XRtf2 etf2 vss vss rppd w=1u l=6.4u m=8
XQts2 es2 vbt ets2 vss npn13G2 Nx=3
XRts2 ets2 vss vss rppd w=1u l=6.4u m=3
XRdf2 ef2 df2 vss rppd w=1u l=3.0u
XRds2 es2 ds2 vss rppd w=1u l=3.0u
XMsf2 df2 vcp sf2 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMss2 ds2 vcn ss2 vss sg13_hv_nmos w=100u l=0.9u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRdeg2 sf2 ss2 vss rppd w=1u l=15u
XQcf2 sf2 vbt ecf2 vss npn13G2 Nx=2
XRcf2 ecf2 vss vss rppd w=1u l=6.4u m=2
XQcs2 ss2 vbt ecs2 vss npn13G2 Nx=2
XRcs2 ecs2 vss vss rppd w=1u l=6.4u m=2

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
XMb0p0 sw0p0 gate0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; switch width scales with its capacitor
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
* Three inverters per bit run from vswf, a filtered copy of vsw (VBG), so the last stage, which
* holds the switch gates against the ring's ripple, is driven from VBG alone and neither rail
* moves the switch resistance. The drivers draw their switching charge from the local capacitor:
* drawn from the vbg pin it knocked bgr's core off its working point, and a capacitor on the pin
* itself takes the core's phase margin.
XRsw vsw vswf vss rppd w=0.5u l=385u  ; 200 kOhm, no DC current flows
XMcsw vss vswf vss vss sg13_hv_nmos w=50u l=40u ng=5 as=11.4p ad=9.5p ps=64.8u pd=51.9u  ; 10 pF, a band step dips vswf by about 1 %
XMia0 bx0 band0 vswf vswf sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna0 bx0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib0 by0 bx0 vswf vswf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb0 by0 bx0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip0 gate0 by0 vswf vswf sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin0 gate0 by0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMia1 bx1 band1 vswf vswf sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna1 bx1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib1 by1 bx1 vswf vswf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb1 by1 bx1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip1 gate1 by1 vswf vswf sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin1 gate1 by1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMia2 bx2 band2 vswf vswf sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna2 bx2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib2 by2 bx2 vswf vswf sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb2 by2 bx2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip2 gate2 by2 vswf vswf sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin2 gate2 by2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
Cwire_vbt ibias vss 10f
Cwire_gate0 gate0 vss 5f
Cwire_gate1 gate1 vss 5f
Cwire_gate2 gate2 vss 5f
Cwire_vsw vsw vss 5f
Cwire_vswf vswf vss 5f
.ends ring
