v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {E-TSPC divide-by-4 prescaler} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -700 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -700 -260 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -700 -260 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=clk}
C {devices/lab_pin.sym} -700 -220 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=div_en}
C {devices/lab_pin.sym} -700 -180 0 0 {name=l4 sig_type=std_logic lab=div_en}
C {devices/opin.sym} -700 -140 0 0 {name=p5 lab=div_out}
C {devices/lab_pin.sym} -700 -140 0 0 {name=l5 sig_type=std_logic lab=div_out}
T {Tap buffer and clock gate} -500 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l8 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {tap load, same as every ring tap} -360 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 30 0 0 {name=l10 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -420 60 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -380 90 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 60 0 0 {name=l13 sig_type=std_logic lab=vss}
T {tap load, same as every ring tap} -360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l15 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {1.6 um on tap, as in the mixer} 40 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l19 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l20 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {holds clk1 high when disabled} 440 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l22 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l23 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 90 0 0 {name=l24 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 20 60 0 0 {name=l25 sig_type=std_logic lab=vss}
T {1.6 um on tap, as in the mixer} 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M6
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 0 {name=l26 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 380 60 0 0 {name=l27 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 420 90 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l29 sig_type=std_logic lab=vss}
T {stack with M5} 440 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l31 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l32 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {static, minimum} 840 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 0 {name=l34 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 780 60 0 0 {name=l35 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 820 90 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 60 0 0 {name=l37 sig_type=std_logic lab=vss}
T {static, minimum} 840 0 0 0 0.15 0.15 {}
T {Divide-by-2 stage 1} -500 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 440 0 0 {name=M11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 410 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 440 0 0 {name=l39 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -380 470 0 0 {name=l40 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -380 440 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {data pull-up} -360 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 640 0 0 {name=M12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 610 0 0 {name=l42 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -420 640 0 0 {name=l43 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} -380 670 0 0 {name=l44 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -380 640 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {clocked, opens while clock low} -360 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 770 0 0 {name=l46 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -420 800 0 0 {name=l47 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -380 830 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 800 0 0 {name=l49 sig_type=std_logic lab=vss}
T {data pull-down} -360 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M14
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l52 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {precharge, 3.75x M15 keeps y1 high} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M15
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 0 {name=l54 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l55 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l57 sig_type=std_logic lab=vss}
T {ratioed against M14} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 410 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 440 0 0 {name=l59 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 420 470 0 0 {name=l60 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 420 440 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {output latch} 440 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M17
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 610 0 0 {name=l62 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 380 640 0 0 {name=l63 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l64 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 420 640 0 0 {name=l65 sig_type=std_logic lab=vss}
T {output latch, clocked} 440 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M18
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 0 {name=l66 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l67 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 420 830 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l69 sig_type=std_logic lab=vss}
T {output latch} 440 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=M19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 610 0 0 {name=l70 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 780 640 0 0 {name=l71 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 670 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l73 sig_type=std_logic lab=vss}
T {reset, minimum} 840 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=M20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 410 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 440 0 0 {name=l75 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 820 470 0 0 {name=l76 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 820 440 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {reset, minimum} 840 380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 440 0 0 {name=C11
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l78 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l79 sig_type=std_logic lab=vss}
T {wire estimate} 1230 380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 440 0 0 {name=C12
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l80 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l81 sig_type=std_logic lab=vss}
T {wire estimate} 1530 380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 440 0 0 {name=C13
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1800 410 0 0 {name=l82 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l83 sig_type=std_logic lab=vss}
T {wire estimate} 1830 380 0 0 0.15 0.15 {}
T {Stage 2 clock} 900 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1380 0 0 {name=M9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 1350 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1130 1380 0 0 {name=l85 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1170 1410 0 0 {name=l86 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 1170 1380 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {buffers the dynamic q1} 1190 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1500 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 1470 0 0 {name=l88 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 1130 1500 0 0 {name=l89 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1170 1530 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 1500 0 0 {name=l91 sig_type=std_logic lab=vss}
T {buffers the dynamic q1} 1190 1440 0 0 0.15 0.15 {}
T {Divide-by-2 stage 2} -500 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1440 0 0 {name=M21
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 1410 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 1440 0 0 {name=l93 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -380 1470 0 0 {name=l94 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} -380 1440 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {data pull-up} -360 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1640 0 0 {name=M22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 1610 0 0 {name=l96 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} -420 1640 0 0 {name=l97 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} -380 1670 0 0 {name=l98 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -380 1640 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {clocked, opens while clock low} -360 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1800 0 0 {name=M23
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 1770 0 0 {name=l100 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -420 1800 0 0 {name=l101 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -380 1830 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1800 0 0 {name=l103 sig_type=std_logic lab=vss}
T {data pull-down} -360 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M24
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l105 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l106 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {precharge, 3.75x M25 keeps y2 high} 40 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=M25
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l108 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l109 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l111 sig_type=std_logic lab=vss}
T {ratioed against M24} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l113 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l114 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {output latch} 440 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1640 0 0 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1610 0 0 {name=l116 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 380 1640 0 0 {name=l117 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l118 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 420 1640 0 0 {name=l119 sig_type=std_logic lab=vss}
T {output latch, clocked} 440 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M28
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l120 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l121 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l123 sig_type=std_logic lab=vss}
T {output latch} 440 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1640 0 0 {name=M29
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1610 0 0 {name=l124 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l125 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1640 0 0 {name=l127 sig_type=std_logic lab=vss}
T {reset, minimum} 840 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=M30
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l129 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l130 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {reset, minimum} 840 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1440 0 0 {name=C21
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l132 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l133 sig_type=std_logic lab=vss}
T {wire estimate} 1230 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1440 0 0 {name=C22
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l134 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l135 sig_type=std_logic lab=vss}
T {wire estimate} 1530 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 1440 0 0 {name=C23
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1800 1410 0 0 {name=l136 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l137 sig_type=std_logic lab=vss}
T {wire estimate} 1830 1380 0 0 0.15 0.15 {}
T {Output buffer} -500 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2040 0 0 {name=M31
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 2010 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 2040 0 0 {name=l139 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -380 2070 0 0 {name=l140 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} -380 2040 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {minimum load on q2} -360 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2160 0 0 {name=M32
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 2130 0 0 {name=l142 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} -420 2160 0 0 {name=l143 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -380 2190 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 2160 0 0 {name=l145 sig_type=std_logic lab=vss}
T {minimum load on q2} -360 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=M33
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l147 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l148 sig_type=std_logic lab=div_out}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {drives a logic input} 40 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=M34
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l150 sig_type=std_logic lab=div_out}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l151 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l153 sig_type=std_logic lab=vss}
T {drives a logic input} 40 2100 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 2040 0 0 {name=C41
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 400 2010 0 0 {name=l154 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l155 sig_type=std_logic lab=vss}
T {wire estimate} 430 1980 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 2040 0 0 {name=C42
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 700 2010 0 0 {name=l156 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 700 2070 0 0 {name=l157 sig_type=std_logic lab=vss}
T {wire estimate} 730 1980 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2040 0 0 {name=C43
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2010 0 0 {name=l158 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l159 sig_type=std_logic lab=vss}
T {wire estimate} 1030 1980 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 2040 0 0 {name=C44
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1300 2010 0 0 {name=l160 sig_type=std_logic lab=div_out}
C {devices/lab_pin.sym} 1300 2070 0 0 {name=l161 sig_type=std_logic lab=vss}
T {wire estimate, route to the logic} 1330 1980 0 0 0.15 0.15 {}
