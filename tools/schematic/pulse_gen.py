import sys
from xschem_sheet import Sheet

out = sys.argv[1]
s = Sheet()
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ref_in'), ('ipin', 'band'), ('ipin', 'inj_en'),
         ('ipin', 'vcn'), ('ipin', 'vcp'), ('opin', 'injp'), ('opin', 'injn'), ('opin', 'ref_clk')]
for i, (kind, net) in enumerate(ports):
    s.port(kind, -800, -800 + 30 * i, net)


def inverter(x, y, name, wn, inp, out, note=None):
    s.mos('pmos', x, y, f'M{name}up', f'{2 * wn:g}u', '0.13u', out, inp, 'vdd', 'vdd', note=note)
    s.mos('nmos', x, y + 100, f'M{name}down', f'{wn:g}u', '0.13u', out, inp, 'vss', 'vss')


s.text(-500, -850, 'Reference input buffer', 0.3)
inverter(-500, -700, 'refin', 1, 'ref_in', 'ref_b', note='first stage from the 50 ohm source')
inverter(-300, -700, 'ref', 1, 'ref_b', 'ref')
inverter(-100, -700, 'refclk', 0.5, 'ref_b', 'ref_clk', note='few fF of logic input')
s.wire_cap(100, -650, 'Cwire_ref', '3f', 'ref')
s.wire_cap(200, -650, 'Cwire_refclk', '5f', 'ref_clk')

s.text(350, -850, 'Enable gate', 0.3)
s.mos('pmos', 350, -700, 'Mstartaup', '2u', '0.13u', 'start_b', 'ref', 'vdd', 'vdd')
s.mos('pmos', 500, -700, 'Mstartbup', '2u', '0.13u', 'start_b', 'inj_en', 'vdd', 'vdd')
s.mos('nmos', 350, -550, 'Mstartadown', '2u', '0.13u', 'start_b', 'ref', 'stack', 'vss', note='two in series')
s.mos('nmos', 500, -450, 'Mstartbdown', '2u', '0.13u', 'stack', 'inj_en', 'vss', 'vss')
inverter(700, -700, 'start', 1, 'start_b', 'start', note='sharp edge into the replica')

s.text(-500, -350, 'Replica starved stage with a ring node load', 0.3)
s.text(-500, -320, 'It runs on 5 of the 20 foot units of a ring half and 0.6 of the bank capacitor: a pulse of about a quarter of an LO period (304 ps at 900 MHz, tt), wide enough to lock 2% off at ss', 0.15)
s.mos('pmos', -500, -150, 'Mhead', '8.4u', '0.3u', 'head', 'vcp', 'vdd', 'vdd', ng=7, note='starves only the reset edge')
s.mos('pmos', -350, -50, 'Mrepup', '3u', '0.13u', 'delayed_b', 'start', 'head', 'vdd', note='ring driver size')
s.mos('nmos', -350, 50, 'Mrepdown', '2u', '0.13u', 'delayed_b', 'start', 'foot', 'vss')
s.mos('nmos', -500, 150, 'Mfoot', '3u', '0.3u', 'foot', 'vcn', 'vss', 'vss', ng=5, note='5 NMOS units, sets the pulse width')
s.cmim(0, 0, 'Cband', '3.6e-6', '3.6e-6', 'delayed_b', 'plate', note='0.6 of the ring bank capacitor, switched with the band so that the pulse follows the ring period')
s.mos('nmos', 20, 130, 'Mswitch', '1u', '0.13u', 'plate', 'lowband', 'vss', 'vss', note='band bank switch')
s.wire_cap(150, 0, 'Cwire_delayed', '2f', 'delayed_b')
s.wire_cap(250, 0, 'Cwire_plate', '1f', 'plate')
inverter(400, -50, 'band', 0.5, 'band', 'lowband')
inverter(-200, -50, 'delayed', 0.5, 'delayed_b', 'delayed', note='tap buffer size, the ring node load')

s.text(-500, 300, 'Pulse from start to delayed', 0.3)
s.mos('pmos', -500, 450, 'Mnoraup', '4u', '0.13u', 'nor_mid', 'start_b', 'vdd', 'vdd', note='two in series')
s.mos('pmos', -500, 550, 'Mnorbup', '4u', '0.13u', 'pulse', 'delayed', 'nor_mid', 'vdd')
s.mos('nmos', -350, 700, 'Mnoradown', '1u', '0.13u', 'pulse', 'start_b', 'vss', 'vss')
s.mos('nmos', -200, 700, 'Mnorbdown', '1u', '0.13u', 'pulse', 'delayed', 'vss', 'vss')
s.wire_cap(-50, 650, 'Cwire_pulse', '2f', 'pulse')

s.text(100, 300, 'Complementary drivers', 0.3)
s.text(100, 330, 'The pass gate stands in for the extra inverter of the injp path so that both edges line up', 0.15)
inverter(100, 450, 'buf', 1, 'pulse', 'pulse_b')
inverter(300, 450, 'injp', 2, 'pulse_b', 'injp', note='drives the injection NMOS gate')
s.mos('nmos', 100, 750, 'Mpassdown', '1u', '0.13u', 'pulse', 'vdd', 'pulse_d', 'vss', note='always on')
s.mos('pmos', 250, 750, 'Mpassup', '2u', '0.13u', 'pulse_d', 'vss', 'pulse', 'vdd')
inverter(400, 700, 'injn', 2, 'pulse_d', 'injn', note='drives the injection PMOS gate')
s.wire_cap(600, 500, 'Cwire_injp', '5f', 'injp')
s.wire_cap(700, 500, 'Cwire_injn', '5f', 'injn')

s.write(out)
