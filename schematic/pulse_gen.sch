v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -800 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -800 -800 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -800 -770 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -800 -770 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -800 -740 0 0 {name=p3 lab=ref_in}
C {devices/lab_pin.sym} -800 -740 0 0 {name=l3 sig_type=std_logic lab=ref_in}
C {devices/ipin.sym} -800 -710 0 0 {name=p4 lab=band}
C {devices/lab_pin.sym} -800 -710 0 0 {name=l4 sig_type=std_logic lab=band}
C {devices/ipin.sym} -800 -680 0 0 {name=p5 lab=inj_en}
C {devices/lab_pin.sym} -800 -680 0 0 {name=l5 sig_type=std_logic lab=inj_en}
C {devices/ipin.sym} -800 -650 0 0 {name=p6 lab=vcn}
C {devices/lab_pin.sym} -800 -650 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {devices/ipin.sym} -800 -620 0 0 {name=p7 lab=vcp}
C {devices/lab_pin.sym} -800 -620 0 0 {name=l7 sig_type=std_logic lab=vcp}
C {devices/opin.sym} -800 -590 0 0 {name=p8 lab=injp}
C {devices/lab_pin.sym} -800 -590 0 0 {name=l8 sig_type=std_logic lab=injp}
C {devices/opin.sym} -800 -560 0 0 {name=p9 lab=injn}
C {devices/lab_pin.sym} -800 -560 0 0 {name=l9 sig_type=std_logic lab=injn}
C {devices/opin.sym} -800 -530 0 0 {name=p10 lab=ref_clk}
C {devices/lab_pin.sym} -800 -530 0 0 {name=l10 sig_type=std_logic lab=ref_clk}
T {Reference input buffer} -500 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -700 0 0 {name=Mrefinup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -730 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l12 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} -480 -670 0 0 {name=l13 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -480 -700 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {first stage from the 50 ohm source} -460 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -600 0 0 {name=Mrefindown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -630 0 0 {name=l15 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l16 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} -480 -570 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=Mrefup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -730 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -700 0 0 {name=l20 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -280 -670 0 0 {name=l21 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -280 -700 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -600 0 0 {name=Mrefdown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -630 0 0 {name=l23 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l24 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -280 -570 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -600 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=Mrefclkup
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -730 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l28 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -80 -670 0 0 {name=l29 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} -80 -700 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {few fF of logic input} -60 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=Mrefclkdown
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -630 0 0 {name=l31 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l32 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -80 -570 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 -650 0 0 {name=Cwire_ref
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 100 -680 0 0 {name=l35 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 100 -620 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 -650 0 0 {name=Cwire_refclk
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 200 -680 0 0 {name=l37 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 200 -620 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Enable gate} 350 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -700 0 0 {name=Mstartaup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -730 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 330 -700 0 0 {name=l40 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 370 -670 0 0 {name=l41 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 370 -700 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=Mstartbup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -730 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l44 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 520 -670 0 0 {name=l45 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 520 -700 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -550 0 0 {name=Mstartadown
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -580 0 0 {name=l47 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 330 -550 0 0 {name=l48 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 370 -520 0 0 {name=l49 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 370 -550 0 0 {name=l50 sig_type=std_logic lab=vss}
T {two in series} 390 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -450 0 0 {name=Mstartbdown
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l51 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l52 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=Mstartup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -730 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l56 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l57 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 720 -700 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {sharp edge into the replica} 740 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=Mstartdown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l59 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l60 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {Replica starved stage with a ring node load} -500 -350 0 0 0.3 0.3 {}
T {It runs on 5 of the 20 foot units of a ring half and 0.6 of the bank capacitor: a pulse of about a quarter of an LO period (304 ps at 900 MHz, tt), wide enough to lock 2% off at ss} -500 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -150 0 0 {name=Mhead
l=0.3u
w=8.4u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -180 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -150 0 0 {name=l64 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -480 -120 0 0 {name=l65 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {starves only the reset edge} -460 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -50 0 0 {name=Mrepup
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -330 -80 0 0 {name=l67 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} -370 -50 0 0 {name=l68 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -330 -20 0 0 {name=l69 sig_type=std_logic lab=delayed_b}
C {devices/lab_pin.sym} -330 -50 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {ring driver size} -310 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 50 0 0 {name=Mrepdown
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -330 20 0 0 {name=l71 sig_type=std_logic lab=delayed_b}
C {devices/lab_pin.sym} -370 50 0 0 {name=l72 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -330 80 0 0 {name=l73 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -330 50 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 150 0 0 {name=Mfoot
l=0.3u
w=3u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 120 0 0 {name=l75 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -520 150 0 0 {name=l76 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -480 180 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 150 0 0 {name=l78 sig_type=std_logic lab=vss}
T {5 NMOS units, sets the pulse width} -460 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cband
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l79 sig_type=std_logic lab=delayed_b}
C {devices/lab_pin.sym} 0 30 0 0 {name=l80 sig_type=std_logic lab=plate}
T {0.6 of the ring bank capacitor, switched with the band so that the pulse follows the ring period} 30 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 130 0 0 {name=Mswitch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 100 0 0 {name=l81 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 0 130 0 0 {name=l82 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 40 160 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 130 0 0 {name=l84 sig_type=std_logic lab=vss}
T {band bank switch} 60 70 0 0 0.15 0.15 {}
C {devices/capa.sym} 150 0 0 0 {name=Cwire_delayed
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l85 sig_type=std_logic lab=delayed_b}
C {devices/lab_pin.sym} 150 30 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 250 0 0 0 {name=Cwire_plate
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l87 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 250 30 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=Mbandup
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l90 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l91 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=Mbanddown
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 20 0 0 {name=l93 sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 380 50 0 0 {name=l94 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} 420 80 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 50 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -50 0 0 {name=Mdelayedup
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l98 sig_type=std_logic lab=delayed_b}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l99 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {tap buffer size, the ring node load} -160 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 50 0 0 {name=Mdelayeddown
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 20 0 0 {name=l101 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} -220 50 0 0 {name=l102 sig_type=std_logic lab=delayed_b}
C {devices/lab_pin.sym} -180 80 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 50 0 0 {name=l104 sig_type=std_logic lab=vss}
T {Pulse from start to delayed} -500 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 450 0 0 {name=Mnoraup
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 420 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 450 0 0 {name=l106 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} -480 480 0 0 {name=l107 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -480 450 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {two in series} -460 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 550 0 0 {name=Mnorbup
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 520 0 0 {name=l109 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -520 550 0 0 {name=l110 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} -480 580 0 0 {name=l111 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} -480 550 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 700 0 0 {name=Mnoradown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -330 670 0 0 {name=l113 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} -370 700 0 0 {name=l114 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} -330 730 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -330 700 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=Mnorbdown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 670 0 0 {name=l117 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} -220 700 0 0 {name=l118 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} -180 730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 700 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} -50 650 0 0 {name=Cwire_pulse
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} -50 620 0 0 {name=l121 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} -50 680 0 0 {name=l122 sig_type=std_logic lab=vss}
T {Complementary drivers} 100 300 0 0 0.3 0.3 {}
T {The pass gate stands in for the extra inverter of the injp path so that both edges line up} 100 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 450 0 0 {name=Mbufup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 420 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 450 0 0 {name=l124 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 120 480 0 0 {name=l125 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 120 450 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=Mbufdown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 520 0 0 {name=l127 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 80 550 0 0 {name=l128 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 120 580 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 550 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=Minjpup
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 420 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 450 0 0 {name=l132 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 320 480 0 0 {name=l133 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 320 450 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {drives the injection NMOS gate} 340 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=Minjpdown
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 520 0 0 {name=l135 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 280 550 0 0 {name=l136 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 320 580 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 550 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=Mpassdown
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 720 0 0 {name=l139 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 80 750 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 780 0 0 {name=l141 sig_type=std_logic lab=pulse_d}
C {devices/lab_pin.sym} 120 750 0 0 {name=l142 sig_type=std_logic lab=vss}
T {always on} 140 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 750 0 0 {name=Mpassup
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 720 0 0 {name=l143 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 230 750 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 780 0 0 {name=l145 sig_type=std_logic lab=pulse_d}
C {devices/lab_pin.sym} 270 750 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=Minjnup
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 670 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l148 sig_type=std_logic lab=pulse_d}
C {devices/lab_pin.sym} 420 730 0 0 {name=l149 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 420 700 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {drives the injection PMOS gate} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Minjndown
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 0 {name=l151 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 380 800 0 0 {name=l152 sig_type=std_logic lab=pulse_d}
C {devices/lab_pin.sym} 420 830 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 500 0 0 {name=Cwire_injp
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 600 470 0 0 {name=l155 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 600 530 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 500 0 0 {name=Cwire_injn
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 700 470 0 0 {name=l157 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 700 530 0 0 {name=l158 sig_type=std_logic lab=vss}
