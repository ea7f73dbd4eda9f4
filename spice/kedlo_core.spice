* kedlo_core: bias, tuning DAC, current-fed ring with taps, band bank

.subckt kedlo_core vdd vss band code5 code4 code3 code2 code1 code0 inj vring
+ s0p s0n s1p s1n s2p s2n s3p s3n t0p t0n t1p t2p t2n
xbias vdd vss vbp bias
xdac vdd vss vbp code5 code4 code3 code2 code1 code0 vring dac
xring vdd vss vring inj s0p s0n s1p s1n s2p s2n s3p s3n t0p t0n t1p t2p t2n ring
xbank vdd vss band s0p s0n s1p s1n s2p s2n s3p s3n band_bank
.ends kedlo_core
