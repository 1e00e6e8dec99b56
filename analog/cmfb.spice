.subckt cmfb vcp vcn vcm cmc hold ibias pd vdd25 vss

* BIAS
XMb0 ibias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* SENSE PAIRS
* one pair per line against vcm. Each side has its own 10 uA tail and the sources are joined
* by 18.7 kOhm, so a pair stays nearly linear over the 0.2 V a line swings and the two line terms
* cancel at any vd. 0.3 pF across the degeneration puts a zero near 29 MHz in the pairs'
* transconductance and gives back the phase that the cmc pole takes at the CM crossover. That pole
* falls with the pump's code and is lowest at trim 4. More degeneration would lower the crossover
* instead, but the CM error in lock grows as the DC gain falls.
XMa_s sense vcp src_as vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMa_r ref vcm src_ar vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRa src_as src_ar vss rppd w=0.5u l=36u
XCa src_as src_ar cap_cmim w=14u l=14u
XTa_s src_as ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTa_r src_ar ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMb_s sense vcn src_bs vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb_r ref vcm src_br vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRb src_bs src_br vss rppd w=0.5u l=36u
XCb src_bs src_br cap_cmim w=14u l=14u
XTb_s src_bs ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTb_r src_br ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OUTPUT MIRRORS
* cmc receives the sense current and gives back the reference current, so the
* correction is zero at balance; short devices keep these poles far above the CM crossover
XPd_s sense sense vdd25 vdd25 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPm_s cmc sense vdd25 vdd25 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPd_r ref ref vdd25 vdd25 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPm_r nref ref vdd25 vdd25 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNd_r nref nref vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNm_r cmc nref vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* POWER DOWN AND HOLD
* hold stops every branch as pd does. cmc then sits on the pump's own diode, the replica of the
* sink bias, instead of being pulled by an error that the sinks cannot correct while the pump is
* held.
XSpd ibias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XShold ibias hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cwire_vcp vcp vss 5f
Cwire_vcn vcn vss 5f
Cwire_vcm vcm vss 10f
Cwire_cmc cmc vss 10f
Cwire_sense sense vss 2f
Cwire_src_as src_as vss 3f
Cwire_src_ar src_ar vss 3f
Cwire_src_bs src_bs vss 3f
Cwire_src_br src_br vss 3f
Cwire_ref ref vss 2f
Cwire_nref nref vss 2f
Cwire_ibias ibias vss 20f
Cwire_hold hold vss 2f

.ends cmfb
