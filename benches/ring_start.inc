* Ring start-up run shared by the ringstart and ringlatch benches
.include $ROOT/spice/kedlo_core.spice

vsupply vdd 0 pwl(0 {power_on*vdd} 100n {vdd})
vband band 0 pwl(0 {power_on*vdd*band} 100n {vdd*band})
vcode5 code5 0 pwl(0 {power_on*vdd*(floor(code/32)-2*floor(code/64))} 100n {vdd*(floor(code/32)-2*floor(code/64))})
vcode4 code4 0 pwl(0 {power_on*vdd*(floor(code/16)-2*floor(code/32))} 100n {vdd*(floor(code/16)-2*floor(code/32))})
vcode3 code3 0 pwl(0 {power_on*vdd*(floor(code/8)-2*floor(code/16))} 100n {vdd*(floor(code/8)-2*floor(code/16))})
vcode2 code2 0 pwl(0 {power_on*vdd*(floor(code/4)-2*floor(code/8))} 100n {vdd*(floor(code/4)-2*floor(code/8))})
vcode1 code1 0 pwl(0 {power_on*vdd*(floor(code/2)-2*floor(code/4))} 100n {vdd*(floor(code/2)-2*floor(code/4))})
vcode0 code0 0 pwl(0 {power_on*vdd*(code-2*floor(code/2))} 100n {vdd*(code-2*floor(code/2))})
vinjp injp 0 0
vinjn injn 0 pwl(0 {power_on*vdd} 100n {vdd})

xcore vdd 0 band code5 code4 code3 code2 code1 code0 injp injn vcn vcp
+ s0p s0n s1p s1n s2p s2n s3p s3n kedlo_core

* mixer and prescaler input buffers
xload0p vdd 0 s0p tap
xload0n vdd 0 s0n tap
xload1p vdd 0 s1p tap
xload2p vdd 0 s2p tap
xload2n vdd 0 s2n tap
.subckt tap vdd vss in
xdown out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xup out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

* Device noise stands in as a gaussian current on s0n. A .noise run at the
* balanced operating point (tt, code 0, high band) refers 10 to 40 pA/sqrt(Hz)
* to s0n between 100 MHz and 1 GHz. Taking 20 pA/sqrt(Hz), samples held for
* 50 ps carry sigma = 20p*sqrt(1/(2*50p)) = 2 nA.
ikick s0n 0 dc 0 trrandom(1 50p 0 2n 0)

.csparam vdd={vdd}
.csparam power_on={power_on}

.control
set num_threads=1
save s0p s0n
let ramp_end = 100n*(1 - power_on)
let level = 0.5*vdd
let start_ns = 10000

* Started means three cycles in a row, each within 10% of their mean period and shorter than 6 ns, with
* s0p swinging from below 0.1 to above 0.9 of vdd in them. A single slow rise, such as a ring that sits
* high for a while before it oscillates, is not a start.
let edges = vector(4)
let next_rise = 1
let finish = ramp_end + 20n
stop when time = $&finish
tran 50p 3u 0 100p
while finish lt 3.001u
  let found = 1
  while found eq 1
    let t_rise = -1
    meas tran t_rise when v(s0p)=$&level rise=$&next_rise td=$&ramp_end
    if t_rise lt 0
      let found = 0
    else
      let edges[0] = edges[1]
      let edges[1] = edges[2]
      let edges[2] = edges[3]
      let edges[3] = t_rise
      if next_rise ge 4
        let period_a = edges[1] - edges[0]
        let period_b = edges[2] - edges[1]
        let period_c = edges[3] - edges[2]
        let period_mean = (period_a + period_b + period_c)/3
        let steady = (abs(period_a - period_mean) lt 0.1*period_mean) and (abs(period_b - period_mean) lt 0.1*period_mean)
        let steady = steady and (abs(period_c - period_mean) lt 0.1*period_mean) and (period_mean lt 6n)
        if steady
          let from = edges[0]
          let to = edges[3]
          meas tran swing_top max v(s0p) from=$&from to=$&to
          meas tran swing_bottom min v(s0p) from=$&from to=$&to
          if swing_top gt 0.9*vdd and swing_bottom lt 0.1*vdd
            let start_ns = (edges[0] - ramp_end)*1e9
            let found = 0
          end
        end
      end
      let next_rise = next_rise + 1
    end
  end
  if start_ns lt 10000
    break
  end
  let finish = finish + 20n
  if finish lt 3.001u
    stop when time = $&finish
    resume
  end
end
wrdata ringstart.txt v(s0p) v(s0n)
echo "start_ns = $&start_ns"
.endc
