* Locked LO run shared by the lock and lockrange benches

.include $ROOT/spice/kedlo_core.spice
.include $ROOT/spice/kedlo.spice

* operating points 1 to 4
.param fref_point = {point==1 ? 133.333e6 : point==2 ? 150e6 : point==3 ? 266.667e6 : 300e6}
.param band_point = {point<=2 ? 0 : 1}
.csparam vsup={vdd}
.csparam fref_point={fref_point}
.csparam band_point={band_point}
.csparam offset={offset_pct}

* supplies and pins
vdd vdd 0 {vdd}
vband band 0 {band_point*vdd}
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vdiven div_en 0 0

* injection enable with a real edge
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
cinj inj_en 0 100f

* reference and RF tone, each from 50 ohm
vref ref_source 0 pulse(0 {vdd} 0 50p 50p {0.5/fref_point-50p} {1/fref_point})
rref ref_source ref_in 50
vrf rf_source 0 sin(0 20m {3*fref_point+10e6})
rrf rf_source rf_in 50

xk vdd 0 ref_in band code5 code4 code3 code2 code1 code0 inj_en div_en div_out ref_clk
+ rf_in bb_ip bb_in bb_qp bb_qn kedlo

* calibration logic input and ref_clk load
cdiv div_out 0 5f
cref ref_clk 0 5f

.ic v(xk.s0p)={vdd} v(xk.s0n)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let half = vsup/2
let lo_target = 3*fref_point

* Search phases: 10 ns after a code change, then 3 cycles, enough to pick the nearest code. The
* lock range moves the reference from the chosen code's free-running frequency, so that code is
* run once more with 30 ns to settle after the code step and 10 cycles (6 cycles moved the I/Q
* error at +2% by 0.5 degrees). The 30 ns cover the current-fed DAC, which takes 20 to 30 ns.
let settle_ns = 10
let edges = 4
let free_ns = 20
if band_point eq 0
  let free_ns = 30
end
let final_settle_ns = 30
let final_edges = 11
let final_ns = 48
if band_point eq 0
  let final_ns = 64
end
let max_step = 20p

* free-running runs from codes 16 and 48 toward 3x the reference. Once two runs straddle
* the target, each step interpolates between the nearest pair, so a step never divides by
* a zero frequency difference and no code is run twice. The search ends on adjacent codes,
* on a step that rounds to one of the pair, or after seven runs.
let code_low = 0
let code_high = 63
let runs_max = 7
let codes = vector(runs_max)
let free = vector(runs_max)
let next = 16
let phase_end = 0
let runs = 0
set tried_codes = ""
set tried_mhz = ""
let searching = 1
while searching
  let code = next
  alter vc5 dc = floor(code/32)*vsup
  alter vc4 dc = (floor(code/16) - 2*floor(code/32))*vsup
  alter vc3 dc = (floor(code/8) - 2*floor(code/16))*vsup
  alter vc2 dc = (floor(code/4) - 2*floor(code/8))*vsup
  alter vc1 dc = (floor(code/2) - 2*floor(code/4))*vsup
  alter vc0 dc = (code - 2*floor(code/2))*vsup
  let settled = phase_end + settle_ns*1e-9
  let phase_end = phase_end + free_ns*1e-9
  delete all
  stop when time > $&phase_end
  if runs eq 0
    * delete all clears save entries too, so the vectors to keep are named here, after it
    save v(xk.xmixi.gp) v(xk.xmixq.gp) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vdd)
    tran 5p 3u 0 $&max_step
  else
    resume
  end
  let swing_min = vsup
  let swing_max = 0
  let edge_first = 0
  let edge_last = 1
  meas tran swing_min min v(xk.xmixi.gp) from=$&settled to=$&phase_end
  meas tran swing_max max v(xk.xmixi.gp) from=$&settled to=$&phase_end
  meas tran edge_first when v(xk.xmixi.gp)=half rise=1 td=$&settled
  meas tran edge_last when v(xk.xmixi.gp)=half rise=$&edges td=$&settled
  if swing_min gt 0.1*vsup or swing_max lt 0.9*vsup or edge_last gt phase_end
    echo "error: no full-swing free-running LO at code $&code"
    quit 1
  end
  let codes[runs] = code
  let free[runs] = (edges - 1)/(edge_last - edge_first)
  let mhz = free[runs]/1e6
  set tried_codes = "$tried_codes $&code"
  set tried_mhz = "$tried_mhz $&mhz"
  let runs = runs + 1

  * nearest runs below and at or above the target, and the nearest overall. Runs with equal
  * frequencies are told apart by code as on a rising curve, so a flat stretch still narrows.
  let below = -1
  let above = -1
  let nearest = 0
  let index = 0
  while index lt runs
    if free[index] lt lo_target
      if below lt 0
        let below = index
      else
        if free[index] gt free[below] or (free[index] eq free[below] and codes[index] gt codes[below])
          let below = index
        end
      end
    else
      if above lt 0
        let above = index
      else
        if free[index] lt free[above] or (free[index] eq free[above] and codes[index] lt codes[above])
          let above = index
        end
      end
    end
    if abs(free[index] - lo_target) lt abs(free[nearest] - lo_target)
      let nearest = index
    end
    let index = index + 1
  end

  * next code: 48 after the first run, then the secant through the two nearest runs. Inside a
  * straddling pair, a secant step that does not land strictly inside is replaced by
  * interpolation between the pair. Without a pair, a flat or falling secant goes to the end code.
  let bracket = (below ge 0) and (above ge 0)
  if runs eq 1
    let next = 48
  else
    let second = 0
    if nearest eq 0
      let second = 1
    end
    let index = 0
    while index lt runs
      if index ne nearest
        if abs(free[index] - lo_target) lt abs(free[second] - lo_target)
          let second = index
        end
      end
      let index = index + 1
    end
    let code_end = code_high
    if above ge 0
      let code_end = code_low
    end
    let next = code_end
    let slope = (free[nearest] - free[second])/(codes[nearest] - codes[second])
    if slope gt 0
      let next = floor(codes[nearest] + (lo_target - free[nearest])/slope + 0.5)
      if next lt code_low
        let next = code_low
      end
      if next gt code_high
        let next = code_high
      end
    end
    if bracket
      let code_below = codes[below]
      let code_above = codes[above]
      let free_below = free[below]
      let free_above = free[above]
      let pair_low = code_below
      let pair_high = code_above
      if code_above lt code_below
        let pair_low = code_above
        let pair_high = code_below
      end
      if slope le 0 or next le pair_low or next ge pair_high
        let next = floor(code_below + (lo_target - free_below)*(code_above - code_below)/(free_above - free_below) + 0.5)
      end
      if pair_high - pair_low le 1
        let searching = 0
      end
    end
  end

  * a code already run ends a bracketed search when it is one of the pair, halves the pair
  * when it lies inside (a curve that is not monotonic), and otherwise moves the search one
  * code on from the nearest run, or to the end code
  if searching
    let repeated = 0
    let index = 0
    while index lt runs
      if codes[index] eq next
        let repeated = 1
      end
      let index = index + 1
    end
    if repeated and bracket
      let searching = 0
      if next gt pair_low and next lt pair_high
        let next = floor((pair_low + pair_high)/2)
        let searching = 1
        let index = 0
        while index lt runs
          if codes[index] eq next
            let searching = 0
          end
          let index = index + 1
        end
      end
    end
    if repeated and bracket eq 0
      let next = codes[nearest] + 1
      if above ge 0
        let next = codes[nearest] - 1
      end
      let repeated = 0
      let index = 0
      while index lt runs
        if codes[index] eq next or next lt code_low or next gt code_high
          let repeated = 1
        end
        let index = index + 1
      end
      if repeated
        let next = code_end
        let repeated = 0
        let index = 0
        while index lt runs
          if codes[index] eq next
            let repeated = 1
          end
          let index = index + 1
        end
      end
      if repeated
        let target_mhz = lo_target/1e6
        echo "error: no code brackets $&target_mhz MHz at $&vsup V and $temp C: codes$tried_codes at$tried_mhz MHz"
        echo "no corner name reaches a deck; the title of this run reads: $curplottitle"
        quit 1
      end
    end
  end
  if searching and runs ge runs_max
    echo "note: code search stopped after $&runs runs: codes$tried_codes at$tried_mhz MHz"
    let searching = 0
  end
end

* lock from the run nearest 3x the reference
let code = codes[nearest]
let free_code = free[nearest]
alter vc5 dc = floor(code/32)*vsup
alter vc4 dc = (floor(code/16) - 2*floor(code/32))*vsup
alter vc3 dc = (floor(code/8) - 2*floor(code/16))*vsup
alter vc2 dc = (floor(code/4) - 2*floor(code/8))*vsup
alter vc1 dc = (floor(code/2) - 2*floor(code/4))*vsup
alter vc0 dc = (code - 2*floor(code/2))*vsup

* chosen code once more, settled, for the lock range
if offset ne 0
  let settled = phase_end + final_settle_ns*1e-9
  let phase_end = phase_end + final_ns*1e-9
  delete all
  stop when time > $&phase_end
  resume
  let swing_min = vsup
  let swing_max = 0
  let edge_first = 0
  let edge_last = 1
  meas tran swing_min min v(xk.xmixi.gp) from=$&settled to=$&phase_end
  meas tran swing_max max v(xk.xmixi.gp) from=$&settled to=$&phase_end
  meas tran edge_first when v(xk.xmixi.gp)=half rise=1 td=$&settled
  meas tran edge_last when v(xk.xmixi.gp)=half rise=$&final_edges td=$&settled
  if swing_min gt 0.1*vsup or swing_max lt 0.9*vsup or edge_last gt phase_end
    echo "error: no full-swing free-running LO at code $&code after the search"
    quit 1
  end
  let free_code = (final_edges - 1)/(edge_last - edge_first)
end

* reference: the point itself, or offset from a third of the free-running frequency
let fref = fref_point
if offset ne 0
  let fref = free_code/3*(1 + offset/100)
end
let ref_period = 1/fref
let ref_width = 0.5*ref_period - 50p
let rf_frequency = 3*fref + 10e6
alter @vref[pulse] = [ 0 $&vsup 0 50p 50p $&ref_width $&ref_period ]
alter @vrf[sin] = [ 0 20m $&rf_frequency ]
let lo_target = 3*fref

* locked run: 200 ns, then 34 reference periods, then margin
let lock_start = phase_end
let lock_end = lock_start + 200n + 35*ref_period + 5n
alter vinj dc = vsup
delete all
stop when time > $&lock_end
resume
echo "fref = $&fref" > lock_setup.txt
echo "lo_target = $&lo_target" >> lock_setup.txt
echo "lock_start = $&lock_start" >> lock_setup.txt
echo "vdd = $&vsup" >> lock_setup.txt
echo "code = $&code" >> lock_setup.txt
echo "free_code = $&free_code" >> lock_setup.txt
let free_16 = free[0]
let free_48 = free[1]
echo "free_16 = $&free_16" >> lock_setup.txt
echo "free_48 = $&free_48" >> lock_setup.txt
echo "offset_pct = $&offset" >> lock_setup.txt
wrdata lock.dat v(xk.xmixi.gp) v(xk.xmixq.gp) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vdd)
echo "free-running at code $&code: $&free_code Hz"
.endc
