v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p_WWL lab=WWL}
C {ipin.sym} -400 80 0 0 {name=p_RWL lab=RWL}
C {iopin.sym} -400 120 0 0 {name=p_WBL lab=WBL}
C {iopin.sym} -400 160 0 0 {name=p_WBLB lab=WBLB}
C {iopin.sym} -400 200 0 0 {name=p_RBL lab=RBL}
C {iopin.sym} -400 240 0 0 {name=p_Q lab=Q}
C {iopin.sym} -400 280 0 0 {name=p_QB lab=QB}
C {iopin.sym} -400 320 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.60u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_b sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_x sig_type=std_logic lab=VDD}
T {long pull-up puts the worst of 256 cells at 0.78 VDD, tt 1.08 V -40 C} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M2_t sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 230 0 1 {name=l_M2_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l_M2_g sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 200 0 1 {name=l_M2_x sig_type=std_logic lab=VSS}
T {pull-down at the width of least leakage, aged HS-SNM still 170 mV at fs code 7} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.60u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M3_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l_M3_b sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l_M3_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 0 0 1 {name=l_M3_x sig_type=std_logic lab=VDD}
T {long pull-up puts the worst of 256 cells at 0.78 VDD, tt 1.08 V -40 C} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_M4_t sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 230 0 1 {name=l_M4_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l_M4_g sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 200 0 1 {name=l_M4_x sig_type=std_logic lab=VSS}
T {pull-down at the width of least leakage, aged HS-SNM still 170 mV at fs code 7} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M5_t sig_type=std_logic lab=WBL}
C {lab_pin.sym} 20 430 0 1 {name=l_M5_b sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 400 0 0 {name=l_M5_g sig_type=std_logic lab=WWL}
C {lab_pin.sym} 20 400 0 1 {name=l_M5_x sig_type=std_logic lab=VSS}
T {minimum L, NMOS leakage rises with L in this kit} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M6 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l_M6_t sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 420 430 0 1 {name=l_M6_b sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 400 0 0 {name=l_M6_g sig_type=std_logic lab=WWL}
C {lab_pin.sym} 420 400 0 1 {name=l_M6_x sig_type=std_logic lab=VSS}
T {minimum L, NMOS leakage rises with L in this kit} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M7 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l_M7_t sig_type=std_logic lab=rs}
C {lab_pin.sym} 820 430 0 1 {name=l_M7_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l_M7_g sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 400 0 1 {name=l_M7_x sig_type=std_logic lab=VSS}
T {read stack gives 25 uA at ss -40 C} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_M8_t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 820 230 0 1 {name=l_M8_b sig_type=std_logic lab=rs}
C {lab_pin.sym} 780 200 0 0 {name=l_M8_g sig_type=std_logic lab=RWL}
C {lab_pin.sym} 820 200 0 1 {name=l_M8_x sig_type=std_logic lab=VSS}
T {read stack gives 25 uA at ss -40 C} 860 180 0 0 0.2 0.2 {}
