Kedlo bias and DAC start-up from a supply ramp, code 32 into the ring's supply node
.csparam ramp = {ramp_us}

vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xbias vdd 0 vbp bias
xdac vdd 0 vbp vdd 0 0 0 0 0 dac_out dac
vring_sense dac_out vring 0

* Stand-in for the ring, about 0.92 V at 277 uA at ss_hot. The real ring starts during the ramp and the
* run then follows every cycle: 120 us is about 1e5 cycles of a 150-transistor core, hours of CPU, and even
* the 0.1 us ramp needs 2e4 cycles before the 20 us tail ends.
xload vring vring 0 0 sg13_lv_nmos w=3u l=0.5u ng=1 m=1
xdecouple vring 0 cap_cmim w=26e-6 l=26e-6 m=1

.save i(vring_sense)

.control
set num_threads=1
let ramp_end = ramp*1e-6
let stop = ramp_end + 20e-6
let max_step = 50e-9
tran 10n $&stop 0 $&max_step

* final value and last exit from the 5% band
let current = i(vring_sense)
let average_from = stop - 2e-6
meas tran final avg current from=$&average_from to=$&stop
let final_check = final
let deviation = abs(current - final_check) - 0.05*abs(final_check)
let last_exit = -1
meas tran last_exit when deviation=0 cross=LAST

* a DAC current below 10 uA means the bias has not started
let settle_us = 1000
if abs(final_check) > 10e-6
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
