v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -900 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -700 -900 0 0 {name=lp1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -700 -870 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -700 -870 0 0 {name=lp2 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -700 -840 0 0 {name=p3 lab=vring}
C {devices/lab_pin.sym} -700 -840 0 0 {name=lp3 sig_type=std_logic lab=vring}
C {devices/ipin.sym} -700 -810 0 0 {name=p4 lab=ref_in}
C {devices/lab_pin.sym} -700 -810 0 0 {name=lp4 sig_type=std_logic lab=ref_in}
C {devices/ipin.sym} -700 -780 0 0 {name=p5 lab=band}
C {devices/lab_pin.sym} -700 -780 0 0 {name=lp5 sig_type=std_logic lab=band}
C {devices/ipin.sym} -700 -750 0 0 {name=p6 lab=inj_en}
C {devices/lab_pin.sym} -700 -750 0 0 {name=lp6 sig_type=std_logic lab=inj_en}
C {devices/opin.sym} -700 -720 0 0 {name=p7 lab=inj}
C {devices/lab_pin.sym} -700 -720 0 0 {name=lp7 sig_type=std_logic lab=inj}
C {devices/opin.sym} -700 -690 0 0 {name=p8 lab=ref_clk}
C {devices/lab_pin.sym} -700 -690 0 0 {name=lp8 sig_type=std_logic lab=ref_clk}
T {Reference buffer} -400 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -840 0 0 {name=Mrefinup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -870 0 0 {name=lMrefinup_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -840 0 0 {name=lMrefinup_g sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} -380 -810 0 0 {name=lMrefinup_d sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -380 -840 0 0 {name=lMrefinup_b sig_type=std_logic lab=vdd}
T {squares up the 50 ohm edge, drives the replica and two inverters} -360 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -720 0 0 {name=Mrefindown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -750 0 0 {name=lMrefindown_d sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -420 -720 0 0 {name=lMrefindown_g sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} -380 -690 0 0 {name=lMrefindown_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -720 0 0 {name=lMrefindown_b sig_type=std_logic lab=vss}
T {half the PMOS} -360 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -840 0 0 {name=Mrefup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -870 0 0 {name=lMrefup_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -170 -840 0 0 {name=lMrefup_g sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -130 -810 0 0 {name=lMrefup_d sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -130 -840 0 0 {name=lMrefup_b sig_type=std_logic lab=vdd}
T {drives a replica half and the gate} -110 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -720 0 0 {name=Mrefdown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -750 0 0 {name=lMrefdown_d sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -170 -720 0 0 {name=lMrefdown_g sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -130 -690 0 0 {name=lMrefdown_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -130 -720 0 0 {name=lMrefdown_b sig_type=std_logic lab=vss}
T {half the PMOS} -110 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -840 0 0 {name=Mrefclkup l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -870 0 0 {name=lMrefclkup_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -840 0 0 {name=lMrefclkup_g sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 120 -810 0 0 {name=lMrefclkup_d sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 120 -840 0 0 {name=lMrefclkup_b sig_type=std_logic lab=vdd}
T {ref_clk to the calibration logic} 140 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -720 0 0 {name=Mrefclkdown l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -750 0 0 {name=lMrefclkdown_d sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 80 -720 0 0 {name=lMrefclkdown_g sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 120 -690 0 0 {name=lMrefclkdown_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -720 0 0 {name=lMrefclkdown_b sig_type=std_logic lab=vss}
T {half the PMOS} 140 -680 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 -780 0 0 {name=Cwire_ref m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 300 -810 0 0 {name=lCwire_ref_p sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 300 -750 0 0 {name=lCwire_ref_m sig_type=std_logic lab=vss}
T {local route} 320 -820 0 0 0.15 0.15 {}
C {devices/capa.sym} 420 -780 0 0 {name=Cwire_refclk m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 420 -810 0 0 {name=lCwire_refclk_p sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 420 -750 0 0 {name=lCwire_refclk_m sig_type=std_logic lab=vss}
T {route to the logic} 440 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -840 0 0 {name=Mbandup l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -870 0 0 {name=lMbandup_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -840 0 0 {name=lMbandup_g sig_type=std_logic lab=band}
C {devices/lab_pin.sym} 620 -810 0 0 {name=lMbandup_d sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 620 -840 0 0 {name=lMbandup_b sig_type=std_logic lab=vdd}
T {band select for the replica load, static} 640 -900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -720 0 0 {name=Mbanddown l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -750 0 0 {name=lMbanddown_d sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 580 -720 0 0 {name=lMbanddown_g sig_type=std_logic lab=band}
C {devices/lab_pin.sym} 620 -690 0 0 {name=lMbanddown_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -720 0 0 {name=lMbanddown_b sig_type=std_logic lab=vss}
T {static} 640 -680 0 0 0.15 0.15 {}
T {Replica stage. A ring stage at half width, fed from vring like the ring, so its delay follows the LO period. It toggles on every reference edge whether injection is on or off, so the current it takes from vring is the same in calibration and in lock.} -400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=Mrepupp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=lMrepupp_s sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -420 -400 0 0 {name=lMrepupp_g sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -380 -370 0 0 {name=lMrepupp_d sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -380 -400 0 0 {name=lMrepupp_b sig_type=std_logic lab=vring}
T {half of the ring pull-up, halves the current it takes} -360 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -280 0 0 {name=Mrepdownp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -310 0 0 {name=lMrepdownp_d sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -420 -280 0 0 {name=lMrepdownp_g sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -380 -250 0 0 {name=lMrepdownp_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -280 0 0 {name=lMrepdownp_b sig_type=std_logic lab=vss}
T {half of the ring driver} -360 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -400 0 0 {name=Mrepkeepupp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -430 0 0 {name=lMrepkeepupp_s sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -170 -400 0 0 {name=lMrepkeepupp_g sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} -130 -370 0 0 {name=lMrepkeepupp_d sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -130 -400 0 0 {name=lMrepkeepupp_b sig_type=std_logic lab=vring}
T {half of the ring keeper} -110 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -280 0 0 {name=Mrepkeepdownp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -310 0 0 {name=lMrepkeepdownp_d sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -170 -280 0 0 {name=lMrepkeepdownp_g sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} -130 -250 0 0 {name=lMrepkeepdownp_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -130 -280 0 0 {name=lMrepkeepdownp_b sig_type=std_logic lab=vss}
T {half of the ring keeper} -110 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=Mrepupn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=lMrepupn_s sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 80 -400 0 0 {name=lMrepupn_g sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 120 -370 0 0 {name=lMrepupn_d sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 120 -400 0 0 {name=lMrepupn_b sig_type=std_logic lab=vring}
T {as Mrepupp. Its rising edge from vring sets the pulse width.} 140 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=Mrepdownn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -310 0 0 {name=lMrepdownn_d sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 80 -280 0 0 {name=lMrepdownn_g sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 120 -250 0 0 {name=lMrepdownn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -280 0 0 {name=lMrepdownn_b sig_type=std_logic lab=vss}
T {as Mrepdownp} 140 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -400 0 0 {name=Mrepkeepupn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 -430 0 0 {name=lMrepkeepupn_s sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 330 -400 0 0 {name=lMrepkeepupn_g sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 370 -370 0 0 {name=lMrepkeepupn_d sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 370 -400 0 0 {name=lMrepkeepupn_b sig_type=std_logic lab=vring}
T {as Mrepkeepupp} 390 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -280 0 0 {name=Mrepkeepdownn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 -310 0 0 {name=lMrepkeepdownn_d sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 330 -280 0 0 {name=lMrepkeepdownn_g sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 370 -250 0 0 {name=lMrepkeepdownn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 -280 0 0 {name=lMrepkeepdownn_b sig_type=std_logic lab=vss}
T {as Mrepkeepdownp} 390 -240 0 0 0.15 0.15 {}
T {Replica load, the same on both outputs} -400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -40 0 0 {name=Cband_repp model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -70 0 0 {name=lCband_repp_p sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -400 -10 0 0 {name=lCband_repp_m sig_type=std_logic lab=plate_repp}
T {half the ring band capacitor, so the width doubles with the LO period in the low band} -380 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 80 0 0 {name=Mswitch_repp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -360 50 0 0 {name=lMswitch_repp_d sig_type=std_logic lab=plate_repp}
C {devices/lab_pin.sym} -400 80 0 0 {name=lMswitch_repp_g sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} -360 110 0 0 {name=lMswitch_repp_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 80 0 0 {name=lMswitch_repp_b sig_type=std_logic lab=vss}
T {half the bank switch} -340 120 0 0 0.15 0.15 {}
C {devices/capa.sym} -250 -40 0 0 {name=Cplate_repp m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} -250 -70 0 0 {name=lCplate_repp_p sig_type=std_logic lab=plate_repp}
C {devices/lab_pin.sym} -250 -10 0 0 {name=lCplate_repp_m sig_type=std_logic lab=vss}
T {plate route} -230 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 -40 0 0 {name=Cload_repp model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -70 0 0 {name=lCload_repp_p sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -100 -10 0 0 {name=lCload_repp_m sig_type=std_logic lab=vss}
T {13 fF, sets the pulse near 0.27 of an LO period (2.5 um gave 0.24 at the slow corners)} -80 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 80 0 0 {name=Mdummy_repp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 70 50 0 0 {name=lMdummy_repp_d sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 30 80 0 0 {name=lMdummy_repp_g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 110 0 0 {name=lMdummy_repp_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 80 0 0 {name=lMdummy_repp_b sig_type=std_logic lab=vss}
T {half an injection dummy} 90 120 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 -40 0 0 {name=Cwire_repp m=1 value=4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 200 -70 0 0 {name=lCwire_repp_p sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 200 -10 0 0 {name=lCwire_repp_m sig_type=std_logic lab=vss}
T {shorter route than a ring node} 220 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -40 0 0 {name=Cband_repn model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -70 0 0 {name=lCband_repn_p sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 400 -10 0 0 {name=lCband_repn_m sig_type=std_logic lab=plate_repn}
T {as Cband_repp} 420 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=Mswitch_repn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 50 0 0 {name=lMswitch_repn_d sig_type=std_logic lab=plate_repn}
C {devices/lab_pin.sym} 400 80 0 0 {name=lMswitch_repn_g sig_type=std_logic lab=lowband}
C {devices/lab_pin.sym} 440 110 0 0 {name=lMswitch_repn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 80 0 0 {name=lMswitch_repn_b sig_type=std_logic lab=vss}
T {as Mswitch_repp} 460 120 0 0 0.15 0.15 {}
C {devices/capa.sym} 550 -40 0 0 {name=Cplate_repn m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 550 -70 0 0 {name=lCplate_repn_p sig_type=std_logic lab=plate_repn}
C {devices/lab_pin.sym} 550 -10 0 0 {name=lCplate_repn_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -40 0 0 {name=Cload_repn model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -70 0 0 {name=lCload_repn_p sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 700 -10 0 0 {name=lCload_repn_m sig_type=std_logic lab=vss}
T {as Cload_repp} 720 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 80 0 0 {name=Mdummy_repn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 50 0 0 {name=lMdummy_repn_d sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 830 80 0 0 {name=lMdummy_repn_g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 110 0 0 {name=lMdummy_repn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 80 0 0 {name=lMdummy_repn_b sig_type=std_logic lab=vss}
T {as Mdummy_repp} 890 120 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 -40 0 0 {name=Cwire_repn m=1 value=4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=lCwire_repn_p sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=lCwire_repn_m sig_type=std_logic lab=vss}
T {as Cwire_repp} 1020 -80 0 0 0.15 0.15 {}
T {Squaring and gate. The pulse runs from the rising reference edge until repn crosses the squaring threshold, and inj_en gates the pulse only.} -400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 320 0 0 {name=Msqup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 290 0 0 {name=lMsqup_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 320 0 0 {name=lMsqup_g sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} -380 350 0 0 {name=lMsqup_d sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} -380 320 0 0 {name=lMsqup_b sig_type=std_logic lab=vdd}
T {weak, since repn only reaches vring} -360 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 440 0 0 {name=Msqdown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 410 0 0 {name=lMsqdown_d sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} -420 440 0 0 {name=lMsqdown_g sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} -380 470 0 0 {name=lMsqdown_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 440 0 0 {name=lMsqdown_b sig_type=std_logic lab=vss}
T {twice the PMOS, wins against it at ff_cold} -360 480 0 0 0.15 0.15 {}
C {devices/capa.sym} -250 380 0 0 {name=Cwire_sq m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} -250 350 0 0 {name=lCwire_sq_p sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} -250 410 0 0 {name=lCwire_sq_m sig_type=std_logic lab=vss}
T {local route} -230 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 320 0 0 {name=Msqspareup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 290 0 0 {name=lMsqspareup_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 320 0 0 {name=lMsqspareup_g sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -80 350 0 0 {name=lMsqspareup_d sig_type=std_logic lab=sq_spare}
C {devices/lab_pin.sym} -80 320 0 0 {name=lMsqspareup_b sig_type=std_logic lab=vdd}
T {loads repp as Msqup loads repn} -60 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 440 0 0 {name=Msqsparedown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 410 0 0 {name=lMsqsparedown_d sig_type=std_logic lab=sq_spare}
C {devices/lab_pin.sym} -120 440 0 0 {name=lMsqsparedown_g sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} -80 470 0 0 {name=lMsqsparedown_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 440 0 0 {name=lMsqsparedown_b sig_type=std_logic lab=vss}
T {as Msqdown} -60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 320 0 0 {name=Mnandupa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 290 0 0 {name=lMnandupa_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 320 0 0 {name=lMnandupa_g sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 170 350 0 0 {name=lMnandupa_d sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 170 320 0 0 {name=lMnandupa_b sig_type=std_logic lab=vdd}
T {NAND of ref, sq and inj_en} 190 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 320 0 0 {name=Mnandupb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 290 0 0 {name=lMnandupb_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 330 320 0 0 {name=lMnandupb_g sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 370 350 0 0 {name=lMnandupb_d sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 370 320 0 0 {name=lMnandupb_b sig_type=std_logic lab=vdd}
T {as Mnandupa} 390 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 320 0 0 {name=Mnandupc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 290 0 0 {name=lMnandupc_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 320 0 0 {name=lMnandupc_g sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 570 350 0 0 {name=lMnandupc_d sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 570 320 0 0 {name=lMnandupc_b sig_type=std_logic lab=vdd}
T {as Mnandupa} 590 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 440 0 0 {name=Mnanddowna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 410 0 0 {name=lMnanddowna_d sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 130 440 0 0 {name=lMnanddowna_g sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 170 470 0 0 {name=lMnanddowna_s sig_type=std_logic lab=stack_a}
C {devices/lab_pin.sym} 170 440 0 0 {name=lMnanddowna_b sig_type=std_logic lab=vss}
T {three in series, each 1.5 times the PMOS} 190 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 440 0 0 {name=Mnanddownb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 410 0 0 {name=lMnanddownb_d sig_type=std_logic lab=stack_a}
C {devices/lab_pin.sym} 330 440 0 0 {name=lMnanddownb_g sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 370 470 0 0 {name=lMnanddownb_s sig_type=std_logic lab=stack_b}
C {devices/lab_pin.sym} 370 440 0 0 {name=lMnanddownb_b sig_type=std_logic lab=vss}
T {as Mnanddowna} 390 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 440 0 0 {name=Mnanddownc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 410 0 0 {name=lMnanddownc_d sig_type=std_logic lab=stack_b}
C {devices/lab_pin.sym} 530 440 0 0 {name=lMnanddownc_g sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 570 470 0 0 {name=lMnanddownc_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 440 0 0 {name=lMnanddownc_b sig_type=std_logic lab=vss}
T {as Mnanddowna} 590 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=Minjup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=lMinjup_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 320 0 0 {name=lMinjup_g sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 820 350 0 0 {name=lMinjup_d sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 820 320 0 0 {name=lMinjup_b sig_type=std_logic lab=vdd}
T {full-vdd pulse into the injection gate and its route} 840 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=Minjdown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 0 {name=lMinjdown_d sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 780 440 0 0 {name=lMinjdown_g sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 820 470 0 0 {name=lMinjdown_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 440 0 0 {name=lMinjdown_b sig_type=std_logic lab=vss}
T {half the PMOS} 840 480 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 380 0 0 {name=Cwire_inj m=1 value=8f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 350 0 0 {name=lCwire_inj_p sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1000 410 0 0 {name=lCwire_inj_m sig_type=std_logic lab=vss}
T {route to stage 3, about 40 um} 1020 340 0 0 0.15 0.15 {}
