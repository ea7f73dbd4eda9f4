v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -600 -600 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -600 -570 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=band}
C {devices/lab_pin.sym} -600 -540 0 0 {name=l3 sig_type=std_logic lab=band}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=s0p}
C {devices/lab_pin.sym} -600 -510 0 0 {name=l4 sig_type=std_logic lab=s0p}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=s0n}
C {devices/lab_pin.sym} -600 -480 0 0 {name=l5 sig_type=std_logic lab=s0n}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=s1p}
C {devices/lab_pin.sym} -600 -450 0 0 {name=l6 sig_type=std_logic lab=s1p}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=s1n}
C {devices/lab_pin.sym} -600 -420 0 0 {name=l7 sig_type=std_logic lab=s1n}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=s2p}
C {devices/lab_pin.sym} -600 -390 0 0 {name=l8 sig_type=std_logic lab=s2p}
C {devices/iopin.sym} -600 -360 0 0 {name=p9 lab=s2n}
C {devices/lab_pin.sym} -600 -360 0 0 {name=l9 sig_type=std_logic lab=s2n}
C {devices/iopin.sym} -600 -330 0 0 {name=p10 lab=s3p}
C {devices/lab_pin.sym} -600 -330 0 0 {name=l10 sig_type=std_logic lab=s3p}
C {devices/iopin.sym} -600 -300 0 0 {name=p11 lab=s3n}
C {devices/lab_pin.sym} -600 -300 0 0 {name=l11 sig_type=std_logic lab=s3n}
T {Band select} -300 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=Mselup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l13 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l14 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {drives 8 switch gates} -260 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=Mseldown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l16 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l17 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Switched node capacitors, closed in the low band} -300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=Cband_s0p
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l20 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l21 sig_type=std_logic lab=plate_s0p}
T {halves the node frequency for the low band} -270 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 30 0 0 {name=Mswitch_s0p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 0 0 0 {name=l22 sig_type=std_logic lab=plate_s0p}
C {devices/lab_pin.sym} -300 30 0 0 {name=l23 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} -260 60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 30 0 0 {name=l25 sig_type=std_logic lab=vss}
T {R_on C about 15 ps} -240 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} -200 -40 0 0 {name=Cplate_s0p
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l26 sig_type=std_logic lab=plate_s0p}
C {devices/lab_pin.sym} -200 -10 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=Cband_s0n
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l28 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l29 sig_type=std_logic lab=plate_s0n}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 30 0 0 {name=Mswitch_s0n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 0 0 0 {name=l30 sig_type=std_logic lab=plate_s0n}
C {devices/lab_pin.sym} -100 30 0 0 {name=l31 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} -60 60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 -40 0 0 {name=Cplate_s0n
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l34 sig_type=std_logic lab=plate_s0n}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=Cband_s1p
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l36 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l37 sig_type=std_logic lab=plate_s1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 30 0 0 {name=Mswitch_s1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 0 0 0 {name=l38 sig_type=std_logic lab=plate_s1p}
C {devices/lab_pin.sym} 100 30 0 0 {name=l39 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 140 60 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 -40 0 0 {name=Cplate_s1p
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l42 sig_type=std_logic lab=plate_s1p}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=Cband_s1n
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l44 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l45 sig_type=std_logic lab=plate_s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 30 0 0 {name=Mswitch_s1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 0 0 0 {name=l46 sig_type=std_logic lab=plate_s1n}
C {devices/lab_pin.sym} 300 30 0 0 {name=l47 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 340 60 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 30 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 -40 0 0 {name=Cplate_s1n
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l50 sig_type=std_logic lab=plate_s1n}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=Cband_s2p
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l52 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l53 sig_type=std_logic lab=plate_s2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 30 0 0 {name=Mswitch_s2p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 0 0 0 {name=l54 sig_type=std_logic lab=plate_s2p}
C {devices/lab_pin.sym} 500 30 0 0 {name=l55 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 540 60 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 30 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 -40 0 0 {name=Cplate_s2p
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l58 sig_type=std_logic lab=plate_s2p}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=Cband_s2n
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l60 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l61 sig_type=std_logic lab=plate_s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 30 0 0 {name=Mswitch_s2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 0 0 0 {name=l62 sig_type=std_logic lab=plate_s2n}
C {devices/lab_pin.sym} 700 30 0 0 {name=l63 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 740 60 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 -40 0 0 {name=Cplate_s2n
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l66 sig_type=std_logic lab=plate_s2n}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=Cband_s3p
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l68 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l69 sig_type=std_logic lab=plate_s3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 30 0 0 {name=Mswitch_s3p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 0 0 0 {name=l70 sig_type=std_logic lab=plate_s3p}
C {devices/lab_pin.sym} 900 30 0 0 {name=l71 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 940 60 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 30 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -40 0 0 {name=Cplate_s3p
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l74 sig_type=std_logic lab=plate_s3p}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=Cband_s3n
model=cap_cmim
w=4.7e-6
l=4.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l76 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l77 sig_type=std_logic lab=plate_s3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 30 0 0 {name=Mswitch_s3n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l78 sig_type=std_logic lab=plate_s3n}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l79 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 -40 0 0 {name=Cplate_s3n
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l82 sig_type=std_logic lab=plate_s3n}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l83 sig_type=std_logic lab=vss}
