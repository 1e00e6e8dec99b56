.subckt div2 ip in op on ibias pd vdd25 vss

* CLOCK LEVEL SHIFT
* followers drop the clock one vbe so the clock pairs sit below the data pairs
Xfp vdd25 ip ckp vss npn13G2 Nx=1
Xfn vdd25 in ckn vss npn13G2 Nx=1

* MASTER LATCH, TRACKS WHILE IP IS HIGH
* single emitters throughout, because 0.3 mA is far below peak fT
XRlmp vdd25 mp vss rppd w=1u l=4.3u  ; 0.35 V swing at 0.3 mA
XRlmn vdd25 mn vss rppd w=1u l=4.3u
Xmdp mn on tdm vss npn13G2 Nx=1  ; data from the slave, inverted
Xmdn mp op tdm vss npn13G2 Nx=1
Xmhp mn mp thm vss npn13G2 Nx=1
Xmhn mp mn thm vss npn13G2 Nx=1
Xmcp tdm ckp tm vss npn13G2 Nx=1
Xmcn thm ckn tm vss npn13G2 Nx=1

* SLAVE LATCH, TRACKS WHILE IP IS LOW
XRlsp vdd25 op vss rppd w=1u l=4.3u
XRlsn vdd25 on vss rppd w=1u l=4.3u
Xsdp on mp tds vss npn13G2 Nx=1
Xsdn op mn tds vss npn13G2 Nx=1
Xshp on op ths vss npn13G2 Nx=1
Xshn op on ths vss npn13G2 Nx=1
Xscp tds ckn ts vss npn13G2 Nx=1
Xscn ths ckp ts vss npn13G2 Nx=1

* BIAS MIRROR
* every mirror emitter runs at the reference's 25 uA so the tails track ibias over temperature
Xref ibias ibias eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=0.5u l=11u  ; 0.13 V degeneration
Xtm1 tm ibias etm1 vss npn13G2 Nx=4  ; 3 x 0.1 mA latch tail
Xtm2 tm ibias etm2 vss npn13G2 Nx=4
Xtm3 tm ibias etm3 vss npn13G2 Nx=4
XRtm1 etm1 vss vss rppd w=1u l=4.8u
XRtm2 etm2 vss vss rppd w=1u l=4.8u
XRtm3 etm3 vss vss rppd w=1u l=4.8u
Xts1 ts ibias ets1 vss npn13G2 Nx=4
Xts2 ts ibias ets2 vss npn13G2 Nx=4
Xts3 ts ibias ets3 vss npn13G2 Nx=4
XRts1 ets1 vss vss rppd w=1u l=4.8u
XRts2 ets2 vss vss rppd w=1u l=4.8u
XRts3 ets3 vss vss rppd w=1u l=4.8u
Xtfp ckp ibias efp vss npn13G2 Nx=5  ; 0.125 mA follower tail
XRtfp efp vss vss rppd w=1u l=3.8u
Xtfn ckn ibias efn vss npn13G2 Nx=5
XRtfn efn vss vss rppd w=1u l=3.8u

* POWER DOWN
* pd grounds the mirror line, which stops every tail and sinks the bgr current
XMpd ibias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
Cwire_ckp ckp vss 4f
Cwire_ckn ckn vss 4f
Cwire_mp mp vss 5f
Cwire_mn mn vss 5f
Cwire_op op vss 8f
Cwire_on on vss 8f
Cwire_tm tm vss 2f
Cwire_ts ts vss 2f
Cwire_ibias ibias vss 5f
.ends div2
