.subckt sporl ref msel1 msel0 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ pd sel1 sel0 div_rst cnt_en cnt_clr
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ lkd fb clk_p clk_n vbg vdd12 vdd25 vss

* BIAS
Xbgr vbg icp_ref ib_ring ib_div2a ib_div2b ib_outbuf ib_ugbp ib_ugbn ib_cmfb
+ vcm vcmp vcmn vdd25 vss bgr

* PHASE DETECTOR
Xpfd ref fb up upb dn dnb lkd div_rst vdd12 vss pfd
Xshift_up up upb up_h upb_h vdd12 vdd25 vss lvshift
Xshift_dn dn dnb dn_h dnb_h vdd12 vdd25 vss lvshift

* PUMP AND FILTER
Xcp up_h upb_h dn_h dnb_h vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd icp_ref cmc
+ vdd12 vdd25 vss cp
Xugbp vcp dmp ib_ugbp pd vdd25 vss ugb
Xugbn vcn dmn ib_ugbn pd vdd25 vss ugb
Xcmfb vcp vcn vcm cmc div_rst ib_cmfb pd vdd25 vss cmfb
Xlpf vcp vcn c1p c1n vss lpf
Xpreset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 vss preset

* OSCILLATOR AND OUTPUT
* the band-switch drivers run from VBG
Xring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vbg ib_ring pd vdd25 vss ring
Xoutbuf op1 on1 clk_p clk_n ib_outbuf pd vdd25 vss outbuf

* FEEDBACK DIVIDER
* The converter and divm run from fbreg's quiet vq12. fbq is brought back to vdd12 by a buf_4
* like the one that drives ref, so both PFD inputs see edges that end at vdd12. The buffer's two
* stages move in opposite senses with vdd12 when its input ends at vq12, and nearly cancel.
Xfbreg vbg vq12 vdd25 vss fbreg
Xdiv2a op0 on0 d2p d2n ib_div2a pd vdd25 vss div2
Xdiv2b d2p d2n d4p d4n ib_div2b pd vdd25 vss div2
Xc2c d4p d4n ck4 ck4b pd vq12 vdd25 vss cml2cmos
Xdivm ck4 msel1 msel0 div_rst fbq vq12 vss divm
Xfbbuf fb fbq vdd12 vss sg13g2_buf_4
Cwire_fbq fbq vss 5f
Xfcount ck4b cnt_en cnt_clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd12 vss fcount
.ends sporl
