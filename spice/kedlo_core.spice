* kedlo_core: bias, tuning DAC, ring and band bank

.subckt kedlo_core vdd vss band code5 code4 code3 code2 code1 code0 injp injn vcn vcp
+ s0p s0n s1p s1n s2p s2n s3p s3n
xbias vdd vss vbp bias
xdac vdd vss vbp code5 code4 code3 code2 code1 code0 ictl dac
xring vdd vss ictl injp injn vcn vcp s0p s0n s1p s1n s2p s2n s3p s3n ring
xbank vdd vss band s0p s0n s1p s1n s2p s2n s3p s3n band_bank
.ends kedlo_core
