import sys
from xschem_sheet import Sheet

s = Sheet("Single-balanced passive mixer with LO buffers")
s.port("iopin", -600, -300, "vdd")
s.port("iopin", -600, -260, "vss")
s.port("ipin", -600, -220, "lop")
s.port("ipin", -600, -180, "lon")
s.port("iopin", -600, -140, "rf_in")
s.port("opin", -600, -100, "bbp")
s.port("opin", -600, -60, "bbn")

# LO buffers, one per phase
for row, (lo, a, b, g, tag) in enumerate((("lop", "ap", "bp", "gp", "P"), ("lon", "an", "bn", "gn", "N"))):
    y = 0 + row * 400
    s.text(-400, y - 130, "LO buffer, %s phase" % ("positive" if tag == "P" else "negative"), 0.3)
    s.mos("pmos", -300, y - 60, "M1" + tag, "1u", "0.13u", a, lo, "vdd", "vdd", note="tap load, same as every ring tap")
    s.mos("nmos", -300, y + 60, "M2" + tag, "0.5u", "0.13u", a, lo, "vss", "vss", note="tap load, same as every ring tap")
    s.mos("pmos", 100, y - 60, "M3" + tag, "1.2u", "0.13u", b, a, "vdd", "vdd", note="strong pull-up evens the duty cycle")
    s.mos("nmos", 100, y + 60, "M4" + tag, "0.4u", "0.13u", b, a, "vss", "vss", note="fanout 2.4")
    s.mos("pmos", 500, y - 60, "M5" + tag, "2.4u", "0.13u", g, b, "vdd", "vdd", note="drives the switch gate")
    s.mos("nmos", 500, y + 60, "M6" + tag, "0.8u", "0.13u", g, b, "vss", "vss", note="drives the switch gate")
    s.wire_cap(900, y - 60, "C1" + tag, "1f", a, "vss", note="wire estimate")
    s.wire_cap(1200, y - 60, "C2" + tag, "2f", b, "vss", note="wire estimate")
    s.wire_cap(1500, y - 60, "C3" + tag, "3f", g, "vss", note="wire estimate, gate route")

# switches and hold loads
y = 900
s.text(-400, y - 130, "Switches and hold loads", 0.3)
s.mos("nmos", -300, y, "M7P", "2.5u", "0.13u", "bbp", "gp", "rf_in", "vss", note="Ron 220 to 370 ohm over corners")
s.mos("nmos", 100, y, "M7N", "2.5u", "0.13u", "bbn", "gn", "rf_in", "vss", note="Ron 220 to 370 ohm over corners")
s.cmim(500, y, "C4P", "27.1e-6", "27.1e-6", "bbp", "vss", note="1.1 pF hold, RC 5.5 ns with R1P")
s.cmim(850, y, "C4N", "27.1e-6", "27.1e-6", "bbn", "vss", note="1.1 pF hold, RC 5.5 ns with R1N")
s.rppd(1200, y, "R1P", "1e-6", "19.2e-6", "bbp", "vss", body="vss", note="5 kohm baseband load")
s.rppd(1550, y, "R1N", "1e-6", "19.2e-6", "bbn", "vss", body="vss", note="5 kohm baseband load")
s.wire_cap(500, y + 250, "C5", "15f", "rf_in", "vss", note="wire estimate, rf_in route shared by I and Q")
s.wire_cap(950, y + 250, "C6P", "5f", "bbp", "vss", note="wire estimate")
s.wire_cap(1400, y + 250, "C6N", "5f", "bbn", "vss", note="wire estimate")

s.write(sys.argv[1])
