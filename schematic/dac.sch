v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -900 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -400 -860 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=vbp}
C {devices/lab_pin.sym} -400 -820 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=code5}
C {devices/lab_pin.sym} -400 -780 0 0 {name=l4 sig_type=std_logic lab=code5}
C {devices/ipin.sym} -400 -740 0 0 {name=p5 lab=code4}
C {devices/lab_pin.sym} -400 -740 0 0 {name=l5 sig_type=std_logic lab=code4}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=code3}
C {devices/lab_pin.sym} -400 -700 0 0 {name=l6 sig_type=std_logic lab=code3}
C {devices/ipin.sym} -400 -660 0 0 {name=p7 lab=code2}
C {devices/lab_pin.sym} -400 -660 0 0 {name=l7 sig_type=std_logic lab=code2}
C {devices/ipin.sym} -400 -620 0 0 {name=p8 lab=code1}
C {devices/lab_pin.sym} -400 -620 0 0 {name=l8 sig_type=std_logic lab=code1}
C {devices/ipin.sym} -400 -580 0 0 {name=p9 lab=code0}
C {devices/lab_pin.sym} -400 -580 0 0 {name=l9 sig_type=std_logic lab=code0}
C {devices/opin.sym} -400 -540 0 0 {name=p10 lab=iout}
C {devices/lab_pin.sym} -400 -540 0 0 {name=l10 sig_type=std_logic lab=iout}
T {Base, 76 units} 0 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=Mbase[75:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l13 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {sigma(I)/I about 0.5% by Pelgrom (2.2 mV um over sqrt(8 um2) is 0.78 mV, gm/I 6.5 /V), long L for output resistance} 40 -860 0 0 0.15 0.15 {}
T {Bit 0, 1 unit} 500 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=Mu0
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l17 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {unit as base} 540 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -550 0 0 {name=Mon0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -580 0 0 {name=l19 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l20 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l21 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {width follows bit current} 540 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -550 0 0 {name=Mdump0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -580 0 0 {name=l23 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l24 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -550 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {as the on switch} 740 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Minvp0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l28 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l29 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {minimum, static code} 540 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=Minvn0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l31 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l32 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l34 sig_type=std_logic lab=vss}
T {minimum, static code} 540 -210 0 0 0.15 0.15 {}
T {Bit 1, 2 units} 1000 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=Mu1[1:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l37 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 -800 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {unit} 1040 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -550 0 0 {name=Mon1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -580 0 0 {name=l39 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 -550 0 0 {name=l40 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l41 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {width follows bit current} 1040 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -550 0 0 {name=Mdump1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l44 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {as the on switch} 1240 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=Minvp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l48 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l49 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {minimum, static code} 1040 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=Minvn1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l51 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l52 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l54 sig_type=std_logic lab=vss}
T {minimum, static code} 1040 -210 0 0 0.15 0.15 {}
T {Bit 2, 4 units} 1500 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=Mu2[3:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -830 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -770 0 0 {name=l57 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 -800 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {unit} 1540 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -550 0 0 {name=Mon2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -580 0 0 {name=l59 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l60 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l61 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {width follows bit current} 1540 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -550 0 0 {name=Mdump2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=l63 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=l64 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1720 -520 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -550 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {as the on switch} 1740 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=Minvp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l68 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l69 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {minimum, static code} 1540 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=Minvn2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l71 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l72 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l74 sig_type=std_logic lab=vss}
T {minimum, static code} 1540 -210 0 0 0.15 0.15 {}
T {Bit 3, 8 units} 2000 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=Mu3[7:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -830 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 -770 0 0 {name=l77 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2020 -800 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {unit} 2040 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -550 0 0 {name=Mon3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -580 0 0 {name=l79 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l80 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l81 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2020 -550 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {width follows bit current} 2040 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -550 0 0 {name=Mdump3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -580 0 0 {name=l83 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2180 -550 0 0 {name=l84 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2220 -520 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -550 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {as the on switch} 2240 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=Minvp3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l88 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l89 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {minimum, static code} 2040 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=Minvn3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l91 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l92 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l94 sig_type=std_logic lab=vss}
T {minimum, static code} 2040 -210 0 0 0.15 0.15 {}
T {Bit 4, 16 units} 2500 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -800 0 0 {name=Mu4[15:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -830 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l96 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2520 -770 0 0 {name=l97 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2520 -800 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {unit} 2540 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -550 0 0 {name=Mon4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -580 0 0 {name=l99 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2480 -550 0 0 {name=l100 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 2520 -520 0 0 {name=l101 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2520 -550 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {width follows bit current} 2540 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -550 0 0 {name=Mdump4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -580 0 0 {name=l103 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2680 -550 0 0 {name=l104 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2720 -520 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -550 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {as the on switch} 2740 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=Minvp4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l108 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l109 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {minimum, static code} 2540 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -150 0 0 {name=Minvn4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l111 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l112 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l114 sig_type=std_logic lab=vss}
T {minimum, static code} 2540 -210 0 0 0.15 0.15 {}
T {Bit 5, 32 units} 3000 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -800 0 0 {name=Mu5[31:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -830 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3020 -770 0 0 {name=l117 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 3020 -800 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {unit} 3040 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -550 0 0 {name=Mon5
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -580 0 0 {name=l119 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 2980 -550 0 0 {name=l120 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 3020 -520 0 0 {name=l121 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 3020 -550 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {width follows bit current, under 20 mV on} 3040 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -550 0 0 {name=Mdump5
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -580 0 0 {name=l123 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 3180 -550 0 0 {name=l124 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3220 -520 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -550 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {as the on switch} 3240 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=Minvp5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l128 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l129 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {minimum, static code} 3040 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -150 0 0 {name=Minvn5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l131 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l132 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3020 -120 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l134 sig_type=std_logic lab=vss}
T {minimum, static code} 3040 -210 0 0 0.15 0.15 {}
T {The dump switch is a PMOS to vss, so its source settles one |V_GS| above ground,
near the voltage on iout. The unit drain then moves little when a bit toggles.} 0 -450 0 0 0.2 0.2 {}
T {Wire loads} 3600 -1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -800 0 0 {name=C1
m=1
value=40f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -830 0 0 {name=l135 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 3600 -770 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3720 -800 0 0 {name=C2
m=1
value=40f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3720 -830 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3720 -770 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3840 -800 0 0 {name=C3
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3840 -830 0 0 {name=l139 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 3840 -770 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3960 -800 0 0 {name=C4
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3960 -830 0 0 {name=l141 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3960 -770 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4080 -800 0 0 {name=C5
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4080 -830 0 0 {name=l143 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 4080 -770 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 -800 0 0 {name=C6
m=1
value=4f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -830 0 0 {name=l145 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 4200 -770 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4320 -800 0 0 {name=C7
m=1
value=6f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4320 -830 0 0 {name=l147 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 4320 -770 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4440 -800 0 0 {name=C8
m=1
value=10f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4440 -830 0 0 {name=l149 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 4440 -770 0 0 {name=l150 sig_type=std_logic lab=vss}
