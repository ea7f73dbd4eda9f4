import sys
from xschem_sheet import Sheet

s = Sheet("E-TSPC divide-by-4 prescaler")
s.port("iopin", -700, -300, "vdd")
s.port("iopin", -700, -260, "vss")
s.port("ipin", -700, -220, "clk")
s.port("ipin", -700, -180, "div_en")
s.port("opin", -700, -140, "div_out")

# tap buffer, enable inverter and clock gate
y = 0
s.text(-500, y - 150, "Tap buffer and clock gate", 0.3)
s.mos("pmos", -400, y - 60, "M1", "1u", "0.13u", "tap", "clk", "vdd", "vdd", note="tap load, same as every ring tap")
s.mos("nmos", -400, y + 60, "M2", "0.5u", "0.13u", "tap", "clk", "vss", "vss", note="tap load, same as every ring tap")
s.mos("pmos", 0, y - 60, "M3", "0.8u", "0.13u", "clk1", "tap", "vdd", "vdd", note="1.6 um on tap, as in the mixer")
s.mos("pmos", 400, y - 60, "M4", "0.8u", "0.13u", "clk1", "div_en", "vdd", "vdd", note="holds clk1 high when disabled")
s.mos("nmos", 0, y + 60, "M5", "0.8u", "0.13u", "clk1", "tap", "gate_mid", "vss", note="1.6 um on tap, as in the mixer")
s.mos("nmos", 400, y + 60, "M6", "0.8u", "0.13u", "gate_mid", "div_en", "vss", "vss", note="stack with M5")
s.mos("pmos", 800, y - 60, "M7", "0.3u", "0.13u", "en_b", "div_en", "vdd", "vdd", note="static, minimum")
s.mos("nmos", 800, y + 60, "M8", "0.15u", "0.13u", "en_b", "div_en", "vss", "vss", note="static, minimum")


def stage(n, y, clock):
    x, yy, q, u, v = "x%d" % n, "y%d" % n, "q%d" % n, "u%d" % n, "v%d" % n
    base = 10 * n
    s.text(-500, y - 150, "Divide-by-2 stage %d" % n, 0.3)
    s.mos("pmos", -400, y - 60, "M%d" % (base + 1), "0.6u", "0.13u", u, q, "vdd", "vdd", note="data pull-up")
    s.mos("pmos", -400, y + 140, "M%d" % (base + 2), "0.6u", "0.13u", x, clock, u, "vdd", note="clocked, opens while clock low")
    s.mos("nmos", -400, y + 300, "M%d" % (base + 3), "0.3u", "0.13u", x, q, "vss", "vss", note="data pull-down")
    s.mos("pmos", 0, y - 60, "M%d" % (base + 4), "1.5u", "0.13u", yy, clock, "vdd", "vdd", note="precharge, 3.75x M%d keeps %s high" % (base + 5, yy))
    s.mos("nmos", 0, y + 140, "M%d" % (base + 5), "0.4u", "0.13u", yy, x, "vss", "vss", note="ratioed against M%d" % (base + 4))
    s.mos("pmos", 400, y - 60, "M%d" % (base + 6), "1u", "0.13u", q, yy, "vdd", "vdd", note="output latch")
    s.mos("nmos", 400, y + 140, "M%d" % (base + 7), "0.6u", "0.13u", q, clock, v, "vss", note="output latch, clocked")
    s.mos("nmos", 400, y + 300, "M%d" % (base + 8), "0.6u", "0.13u", v, yy, "vss", "vss", note="output latch")
    s.mos("nmos", 800, y + 140, "M%d" % (base + 9), "0.15u", "0.13u", x, "en_b", "vss", "vss", note="reset, minimum")
    s.mos("pmos", 800, y - 60, "M%d" % (base + 10), "0.15u", "0.13u", yy, "div_en", "vdd", "vdd", note="reset, minimum")
    for k, net in enumerate((x, yy, q)):
        s.wire_cap(1200 + 300 * k, y - 60, "C%d" % (base + k + 1), "0.5f", net, "vss", note="wire estimate")


stage(1, 500, "clk1")

y = 1000
s.text(900, y + 320, "Stage 2 clock", 0.3)
s.mos("pmos", 1150, y + 380, "M9", "0.6u", "0.13u", "clk2", "q1", "vdd", "vdd", note="buffers the dynamic q1")
s.mos("nmos", 1150, y + 500, "M10", "0.3u", "0.13u", "clk2", "q1", "vss", "vss", note="buffers the dynamic q1")

stage(2, 1500, "clk2")

# output buffer
y = 2100
s.text(-500, y - 150, "Output buffer", 0.3)
s.mos("pmos", -400, y - 60, "M31", "0.3u", "0.13u", "out_b", "q2", "vdd", "vdd", note="minimum load on q2")
s.mos("nmos", -400, y + 60, "M32", "0.15u", "0.13u", "out_b", "q2", "vss", "vss", note="minimum load on q2")
s.mos("pmos", 0, y - 60, "M33", "0.6u", "0.13u", "div_out", "out_b", "vdd", "vdd", note="drives a logic input")
s.mos("nmos", 0, y + 60, "M34", "0.3u", "0.13u", "div_out", "out_b", "vss", "vss", note="drives a logic input")

s.wire_cap(400, y - 60, "C41", "1f", "tap", "vss", note="wire estimate")
s.wire_cap(700, y - 60, "C42", "2f", "clk1", "vss", note="wire estimate")
s.wire_cap(1000, y - 60, "C43", "1f", "clk2", "vss", note="wire estimate")
s.wire_cap(1300, y - 60, "C44", "2f", "div_out", "vss", note="wire estimate, route to the logic")

s.write(sys.argv[1])
