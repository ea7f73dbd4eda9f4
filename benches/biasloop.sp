Kedlo bias loop gain, each feedback loop broken in turn in .ac, vring held at its running value
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
xbias vdd 0 vbp bias
xdac vdd 0 vbp vdd 0 0 0 0 0 dac_out dac
vring_sense dac_out vring 0

* vring where the ring runs at mid code in the high band, per supply
vring vring 0 {vdd > 1.26 ? 0.79 : vdd > 1.14 ? 0.83 : 0.88}

.control
set num_threads=1

* unbroken operating point
op
let vbp_closed = v(vbp)
let current_closed = abs(i(vring_sense))
let node_a = v(xbias.a)
let node_m2 = v(xbias.m2)
let node_d5 = v(xbias.d5)
let node_np = v(xbias.np)
let node_n1 = v(xbias.n1)
let node_g5 = v(xbias.g5)
let node_r = v(xbias.r)
set node_a = "$&node_a"
set node_m2 = "$&node_m2"
set node_d5 = "$&node_d5"
set node_np = "$&node_np"
set node_n1 = "$&node_n1"
set node_g5 = "$&node_g5"
set node_r = "$&node_r"

* Each loop is broken in a copy of this run's own bias netlist and deck: the gate of one device moves to a
* node of its own (gbreak), which a 1 GH inductor ties to its driving node for the operating point and a
* 1 F capacitor feeds in .ac. Both nodes leave the bias as extra ports. A broken copy can settle in another
* of the bias's DC states, so it starts from the unbroken one's node voltages. The PTAT core is a positive
* feedback loop whose gain must stay below one, so it has no crossover and prints 1000.
set worst = 1000
set invalid = 0
foreach index 1 2 3 4
  if $index eq 1
    set name = fast
    set amplifier = 1
    set old = "XMfol vss a "
    set new = "XMfol vss gbreak "
    set drive = a
    set start = "v(xbias.m2)=$node_m2 v(xbias.d5)=$node_d5 v(xbias.np)=$node_np v(xbias.n1)=$node_n1 v(xbias.g5)=$node_g5 v(xbias.r)=$node_r v(drive)=$node_a v(gbreak)=$node_a"
  end
  if $index eq 2
    set name = trim
    set amplifier = 1
    set old = "XMq2 a m2 "
    set new = "XMq2 a gbreak "
    set drive = m2
    set start = "v(xbias.a)=$node_a v(xbias.d5)=$node_d5 v(xbias.np)=$node_np v(xbias.n1)=$node_n1 v(xbias.g5)=$node_g5 v(xbias.r)=$node_r v(drive)=$node_m2 v(gbreak)=$node_m2"
  end
  if $index eq 3
    set name = ctat
    set amplifier = 1
    set old = "XMn6 r d5 "
    set new = "XMn6 r gbreak "
    set drive = d5
    set start = "v(xbias.a)=$node_a v(xbias.m2)=$node_m2 v(xbias.np)=$node_np v(xbias.n1)=$node_n1 v(xbias.g5)=$node_g5 v(xbias.r)=$node_r v(drive)=$node_d5 v(gbreak)=$node_d5"
  end
  if $index eq 4
    set name = ptat
    set amplifier = 0
    set old = "XMp1 n1 np "
    set new = "XMp1 n1 gbreak "
    set drive = np
    set start = "v(xbias.a)=$node_a v(xbias.m2)=$node_m2 v(xbias.d5)=$node_d5 v(xbias.n1)=$node_n1 v(xbias.g5)=$node_g5 v(xbias.r)=$node_r v(drive)=$node_np v(gbreak)=$node_np"
  end
  echo "echo '* loop copy' > loop_{$name}.spice" > loop_{$name}.sh
  echo "sed -e '/^.subckt bias /,/^.ends/s/^$old/$new/I' -e 's/^.subckt bias vdd vss vbp/& gbreak $drive/' cells.spice >> loop_{$name}.spice" >> loop_{$name}.sh
  echo "sed -e '1d' -e '/^.include cells.spice/d' -e '/^.control/,/^.endc/d' -e 's/^xbias vdd 0 vbp bias/xbias vdd 0 vbp gbreak drive bias/' -e '/^xbias vdd 0 vbp gbreak/a Lbreak drive gbreak 1G' -e '/^xbias vdd 0 vbp gbreak/a Cinject gbreak test 1' -e '/^xbias vdd 0 vbp gbreak/a Vtest test 0 dc 0 ac 1' -e '/^xbias vdd 0 vbp gbreak/a .nodeset $start' run.sp >> loop_{$name}.spice" >> loop_{$name}.sh
  shell sh loop_{$name}.sh
  source loop_{$name}.spice
  op
  let shift_mv = 1000*abs(v(vbp) - op1.vbp_closed)
  let shift_pct = 100*abs(abs(i(vring_sense)) - op1.current_closed)/op1.current_closed
  echo {$name}_op_shift_mv = $&shift_mv
  echo {$name}_op_shift_pct = $&shift_pct
  if shift_pct > 0.1
    set invalid = 1
  end
  ac dec 40 1k 10G
  let loop_gain = -v(drive)/v(gbreak)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180*cph(loop_gain)/pi
  let dc_gain = loop_mag[0]
  let margin = 1000

  * an amplifier loop below unity at DC was not broken, and a PTAT loop above it would latch
  if $amplifier = 1
    if dc_gain < 1
      set invalid = 1
    end
  else
    if dc_gain > 1
      set invalid = 1
    end
  end
  if $amplifier = 1
    meas ac unity when loop_mag=1 fall=1
    meas ac phase_at_unity find loop_phase at=unity
    let margin = 180 + phase_at_unity
    let unity_mhz = unity/1e6
    echo {$name}_unity_mhz = $&unity_mhz
    if margin < $worst
      set worst = "$&margin"
    end
  end
  echo {$name}_dc_gain = $&dc_gain
  echo {$name}_phase_margin_deg = $&margin
end

* a copy at another operating point, or a loop that did not break, leaves nothing measured
if $invalid = 1
  set worst = -1000
end
echo phase_margin_deg = $worst
.endc

.end
