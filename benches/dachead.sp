Kedlo DAC headroom: code-63 current into the running ring at 1.08 V against 1.32 V
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
xbias vdd 0 vbp bias
xdac vdd 0 vbp vdd vdd vdd vdd vdd vdd dac_out dac
vring_sense dac_out vring 0

* the ring runs free in the high band, where vring is highest
xring vdd 0 vring 0 s0p s0n s1p s1n s2p s2n s3p s3n t0p t0n t1p t2p t2n ring
xbank vdd 0 vdd s0p s0n s1p s1n s2p s2n s3p s3n band_bank

.ic v(s0p)={vdd} v(s0n)=0
.save i(vring_sense) vring s0p

.control
set num_threads=1

* the corner sets the base supply, the deck steps to the other end of 1.08 to 1.32 V
let low = supply
if supply > 1.14
  let low = supply - 0.12
end
if supply > 1.26
  let low = supply - 0.24
end
let high = low + 0.24

* The ring's start from its .ic state moves vring by up to 190 mV, which the DAC gates couple into vbp.
* The bias recovers to 0.3% in about 30 ns, and the trim loop's tail is over well before the window.
let current = vector(2)
let ring_voltage = vector(2)
let swing_ok = 1
let run = 0
let window_start = 240e-9
let stop = 300e-9
foreach end_point low high
  let level = $end_point
  alter vsupply dc=$&level
  tran 20p $&stop 0 20p
  meas tran average_current avg i(vring_sense) from=$&window_start to=$&stop
  meas tran average_ring avg v(vring) from=$&window_start to=$&stop
  meas tran top max v(s0p) from=$&window_start to=$&stop
  meas tran bottom min v(s0p) from=$&window_start to=$&stop
  if top < 0.9*average_ring
    let swing_ok = 0
  end
  if bottom > 0.1*average_ring
    let swing_ok = 0
  end
  let current[run] = abs(average_current)
  let ring_voltage[run] = average_ring
  let run = run + 1
  destroy all
end

* a ring that stopped reads 1000
let supply_shift_pct = 1000
if swing_ok = 1
  let supply_shift_pct = 100*abs(current[0] - current[1])/current[1]
end
let i_low_ua = 1e6*current[0]
let i_high_ua = 1e6*current[1]
let vring_low = ring_voltage[0]
echo i_low_ua = $&i_low_ua
echo i_high_ua = $&i_high_ua
echo vring_low = $&vring_low
echo supply_shift_pct = $&supply_shift_pct
.endc

.end
