import sys
from xschem_sheet import Sheet

s = Sheet()
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ictl'), ('ipin', 'injp'), ('ipin', 'injn'),
         ('opin', 'vcn'), ('opin', 'vcp')] + [('opin', f's{k}{h}') for k in range(4) for h in 'pn']
for i, (kind, net) in enumerate(ports):
    s.port(kind, -600, -1200 + 30 * i, net)

# bias
s.text(-300, -1250, 'Bias mirror', 0.3)
s.rppd(-300, -1100, 'R1', '0.5e-6', '1.5e-6', 'ictl', 'vcn', note='links the DAC node to the gate line')
s.mos('nmos', -150, -1100, 'Mdiode', '3u', '0.3u', 'ictl', 'vcn', 'vss', 'vss', ng=5, note='takes I_ictl, 5 units of 0.6u/0.3u')
s.mos('nmos', 0, -1100, 'Mmirror', '0.6u', '0.3u', 'vcp', 'vcn', 'vss', 'vss', note='1 unit, I_ictl/5 into the PMOS diode')
s.mos('pmos', 150, -1100, 'Mpdiode', '1.2u', '0.3u', 'vcp', 'vcp', 'vdd', 'vdd', note='vcp for the pulse replica head only')
s.cmim(300, -1100, 'Cvcn', '10e-6', '10e-6', 'vcn', 'vss', note='vcn decoupling, 150 fF')
s.cmim(420, -1100, 'Cvcp', '10e-6', '10e-6', 'vdd', 'vcp', note='vcp decoupling, 150 fF')

# stages
for k in range(4):
    for j, h in enumerate('pn'):
        other = 'n' if h == 'p' else 'p'
        if k == 0:
            inp = f's3{other}'
        else:
            inp = f's{k - 1}{h}'
        out = f's{k}{h}'
        kin = f's{k}{other}'
        foot = f'foot{k}{h}'
        x0 = -600 + 1000 * k
        y0 = -700 + 500 * j
        s.text(x0, y0 - 120, f'Stage {k}, {h} half', 0.3)
        if (k, h) == (0, 'p'):
            s.text(x0, y0 - 90, 'Only the NMOS foot starves the stage. A PMOS head in series with the pull-up ran out of headroom at 1.08 V and flattened the tuning at ss.', 0.15)
        s.mos('pmos', x0 + 150, y0 + 100, f'Mup{k}{h}', '3u', '0.13u', out, inp, 'vdd', 'vdd',
              note='unstarved pull-up, fast at ss' if (k, h) == (0, 'p') else None)
        s.mos('nmos', x0 + 150, y0 + 200, f'Mdown{k}{h}', '2u', '0.13u', out, inp, foot, 'vss',
              note='driver, well above the foot current at ss' if (k, h) == (0, 'p') else None)
        s.mos('pmos', x0 + 300, y0 + 100, f'Mkeepup{k}{h}', '1.5u', '0.13u', out, kin, 'vdd', 'vdd',
              note='keeper at half the driver, weaker ones let the ring latch in common mode at ss' if (k, h) == (0, 'p') else None)
        s.mos('nmos', x0 + 300, y0 + 200, f'Mkeepdown{k}{h}', '1u', '0.13u', out, kin, foot, 'vss')
        s.mos('nmos', x0, y0 + 300, f'Mfoot{k}{h}', '12u', '0.3u', foot, 'vcn', 'vss', 'vss', ng=20,
              note='20 NMOS units, 4 x I_ictl' if (k, h) == (0, 'p') else None)
        s.wire_cap(x0 + 450, y0 + 150, f'Cwire{k}{h}', '2f', out)

# injection and dummy gates
s.text(-600, 450, 'Injection gate across stage 3, dummies across stages 0 to 2', 0.3)
for k in range(4):
    x0 = -600 + 300 * k
    gn, gp = ('injp', 'injn') if k == 3 else ('vss', 'vdd')
    s.mos('nmos', x0, 600, f'Mgaten{k}', '1u', '0.13u', f's{k}p', gn, f's{k}n', 'vss',
          note='injection switch' if k == 3 else 'dummy, held off')
    s.mos('pmos', x0 + 120, 600, f'Mgatep{k}', '2u', '0.13u', f's{k}n', gp, f's{k}p', 'vdd')

# dummy tap buffers
s.text(800, 450, 'Dummy tap buffers', 0.3)
for i, node in enumerate(['s1n', 's3p', 's3n']):
    x0 = 800 + 300 * i
    s.mos('pmos', x0, 600, f'Mtapup{node}', '1u', '0.13u', f'spare_{node}', node, 'vdd', 'vdd',
          note='tap buffer input' if i == 0 else None)
    s.mos('nmos', x0, 700, f'Mtapdown{node}', '0.5u', '0.13u', f'spare_{node}', node, 'vss', 'vss')
    s.mos('pmos', x0 + 120, 600, f'Mloadup{node}', '1.2u', '0.13u', f'load_{node}', f'spare_{node}', 'vdd', 'vdd',
          note='second buffer stage, as in the mixer' if i == 0 else None)
    s.mos('nmos', x0 + 120, 700, f'Mloaddown{node}', '0.4u', '0.13u', f'load_{node}', f'spare_{node}', 'vss', 'vss')

s.write(sys.argv[1])
