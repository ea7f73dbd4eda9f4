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
T {Weak-inversion beta multiplier (PTAT) plus V_GS/R branch (CTAT), summed on vbp by a loop that holds six DAC units at that current} -400 -1000 0 0 0.2 0.2 {}
T {PTAT core, K = 8} 0 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=Mp1
l=8u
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
T {L = 8u for mirror sigma, equal mirror} 40 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=Mp2
l=8u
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
l=4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l16 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l19 sig_type=std_logic lab=vss}
T {weak inversion at 1.4 uA, L = 4u for the PTAT sigma. Fingers, not m: the kit gives m copies one shared mismatch draw of a single finger} 40 -410 0 0 0.15 0.15 {}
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
l=4u
w=160u
ng=32
m=1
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
XMn1, XMn2 and XMn7 therefore each sit under a cascode.} 0 0 0 0 0.2 0.2 {}
T {XMp7 width and XR2 length set the PTAT to CTAT ratio, and so the temperature slope of the unit current.
The wider ring hardly changes speed with temperature, and a PTAT share near half keeps ss_hot within 5% of ff_cold.} 1200 0 0 0 0.2 0.2 {}
T {Cascode gate} 800 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=Mpc
l=8u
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
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l35 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l37 sig_type=std_logic lab=vss}
T {W/L 0.25 puts vcas about 0.2 V above the core V_GS, 16 um2 for its sigma} 840 -610 0 0 0.15 0.15 {}
T {CTAT branch, V_GS/R2} 1200 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=Mp5
l=8u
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
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l42 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l43 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l45 sig_type=std_logic lab=vss}
T {same density as XMn1} 1240 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -800 0 0 {name=Cd5
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -830 0 0 {name=l175 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1400 -770 0 0 {name=l176 sig_type=std_logic lab=vss}
T {0.5 pF dominant pole of the V_GS/R2 loop, which had 25 degrees at 160 MHz without it} 1430 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -550 0 0 {name=Mn6
l=1u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -580 0 0 {name=l46 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1580 -550 0 0 {name=l47 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1620 -520 0 0 {name=l48 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1620 -550 0 0 {name=l49 sig_type=std_logic lab=vss}
T {follower closes the V_GS/R2 loop} 1640 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1620 -150 0 0 {name=R2
w=0.5e-6
l=139e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l50 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l51 sig_type=std_logic lab=vss}
T {CTAT share, about 70 kohm, with XMp7 set for flat code-32 frequency over -20 to 85 C} 1650 -210 0 0 0.15 0.15 {}
T {PTAT to output} 2000 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=Mp7
l=8u
w=7.03u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -830 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l131 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2020 -770 0 0 {name=l132 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2020 -800 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {1.7 times the core current, copied from the strong-inversion side} 2040 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -550 0 0 {name=Mn7d
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -580 0 0 {name=l52 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l53 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -550 0 0 {name=l55 sig_type=std_logic lab=vss}
T {long diode, near strong inversion} 2040 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -350 0 0 {name=Mn7
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l56 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l57 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l59 sig_type=std_logic lab=vss}
T {matches XMn7d} 2040 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=Mc7
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l177 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l178 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l179 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l180 sig_type=std_logic lab=vss}
T {cascode on the PTAT share. Without it r, one V_SG below vdd, moved the share 6% from 1.08 to 1.32 V at ss_cold} 2040 -210 0 0 0.15 0.15 {}
T {A weak-inversion copy of n1 had 2% sigma, so the PTAT share leaves the core through XMp7 instead.} 2000 -1100 0 0 0.15 0.15 {}
T {Output loop} 2400 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=Mo[5:0]
l=0.7u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -830 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 -770 0 0 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 -800 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {six DAC units, 25 uA at tt, 0.6% sigma} 2440 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 0 {name=Mf
l=1u
w=0.95u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l64 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l66 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=l67 sig_type=std_logic lab=x}
T {gate on vss, so x sits one |V_GS| above ground near vring. Alone it put x 39 mV lower at ss_cold than at ss_hot, where vring is 13 mV higher} 2440 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -700 0 0 {name=Mf2
l=1u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -730 0 0 {name=l181 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l182 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2220 -670 0 0 {name=l183 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2220 -700 0 0 {name=l184 sig_type=std_logic lab=x}
T {beside XMf with its gate on n1, which is 64 mV higher at ss_cold than at ss_hot, so x rises about 15 mV from hot to cold as vring does} 2240 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -350 0 0 {name=Md
l=12u
w=24u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -380 0 0 {name=l68 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2380 -350 0 0 {name=l69 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l71 sig_type=std_logic lab=vss}
T {4:1 with XMm, strong inversion and long for ratio sigma} 2440 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -350 0 0 {name=Mm
l=12u
w=5.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -380 0 0 {name=l76 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2780 -350 0 0 {name=l77 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2820 -320 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -350 0 0 {name=l79 sig_type=std_logic lab=vss}
T {a quarter of XMd, no cascode: m2 sits at 0.45 to 0.6 V} 2840 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -800 0 0 {name=Mr
l=6u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -830 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l81 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2820 -770 0 0 {name=l82 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2820 -800 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {takes the 5.5 uA that XMn7 and XMn6 sink, strong inversion} 2840 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -800 0 0 {name=Mq
l=6u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -830 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -800 0 0 {name=l85 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 3220 -770 0 0 {name=l86 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 3220 -800 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {matches XMr, reference into m2 against XMm} 3240 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -550 0 0 {name=Cm2
model=cap_cmim
w=41e-6
l=41e-6
m=2
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -580 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 -520 0 0 {name=l137 sig_type=std_logic lab=m2}
T {5 pF. With 10 pF the trim took 5 us to slew after a fast supply ramp at ss_cold} 3240 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1300 0 0 {name=Mq2
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1330 0 0 {name=l138 sig_type=std_logic lab=qs}
C {devices/lab_pin.sym} 3580 -1300 0 0 {name=l139 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 3620 -1270 0 0 {name=l140 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 3620 -1300 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {trim into the gain stage, 2 to 8 uA over the corners} 3640 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1300 0 0 {name=Ma
l=0.7u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -1330 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 -1270 0 0 {name=l144 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 4020 -1300 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {two DAC units, gain stage} 4040 -1360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3980 -1300 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -1300 0 0 {name=Msink
l=2u
w=22.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -1330 0 0 {name=l147 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 4380 -1300 0 0 {name=l148 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 4420 -1270 0 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 -1300 0 0 {name=l150 sig_type=std_logic lab=vss}
T {1.75 times XMnr, from the flat reference} 4440 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4800 -1300 0 0 {name=Ra
w=0.5e-6
l=59e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 4800 -1330 0 0 {name=l153 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 4800 -1270 0 0 {name=l154 sig_type=std_logic lab=ac}
T {30 kohm sets the fast loop's gain near 7} 4830 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 5100 -1300 0 0 {name=Ca
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -1330 0 0 {name=l155 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 5100 -1270 0 0 {name=l156 sig_type=std_logic lab=vss}
T {1 pF, so Ra carries no DC current} 5130 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1300 0 0 {name=Mfol
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -1330 0 0 {name=l157 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 5380 -1300 0 0 {name=l158 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 5420 -1270 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 -1300 0 0 {name=l160 sig_type=std_logic lab=vbp}
T {follower onto vbp, short for a small load on a} 5440 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -1300 0 0 {name=Mfu
l=6u
w=36u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5820 -1330 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 -1300 0 0 {name=l162 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 5820 -1270 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 5820 -1300 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {three times XMr, the follower's current} 5840 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -1300 0 0 {name=Mpr
l=6u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6220 -1330 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6180 -1300 0 0 {name=l166 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 6220 -1270 0 0 {name=l167 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 6220 -1300 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {matches XMr} 6240 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -1300 0 0 {name=Mnr
l=2u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -1330 0 0 {name=l169 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 6580 -1300 0 0 {name=l170 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 6620 -1270 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6620 -1300 0 0 {name=l172 sig_type=std_logic lab=vss}
T {flat NMOS reference for XMsink} 6640 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 -1300 0 0 {name=Rq
w=0.5e-6
l=80e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3300 -1330 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3300 -1270 0 0 {name=l174 sig_type=std_logic lab=qs}
T {41 kohm degenerates the trim} 3330 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -1300 0 0 {name=Mwa
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 -1330 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6980 -1300 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 -1270 0 0 {name=l187 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 7020 -1300 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {weak pull-up, holds the follower off while the core is dead} 7040 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -1300 0 0 {name=Mwv
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7420 -1330 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7380 -1300 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7420 -1270 0 0 {name=l191 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 7420 -1300 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {weak pull-up, turns the DAC off while the core is dead. Without it a dead core left vbp low and the DAC drew 450 uA} 7440 -1360 0 0 0.15 0.15 {}
T {The DAC units see vdd - vring, about 0.13 V at 1.08 V, where the unit current still rises steeply with it.
A plain diode on vbp would not see that, so the output units run with their drains on x, which XMf and XMf2 hold
near vring. A quarter of their current reaches m2 through XMd and XMm and meets the current that XMn7 and XMn6
sink, copied by XMr and XMq. m2 integrates the difference on XCm2 and trims the gain stage through XMq2.
XMa (two units on vbp) against XMsink drives the follower XMfol, so vbp sits at a low impedance for a third
of the current that a diode would need. A ring start still kicks vbp by about 9 mV through the DAC units' C_gd,
and the current is back within 1% about 90 ns later. One-LSB steps hardly move vring.} 2400 0 0 0 0.2 0.2 {}
T {Fast path} 3600 -1500 0 0 0.2 0.2 {}
T {Start-up} 3600 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -800 0 0 {name=Msu1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -830 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -770 0 0 {name=l90 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3620 -800 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.15 uA} 3640 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -550 0 0 {name=Msu2
l=0.5u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -580 0 0 {name=l92 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3580 -550 0 0 {name=l93 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3620 -520 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -550 0 0 {name=l95 sig_type=std_logic lab=vss}
T {pulls su low once XMn1 conducts} 3640 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -550 0 0 {name=Mstart
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -580 0 0 {name=l96 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 3980 -550 0 0 {name=l97 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 4020 -520 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -550 0 0 {name=l99 sig_type=std_logic lab=vss}
T {pulls np down against XMk until su falls} 4040 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -800 0 0 {name=Mk
l=8u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -830 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -800 0 0 {name=l119 sig_type=std_logic lab=su_b}
C {devices/lab_pin.sym} 4020 -770 0 0 {name=l120 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 4020 -800 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {holds np at vdd while su is high, weaker than XMstart} 4040 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=Msup
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l123 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l124 sig_type=std_logic lab=su_b}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l125 sig_type=std_logic lab=vdd}
T {small inverter on su} 3640 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -150 0 0 {name=Msun
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -180 0 0 {name=l126 sig_type=std_logic lab=su_b}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l127 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3620 -120 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -150 0 0 {name=l129 sig_type=std_logic lab=vss}
T {small inverter on su} 3640 -210 0 0 0.15 0.15 {}
T {A weak-inversion beta multiplier leaves its zero state by itself when a fast supply ramp pulls np below vdd.
XMk holds np at vdd while su is high, and XMstart, far stronger, pulls np down until the core runs and su falls.
The core then starts through XMstart and not through leakage. Starting by injecting into n1 stalled for 16 us at ss_cold,
because vcas stayed low and the cascodes blocked the current.} 3600 100 0 0 0.2 0.2 {}
T {Wire loads} 4400 -1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -800 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4400 -830 0 0 {name=l100 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 4400 -770 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4520 -800 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4520 -830 0 0 {name=l102 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 4520 -770 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4640 -800 0 0 {name=C3
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4640 -830 0 0 {name=l104 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 4640 -770 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4760 -800 0 0 {name=C4
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4760 -830 0 0 {name=l106 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 4760 -770 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4880 -800 0 0 {name=C5
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 4880 -830 0 0 {name=l108 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 4880 -770 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5000 -800 0 0 {name=C6
m=1
value=30f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 5000 -830 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 5000 -770 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5120 -800 0 0 {name=C7
m=1
value=10f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 5120 -830 0 0 {name=l112 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 5120 -770 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5240 -800 0 0 {name=C8
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 5240 -830 0 0 {name=l114 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 5240 -770 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5360 -800 0 0 {name=C9
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 5360 -830 0 0 {name=l116 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 5360 -770 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5480 -800 0 0 {name=C10
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 5480 -830 0 0 {name=l134 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 5480 -770 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5600 -800 0 0 {name=C11
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 5600 -830 0 0 {name=l151 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 5600 -770 0 0 {name=l152 sig_type=std_logic lab=vss}
T {short local nets, vbp to the DAC edge} 4400 -880 0 0 0.15 0.15 {}
