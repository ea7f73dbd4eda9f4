Kedlo ring start from its latched DC state, supply up, kicked by seeded noise
.param power_on=1
* stages 0 and 2 high on both sides, 1 and 3 low: the DC state of the eight-inverter loop
.ic v(s0p)={vdd} v(s0n)={vdd} v(s1p)=0 v(s1n)=0
+ v(s2p)={vdd} v(s2n)={vdd} v(s3p)=0 v(s3n)=0
.include $ROOT/benches/ring_start.inc
.end
