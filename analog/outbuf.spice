.subckt outbuf ip in op on ibias pd vdd25 vss

* PREAMPLIFIER
* a small first stage keeps the load on the ring low
XRap vdd25 ap vss rppd w=1u l=3.6u  ; 0.38 V swing at 0.38 mA
XRan vdd25 an vss rppd w=1u l=3.6u
XQ1p an ip t1 vss npn13G2 Nx=1
XQ1n ap in t1 vss npn13G2 Nx=1

* OUTPUT STAGE
XRop vdd25 op vss rppd w=4u l=3.6u  ; 0.37 V swing at 1.5 mA, 250 ohm against 100 fF
XRon vdd25 on vss rppd w=4u l=3.6u
XQ2p on ap t2 vss npn13G2 Nx=2  ; two emitters halve the self-heating
XQ2n op an t2 vss npn13G2 Nx=2

* BIAS MIRROR
* a follower feeds the tail bases, because their base current at the slow corner
* would otherwise take a fifth of the reference
XQhelp vdd25 ibias vbt vss npn13G2 Nx=1
XRhelp vbt vss vss rppd w=0.5u l=36u  ; 50 uA keeps the follower fast
XQref ibias vbt eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=0.5u l=15.2u  ; 0.2 V degeneration at 25 uA
XQt1 t1 vbt et1 vss npn13G2 Nx=4  ; 0.38 mA
XRt1 et1 vss vss rppd w=1u l=1.35u
XQt2 t2 vbt et2 vss npn13G2 Nx=10  ; 1.5 mA
XRt2 et2 vss vss rppd w=4u l=1.23u

* POWER DOWN
* hv device because ibias rests two vbe up
XMpd ibias pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
Cwire_ap ap vss 4f
Cwire_an an vss 4f
Cwire_op op vss 6f
Cwire_on on vss 6f
Cwire_t2 t2 vss 3f
Cwire_vbt vbt vss 5f
.ends outbuf
