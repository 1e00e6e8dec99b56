lines_ac: small-signal impedance of the loaded control lines against the filter alone, half circuit
.option method=trap

* SUPPLIES AND BIAS
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
* stand-ins for bgr's currents and levels
Vbgr vbgr 0 {vdd25}
Iref vbgr icp_ref 20u
Iugp vbgr ib_ugbp 25u
Iugn vbgr ib_ugbn 25u
Icm vbgr ib_cmfb 25u
Iring vbgr ib_ring 75u
Vvbg vbg_source 0 1.2
Rvbg vbg_source vbg 20k
Vcm vcm 0 1.5
Vcmp vcmp 0 1.65
Vcmn vcmn 0 1.35

* CODES
* trim 16, band 5, preset and pd off, pump switches idle as between reference edges
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vb2 band2 0 {vdd}
Vb1 band1 0 0
Vb0 band0 0 {vdd}
Vpd pd 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vup up_h 0 0
Vupb upb_h 0 {vdd25}
Vdn dn_h 0 0
Vdnb dnb_h 0 {vdd25}

* LOADED LINES
* every cell on vcp and vcn as the top level wires them; the ring sits at its balanced point
Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc vdd12 vdd25 0 cp
Xugbp vcp dmp ib_ugbp pd vdd25 0 ugb
Xugbn vcn dmn ib_ugbn pd vdd25 0 ugb
Xcmfb vcp vcn vcm cmc 0 ib_cmfb pd vdd25 0 cmfb
Xlpf vcp vcn c1p c1n 0 lpf
Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 0 preset
Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vbg ib_ring pd vdd25 0 ring
Ip 0 vcp dc 0 ac 1
In vcn 0 dc 0 ac 1

* DC HOLD AT VCM
* The idle pump leaves the lines floating, and the 1 TOhm shunts alone would settle them near 0 V,
* where every load on them reads wrong. An inductor of 1 MH holds each line at VCM at DC and is
* removed exactly from the admittance, being lossless. With the lines held the operating point
* needs no nodeset at any corner.
Lhold_p vcp vcm 1e6
Lhold_n vcn vcm 1e6

* FILTER ALONE
* The 1 TOhm resistors only set the operating point at VCM.
Xlpf_alone fp fn f1p f1n 0 lpf
Rbias_p fp vcm 1T
Rbias_n fn vcm 1T
Ifp 0 fp dc 0 ac 1
Ifn fn 0 dc 0 ac 1

.option rshunt=1e12

.control
let lhold = 1e6

* OUTPUT RESISTANCE
ac lin 1 100 100
let w = 2*pi*frequency
let lines_rout_mohm = 1e-6/real(2/(v(vcp)-v(vcn)) - 1/(j(w)*lhold))
set gout = "$&lines_rout_mohm"
echo "lines_rout_mohm = $&lines_rout_mohm"

* C2 FROM 200 MHZ
* C1 is a short there, and the filter alone gives the loads' share
ac lin 1 200meg 200meg
let w = 2*pi*frequency
let c2 = imag(2/(v(vcp)-v(vcn)) - 1/(j(w)*lhold))/w
let c2f = imag(2/(v(fp)-v(fn)))/w
set c2val = "$&c2"
let lines_c2_pf = c2*1e12
let filter_c2_pf = c2f*1e12
let lines_load_pf = (c2-c2f)*1e12
echo "lines_c2_pf = $&lines_c2_pf"
echo "filter_c2_pf = $&filter_c2_pf"
echo "lines_load_pf = $&lines_load_pf"

* R AT 3 MHZ
* the series branch left once C2 and the output conductance are taken out
ac lin 1 3meg 3meg
let w = 2*pi*frequency
let zb = 1/(2/(v(vcp)-v(vcn)) - 1/(j(w)*lhold) - 1e-6/$gout - j(w)*$c2val)
let r = real(zb)
set rval = "$&r"
let lines_r_kohm = r/1e3
echo "lines_r_kohm = $&lines_r_kohm"

* C1 AT 10 KHZ
ac lin 1 10k 10k
let w = 2*pi*frequency
let zb = 1/(2/(v(vcp)-v(vcn)) - 1/(j(w)*lhold) - 1e-6/$gout - j(w)*$c2val)
let lines_c1_pf = -1e12/(w*imag(zb))
set c1val = "$&lines_c1_pf"
echo "lines_c1_pf = $&lines_c1_pf"

* FIT ACROSS THE LOOP'S BAND
* the three-element model with the output conductance against the simulated lines
ac dec 20 100k 30meg
let w = 2*pi*frequency
let y = 2/(v(vcp)-v(vcn)) - 1/(j(w)*lhold)
let ym = 1e-6/$gout + j(w)*$c2val + 1/($rval + 1/(j(w)*$c1val*1e-12))
let err = 100*mag((ym-y)/y)
let lines_fit_error_pct = vecmax(err)
echo "lines_fit_error_pct = $&lines_fit_error_pct"
.endc
.end
