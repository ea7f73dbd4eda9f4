* kedlo: injection-locked x3 LO with quadrature passive mixer
* needs kedlo_core.spice

.subckt kedlo vdd vss ref_in band code5 code4 code3 code2 code1 code0 inj_en div_en
+ div_out ref_clk rf_in bb_ip bb_in bb_qp bb_qn
xcore vdd vss band code5 code4 code3 code2 code1 code0 inj vring
+ s0p s0n s1p s1n s2p s2n s3p s3n t0p t0n t1p t2p t2n kedlo_core
xpulse vdd vss vring ref_in band inj_en inj ref_clk pulse_gen

* I from stage 0, Q from stage 2, prescaler on stage 1, all from restored taps; t1n, t3p and t3n are loads only
xmixi vdd vss t0p t0n rf_in bb_ip bb_in mixer
xmixq vdd vss t2p t2n rf_in bb_qp bb_qn mixer
xdiv vdd vss t1p div_en div_out prescaler
.ends kedlo
