v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -600 -1200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -600 -1170 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -600 -1170 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -600 -1140 0 0 {name=p3 lab=ictl}
C {devices/lab_pin.sym} -600 -1140 0 0 {name=l3 sig_type=std_logic lab=ictl}
C {devices/ipin.sym} -600 -1110 0 0 {name=p4 lab=injp}
C {devices/lab_pin.sym} -600 -1110 0 0 {name=l4 sig_type=std_logic lab=injp}
C {devices/ipin.sym} -600 -1080 0 0 {name=p5 lab=injn}
C {devices/lab_pin.sym} -600 -1080 0 0 {name=l5 sig_type=std_logic lab=injn}
C {devices/opin.sym} -600 -1050 0 0 {name=p6 lab=vcn}
C {devices/lab_pin.sym} -600 -1050 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {devices/opin.sym} -600 -1020 0 0 {name=p7 lab=vcp}
C {devices/lab_pin.sym} -600 -1020 0 0 {name=l7 sig_type=std_logic lab=vcp}
C {devices/opin.sym} -600 -990 0 0 {name=p8 lab=s0p}
C {devices/lab_pin.sym} -600 -990 0 0 {name=l8 sig_type=std_logic lab=s0p}
C {devices/opin.sym} -600 -960 0 0 {name=p9 lab=s0n}
C {devices/lab_pin.sym} -600 -960 0 0 {name=l9 sig_type=std_logic lab=s0n}
C {devices/opin.sym} -600 -930 0 0 {name=p10 lab=s1p}
C {devices/lab_pin.sym} -600 -930 0 0 {name=l10 sig_type=std_logic lab=s1p}
C {devices/opin.sym} -600 -900 0 0 {name=p11 lab=s1n}
C {devices/lab_pin.sym} -600 -900 0 0 {name=l11 sig_type=std_logic lab=s1n}
C {devices/opin.sym} -600 -870 0 0 {name=p12 lab=s2p}
C {devices/lab_pin.sym} -600 -870 0 0 {name=l12 sig_type=std_logic lab=s2p}
C {devices/opin.sym} -600 -840 0 0 {name=p13 lab=s2n}
C {devices/lab_pin.sym} -600 -840 0 0 {name=l13 sig_type=std_logic lab=s2n}
C {devices/opin.sym} -600 -810 0 0 {name=p14 lab=s3p}
C {devices/lab_pin.sym} -600 -810 0 0 {name=l14 sig_type=std_logic lab=s3p}
C {devices/opin.sym} -600 -780 0 0 {name=p15 lab=s3n}
C {devices/lab_pin.sym} -600 -780 0 0 {name=l15 sig_type=std_logic lab=s3n}
T {Bias mirror} -300 -1250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -1100 0 0 {name=R1
w=0.5e-6
l=1.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -300 -1130 0 0 {name=l16 sig_type=std_logic lab=ictl}
C {devices/lab_pin.sym} -300 -1070 0 0 {name=l17 sig_type=std_logic lab=vcn}
T {links the DAC node to the gate line} -270 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -1100 0 0 {name=Mdiode
l=0.3u
w=3u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -130 -1130 0 0 {name=l18 sig_type=std_logic lab=ictl}
C {devices/lab_pin.sym} -170 -1100 0 0 {name=l19 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -130 -1070 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -130 -1100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {takes I_ictl, 5 units of 0.6u/0.3u} -110 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1100 0 0 {name=Mmirror
l=0.3u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1130 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l23 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 -1070 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1100 0 0 {name=l25 sig_type=std_logic lab=vss}
T {1 unit, I_ictl/5 into the PMOS diode} 40 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -1100 0 0 {name=Mpdiode
l=0.3u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -1130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -1100 0 0 {name=l27 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 170 -1070 0 0 {name=l28 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 170 -1100 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {vcp for the pulse replica head only} 190 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1100 0 0 {name=Cvcn
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -1130 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 300 -1070 0 0 {name=l31 sig_type=std_logic lab=vss}
T {vcn decoupling, 150 fF} 330 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 -1100 0 0 {name=Cvcp
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1130 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l33 sig_type=std_logic lab=vcp}
T {vcp decoupling, 150 fF} 450 -1160 0 0 0.15 0.15 {}
T {Stage 0, p half} -600 -820 0 0 0.3 0.3 {}
T {Only the NMOS foot starves the stage. A PMOS head in series with the pull-up ran out of headroom at 1.08 V and flattened the tuning at ss.} -600 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -600 0 0 {name=Mup0p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -430 -630 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -470 -600 0 0 {name=l35 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} -430 -570 0 0 {name=l36 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -430 -600 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {unstarved pull-up, fast at ss} -410 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -500 0 0 {name=Mdown0p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -430 -530 0 0 {name=l38 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -470 -500 0 0 {name=l39 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} -430 -470 0 0 {name=l40 sig_type=std_logic lab=foot0p}
C {devices/lab_pin.sym} -430 -500 0 0 {name=l41 sig_type=std_logic lab=vss}
T {driver, well above the foot current at ss} -410 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=Mkeepup0p
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -630 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l43 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -280 -570 0 0 {name=l44 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -280 -600 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {keeper at half the driver, weaker ones let the ring latch in common mode at ss} -260 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=Mkeepdown0p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l46 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l47 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l48 sig_type=std_logic lab=foot0p}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -400 0 0 {name=Mfoot0p
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l50 sig_type=std_logic lab=foot0p}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l51 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -400 0 0 {name=l53 sig_type=std_logic lab=vss}
T {20 NMOS units, 4 x I_ictl} -560 -460 0 0 0.15 0.15 {}
C {devices/capa.sym} -150 -550 0 0 {name=Cwire0p
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} -150 -580 0 0 {name=l54 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -150 -520 0 0 {name=l55 sig_type=std_logic lab=vss}
T {Stage 0, n half} -600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -100 0 0 {name=Mup0n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -430 -130 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -470 -100 0 0 {name=l57 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} -430 -70 0 0 {name=l58 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -430 -100 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 0 0 0 {name=Mdown0n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -430 -30 0 0 {name=l60 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -470 0 0 0 {name=l61 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} -430 30 0 0 {name=l62 sig_type=std_logic lab=foot0n}
C {devices/lab_pin.sym} -430 0 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=Mkeepup0n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l65 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l66 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=Mkeepdown0n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l68 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -320 0 0 0 {name=l69 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -280 30 0 0 {name=l70 sig_type=std_logic lab=foot0n}
C {devices/lab_pin.sym} -280 0 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=Mfoot0n
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 70 0 0 {name=l72 sig_type=std_logic lab=foot0n}
C {devices/lab_pin.sym} -620 100 0 0 {name=l73 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -580 130 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 100 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/capa.sym} -150 -50 0 0 {name=Cwire0n
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} -150 -80 0 0 {name=l76 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -150 -20 0 0 {name=l77 sig_type=std_logic lab=vss}
T {Stage 1, p half} 400 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -600 0 0 {name=Mup1p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -630 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l79 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} 570 -570 0 0 {name=l80 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 570 -600 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -500 0 0 {name=Mdown1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -530 0 0 {name=l82 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 530 -500 0 0 {name=l83 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} 570 -470 0 0 {name=l84 sig_type=std_logic lab=foot1p}
C {devices/lab_pin.sym} 570 -500 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=Mkeepup1p
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l87 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l88 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=Mkeepdown1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l90 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l91 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l92 sig_type=std_logic lab=foot1p}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mfoot1p
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l94 sig_type=std_logic lab=foot1p}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l95 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 850 -550 0 0 {name=Cwire1p
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 850 -580 0 0 {name=l98 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 850 -520 0 0 {name=l99 sig_type=std_logic lab=vss}
T {Stage 1, n half} 400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=Mup1n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -130 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l101 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} 570 -70 0 0 {name=l102 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 570 -100 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=Mdown1n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -30 0 0 {name=l104 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 530 0 0 0 {name=l105 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} 570 30 0 0 {name=l106 sig_type=std_logic lab=foot1n}
C {devices/lab_pin.sym} 570 0 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=Mkeepup1n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l109 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l110 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mkeepdown1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l112 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 680 0 0 0 {name=l113 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 720 30 0 0 {name=l114 sig_type=std_logic lab=foot1n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mfoot1n
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 0 {name=l116 sig_type=std_logic lab=foot1n}
C {devices/lab_pin.sym} 380 100 0 0 {name=l117 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 130 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 850 -50 0 0 {name=Cwire1n
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 850 -80 0 0 {name=l120 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 850 -20 0 0 {name=l121 sig_type=std_logic lab=vss}
T {Stage 2, p half} 1400 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -600 0 0 {name=Mup2p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -630 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1530 -600 0 0 {name=l123 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1570 -570 0 0 {name=l124 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1570 -600 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -500 0 0 {name=Mdown2p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -530 0 0 {name=l126 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1530 -500 0 0 {name=l127 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1570 -470 0 0 {name=l128 sig_type=std_logic lab=foot2p}
C {devices/lab_pin.sym} 1570 -500 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=Mkeepup2p
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l131 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l132 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=Mkeepdown2p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -530 0 0 {name=l134 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l135 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1720 -470 0 0 {name=l136 sig_type=std_logic lab=foot2p}
C {devices/lab_pin.sym} 1720 -500 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=Mfoot2p
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l138 sig_type=std_logic lab=foot2p}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l139 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1850 -550 0 0 {name=Cwire2p
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1850 -580 0 0 {name=l142 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1850 -520 0 0 {name=l143 sig_type=std_logic lab=vss}
T {Stage 2, n half} 1400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -100 0 0 {name=Mup2n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -130 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1530 -100 0 0 {name=l145 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1570 -70 0 0 {name=l146 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1570 -100 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=Mdown2n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l148 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l149 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l150 sig_type=std_logic lab=foot2n}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=Mkeepup2n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l153 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l154 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=Mkeepdown2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l156 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l157 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l158 sig_type=std_logic lab=foot2n}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=Mfoot2n
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l160 sig_type=std_logic lab=foot2n}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l161 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1850 -50 0 0 {name=Cwire2n
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1850 -80 0 0 {name=l164 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1850 -20 0 0 {name=l165 sig_type=std_logic lab=vss}
T {Stage 3, p half} 2400 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -600 0 0 {name=Mup3p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -630 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2530 -600 0 0 {name=l167 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 2570 -570 0 0 {name=l168 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2570 -600 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -500 0 0 {name=Mdown3p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -530 0 0 {name=l170 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2530 -500 0 0 {name=l171 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 2570 -470 0 0 {name=l172 sig_type=std_logic lab=foot3p}
C {devices/lab_pin.sym} 2570 -500 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=Mkeepup3p
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l175 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l176 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -500 0 0 {name=Mkeepdown3p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -530 0 0 {name=l178 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l179 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2720 -470 0 0 {name=l180 sig_type=std_logic lab=foot3p}
C {devices/lab_pin.sym} 2720 -500 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=Mfoot3p
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l182 sig_type=std_logic lab=foot3p}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l183 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2850 -550 0 0 {name=Cwire3p
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 2850 -580 0 0 {name=l186 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2850 -520 0 0 {name=l187 sig_type=std_logic lab=vss}
T {Stage 3, n half} 2400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -100 0 0 {name=Mup3n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -130 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2530 -100 0 0 {name=l189 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2570 -70 0 0 {name=l190 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2570 -100 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 0 0 0 {name=Mdown3n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -30 0 0 {name=l192 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l193 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2570 30 0 0 {name=l194 sig_type=std_logic lab=foot3n}
C {devices/lab_pin.sym} 2570 0 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=Mkeepup3n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l197 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l198 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=Mkeepdown3n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l200 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l201 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l202 sig_type=std_logic lab=foot3n}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=Mfoot3n
l=0.3u
w=12u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l204 sig_type=std_logic lab=foot3n}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l205 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2850 -50 0 0 {name=Cwire3n
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 2850 -80 0 0 {name=l208 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 2850 -20 0 0 {name=l209 sig_type=std_logic lab=vss}
T {Injection gate across stage 3, dummies across stages 0 to 2} -600 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 600 0 0 {name=Mgaten0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 570 0 0 {name=l210 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -620 600 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 630 0 0 {name=l212 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -580 600 0 0 {name=l213 sig_type=std_logic lab=vss}
T {dummy, held off} -560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 600 0 0 {name=Mgatep0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -460 570 0 0 {name=l214 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -500 600 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -460 630 0 0 {name=l216 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -460 600 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=Mgaten1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 570 0 0 {name=l218 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} -320 600 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 630 0 0 {name=l220 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} -280 600 0 0 {name=l221 sig_type=std_logic lab=vss}
T {dummy, held off} -260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 600 0 0 {name=Mgatep1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 570 0 0 {name=l222 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} -200 600 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 630 0 0 {name=l224 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} -160 600 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mgaten2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l226 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 630 0 0 {name=l228 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 20 600 0 0 {name=l229 sig_type=std_logic lab=vss}
T {dummy, held off} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 600 0 0 {name=Mgatep2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 570 0 0 {name=l230 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 100 600 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 630 0 0 {name=l232 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 140 600 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mgaten3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 0 {name=l234 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l235 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 320 630 0 0 {name=l236 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 320 600 0 0 {name=l237 sig_type=std_logic lab=vss}
T {injection switch} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=Mgatep3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 570 0 0 {name=l238 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 400 600 0 0 {name=l239 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 440 630 0 0 {name=l240 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 440 600 0 0 {name=l241 sig_type=std_logic lab=vdd}
T {Dummy tap buffers} 800 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mtapups1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l243 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 820 630 0 0 {name=l244 sig_type=std_logic lab=spare_s1n}
C {devices/lab_pin.sym} 820 600 0 0 {name=l245 sig_type=std_logic lab=vdd}
T {tap buffer input} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=Mtapdowns1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 670 0 0 {name=l246 sig_type=std_logic lab=spare_s1n}
C {devices/lab_pin.sym} 780 700 0 0 {name=l247 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 820 730 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l249 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 600 0 0 {name=Mloadups1n
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 570 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 600 0 0 {name=l251 sig_type=std_logic lab=spare_s1n}
C {devices/lab_pin.sym} 940 630 0 0 {name=l252 sig_type=std_logic lab=load_s1n}
C {devices/lab_pin.sym} 940 600 0 0 {name=l253 sig_type=std_logic lab=vdd}
T {second buffer stage, as in the mixer} 960 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=Mloaddowns1n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 670 0 0 {name=l254 sig_type=std_logic lab=load_s1n}
C {devices/lab_pin.sym} 900 700 0 0 {name=l255 sig_type=std_logic lab=spare_s1n}
C {devices/lab_pin.sym} 940 730 0 0 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 700 0 0 {name=l257 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=Mtapups3p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l259 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l260 sig_type=std_logic lab=spare_s3p}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=Mtapdowns3p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l262 sig_type=std_logic lab=spare_s3p}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l263 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l264 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l265 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 600 0 0 {name=Mloadups3p
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l267 sig_type=std_logic lab=spare_s3p}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l268 sig_type=std_logic lab=load_s3p}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 700 0 0 {name=Mloaddowns3p
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l270 sig_type=std_logic lab=load_s3p}
C {devices/lab_pin.sym} 1200 700 0 0 {name=l271 sig_type=std_logic lab=spare_s3p}
C {devices/lab_pin.sym} 1240 730 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l273 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mtapups3n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l275 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l276 sig_type=std_logic lab=spare_s3n}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=Mtapdowns3n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l278 sig_type=std_logic lab=spare_s3n}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l279 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l281 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 600 0 0 {name=Mloadups3n
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 570 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l283 sig_type=std_logic lab=spare_s3n}
C {devices/lab_pin.sym} 1540 630 0 0 {name=l284 sig_type=std_logic lab=load_s3n}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 700 0 0 {name=Mloaddowns3n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 670 0 0 {name=l286 sig_type=std_logic lab=load_s3n}
C {devices/lab_pin.sym} 1500 700 0 0 {name=l287 sig_type=std_logic lab=spare_s3n}
C {devices/lab_pin.sym} 1540 730 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l289 sig_type=std_logic lab=vss}
