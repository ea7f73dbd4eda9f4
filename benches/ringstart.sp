Kedlo ring start-up from a supply ramp, kicked by seeded noise
.param power_on=0
.include $ROOT/benches/ring_start.inc
.end
