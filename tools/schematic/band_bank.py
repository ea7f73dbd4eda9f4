import sys
from xschem_sheet import Sheet

cap_side = '4.7e-6'
s = Sheet()
nodes = [f's{k}{h}' for k in range(4) for h in 'pn']
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'band')] + [('iopin', n) for n in nodes]
for i, (kind, net) in enumerate(ports):
    s.port(kind, -600, -600 + 30 * i, net)

s.text(-300, -650, 'Band select', 0.3)
s.mos('pmos', -300, -500, 'Mselup', '2u', '0.13u', 'lowband', 'band', 'vdd', 'vdd', note='drives 8 switch gates')
s.mos('nmos', -300, -400, 'Mseldown', '1u', '0.13u', 'lowband', 'band', 'vss', 'vss')

s.text(-300, -250, 'Switched node capacitors, closed in the low band', 0.3)
for i, node in enumerate(nodes):
    x0 = -300 + 200 * i
    bottom = f'plate_{node}'
    s.cmim(x0, -100, f'Cband_{node}', cap_side, cap_side, node, bottom,
           note='halves the node frequency for the low band' if i == 0 else None)
    s.mos('nmos', x0 + 20, 30, f'Mswitch_{node}', '1u', '0.13u', bottom, 'lowband', 'vss', 'vss',
          note='R_on C about 15 ps' if i == 0 else None)
    s.wire_cap(x0 + 100, -40, f'Cplate_{node}', '1f', bottom)

s.write(sys.argv[1])
