* kedlo: injection-locked x3 LO with quadrature passive mixer
* needs kedlo_core.spice


.subckt kedlo vdd vss ref_in band code5 code4 code3 code2 code1 code0 inj_en div_en
+ div_out ref_clk rf_in bb_ip bb_in bb_qp bb_qn
xcore vdd vss band code5 code4 code3 code2 code1 code0 injp injn vcn vcp
+ s0p s0n s1p s1n s2p s2n s3p s3n kedlo_core
xpulse vdd vss ref_in band inj_en vcn vcp injp injn ref_clk pulse_gen

* I from stage 0, Q from stage 2, prescaler on stage 1
xmixi vdd vss s0p s0n rf_in bb_ip bb_in mixer
xmixq vdd vss s2p s2n rf_in bb_qp bb_qn mixer
xdiv vdd vss s1p div_en div_out prescaler
.ends kedlo
