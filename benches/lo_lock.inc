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
.save v(xk.xmixi.gp) v(xk.xmixq.gp) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let half = vsup/2
let lo_target = 3*fref_point
let free_ns = 30
if band_point eq 0
  let free_ns = 50
end

* free-running runs at codes 16 and 48, then two secant steps toward 3x the reference
let codes = vector(4)
let free = vector(4)
let codes[0] = 16
let codes[1] = 48
let phase = 0
let phase_end = 0
let last = 0
while phase lt 4
  if phase ge 2
    * secant through the last code and the nearest code run before it
    let partner = 0
    if phase eq 3 and abs(codes[1] - codes[2]) lt abs(codes[0] - codes[2])
      let partner = 1
    end
    let slope = (free[phase-1] - free[partner])/(codes[phase-1] - codes[partner])
    if slope le 0
      echo "error: free-running frequency does not rise with the code"
      quit 1
    end
    let next = floor(codes[phase-1] + (lo_target - free[phase-1])/slope + 0.5)
    if next lt 0
      let next = 0
    end
    if next gt 63
      let next = 63
    end
    if phase eq 3 and next eq codes[2]
      break
    end
    let codes[phase] = next
  end
  let code = codes[phase]
  alter vc5 dc = floor(code/32)*vsup
  alter vc4 dc = (floor(code/16) - 2*floor(code/32))*vsup
  alter vc3 dc = (floor(code/8) - 2*floor(code/16))*vsup
  alter vc2 dc = (floor(code/4) - 2*floor(code/8))*vsup
  alter vc1 dc = (floor(code/2) - 2*floor(code/4))*vsup
  alter vc0 dc = (code - 2*floor(code/2))*vsup
  let settled = phase_end + 10n
  let phase_end = phase_end + free_ns*1e-9
  delete all
  stop when time > $&phase_end
  if phase eq 0
    tran 5p 3u 0 20p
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
  meas tran edge_last when v(xk.xmixi.gp)=half rise=11 td=$&settled
  if swing_min gt 0.1*vsup or swing_max lt 0.9*vsup or edge_last gt phase_end
    echo "error: no full-swing free-running LO at code $&code"
    quit 1
  end
  let free[phase] = 10/(edge_last - edge_first)
  let last = phase
  let phase = phase + 1
end

* of the codes run, the one nearest 3x the reference
let best = 0
let index = 1
while index le last
  if abs(free[index] - lo_target) lt abs(free[best] - lo_target)
    let best = index
  end
  let index = index + 1
end
let code = codes[best]
alter vc5 dc = floor(code/32)*vsup
alter vc4 dc = (floor(code/16) - 2*floor(code/32))*vsup
alter vc3 dc = (floor(code/8) - 2*floor(code/16))*vsup
alter vc2 dc = (floor(code/4) - 2*floor(code/8))*vsup
alter vc1 dc = (floor(code/2) - 2*floor(code/4))*vsup
alter vc0 dc = (code - 2*floor(code/2))*vsup
let free_code = free[best]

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
