.subckt lpf vcp vcn c1p c1n vss

* ZERO RESISTORS
* Four 1.625 kOhm segments per side, 2 um wide for matching
Xrp1 vcp rp1 vss rppd w=2u l=12.32u
Xrp2 rp1 rp2 vss rppd w=2u l=12.32u
Xrp3 rp2 rp3 vss rppd w=2u l=12.32u
Xrp4 rp3 c1p vss rppd w=2u l=12.32u
Xrn1 vcn rn1 vss rppd w=2u l=12.32u
Xrn2 rn1 rn2 vss rppd w=2u l=12.32u
Xrn3 rn2 rn3 vss rppd w=2u l=12.32u
Xrn4 rn3 c1n vss rppd w=2u l=12.32u

* C1 ARRAY
* Sixteen 1.465 pF units, half of them flipped so each plate carries eight bottom plates
Xc1a c1p c1n cap_cmim w=31.2u l=31.2u
Xc1b c1p c1n cap_cmim w=31.2u l=31.2u
Xc1c c1p c1n cap_cmim w=31.2u l=31.2u
Xc1d c1p c1n cap_cmim w=31.2u l=31.2u
Xc1e c1p c1n cap_cmim w=31.2u l=31.2u
Xc1f c1p c1n cap_cmim w=31.2u l=31.2u
Xc1g c1p c1n cap_cmim w=31.2u l=31.2u
Xc1h c1p c1n cap_cmim w=31.2u l=31.2u
Xc1i c1n c1p cap_cmim w=31.2u l=31.2u
Xc1j c1n c1p cap_cmim w=31.2u l=31.2u
Xc1k c1n c1p cap_cmim w=31.2u l=31.2u
Xc1l c1n c1p cap_cmim w=31.2u l=31.2u
Xc1m c1n c1p cap_cmim w=31.2u l=31.2u
Xc1n c1n c1p cap_cmim w=31.2u l=31.2u
Xc1o c1n c1p cap_cmim w=31.2u l=31.2u
Xc1p c1n c1p cap_cmim w=31.2u l=31.2u

* C2 TO GROUND
* two 0.85 pF units per line, bottom plate on vss; with the wire and the resistor
* this makes 1.71 pF per line. The other cells on a line add 0.54 pF at typical (the model's
* fit of the loaded lines), so C2 comes to the loop's 2.25 pF.
Xc2p1 vcp vss cap_cmim w=23.72u l=23.72u
Xc2p2 vcp vss cap_cmim w=23.72u l=23.72u
Xc2n1 vcn vss cap_cmim w=23.72u l=23.72u
Xc2n2 vcn vss cap_cmim w=23.72u l=23.72u

* WIRE LOADS
* The kit's cap_cmim has no bottom-plate parasitic. Cbot is an estimate from the rfcmim
* substrate term (6.1 aF/um2 and 48 aF/um of edge), 12 fF a unit, eight units per plate.
Cbot_c1p c1p vss 100f
Cbot_c1n c1n vss 100f
Cwire_vcp vcp vss 15f
Cwire_vcn vcn vss 15f
Cwire_c1p c1p vss 20f
Cwire_c1n c1n vss 20f

.ends lpf
