* Kedlo lock: code nearest 3x the reference at pins, locked LO, RF tone 10 MHz above
.param point=1
.param offset_pct=0
.include $ROOT/benches/lo_lock.inc
.end
