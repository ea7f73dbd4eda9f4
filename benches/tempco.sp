Kedlo free-running frequency at code 32 over temperature, both bands
.include $ROOT/spice/kedlo_core.spice
.include $ROOT/spice/kedlo.spice

vsupply vdd 0 {vdd}
* the reference runs as in calibration, mid band, with injection off
vrefsrc ref_src 0 pulse(0 {vdd} 0 50p 50p 3.48n 7.06n)
rref ref_src ref_in 50
vrfsrc rf_src 0 0
rrf rf_src rf_in 50
vband band 0 0
vinj inj_en 0 0
vdiv div_en 0 0
vcode5 code5 0 {vdd}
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
save xip.xmixi.gp
let level = 0.5*vdd
let top = 0.9*vdd
let bottom = 0.1*vdd

* set temp reaches the PSP devices as well as the resistors: in scratch runs the code-32
* frequencies came out the same as those of tuning runs at -20 and 85 C set by signoff
let temps = vector(3)
let temps[0] = -20
let temps[1] = 27
let temps[2] = 85
let low = vector(3)
let high = vector(3)

foreach band 0 1
  if $band eq 0
    alter vband dc=0
    alter @vrefsrc[pulse] = [ 0 $&vdd 0 50p 50p 3.479n 7.059n ]
    set name = low
    set stop = 30n
    let cycles = 4
  else
    alter vband dc=$&vdd
    alter @vrefsrc[pulse] = [ 0 $&vdd 0 50p 50p 1.715n 3.529n ]
    set name = high
    set stop = 17n
    let cycles = 5
  end
  let index = 0
  while index lt 3
    let celsius = temps[index]
    set temp = $&celsius
    set label = cold
    if index eq 1
      set label = room
    end
    if index eq 2
      set label = hot
    end
    tran 20p $stop

    * full swing at the I mixer gate twice before the window opens, and again inside it
    let t_top = -1
    let t_bottom = -1
    let t_start = -1
    let t_end = -1
    let last = 3 + cycles
    meas tran t_top when v(xip.xmixi.gp)=$&top rise=2
    meas tran t_bottom when v(xip.xmixi.gp)=$&bottom fall=2
    meas tran t_start when v(xip.xmixi.gp)=$&level rise=3
    meas tran t_end when v(xip.xmixi.gp)=$&level rise=$&last
    let ok = (t_top gt 0) and (t_bottom gt 0) and (t_start gt t_top) and (t_start gt t_bottom) and (t_end gt t_start)
    if ok
      meas tran swing_max max v(xip.xmixi.gp) from=$&t_start to=$&t_end
      meas tran swing_min min v(xip.xmixi.gp) from=$&t_start to=$&t_end
      let ok = (swing_max gt top) and (swing_min lt bottom)
    end
    if ok eq 0
      echo "error: no full-swing oscillation at code 32, $name band, $&celsius C"
      quit 1
    end
    let mhz = cycles/(t_end - t_start)/1e6
    echo "{$name}_code32_{$label}_mhz = $&mhz"
    if $band eq 0
      let low[index] = mhz
    else
      let high[index] = mhz
    end
    let index = index + 1
  end
end

* spread: half the range over the middle of the range, so 2 reads as +-2%;
* coefficient: end to end over 105 K, against the 27 C frequency
foreach name low high
  let mhz = {$name}
  let fmax = mhz[0]
  let fmin = mhz[0]
  let index = 1
  while index lt 3
    if mhz[index] gt fmax
      let fmax = mhz[index]
    end
    if mhz[index] lt fmin
      let fmin = mhz[index]
    end
    let index = index + 1
  end
  if fmax eq fmin
    echo "error: the $name band frequency did not move with temperature"
    quit 1
  end
  let spread = 100*(fmax - fmin)/(fmax + fmin)
  let tempco = 1e6*(mhz[2] - mhz[0])/mhz[1]/105
  echo "{$name}_temp_spread_pct = $&spread"
  echo "{$name}_tempco_ppm_per_k = $&tempco"
end
.endc
.end
