import sys
from xschem_sheet import Sheet

s = Sheet()
s.port('iopin', -400, -900, 'vdd')
s.port('iopin', -400, -860, 'vss')
s.port('opin', -400, -820, 'vbp')
s.text(-400, -1000, 'Weak-inversion beta multiplier (PTAT) plus V_GS/R branch (CTAT), summed into the unit-matched diode on vbp')

P, N = 'pmos', 'nmos'
# beta multiplier core
s.text(0, -1000, 'PTAT core, K = 8')
s.mos(P, 0, -800, 'Mp1', '4u', '2u', 'n1', 'np', 'vdd', 'vdd', note='long L, equal mirror')
s.mos(P, 400, -800, 'Mp2', '4u', '2u', 'np', 'np', 'vdd', 'vdd', note='matches XMp1')
s.mos(N, 0, -550, 'Mc1', '5u', '1u', 'n1', 'vcas', 'a1', 'vss', m=4, note='cascode equalises drain voltages')
s.mos(N, 0, -350, 'Mn1', '5u', '2u', 'a1', 'n1', 'vss', 'vss', m=4, note='weak inversion at 1.4 uA')
s.mos(N, 400, -550, 'Mc2', '5u', '1u', 'np', 'vcas', 'a2', 'vss', m=8, note='cascode, wide for low V_GS')
s.mos(N, 400, -350, 'Mn2', '5u', '2u', 'a2', 'n1', 'ns', 'vss', m=32, note='K = 8 times XMn1')
s.rppd(420, -150, 'R1', '0.5e-6', '72e-6', 'ns', 'vss', 'vss', note='sets PTAT current, 37 kohm')

s.text(0, 0, 'In weak inversion the lv NMOS gains about 30% current for 0.4 V more drain voltage, even at L = 2u.\n'
       'Each NMOS on n1 therefore sits under a cascode, so XMn1, XMn2 and XMn7 see the same drain voltage.')
s.text(1200, 0, 'Mn7 count and XR2 length set the PTAT to CTAT ratio, and so the temperature slope of I_u times R.')

# cascode gate
s.text(800, -1000, 'Cascode gate')
s.mos(P, 800, -800, 'Mpc', '4u', '2u', 'vcas', 'np', 'vdd', 'vdd', note='PTAT copy into the cascode diode')
s.mos(N, 800, -550, 'Mnc', '0.5u', '2u', 'vcas', 'vcas', 'vss', 'vss', note='narrow diode, about 0.16 V above the core V_GS')

# ctat branch
s.text(1200, -1000, 'CTAT branch, V_GS/R2')
s.mos(P, 1200, -800, 'Mp5', '4u', '2u', 'd5', 'np', 'vdd', 'vdd', note='PTAT bias for XMn5')
s.mos(N, 1200, -350, 'Mn5', '5u', '2u', 'd5', 'g5', 'vss', 'vss', m=4, note='same density as XMn1')
s.mos(N, 1600, -550, 'Mn6', '5u', '1u', 'vbp', 'd5', 'g5', 'vss', m=2, note='follower closes the V_GS/R2 loop')
s.rppd(1620, -150, 'R2', '0.5e-6', '80e-6', 'g5', 'vss', 'vss', note='CTAT share, 41 kohm')

# ptat to output
s.text(2000, -1000, 'PTAT to output')
s.mos(N, 2000, -550, 'Mc7', '5u', '1u', 'vbp', 'vcas', 'a7', 'vss', m=2, note='cascode as XMc2')
s.mos(N, 2000, -350, 'Mn7', '5u', '2u', 'a7', 'n1', 'vss', 'vss', m=8, note='2 times the core current')

# output diode
s.text(2400, -1000, 'Output diode')
s.mos(P, 2400, -800, 'Mo[15:0]', '1u', '8u', 'vbp', 'vbp', 'vdd', 'vdd', note='16 DAC units, 8 uA at tt')

# start-up
s.text(2800, -1000, 'Start-up')
s.mos(P, 2800, -800, 'Msu1', '0.15u', '40u', 'su', 'vss', 'vdd', 'vdd', note='weak pull-up, about 0.15 uA')
s.mos(N, 2800, -550, 'Msu2', '5u', '0.5u', 'su', 'n1', 'vss', 'vss', m=2, note='pulls su low once XMn1 conducts')
s.mos(N, 3200, -550, 'Mstart', '1u', '0.5u', 'np', 'su', 'n1', 'vss', note='injects into n1 until su falls')

# wire loads
s.text(3600, -1000, 'Wire loads')
for i, (net, c) in enumerate([('n1', '10f'), ('np', '10f'), ('vcas', '5f'), ('d5', '5f'), ('g5', '5f'), ('vbp', '30f')]):
    s.wire_cap(3600 + 120 * i, -800, f'C{i + 1}', c, net)

s.write(sys.argv[1])
