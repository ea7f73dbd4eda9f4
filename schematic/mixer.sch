v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-balanced passive mixer with LO buffers} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -600 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -600 -260 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=lop}
C {devices/lab_pin.sym} -600 -220 0 0 {name=l3 sig_type=std_logic lab=lop}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=lon}
C {devices/lab_pin.sym} -600 -180 0 0 {name=l4 sig_type=std_logic lab=lon}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=rf_in}
C {devices/lab_pin.sym} -600 -140 0 0 {name=l5 sig_type=std_logic lab=rf_in}
C {devices/opin.sym} -600 -100 0 0 {name=p6 lab=bbp}
C {devices/lab_pin.sym} -600 -100 0 0 {name=l6 sig_type=std_logic lab=bbp}
C {devices/opin.sym} -600 -60 0 0 {name=p7 lab=bbn}
C {devices/lab_pin.sym} -600 -60 0 0 {name=l7 sig_type=std_logic lab=bbn}
T {LO buffer, positive phase} -400 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=M1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l9 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l10 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {tap load, same as every ring tap} -260 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=M2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 30 0 0 {name=l12 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -320 60 0 0 {name=l13 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} -280 90 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 60 0 0 {name=l15 sig_type=std_logic lab=vss}
T {tap load, same as every ring tap} -260 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M3P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l17 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l18 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {strong pull-up evens the duty cycle} 140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M4P
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 30 0 0 {name=l20 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 80 60 0 0 {name=l21 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 120 90 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 60 0 0 {name=l23 sig_type=std_logic lab=vss}
T {fanout 2.4} 140 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M5P
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l25 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l26 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {drives the switch gate} 540 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M6P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 30 0 0 {name=l28 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 480 60 0 0 {name=l29 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 520 90 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 60 0 0 {name=l31 sig_type=std_logic lab=vss}
T {drives the switch gate} 540 0 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 -60 0 0 {name=C1P
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l32 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l33 sig_type=std_logic lab=vss}
T {wire estimate} 930 -120 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 -60 0 0 {name=C2P
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1200 -90 0 0 {name=l34 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l35 sig_type=std_logic lab=vss}
T {wire estimate} 1230 -120 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 -60 0 0 {name=C3P
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l36 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l37 sig_type=std_logic lab=vss}
T {wire estimate, gate route} 1530 -120 0 0 0.15 0.15 {}
T {LO buffer, negative phase} -400 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 340 0 0 {name=M1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 310 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 340 0 0 {name=l39 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} -280 370 0 0 {name=l40 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -280 340 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {tap load, same as every ring tap} -260 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 460 0 0 {name=M2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 430 0 0 {name=l42 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -320 460 0 0 {name=l43 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} -280 490 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 460 0 0 {name=l45 sig_type=std_logic lab=vss}
T {tap load, same as every ring tap} -260 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=M3N
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 310 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 340 0 0 {name=l47 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 120 370 0 0 {name=l48 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 120 340 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {strong pull-up evens the duty cycle} 140 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=M4N
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 430 0 0 {name=l50 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 80 460 0 0 {name=l51 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 120 490 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 460 0 0 {name=l53 sig_type=std_logic lab=vss}
T {fanout 2.4} 140 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 340 0 0 {name=M5N
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 310 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 340 0 0 {name=l55 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 520 370 0 0 {name=l56 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 520 340 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {drives the switch gate} 540 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=M6N
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 430 0 0 {name=l58 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 480 460 0 0 {name=l59 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 520 490 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 460 0 0 {name=l61 sig_type=std_logic lab=vss}
T {drives the switch gate} 540 400 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 340 0 0 {name=C1N
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 900 310 0 0 {name=l62 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 900 370 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire estimate} 930 280 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 340 0 0 {name=C2N
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l64 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire estimate} 1230 280 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 340 0 0 {name=C3N
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1500 310 0 0 {name=l66 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate, gate route} 1530 280 0 0 0.15 0.15 {}
T {Switches and hold loads} -400 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 900 0 0 {name=M7P
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 870 0 0 {name=l68 sig_type=std_logic lab=bbp}
C {devices/lab_pin.sym} -320 900 0 0 {name=l69 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -280 930 0 0 {name=l70 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} -280 900 0 0 {name=l71 sig_type=std_logic lab=vss}
T {Ron 220 to 370 ohm over corners} -260 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=M7N
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 870 0 0 {name=l72 sig_type=std_logic lab=bbn}
C {devices/lab_pin.sym} 80 900 0 0 {name=l73 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 120 930 0 0 {name=l74 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 120 900 0 0 {name=l75 sig_type=std_logic lab=vss}
T {Ron 220 to 370 ohm over corners} 140 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=C4P
model=cap_cmim
w=27.1e-6
l=27.1e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 870 0 0 {name=l76 sig_type=std_logic lab=bbp}
C {devices/lab_pin.sym} 500 930 0 0 {name=l77 sig_type=std_logic lab=vss}
T {1.1 pF hold, RC 5.5 ns with R1P} 530 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 850 900 0 0 {name=C4N
model=cap_cmim
w=27.1e-6
l=27.1e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 850 870 0 0 {name=l78 sig_type=std_logic lab=bbn}
C {devices/lab_pin.sym} 850 930 0 0 {name=l79 sig_type=std_logic lab=vss}
T {1.1 pF hold, RC 5.5 ns with R1N} 880 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R1P
w=1e-6
l=19.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l80 sig_type=std_logic lab=bbp}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l81 sig_type=std_logic lab=vss}
T {5 kohm baseband load} 1230 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1550 900 0 0 {name=R1N
w=1e-6
l=19.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1550 870 0 0 {name=l82 sig_type=std_logic lab=bbn}
C {devices/lab_pin.sym} 1550 930 0 0 {name=l83 sig_type=std_logic lab=vss}
T {5 kohm baseband load} 1580 840 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1150 0 0 {name=C5
m=1
value=15f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l84 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire estimate, rf_in route shared by I and Q} 530 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 950 1150 0 0 {name=C6P
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 950 1120 0 0 {name=l86 sig_type=std_logic lab=bbp}
C {devices/lab_pin.sym} 950 1180 0 0 {name=l87 sig_type=std_logic lab=vss}
T {wire estimate} 980 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1150 0 0 {name=C6N
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1400 1120 0 0 {name=l88 sig_type=std_logic lab=bbn}
C {devices/lab_pin.sym} 1400 1180 0 0 {name=l89 sig_type=std_logic lab=vss}
T {wire estimate} 1430 1090 0 0 0.15 0.15 {}
