Kedlo free-running frequency at codes 2 and 61 in both bands, and 32 for the spread table
.param spread=0
.csparam spread={spread}
.include $ROOT/spice/kedlo_core.spice
.include $ROOT/spice/kedlo.spice

vsupply vdd 0 {vdd}
vrefsrc ref_src 0 0
rref ref_src ref_in 50
vrfsrc rf_src 0 0
rrf rf_src rf_in 50
vband band 0 0
vinj inj_en 0 0
vdiv div_en 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xip vdd 0 ref_in band code5 code4 code3 code2 code1 code0 inj_en div_en div_out ref_clk
+ rf_in bb_ip bb_in bb_qp bb_qn kedlo
cdiv div_out 0 5f
cclk ref_clk 0 5f

.ic v(xip.s0p)={vdd} v(xip.s0n)=0
.csparam vdd={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xip.s0p xip.s0n
let vhigh = vdd
let level = 0.5*vdd
let top = 0.9*vdd
let bottom = 0.1*vdd

* code 32 only for the spread table; a continue here also skips the codes after it
set codes = ( 2 61 )
if spread eq 1
  set codes = ( 2 32 61 )
end

foreach band 0 1
  if $band eq 0
    alter vband dc=0
    set name = low
    set stop = 30n
    let cycles = 4
  else
    alter vband dc=$&vhigh
    set name = high
    set stop = 17n
    let cycles = 5
  end
  foreach code $codes
    let bits = $code
    let weight = 32
    foreach pin vcode5 vcode4 vcode3 vcode2 vcode1 vcode0
      let bit = floor(bits/weight)
      let bits = bits - bit*weight
      let weight = weight/2
      let level_pin = bit*vhigh
      alter $pin dc=$&level_pin
    end
    tran 20p $stop

    * full swing twice before the window opens, and again inside it
    let t_top = -1
    let t_bottom = -1
    let t_start = -1
    let t_end = -1
    let last = 3 + cycles
    meas tran t_top when v(xip.s0p)=$&top rise=2
    meas tran t_bottom when v(xip.s0p)=$&bottom fall=2
    meas tran t_start when v(xip.s0p)=$&level rise=3
    meas tran t_end when v(xip.s0p)=$&level rise=$&last
    let ok = (t_top gt 0) and (t_bottom gt 0) and (t_start gt t_top) and (t_start gt t_bottom) and (t_end gt t_start)
    if ok
      meas tran swing_max max v(xip.s0p) from=$&t_start to=$&t_end
      meas tran swing_min min v(xip.s0p) from=$&t_start to=$&t_end
      let ok = (swing_max gt top) and (swing_min lt bottom)
    end
    wrdata tuning_{$name}_code{$code}.txt v(xip.s0p) v(xip.s0n)
    if ok
      let mhz = cycles/(t_end - t_start)/1e6
      echo "{$name}_code{$code}_mhz = $&mhz"
    else
      echo "{$name}_code{$code}: no full-swing oscillation before the window"
    end
  end
end
.endc
.end
