* Behavioural stand-ins for the SPORL leaf cells, with the cells' own ports. They prove the top
* level, the loop arithmetic and the loop bench, and never stand in the signed-off loop.

* BIAS
.subckt bgr vbg icp_ref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vcm vcmp vcmn vdd25 vss
Vbg vbg vss 1.2
Vcm vcm vss 1.2
Vcmp vcmp vss 1.35
Vcmn vcmn vss 1.05
Iicp vdd25 icp_ref 20u
I0 vdd25 ibias0 75u
I1 vdd25 ibias1 25u
I2 vdd25 ibias2 25u
I3 vdd25 ibias3 25u
I4 vdd25 ibias4 25u
I5 vdd25 ibias5 25u
I6 vdd25 ibias6 25u
.ends bgr

* PHASE DETECTOR
.subckt pfd ref fb up upb dn dnb lkd rst vdd12 vss
Aadc [ref fb rst] [dref dfb drst] pfd_adc
Ahigh one pfd_high
Aup one dref NULL clear dup dupb pfd_dff
Adn one dfb NULL clear ddn ddnb pfd_dff
Aboth [dup ddn] both pfd_and
Aclear [both drst] clear pfd_or
Adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
Rlkd lkd vss 1k
.model pfd_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high d_pullup(load=1e-12)
.model pfd_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=200e-12 fall_delay=200e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends pfd

.subckt lvshift in inb out outb vdd12 vdd25 vss
Bout out vss V = V(vdd25)*(0.5 + 0.5*tanh(8*(V(in) - V(inb))))
Boutb outb vss V = V(vdd25)*(0.5 - 0.5*tanh(8*(V(in) - V(inb))))
.ends lvshift

* PUMP AND FILTER
.subckt cp up upb dn dnb vcp vcn dmp dmn trim4 trim3 trim2 trim1 trim0 pd ibias cmc vdd12 vdd25 vss
.param gcm=100u
Bcode code vss V = (V(trim0) > 0.6) + 2*(V(trim1) > 0.6) + 4*(V(trim2) > 0.6) + 8*(V(trim3) > 0.6) + 16*(V(trim4) > 0.6)
Bicp icp vss V = 47u*exp(0.0414*(V(code) - 16))
Bup vss vcp I = V(icp)*((0.5 + 0.5*tanh(4*(V(up) - V(upb)))) - (0.5 + 0.5*tanh(4*(V(dn) - V(dnb)))))
Bdn vss vcn I = V(icp)*((0.5 + 0.5*tanh(4*(V(dn) - V(dnb)))) - (0.5 + 0.5*tanh(4*(V(up) - V(upb)))))
Bcmp vcp vss I = gcm*V(cmc)
Bcmn vcn vss I = gcm*V(cmc)
Rbias ibias vss 40k
Rdmp dmp vss 1meg
Rdmn dmn vss 1meg
.ends cp

.subckt ugb in out ibias pd vdd25 vss
Ebuf out vss in vss 1
Rbias ibias vss 40k
.ends ugb

.subckt cmfb vcp vcn vcm cmc hold ibias pd vdd25 vss
Bcm cmc vss V = (V(vcp) + V(vcn))/2 - V(vcm)
Rbias ibias vss 40k
.ends cmfb

.subckt lpf vcp vcn c1p c1n vss
Rp vcp c1p 6.5k
Rn vcn c1n 6.5k
C1 c1p c1n 23.5p
C2p vcp vss 2.25p
C2n vcn vss 2.25p
.ends lpf

.subckt preset vcp vcn c1p c1n vcm vcmp vcmn sel1 sel0 vdd12 vdd25 vss
Bzero zero vss V = (V(sel0) > 0.6) && (V(sel1) < 0.6)
Bplus plus vss V = (V(sel0) < 0.6) && (V(sel1) > 0.6)
Bminus minus vss V = (V(sel0) > 0.6) && (V(sel1) > 0.6)
S1 vcp vcm zero vss preset_switch
S2 vcn vcm zero vss preset_switch
S3 c1p vcm zero vss preset_switch
S4 c1n vcm zero vss preset_switch
S5 vcp vcmp plus vss preset_switch
S6 c1p vcmp plus vss preset_switch
S7 vcn vcmn plus vss preset_switch
S8 c1n vcmn plus vss preset_switch
S9 vcp vcmn minus vss preset_switch
S10 c1p vcmn minus vss preset_switch
S11 vcn vcmp minus vss preset_switch
S12 c1n vcmp minus vss preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ends preset

* OSCILLATOR AND OUTPUT
* A quadrature oscillator with amplitude control stands in for the ring. Bands are spaced by a
* constant ratio from 1.9 to 4.2 GHz and the gain is 0.25 of the frequency per volt of vd.
.subckt ring vcp vcn op0 op1 op2 on0 on1 on2 band2 band1 band0 vsw ibias pd vdd25 vss
Bband band vss V = (V(band0) > 0.6) + 2*(V(band1) > 0.6) + 4*(V(band2) > 0.6)
Bfreq freq vss V = 1.9e9*exp(0.1134*V(band))*(1 + 0.25*(V(vcp) - V(vcn)))
Bx vss x I = 1p*(-6.2832*V(freq)*V(y) + 2e9*(1 - V(x)*V(x) - V(y)*V(y))*V(x))
By vss y I = 1p*(6.2832*V(freq)*V(x) + 2e9*(1 - V(x)*V(x) - V(y)*V(y))*V(y))
Cx x vss 1p
Cy y vss 1p
Ikick vss x PULSE(0 100u 0 10p 10p 20p 1)
Bop0 op0 vss V = V(vdd25) - 0.2 + 0.2*tanh(4*V(x))
Bon0 on0 vss V = V(vdd25) - 0.2 - 0.2*tanh(4*V(x))
Bop1 op1 vss V = V(vdd25) - 0.2 + 0.2*tanh(4*(-0.5*V(x) + 0.866*V(y)))
Bon1 on1 vss V = V(vdd25) - 0.2 - 0.2*tanh(4*(-0.5*V(x) + 0.866*V(y)))
Bop2 op2 vss V = V(vdd25) - 0.2 + 0.2*tanh(4*(-0.5*V(x) - 0.866*V(y)))
Bon2 on2 vss V = V(vdd25) - 0.2 - 0.2*tanh(4*(-0.5*V(x) - 0.866*V(y)))
Rbias ibias vss 20k
.ends ring

.subckt outbuf ip in op on ibias pd vdd25 vss
Eop op vss ip vss 1
Eon on vss in vss 1
Rbias ibias vss 40k
.ends outbuf

* FEEDBACK DIVIDER
.subckt div2 ip in op on ibias pd vdd25 vss
Bin diff vss V = V(ip) - V(in)
Aadc [diff] [clock] div2_adc
Ahigh one div2_high
Aff one clock NULL NULL q qb div2_tff
Adac [q] [level] div2_dac
Bop op vss V = V(vdd25) - 0.4 + 0.4*V(level)
Bon on vss V = V(vdd25) - 0.4*V(level)
Rbias ibias vss 40k
.model div2_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model div2_high d_pullup(load=1e-12)
.model div2_tff d_tff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 rise_delay=1e-12 fall_delay=1e-12)
.model div2_dac dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
.ends div2

.subckt cml2cmos ip in out outb pd vdd12 vdd25 vss
Bin diff vss V = V(ip) - V(in)
Aadc [diff] [clock] c2c_adc
Ainv clock clockb c2c_inv
Adac [clock clockb] [out outb] c2c_dac
.model c2c_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model c2c_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model c2c_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends cml2cmos

* The stand-in divides by eight whatever msel says, and restarts from rst through a reset count.
.subckt divm ck msel1 msel0 rst fb vdd12 vss
Aadc [ck rst] [clock restart] divm_adc
Aclock [clock ~restart] gated divm_and
Afdiv gated count divm_fdiv
Adac [count] [fb] divm_dac
.model divm_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model divm_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-12)
.model divm_fdiv d_fdiv(div_factor=8 high_cycles=4 i_count=1 rise_delay=20e-12 fall_delay=20e-12)
.model divm_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends divm

.subckt fcount ck en clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd12 vss
R11 q11 vss 1k
R10 q10 vss 1k
R9 q9 vss 1k
R8 q8 vss 1k
R7 q7 vss 1k
R6 q6 vss 1k
R5 q5 vss 1k
R4 q4 vss 1k
R3 q3 vss 1k
R2 q2 vss 1k
R1 q1 vss 1k
R0 q0 vss 1k
.ends fcount
