Kedlo free-running frequency with inj_en low and high, reference running
* The core is spelled out leaf by leaf (as in kedlo_core and kedlo). The ring's own injection gate is held
* at vss and the pulse drives a copy of the injection device instead, so the ring runs free in both modes
* and only what inj_en itself changes can move its frequency.

* supply and pins
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 0 50p 50p 1.715n 3.529n)
rref ref_source ref_in 50
vrf rf_source 0 0
rrf rf_source rf_in 50
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
cinj inj_en 0 100f
vdiv div_en 0 0
vband band 0 0
* code 32
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* core
xbias vdd 0 vbp bias
xdac vdd 0 vbp code5 code4 code3 code2 code1 code0 vring dac
xring vdd 0 vring 0 s0p s0n s1p s1n s2p s2n s3p s3n t0p t0n t1p t2p t2n ring
xbank vdd 0 band s0p s0n s1p s1n s2p s2n s3p s3n band_bank

* ring loads, and the pulse into a copy of the injection devices and their inverter
xpulse vdd 0 vring ref_in band inj_en inj ref_clk pulse_gen
xinjcopy 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xinjbup inj_b inj vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xinjbdown inj_b inj 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xinjupcopy vdd inj_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmixi vdd 0 t0p t0n rf_in bb_ip bb_in mixer
xmixq vdd 0 t2p t2n rf_in bb_qp bb_qn mixer
xdiv vdd 0 t1p div_en div_out prescaler
cdiv div_out 0 5f
cclk ref_clk 0 5f

.ic v(s0p)={vdd} v(s0n)=0
.csparam supply = {vdd}

.control
set num_threads=1
save t0p inj
let half = supply/2
let shift_pct = 1000
let worst = 0
let ok = 1

* high band with a 283.33 MHz reference, low band with 141.67 MHz, 48 LO cycles each
foreach band 1 0
  if $band eq 1
    alter vband dc=$&supply
    alter @vref[pulse] = [ 0 $&supply 0 50p 50p 1.715n 3.529n ]
    let stop = 110n
  else
    alter vband dc=0
    alter @vref[pulse] = [ 0 $&supply 0 50p 50p 3.479n 7.059n ]
    let stop = 200n
  end
  let frequency = vector(2)
  let pulses = vector(2)
  foreach enable 0 1
    let level_enable = $enable*supply
    alter vinj dc=$&level_enable
    tran 10p $&stop 0 10p
    let t_first = -1
    let t_last = -1
    let pulse_top = 0
    meas tran t_first when v(t0p)=$&half rise=1 td=20n
    meas tran t_last when v(t0p)=$&half rise=49 td=20n
    meas tran pulse_top max v(inj) from=20n to=$&stop
    if t_first gt 0 and t_last gt t_first
      let frequency[$enable] = 48/(t_last - t_first)
    else
      let ok = 0
    end
    let pulses[$enable] = pulse_top
    destroy all
  end

  * the pulse must be there with inj_en high and absent with it low
  if pulses[1] lt 0.9*supply or pulses[0] gt 0.1*supply
    let ok = 0
  end
  if ok
    let shift = 100*abs(frequency[1] - frequency[0])/frequency[0]
    if shift gt worst
      let worst = shift
    end
    let mhz_off = frequency[0]/1e6
    let mhz_on = frequency[1]/1e6
    echo "band $band: $&mhz_off MHz with inj_en low, $&mhz_on MHz with inj_en high"
  end
end
if ok
  let shift_pct = worst
end
echo "shift_pct = $&shift_pct"
.endc

.end
