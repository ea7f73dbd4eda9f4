* Kedlo lock range: reference offset from a third of the free-running frequency
.param point=1
.param offset_pct=2
.include $ROOT/benches/lo_lock.inc
.end
