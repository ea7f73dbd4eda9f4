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
C {devices/opin.sym} -400 -820 0 0 {name=p3 lab=vbp}
C {devices/lab_pin.sym} -400 -820 0 0 {name=l3 sig_type=std_logic lab=vbp}
T {Weak-inversion beta multiplier (PTAT) plus V_GS/R branch (CTAT), summed into the unit-matched diode on vbp} -400 -1000 0 0 0.2 0.2 {}
T {PTAT core, K = 8} 0 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=Mp1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l5 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {long L, equal mirror} 40 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=Mp2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l9 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l10 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {matches XMp1} 440 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=Mc1
l=1u
w=5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l12 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l13 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l14 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l15 sig_type=std_logic lab=vss}
T {cascode equalises drain voltages} 40 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=Mn1
l=2u
w=5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l16 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l19 sig_type=std_logic lab=vss}
T {weak inversion at 1.4 uA} 40 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -550 0 0 {name=Mc2
l=1u
w=5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l20 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l21 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l22 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l23 sig_type=std_logic lab=vss}
T {cascode, wide for low V_GS} 440 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=Mn2
l=2u
w=5u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l24 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l26 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l27 sig_type=std_logic lab=vss}
T {K = 8 times XMn1} 440 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 -150 0 0 {name=R1
w=0.5e-6
l=72e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l28 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l29 sig_type=std_logic lab=vss}
T {sets PTAT current, 37 kohm} 450 -210 0 0 0.15 0.15 {}
T {In weak inversion the lv NMOS gains about 30% current for 0.4 V more drain voltage, even at L = 2u.
Each NMOS on n1 therefore sits under a cascode, so XMn1, XMn2 and XMn7 see the same drain voltage.} 0 0 0 0 0.2 0.2 {}
T {Mn7 count and XR2 length set the PTAT to CTAT ratio, and so the temperature slope of I_u times R.} 1200 0 0 0 0.2 0.2 {}
T {Cascode gate} 800 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=Mpc
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l31 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l32 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {PTAT copy into the cascode diode} 840 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -550 0 0 {name=Mnc
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l35 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l37 sig_type=std_logic lab=vss}
T {narrow diode, about 0.16 V above the core V_GS} 840 -610 0 0 0.15 0.15 {}
T {CTAT branch, V_GS/R2} 1200 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=Mp5
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l39 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l40 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {PTAT bias for XMn5} 1240 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=Mn5
l=2u
w=5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l42 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l43 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l45 sig_type=std_logic lab=vss}
T {same density as XMn1} 1240 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -550 0 0 {name=Mn6
l=1u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -580 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 -550 0 0 {name=l47 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1620 -520 0 0 {name=l48 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1620 -550 0 0 {name=l49 sig_type=std_logic lab=vss}
T {follower closes the V_GS/R2 loop} 1640 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1620 -150 0 0 {name=R2
w=0.5e-6
l=80e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l50 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l51 sig_type=std_logic lab=vss}
T {CTAT share, 41 kohm} 1650 -210 0 0 0.15 0.15 {}
T {PTAT to output} 2000 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -550 0 0 {name=Mc7
l=1u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -580 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l53 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l54 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 2020 -550 0 0 {name=l55 sig_type=std_logic lab=vss}
T {cascode as XMc2} 2040 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -350 0 0 {name=Mn7
l=2u
w=5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l56 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l57 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l59 sig_type=std_logic lab=vss}
T {2 times the core current} 2040 -410 0 0 0.15 0.15 {}
T {Output diode} 2400 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=Mo[15:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -830 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 -770 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 -800 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {16 DAC units, 8 uA at tt} 2440 -860 0 0 0.15 0.15 {}
T {Start-up} 2800 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -800 0 0 {name=Msu1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -830 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -770 0 0 {name=l66 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2820 -800 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.15 uA} 2840 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -550 0 0 {name=Msu2
l=0.5u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -580 0 0 {name=l68 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2780 -550 0 0 {name=l69 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2820 -520 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -550 0 0 {name=l71 sig_type=std_logic lab=vss}
T {pulls su low once XMn1 conducts} 2840 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -550 0 0 {name=Mstart
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -580 0 0 {name=l72 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 3180 -550 0 0 {name=l73 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3220 -520 0 0 {name=l74 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3220 -550 0 0 {name=l75 sig_type=std_logic lab=vss}
T {injects into n1 until su falls} 3240 -610 0 0 0.15 0.15 {}
T {Wire loads} 3600 -1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -800 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -830 0 0 {name=l76 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3600 -770 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3720 -800 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3720 -830 0 0 {name=l78 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 3720 -770 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3840 -800 0 0 {name=C3
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3840 -830 0 0 {name=l80 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 3840 -770 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3960 -800 0 0 {name=C4
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 3960 -830 0 0 {name=l82 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 3960 -770 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4080 -800 0 0 {name=C5
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4080 -830 0 0 {name=l84 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 4080 -770 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 -800 0 0 {name=C6
m=1
value=30f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4200 -830 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4200 -770 0 0 {name=l87 sig_type=std_logic lab=vss}
