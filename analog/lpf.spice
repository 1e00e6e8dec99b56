.subckt lpf vcp vcn c1p c1n vss

* ZERO RESISTORS
* Four 1.2375 kOhm segments per side, 2 um wide for matching
Xrp1 vcp rp1 vss rppd w=2u l=9.32u
Xrp2 rp1 rp2 vss rppd w=2u l=9.32u
Xrp3 rp2 rp3 vss rppd w=2u l=9.32u
Xrp4 rp3 c1p vss rppd w=2u l=9.32u
Xrn1 vcn rn1 vss rppd w=2u l=9.32u
Xrn2 rn1 rn2 vss rppd w=2u l=9.32u
Xrn3 rn2 rn3 vss rppd w=2u l=9.32u
Xrn4 rn3 c1n vss rppd w=2u l=9.32u

* C1 ARRAY
* Sixteen 1.928 pF units, half of them flipped so each plate carries eight bottom plates
Xc1a c1p c1n cap_cmim w=35.8u l=35.8u
Xc1b c1p c1n cap_cmim w=35.8u l=35.8u
Xc1c c1p c1n cap_cmim w=35.8u l=35.8u
Xc1d c1p c1n cap_cmim w=35.8u l=35.8u
Xc1e c1p c1n cap_cmim w=35.8u l=35.8u
Xc1f c1p c1n cap_cmim w=35.8u l=35.8u
Xc1g c1p c1n cap_cmim w=35.8u l=35.8u
Xc1h c1p c1n cap_cmim w=35.8u l=35.8u
Xc1i c1n c1p cap_cmim w=35.8u l=35.8u
Xc1j c1n c1p cap_cmim w=35.8u l=35.8u
Xc1k c1n c1p cap_cmim w=35.8u l=35.8u
Xc1l c1n c1p cap_cmim w=35.8u l=35.8u
Xc1m c1n c1p cap_cmim w=35.8u l=35.8u
Xc1n c1n c1p cap_cmim w=35.8u l=35.8u
Xc1o c1n c1p cap_cmim w=35.8u l=35.8u
Xc1p c1n c1p cap_cmim w=35.8u l=35.8u

* C2 TO GROUND
* two 1.148 pF units per line, bottom plate on vss; with the wire and the resistor
* this makes 2.316 pF per line. The other cells on a line add 0.634 pF at typical
* (lines_ac.sp, lines at VCM), so C2 comes to the loop's 2.95 pF.
Xc2p1 vcp vss cap_cmim w=27.62u l=27.62u
Xc2p2 vcp vss cap_cmim w=27.62u l=27.62u
Xc2n1 vcn vss cap_cmim w=27.62u l=27.62u
Xc2n2 vcn vss cap_cmim w=27.62u l=27.62u

* WIRE LOADS
* The kit's cap_cmim has no bottom-plate parasitic. Cbot is an estimate from the rfcmim
* substrate term (6.1 aF/um2 and 48 aF/um of edge), 15 fF a unit, eight units per plate.
Cbot_c1p c1p vss 120f
Cbot_c1n c1n vss 120f
Cwire_vcp vcp vss 15f
Cwire_vcn vcn vss 15f
Cwire_c1p c1p vss 20f
Cwire_c1n c1n vss 20f

.ends lpf
