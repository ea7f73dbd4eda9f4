Kedlo bias start-up from a supply ramp, DAC at code 32
.csparam ramp = {ramp_us}

vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vbias_sense vdd vdd_bias 0
xbias vdd_bias 0 vbp bias
xdac vdd 0 vbp vdd 0 0 0 0 0 ictl dac

* stand-in for the ring's NMOS diode
xload ictl ictl 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.save i(vbias_sense)

.control
set num_threads=1
let ramp_end = ramp*1e-6
let stop = ramp_end + 20e-6
let max_step = 50e-9
tran 10n $&stop 0 $&max_step

* final value and last exit from the 5% band
let supply = i(vbias_sense)
let average_from = stop - 2e-6
meas tran final avg supply from=$&average_from to=$&stop
let final_check = final
let deviation = abs(supply - final_check) - 0.05*abs(final_check)
let last_exit = -1
meas tran last_exit when deviation=0 cross=LAST

* a bias below 1 uA has not started
let settle_us = 1000
if abs(final_check) > 1e-6
  if deviation[length(deviation)-1] < 0
    let settle_us = 0
    if last_exit > ramp_end
      let settle_us = (last_exit - ramp_end)*1e6
    end
  end
end
echo settle_us = $&settle_us
.endc

.end
