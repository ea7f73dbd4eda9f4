* Kedlo top: kedlo_cal in d_cosim, one counter window from one step above the dead band, then lock
.include $ROOT/spice/kedlo_core.spice
.include $ROOT/spice/kedlo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fref=283.333e6
.csparam vsup={vdd}
.csparam fref={fref}

* supplies and the IP
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vband band 0 {vdd}

vref ref_source 0 pulse(0 {vdd} 0 50p 50p {0.5/fref-50p} {1/fref})
rref ref_source ref_in 50
vrf rf_source 0 0
rrf rf_source rf_in 50

xk vdd 0 ref_in band code5 code4 code3 code2 code1 code0 inj_en div_en div_out ref_clk
+ rf_in bb_ip bb_in bb_qp bb_qn kedlo

* bench controls, stepped between phases
vrst rst_level 0 0
vcal cal_level 0 0
vallow allow_level 0 0
vp5 preset5 0 0
vp4 preset4 0 0
vp3 preset3 0 0
vp2 preset2 0 0
vp1 preset1 0 0
vp0 preset0 0 0

* calibration logic in Icarus
aadc [ref_clk div_out rst_level cal_level preset5 preset4 preset3 preset2 preset1 preset0]
+ [d_ref d_div d_rst d_cal d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acal [d_ref d_div d_rst d_cal d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_inj d_diven d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] calibration
.model calibration d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kedlo_cal_cosim.vvp"])
adac [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_inj d_diven]
+ [cal_c5 cal_c4 cal_c3 cal_c2 cal_c1 cal_c0 cal_inj cal_diven] to_analog
adac_count [d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0]
+ [count8 count7 count6 count5 count4 count3 count2 count1 count0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* logic outputs through kit cells; the bench holds injection off until the calibration run
xb5 code5 cal_c5 vdd_logic 0 sg13g2_buf_1
xb4 code4 cal_c4 vdd_logic 0 sg13g2_buf_1
xb3 code3 cal_c3 vdd_logic 0 sg13g2_buf_1
xb2 code2 cal_c2 vdd_logic 0 sg13g2_buf_1
xb1 code1 cal_c1 vdd_logic 0 sg13g2_buf_1
xb0 code0 cal_c0 vdd_logic 0 sg13g2_buf_1
xbinj inj_en cal_inj allow_level vdd_logic 0 sg13g2_and2_1
xbdiv div_en cal_diven vdd_logic 0 sg13g2_buf_1

.ic v(xk.s0p)={vdd} v(xk.s0n)=0

.control
set num_threads=1
* The d_cosim devices drop trtol to 1 for the whole circuit unless xtrtol is set. The lock decks run
* at the default of 7. At 1 each top run took about 75 CPU minutes and CI ran up to its 120-minute limit.
set xtrtol=7
set wr_singlescale
set wr_vecnames

let half = vsup/2
let ref_period = 1/fref
let lo_target = 3*fref

* free-running runs with injection blocked, from presets 16 and 48 toward a count of 196.5,
* one step above the dead band. The search is the lock deck's, with preset 0 left out.
let count_target = 196.5*fref/64
* Each phase holds reset for 5 ns, and the preset reaches the pins about 8 ns after release.
* The frequency is within 0.1% some 10 ns later, and 6 cycles fit down to 400 MHz.
let free_ns = 45
let settle_ns = 30
let edges = 7
let max_step = 20p
let code_low = 1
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
  alter vp5 dc = floor(code/32)*vsup
  alter vp4 dc = (floor(code/16) - 2*floor(code/32))*vsup
  alter vp3 dc = (floor(code/8) - 2*floor(code/16))*vsup
  alter vp2 dc = (floor(code/4) - 2*floor(code/8))*vsup
  alter vp1 dc = (floor(code/2) - 2*floor(code/4))*vsup
  alter vp0 dc = (code - 2*floor(code/2))*vsup
  alter vrst dc = 0
  let release = phase_end + 5n
  let settled = phase_end + settle_ns*1e-9
  let phase_end = phase_end + free_ns*1e-9
  delete all
  stop when time > $&release
  if runs eq 0
    * delete all clears save entries too, so the vectors to keep are named here, after it
    save v(xk.xmixi.gp) v(inj_en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
    tran 5p 3u 0 $&max_step
  else
    resume
  end
  alter vrst dc = vsup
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
  meas tran edge_last when v(xk.xmixi.gp)=half rise=$&edges td=$&settled
  if swing_min gt 0.1*vsup or swing_max lt 0.9*vsup or edge_last gt phase_end
    echo "error: no full-swing free-running LO at preset $&code"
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
    if free[index] lt count_target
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
    if abs(free[index] - count_target) lt abs(free[nearest] - count_target)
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
        if abs(free[index] - count_target) lt abs(free[second] - count_target)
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
      let next = floor(codes[nearest] + (count_target - free[nearest])/slope + 0.5)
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
        let next = floor(code_below + (count_target - free_below)*(code_above - code_below)/(free_above - free_below) + 0.5)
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
        let target_mhz = count_target/1e6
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

let last = runs - 1

* preset: of the codes run, the lowest count that still reads 195 or more with a count of quantisation
let preset = 63
let preset_free = 1e12
let index = 0
while index le last
  if free[index] ge 195.6*fref/64 and free[index] lt preset_free
    let preset = codes[index]
    let preset_free = free[index]
  end
  let index = index + 1
end
let code = preset
alter vp5 dc = floor(code/32)*vsup
alter vp4 dc = (floor(code/16) - 2*floor(code/32))*vsup
alter vp3 dc = (floor(code/8) - 2*floor(code/16))*vsup
alter vp2 dc = (floor(code/4) - 2*floor(code/8))*vsup
alter vp1 dc = (floor(code/2) - 2*floor(code/4))*vsup
alter vp0 dc = (code - 2*floor(code/2))*vsup
alter vrst dc = 0
let release = phase_end + 5n
delete all
stop when time > $&release
resume
alter vrst dc = vsup
let cal_start = release + 20n
delete all
stop when time > $&cal_start
resume

* one window, cut in the settling time of the next; injection allowed once the logic holds it off
alter vcal dc = vsup
let allow_time = cal_start + 10*ref_period
delete all
stop when time > $&allow_time
resume
alter vallow dc = vsup
let cal_stop = cal_start + 279*ref_period
delete all
stop when time > $&cal_stop
resume
alter vcal dc = 0

* lock: 200 ns after injection returns, then 34 reference periods. Injection comes back about
* 20 reference periods after the window at tt; the run waits for it up to 40 periods.
let wait_end = cal_stop + 40*ref_period
delete all
stop when v(inj_en) > $&half
stop when time > $&wait_end
resume
let injection = wait_end
meas tran injection when v(inj_en)=half rise=1 td=$&cal_stop
let run_end = injection + 200n + 35*ref_period + 5n
delete all
stop when time > $&run_end
resume

echo "fref = $&fref" > top_setup.txt
echo "lo_target = $&lo_target" >> top_setup.txt
echo "vdd = $&vsup" >> top_setup.txt
echo "preset = $&preset" >> top_setup.txt
echo "preset_free = $&preset_free" >> top_setup.txt
echo "cal_start = $&cal_start" >> top_setup.txt
echo "cal_stop = $&cal_stop" >> top_setup.txt
let free_16 = free[0]
let free_48 = free[1]
echo "free_16 = $&free_16" >> top_setup.txt
echo "free_48 = $&free_48" >> top_setup.txt
wrdata top.dat v(xk.xmixi.gp) v(inj_en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
