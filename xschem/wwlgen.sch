v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TC0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TC1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TC2}
C {opin.sym} -400 200 0 0 {name=p6 lab=VWWL}
C {ipin.sym} -400 240 0 0 {name=p7 lab=FB}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {VWWL = VTAP / b with b = 50/57, taps at (24 + k)/38 VDD, so VWWL = (0.72 + 0.03 k) VDD} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {enable and code complements} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 430 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPTC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l10 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 420 430 0 0 {name=l11 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 420 400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNTC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l13 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 580 400 0 0 {name=l14 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 620 430 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPTC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l18 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 820 430 0 0 {name=l19 sig_type=std_logic lab=TCB1}
C {lab_pin.sym} 820 400 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNTC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l21 sig_type=std_logic lab=TCB1}
C {lab_pin.sym} 980 400 0 0 {name=l22 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 1020 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPTC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l26 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 1220 430 0 0 {name=l27 sig_type=std_logic lab=TCB2}
C {lab_pin.sym} 1220 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNTC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l29 sig_type=std_logic lab=TCB2}
C {lab_pin.sym} 1380 400 0 0 {name=l30 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 1420 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RS1 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l33 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1600 430 0 0 {name=l34 sig_type=std_logic lab=SBOT}
T {string unit, 12 um2 for ratio matching} 1560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RS2 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l35 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1800 430 0 0 {name=l36 sig_type=std_logic lab=S1}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RS3 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l37 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2000 430 0 0 {name=l38 sig_type=std_logic lab=S2}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RS4 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l39 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2200 430 0 0 {name=l40 sig_type=std_logic lab=S3}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RS5 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=S5}
C {lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=S4}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RS6 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l43 sig_type=std_logic lab=S6}
C {lab_pin.sym} 200 630 0 0 {name=l44 sig_type=std_logic lab=S5}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RS7 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l45 sig_type=std_logic lab=S7}
C {lab_pin.sym} 400 630 0 0 {name=l46 sig_type=std_logic lab=S6}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RS8 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l47 sig_type=std_logic lab=S8}
C {lab_pin.sym} 600 630 0 0 {name=l48 sig_type=std_logic lab=S7}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RS9 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l49 sig_type=std_logic lab=S9}
C {lab_pin.sym} 800 630 0 0 {name=l50 sig_type=std_logic lab=S8}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RS10 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l51 sig_type=std_logic lab=S10}
C {lab_pin.sym} 1000 630 0 0 {name=l52 sig_type=std_logic lab=S9}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RS11 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l53 sig_type=std_logic lab=S11}
C {lab_pin.sym} 1200 630 0 0 {name=l54 sig_type=std_logic lab=S10}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RS12 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l55 sig_type=std_logic lab=S12}
C {lab_pin.sym} 1400 630 0 0 {name=l56 sig_type=std_logic lab=S11}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RS13 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l57 sig_type=std_logic lab=S13}
C {lab_pin.sym} 1600 630 0 0 {name=l58 sig_type=std_logic lab=S12}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RS14 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l59 sig_type=std_logic lab=S14}
C {lab_pin.sym} 1800 630 0 0 {name=l60 sig_type=std_logic lab=S13}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RS15 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l61 sig_type=std_logic lab=S15}
C {lab_pin.sym} 2000 630 0 0 {name=l62 sig_type=std_logic lab=S14}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RS16 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l63 sig_type=std_logic lab=S16}
C {lab_pin.sym} 2200 630 0 0 {name=l64 sig_type=std_logic lab=S15}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RS17 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l65 sig_type=std_logic lab=S17}
C {lab_pin.sym} 0 830 0 0 {name=l66 sig_type=std_logic lab=S16}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RS18 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l67 sig_type=std_logic lab=S18}
C {lab_pin.sym} 200 830 0 0 {name=l68 sig_type=std_logic lab=S17}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RS19 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l69 sig_type=std_logic lab=S19}
C {lab_pin.sym} 400 830 0 0 {name=l70 sig_type=std_logic lab=S18}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RS20 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l71 sig_type=std_logic lab=S20}
C {lab_pin.sym} 600 830 0 0 {name=l72 sig_type=std_logic lab=S19}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RS21 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l73 sig_type=std_logic lab=S21}
C {lab_pin.sym} 800 830 0 0 {name=l74 sig_type=std_logic lab=S20}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RS22 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l75 sig_type=std_logic lab=S22}
C {lab_pin.sym} 1000 830 0 0 {name=l76 sig_type=std_logic lab=S21}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RS23 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l77 sig_type=std_logic lab=S23}
C {lab_pin.sym} 1200 830 0 0 {name=l78 sig_type=std_logic lab=S22}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RS24 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l79 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1400 830 0 0 {name=l80 sig_type=std_logic lab=S23}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RS25 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l81 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1600 830 0 0 {name=l82 sig_type=std_logic lab=T0}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RS26 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l83 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1800 830 0 0 {name=l84 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 2000 800 0 0 {name=RS27 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l85 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2000 830 0 0 {name=l86 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=RS28 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 770 0 0 {name=l87 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2200 830 0 0 {name=l88 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RS29 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l89 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 1030 0 0 {name=l90 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RS30 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l91 sig_type=std_logic lab=T6}
C {lab_pin.sym} 200 1030 0 0 {name=l92 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RS31 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l93 sig_type=std_logic lab=T7}
C {lab_pin.sym} 400 1030 0 0 {name=l94 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RS32 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l95 sig_type=std_logic lab=S32}
C {lab_pin.sym} 600 1030 0 0 {name=l96 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RS33 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l97 sig_type=std_logic lab=S33}
C {lab_pin.sym} 800 1030 0 0 {name=l98 sig_type=std_logic lab=S32}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RS34 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l99 sig_type=std_logic lab=S34}
C {lab_pin.sym} 1000 1030 0 0 {name=l100 sig_type=std_logic lab=S33}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RS35 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l101 sig_type=std_logic lab=S35}
C {lab_pin.sym} 1200 1030 0 0 {name=l102 sig_type=std_logic lab=S34}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RS36 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l103 sig_type=std_logic lab=S36}
C {lab_pin.sym} 1400 1030 0 0 {name=l104 sig_type=std_logic lab=S35}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RS37 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l105 sig_type=std_logic lab=S37}
C {lab_pin.sym} 1600 1030 0 0 {name=l106 sig_type=std_logic lab=S36}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RS38 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1030 0 0 {name=l108 sig_type=std_logic lab=S37}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MSWS l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l109 sig_type=std_logic lab=SBOT}
C {lab_pin.sym} 1980 1000 0 0 {name=l110 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 1030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {string off in standby, wide so its drop is < 1 mV} 1960 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l113 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2180 1000 0 0 {name=l114 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 2220 1030 0 0 {name=l115 sig_type=std_logic lab=MA0}
C {lab_pin.sym} 2220 1000 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {8:1 tap mux, a tree of transmission gates decoded by TC0..TC2} 2160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l117 sig_type=std_logic lab=T0}
C {lab_pin.sym} -20 1200 0 0 {name=l118 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 20 1230 0 0 {name=l119 sig_type=std_logic lab=MA0}
C {lab_pin.sym} 20 1200 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l121 sig_type=std_logic lab=T1}
C {lab_pin.sym} 180 1200 0 0 {name=l122 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 220 1230 0 0 {name=l123 sig_type=std_logic lab=MA0}
C {lab_pin.sym} 220 1200 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l125 sig_type=std_logic lab=T1}
C {lab_pin.sym} 380 1200 0 0 {name=l126 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 420 1230 0 0 {name=l127 sig_type=std_logic lab=MA0}
C {lab_pin.sym} 420 1200 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l129 sig_type=std_logic lab=T2}
C {lab_pin.sym} 580 1200 0 0 {name=l130 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 620 1230 0 0 {name=l131 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 620 1200 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l133 sig_type=std_logic lab=T2}
C {lab_pin.sym} 780 1200 0 0 {name=l134 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 820 1230 0 0 {name=l135 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 820 1200 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l137 sig_type=std_logic lab=T3}
C {lab_pin.sym} 980 1200 0 0 {name=l138 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 1020 1230 0 0 {name=l139 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 1020 1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 1220 1230 0 0 {name=l143 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l145 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1380 1200 0 0 {name=l146 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 1420 1230 0 0 {name=l147 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 1420 1200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l149 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1580 1200 0 0 {name=l150 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 1620 1230 0 0 {name=l151 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 1620 1200 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 1820 1230 0 0 {name=l155 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l157 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1980 1200 0 0 {name=l158 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 2020 1230 0 0 {name=l159 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 2020 1200 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MNA6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l161 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2180 1200 0 0 {name=l162 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 2220 1230 0 0 {name=l163 sig_type=std_logic lab=MA3}
C {lab_pin.sym} 2220 1200 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPA6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l165 sig_type=std_logic lab=T6}
C {lab_pin.sym} -20 1400 0 0 {name=l166 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 20 1430 0 0 {name=l167 sig_type=std_logic lab=MA3}
C {lab_pin.sym} 20 1400 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNA7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l169 sig_type=std_logic lab=T7}
C {lab_pin.sym} 180 1400 0 0 {name=l170 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 220 1430 0 0 {name=l171 sig_type=std_logic lab=MA3}
C {lab_pin.sym} 220 1400 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPA7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l173 sig_type=std_logic lab=T7}
C {lab_pin.sym} 380 1400 0 0 {name=l174 sig_type=std_logic lab=TCB0}
C {lab_pin.sym} 420 1430 0 0 {name=l175 sig_type=std_logic lab=MA3}
C {lab_pin.sym} 420 1400 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l177 sig_type=std_logic lab=MA0}
C {lab_pin.sym} 580 1400 0 0 {name=l178 sig_type=std_logic lab=TCB1}
C {lab_pin.sym} 620 1430 0 0 {name=l179 sig_type=std_logic lab=MB0}
C {lab_pin.sym} 620 1400 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l181 sig_type=std_logic lab=MA0}
C {lab_pin.sym} 780 1400 0 0 {name=l182 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 820 1430 0 0 {name=l183 sig_type=std_logic lab=MB0}
C {lab_pin.sym} 820 1400 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l185 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 980 1400 0 0 {name=l186 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 1020 1430 0 0 {name=l187 sig_type=std_logic lab=MB0}
C {lab_pin.sym} 1020 1400 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l189 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 1180 1400 0 0 {name=l190 sig_type=std_logic lab=TCB1}
C {lab_pin.sym} 1220 1430 0 0 {name=l191 sig_type=std_logic lab=MB0}
C {lab_pin.sym} 1220 1400 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l193 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 1380 1400 0 0 {name=l194 sig_type=std_logic lab=TCB1}
C {lab_pin.sym} 1420 1430 0 0 {name=l195 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 1420 1400 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l197 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 1580 1400 0 0 {name=l198 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 1620 1430 0 0 {name=l199 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 1620 1400 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l201 sig_type=std_logic lab=MA3}
C {lab_pin.sym} 1780 1400 0 0 {name=l202 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 1820 1430 0 0 {name=l203 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 1820 1400 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l205 sig_type=std_logic lab=MA3}
C {lab_pin.sym} 1980 1400 0 0 {name=l206 sig_type=std_logic lab=TCB1}
C {lab_pin.sym} 2020 1430 0 0 {name=l207 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 2020 1400 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=MNC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l209 sig_type=std_logic lab=MB0}
C {lab_pin.sym} 2180 1400 0 0 {name=l210 sig_type=std_logic lab=TCB2}
C {lab_pin.sym} 2220 1430 0 0 {name=l211 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 2220 1400 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l213 sig_type=std_logic lab=MB0}
C {lab_pin.sym} -20 1600 0 0 {name=l214 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 20 1630 0 0 {name=l215 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 20 1600 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l217 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 180 1600 0 0 {name=l218 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 220 1630 0 0 {name=l219 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 220 1600 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l221 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 380 1600 0 0 {name=l222 sig_type=std_logic lab=TCB2}
C {lab_pin.sym} 420 1630 0 0 {name=l223 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 420 1600 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RD1 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l225 sig_type=std_logic lab=D1}
C {lab_pin.sym} 600 1630 0 0 {name=l226 sig_type=std_logic lab=DBOT}
T {divider unit, also the 30 uA bleeder that pulls VWWL down on a falling code} 560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=RD2 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l227 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 1630 0 0 {name=l228 sig_type=std_logic lab=D1}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=RD3 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l229 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1000 1630 0 0 {name=l230 sig_type=std_logic lab=D2}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RD4 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l231 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1200 1630 0 0 {name=l232 sig_type=std_logic lab=D3}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=RD5 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l233 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1400 1630 0 0 {name=l234 sig_type=std_logic lab=D4}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=RD6 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l235 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1600 1630 0 0 {name=l236 sig_type=std_logic lab=D5}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RD7 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l237 sig_type=std_logic lab=D7}
C {lab_pin.sym} 1800 1630 0 0 {name=l238 sig_type=std_logic lab=D6}
C {sg13g2_pr/rppd.sym} 2000 1600 0 0 {name=RD8 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l239 sig_type=std_logic lab=D8}
C {lab_pin.sym} 2000 1630 0 0 {name=l240 sig_type=std_logic lab=D7}
C {sg13g2_pr/rppd.sym} 2200 1600 0 0 {name=RD9 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1570 0 0 {name=l241 sig_type=std_logic lab=D9}
C {lab_pin.sym} 2200 1630 0 0 {name=l242 sig_type=std_logic lab=D8}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RD10 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l243 sig_type=std_logic lab=D10}
C {lab_pin.sym} 0 1830 0 0 {name=l244 sig_type=std_logic lab=D9}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RD11 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l245 sig_type=std_logic lab=D11}
C {lab_pin.sym} 200 1830 0 0 {name=l246 sig_type=std_logic lab=D10}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=RD12 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l247 sig_type=std_logic lab=D12}
C {lab_pin.sym} 400 1830 0 0 {name=l248 sig_type=std_logic lab=D11}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RD13 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l249 sig_type=std_logic lab=D13}
C {lab_pin.sym} 600 1830 0 0 {name=l250 sig_type=std_logic lab=D12}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RD14 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l251 sig_type=std_logic lab=D14}
C {lab_pin.sym} 800 1830 0 0 {name=l252 sig_type=std_logic lab=D13}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RD15 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l253 sig_type=std_logic lab=D15}
C {lab_pin.sym} 1000 1830 0 0 {name=l254 sig_type=std_logic lab=D14}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RD16 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l255 sig_type=std_logic lab=D16}
C {lab_pin.sym} 1200 1830 0 0 {name=l256 sig_type=std_logic lab=D15}
C {sg13g2_pr/rppd.sym} 1400 1800 0 0 {name=RD17 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1770 0 0 {name=l257 sig_type=std_logic lab=D17}
C {lab_pin.sym} 1400 1830 0 0 {name=l258 sig_type=std_logic lab=D16}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RD18 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l259 sig_type=std_logic lab=D18}
C {lab_pin.sym} 1600 1830 0 0 {name=l260 sig_type=std_logic lab=D17}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RD19 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l261 sig_type=std_logic lab=D19}
C {lab_pin.sym} 1800 1830 0 0 {name=l262 sig_type=std_logic lab=D18}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=RD20 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l263 sig_type=std_logic lab=D20}
C {lab_pin.sym} 2000 1830 0 0 {name=l264 sig_type=std_logic lab=D19}
C {sg13g2_pr/rppd.sym} 2200 1800 0 0 {name=RD21 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1770 0 0 {name=l265 sig_type=std_logic lab=D21}
C {lab_pin.sym} 2200 1830 0 0 {name=l266 sig_type=std_logic lab=D20}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RD22 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l267 sig_type=std_logic lab=D22}
C {lab_pin.sym} 0 2030 0 0 {name=l268 sig_type=std_logic lab=D21}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=RD23 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1970 0 0 {name=l269 sig_type=std_logic lab=D23}
C {lab_pin.sym} 200 2030 0 0 {name=l270 sig_type=std_logic lab=D22}
C {sg13g2_pr/rppd.sym} 400 2000 0 0 {name=RD24 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1970 0 0 {name=l271 sig_type=std_logic lab=D24}
C {lab_pin.sym} 400 2030 0 0 {name=l272 sig_type=std_logic lab=D23}
C {sg13g2_pr/rppd.sym} 600 2000 0 0 {name=RD25 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l273 sig_type=std_logic lab=D25}
C {lab_pin.sym} 600 2030 0 0 {name=l274 sig_type=std_logic lab=D24}
C {sg13g2_pr/rppd.sym} 800 2000 0 0 {name=RD26 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1970 0 0 {name=l275 sig_type=std_logic lab=D26}
C {lab_pin.sym} 800 2030 0 0 {name=l276 sig_type=std_logic lab=D25}
C {sg13g2_pr/rppd.sym} 1000 2000 0 0 {name=RD27 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1970 0 0 {name=l277 sig_type=std_logic lab=D27}
C {lab_pin.sym} 1000 2030 0 0 {name=l278 sig_type=std_logic lab=D26}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 {name=RD28 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l279 sig_type=std_logic lab=D28}
C {lab_pin.sym} 1200 2030 0 0 {name=l280 sig_type=std_logic lab=D27}
C {sg13g2_pr/rppd.sym} 1400 2000 0 0 {name=RD29 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1970 0 0 {name=l281 sig_type=std_logic lab=D29}
C {lab_pin.sym} 1400 2030 0 0 {name=l282 sig_type=std_logic lab=D28}
C {sg13g2_pr/rppd.sym} 1600 2000 0 0 {name=RD30 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l283 sig_type=std_logic lab=D30}
C {lab_pin.sym} 1600 2030 0 0 {name=l284 sig_type=std_logic lab=D29}
C {sg13g2_pr/rppd.sym} 1800 2000 0 0 {name=RD31 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l285 sig_type=std_logic lab=D31}
C {lab_pin.sym} 1800 2030 0 0 {name=l286 sig_type=std_logic lab=D30}
C {sg13g2_pr/rppd.sym} 2000 2000 0 0 {name=RD32 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l287 sig_type=std_logic lab=D32}
C {lab_pin.sym} 2000 2030 0 0 {name=l288 sig_type=std_logic lab=D31}
C {sg13g2_pr/rppd.sym} 2200 2000 0 0 {name=RD33 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1970 0 0 {name=l289 sig_type=std_logic lab=D33}
C {lab_pin.sym} 2200 2030 0 0 {name=l290 sig_type=std_logic lab=D32}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RD34 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l291 sig_type=std_logic lab=D34}
C {lab_pin.sym} 0 2230 0 0 {name=l292 sig_type=std_logic lab=D33}
C {sg13g2_pr/rppd.sym} 200 2200 0 0 {name=RD35 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2170 0 0 {name=l293 sig_type=std_logic lab=D35}
C {lab_pin.sym} 200 2230 0 0 {name=l294 sig_type=std_logic lab=D34}
C {sg13g2_pr/rppd.sym} 400 2200 0 0 {name=RD36 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2170 0 0 {name=l295 sig_type=std_logic lab=D36}
C {lab_pin.sym} 400 2230 0 0 {name=l296 sig_type=std_logic lab=D35}
C {sg13g2_pr/rppd.sym} 600 2200 0 0 {name=RD37 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2170 0 0 {name=l297 sig_type=std_logic lab=D37}
C {lab_pin.sym} 600 2230 0 0 {name=l298 sig_type=std_logic lab=D36}
C {sg13g2_pr/rppd.sym} 800 2200 0 0 {name=RD38 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2170 0 0 {name=l299 sig_type=std_logic lab=D38}
C {lab_pin.sym} 800 2230 0 0 {name=l300 sig_type=std_logic lab=D37}
C {sg13g2_pr/rppd.sym} 1000 2200 0 0 {name=RD39 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2170 0 0 {name=l301 sig_type=std_logic lab=D39}
C {lab_pin.sym} 1000 2230 0 0 {name=l302 sig_type=std_logic lab=D38}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 {name=RD40 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l303 sig_type=std_logic lab=D40}
C {lab_pin.sym} 1200 2230 0 0 {name=l304 sig_type=std_logic lab=D39}
C {sg13g2_pr/rppd.sym} 1400 2200 0 0 {name=RD41 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2170 0 0 {name=l305 sig_type=std_logic lab=D41}
C {lab_pin.sym} 1400 2230 0 0 {name=l306 sig_type=std_logic lab=D40}
C {sg13g2_pr/rppd.sym} 1600 2200 0 0 {name=RD42 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2170 0 0 {name=l307 sig_type=std_logic lab=D42}
C {lab_pin.sym} 1600 2230 0 0 {name=l308 sig_type=std_logic lab=D41}
C {sg13g2_pr/rppd.sym} 1800 2200 0 0 {name=RD43 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2170 0 0 {name=l309 sig_type=std_logic lab=D43}
C {lab_pin.sym} 1800 2230 0 0 {name=l310 sig_type=std_logic lab=D42}
C {sg13g2_pr/rppd.sym} 2000 2200 0 0 {name=RD44 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2170 0 0 {name=l311 sig_type=std_logic lab=D44}
C {lab_pin.sym} 2000 2230 0 0 {name=l312 sig_type=std_logic lab=D43}
C {sg13g2_pr/rppd.sym} 2200 2200 0 0 {name=RD45 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2170 0 0 {name=l313 sig_type=std_logic lab=D45}
C {lab_pin.sym} 2200 2230 0 0 {name=l314 sig_type=std_logic lab=D44}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RD46 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l315 sig_type=std_logic lab=D46}
C {lab_pin.sym} 0 2430 0 0 {name=l316 sig_type=std_logic lab=D45}
C {sg13g2_pr/rppd.sym} 200 2400 0 0 {name=RD47 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2370 0 0 {name=l317 sig_type=std_logic lab=D47}
C {lab_pin.sym} 200 2430 0 0 {name=l318 sig_type=std_logic lab=D46}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RD48 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l319 sig_type=std_logic lab=D48}
C {lab_pin.sym} 400 2430 0 0 {name=l320 sig_type=std_logic lab=D47}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=RD49 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l321 sig_type=std_logic lab=D49}
C {lab_pin.sym} 600 2430 0 0 {name=l322 sig_type=std_logic lab=D48}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RD50 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l323 sig_type=std_logic lab=FBD}
C {lab_pin.sym} 800 2430 0 0 {name=l324 sig_type=std_logic lab=D49}
C {sg13g2_pr/rppd.sym} 1000 2400 0 0 {name=RD51 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2370 0 0 {name=l325 sig_type=std_logic lab=D51}
C {lab_pin.sym} 1000 2430 0 0 {name=l326 sig_type=std_logic lab=FBD}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=RD52 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l327 sig_type=std_logic lab=D52}
C {lab_pin.sym} 1200 2430 0 0 {name=l328 sig_type=std_logic lab=D51}
C {sg13g2_pr/rppd.sym} 1400 2400 0 0 {name=RD53 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2370 0 0 {name=l329 sig_type=std_logic lab=D53}
C {lab_pin.sym} 1400 2430 0 0 {name=l330 sig_type=std_logic lab=D52}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RD54 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l331 sig_type=std_logic lab=D54}
C {lab_pin.sym} 1600 2430 0 0 {name=l332 sig_type=std_logic lab=D53}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RD55 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l333 sig_type=std_logic lab=D55}
C {lab_pin.sym} 1800 2430 0 0 {name=l334 sig_type=std_logic lab=D54}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=RD56 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l335 sig_type=std_logic lab=D56}
C {lab_pin.sym} 2000 2430 0 0 {name=l336 sig_type=std_logic lab=D55}
C {sg13g2_pr/rppd.sym} 2200 2400 0 0 {name=RD57 w=2e-6 l=4.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2370 0 0 {name=l337 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2200 2430 0 0 {name=l338 sig_type=std_logic lab=D56}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MSWD l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l339 sig_type=std_logic lab=DBOT}
C {lab_pin.sym} -20 2600 0 0 {name=l340 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2630 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l342 sig_type=std_logic lab=VSS}
T {divider off in standby} -40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MB0 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l343 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 2600 0 0 {name=l344 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 2630 0 0 {name=l345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {bias diode, 8 um2 to match the tail} 160 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MBEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l347 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 2600 0 0 {name=l348 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 2630 0 0 {name=l349 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 2600 0 0 {name=l350 sig_type=std_logic lab=VSS}
T {mirror gate switch} 360 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l351 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 2600 0 0 {name=l352 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 2630 0 0 {name=l353 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=l354 sig_type=std_logic lab=VSS}
T {tail off in standby} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l355 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 2600 0 0 {name=l356 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 2630 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2600 0 0 {name=l358 sig_type=std_logic lab=VSS}
T {tail 5 uA, Vds >= 0.3 V at code 0, ss} 760 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l359 sig_type=std_logic lab=OD}
C {lab_pin.sym} 980 2600 0 0 {name=l360 sig_type=std_logic lab=FBD}
C {lab_pin.sym} 1020 2630 0 0 {name=l361 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 2600 0 0 {name=l362 sig_type=std_logic lab=VSS}
T {input pair, W.L = 8 um2 for offset; FBD on the diode side} 960 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l363 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 2600 0 0 {name=l364 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1220 2630 0 0 {name=l365 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 2600 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2600 0 0 {name=M3 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 0 {name=l367 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2600 0 0 {name=l368 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1420 2630 0 0 {name=l369 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1420 2600 0 0 {name=l370 sig_type=std_logic lab=VDD}
T {mirror load, 8 um2, wide so OD sits near PG} 1360 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=M4 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l371 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2600 0 0 {name=l372 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1620 2630 0 0 {name=l373 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 2600 0 0 {name=l374 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MPASS l=0.13u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 2600 0 0 {name=l376 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 2630 0 0 {name=l377 sig_type=std_logic lab=VWWL}
C {lab_pin.sym} 1820 2600 0 0 {name=l378 sig_type=std_logic lab=VDD}
T {pass, 35 uA with 76 mV across it at ss -40 C, code 7} 1760 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MPGUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 0 {name=l379 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2600 0 0 {name=l380 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 2630 0 0 {name=l381 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 2600 0 0 {name=l382 sig_type=std_logic lab=VDD}
T {pass off in standby} 1960 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2600 0 0 {name=MVDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2570 0 0 {name=l383 sig_type=std_logic lab=VWWL}
C {lab_pin.sym} 2180 2600 0 0 {name=l384 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 2630 0 0 {name=l385 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2600 0 0 {name=l386 sig_type=std_logic lab=VSS}
T {rail to VSS in standby} 2160 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MREP l=0.13u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l388 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 20 2830 0 0 {name=l389 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 20 2800 0 0 {name=l390 sig_type=std_logic lab=VDD}
T {pass replica at about 1/150 of its current density} -40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MCL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l391 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 180 2800 0 0 {name=l392 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 220 2830 0 0 {name=l393 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 220 2800 0 0 {name=l394 sig_type=std_logic lab=VDD}
T {level shift, replica of the clamp} 160 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MCLB l=2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l395 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 380 2800 0 0 {name=l396 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 2830 0 0 {name=l397 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2800 0 0 {name=l398 sig_type=std_logic lab=VSS}
T {0.1 uA from the bias} 360 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MCL2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l399 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 2800 0 0 {name=l400 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 620 2830 0 0 {name=l401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2800 0 0 {name=l402 sig_type=std_logic lab=VDD}
T {clamps PG near VREP, so a falling code does not leave PG at VDD} 560 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=MCLUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2800 0 0 {name=l404 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 2830 0 0 {name=l405 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 820 2800 0 0 {name=l406 sig_type=std_logic lab=VDD}
T {clamp off in standby} 760 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2800 0 0 {name=CL0 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2770 0 0 {name=l407 sig_type=std_logic lab=VWWL}
C {lab_pin.sym} 1000 2830 0 0 {name=l408 sig_type=std_logic lab=VSS}
T {rail reservoir, 6 pF holds a row write to 6 mV} 960 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=CL1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l409 sig_type=std_logic lab=VWWL}
C {lab_pin.sym} 1200 2830 0 0 {name=l410 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 2800 0 0 {name=CL2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2770 0 0 {name=l411 sig_type=std_logic lab=VWWL}
C {lab_pin.sym} 1400 2830 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2800 0 0 {name=CL3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2770 0 0 {name=l413 sig_type=std_logic lab=VWWL}
C {lab_pin.sym} 1600 2830 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 2800 0 0 {name=RZ w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2770 0 0 {name=l415 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1800 2830 0 0 {name=l416 sig_type=std_logic lab=PGZ}
T {nulling resistor 4.2k, moves the right-half-plane zero, +12 deg} 1760 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2800 0 0 {name=CC0 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2770 0 0 {name=l417 sig_type=std_logic lab=PGZ}
C {lab_pin.sym} 2000 2830 0 0 {name=l418 sig_type=std_logic lab=VWWL}
T {Miller compensation 1.5 pF} 1960 2850 0 0 0.2 0.2 {}
