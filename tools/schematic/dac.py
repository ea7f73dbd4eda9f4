import sys
from xschem_sheet import Sheet

s = Sheet()
for i, (kind, net) in enumerate([('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vbp'), ('ipin', 'code5'), ('ipin', 'code4'),
                                 ('ipin', 'code3'), ('ipin', 'code2'), ('ipin', 'code1'), ('ipin', 'code0'), ('opin', 'iout')]):
    s.port(kind, -400, -900 + 40 * i, net)

P, N = 'pmos', 'nmos'
UNIT = 'sigma(I)/I about 0.5% by Pelgrom (2.2 mV um over sqrt(8 um2) is 0.78 mV, gm/I 6.5 /V), long L for output resistance'

s.text(0, -1000, 'Base, 76 units')
s.mos(P, 0, -800, 'Mbase[75:0]', '1u', '8u', 'iout', 'vbp', 'vdd', 'vdd', note=UNIT)

switch_w = ['0.5u', '0.5u', '1u', '2u', '4u', '8u']
for k in range(6):
    x = 500 + 500 * k
    units = 2 ** k
    name = f'Mu{k}' if units == 1 else f'Mu{k}[{units - 1}:0]'
    s.text(x, -1000, f'Bit {k}, {units} unit' + ('s' if units > 1 else ''))
    s.mos(P, x, -800, name, '1u', '8u', f'd{k}', 'vbp', 'vdd', 'vdd', note='unit' if k else 'unit as base')
    s.mos(P, x, -550, f'Mon{k}', switch_w[k], '0.13u', 'iout', f'code{k}_b', f'd{k}', 'vdd',
          note='width follows bit current, under 20 mV on' if k == 5 else 'width follows bit current')
    s.mos(P, x + 200, -550, f'Mdump{k}', switch_w[k], '0.13u', 'vss', f'code{k}', f'd{k}', 'vdd', note='as the on switch')
    s.mos(P, x, -300, f'Minvp{k}', '1u', '0.13u', f'code{k}_b', f'code{k}', 'vdd', 'vdd', note='minimum, static code')
    s.mos(N, x, -150, f'Minvn{k}', '0.5u', '0.13u', f'code{k}_b', f'code{k}', 'vss', 'vss', note='minimum, static code')

s.text(0, -450, 'The dump switch is a PMOS to vss, so its source settles one |V_GS| above ground,\n'
       'near the voltage on iout. The unit drain then moves little when a bit toggles.')

s.text(3600, -1000, 'Wire loads')
loads = [('iout', '40f'), ('vbp', '40f')] + [(f'd{k}', f'{2 + 2 ** k // 4}f') for k in range(6)]
for i, (net, c) in enumerate(loads):
    s.wire_cap(3600 + 120 * i, -800, f'C{i + 1}', c, net)

s.write(sys.argv[1])
