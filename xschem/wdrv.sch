v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p_PCHB lab=PCHB}
C {ipin.sym} -400 80 0 0 {name=p_WEN lab=WEN}
C {ipin.sym} -400 120 0 0 {name=p_D lab=D}
C {iopin.sym} -400 160 0 0 {name=p_WBL lab=WBL}
C {iopin.sym} -400 200 0 0 {name=p_WBLB lab=WBLB}
C {iopin.sym} -400 240 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_b sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_x sig_type=std_logic lab=VDD}
T {precharge} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l_M2_b sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 380 0 0 0 {name=l_M2_g sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 420 0 0 1 {name=l_M2_x sig_type=std_logic lab=VDD}
T {precharge} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l_M3_t sig_type=std_logic lab=WBL}
C {lab_pin.sym} 820 30 0 1 {name=l_M3_b sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 780 0 0 0 {name=l_M3_g sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 820 0 0 1 {name=l_M3_x sig_type=std_logic lab=VDD}
T {equalizer} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M4_t sig_type=std_logic lab=WBL}
C {lab_pin.sym} 20 230 0 1 {name=l_M4_b sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l_M4_g sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 200 0 1 {name=l_M4_x sig_type=std_logic lab=VSS}
T {wide stack keeps the low bitline near 0 V against the cell current} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M5_t sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 430 0 1 {name=l_M5_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l_M5_g sig_type=std_logic lab=WEN}
C {lab_pin.sym} 20 400 0 1 {name=l_M5_x sig_type=std_logic lab=VSS}
T {byte enable} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_M6_t sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 420 230 0 1 {name=l_M6_b sig_type=std_logic lab=midb}
C {lab_pin.sym} 380 200 0 0 {name=l_M6_g sig_type=std_logic lab=D}
C {lab_pin.sym} 420 200 0 1 {name=l_M6_x sig_type=std_logic lab=VSS}
T {wide stack keeps the low bitline near 0 V against the cell current} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M7 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l_M7_t sig_type=std_logic lab=midb}
C {lab_pin.sym} 420 430 0 1 {name=l_M7_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l_M7_g sig_type=std_logic lab=WEN}
C {lab_pin.sym} 420 400 0 1 {name=l_M7_x sig_type=std_logic lab=VSS}
T {byte enable} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_M8_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l_M8_b sig_type=std_logic lab=DB}
C {lab_pin.sym} 780 200 0 0 {name=l_M8_g sig_type=std_logic lab=D}
C {lab_pin.sym} 820 200 0 1 {name=l_M8_x sig_type=std_logic lab=VDD}
T {data inverter} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l_M9_t sig_type=std_logic lab=DB}
C {lab_pin.sym} 820 430 0 1 {name=l_M9_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l_M9_g sig_type=std_logic lab=D}
C {lab_pin.sym} 820 400 0 1 {name=l_M9_x sig_type=std_logic lab=VSS}
T {data inverter} 860 380 0 0 0.2 0.2 {}
