v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p_PCHB lab=PCHB}
C {ipin.sym} -400 80 0 0 {name=p_QLE lab=QLE}
C {ipin.sym} -400 100 0 0 {name=p_RBLDN lab=RBLDN}
C {iopin.sym} -400 120 0 0 {name=p_RBL lab=RBL}
C {opin.sym} -400 160 0 0 {name=p_Q lab=Q}
C {iopin.sym} -400 200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_b sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_x sig_type=std_logic lab=VDD}
T {precharge} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l_M2_b sig_type=std_logic lab=rblb}
C {lab_pin.sym} 380 0 0 0 {name=l_M2_g sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 0 0 1 {name=l_M2_x sig_type=std_logic lab=VDD}
T {wide PMOS and long NMOS raise the trip point, 0.49 VDD at ss -40 C and 0.56 VDD at ff} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M3 l=0.30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_M3_t sig_type=std_logic lab=rblb}
C {lab_pin.sym} 420 230 0 1 {name=l_M3_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l_M3_g sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 200 0 1 {name=l_M3_x sig_type=std_logic lab=VSS}
T {wide PMOS and long NMOS raise the trip point, 0.49 VDD at ss -40 C and 0.56 VDD at ff} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=1.00u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M4_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l_M4_b sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 200 0 0 {name=l_M4_g sig_type=std_logic lab=rblb}
C {lab_pin.sym} 20 200 0 1 {name=l_M4_x sig_type=std_logic lab=VDD}
T {weak keeper holds RBL against 15 leaking cells and loses to one read current} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l_M5_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l_M5_b sig_type=std_logic lab=qleb}
C {lab_pin.sym} 780 0 0 0 {name=l_M5_g sig_type=std_logic lab=QLE}
C {lab_pin.sym} 820 0 0 1 {name=l_M5_x sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_M6_t sig_type=std_logic lab=qleb}
C {lab_pin.sym} 820 230 0 1 {name=l_M6_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l_M6_g sig_type=std_logic lab=QLE}
C {lab_pin.sym} 820 200 0 1 {name=l_M6_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M7_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l_M7_b sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1180 0 0 0 {name=l_M7_g sig_type=std_logic lab=rblb}
C {lab_pin.sym} 1220 0 0 1 {name=l_M7_x sig_type=std_logic lab=VDD}
T {latch input, open while QLE is high} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_M8_t sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1220 230 0 1 {name=l_M8_b sig_type=std_logic lab=QS}
C {lab_pin.sym} 1180 200 0 0 {name=l_M8_g sig_type=std_logic lab=qleb}
C {lab_pin.sym} 1220 200 0 1 {name=l_M8_x sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l_M9_t sig_type=std_logic lab=QS}
C {lab_pin.sym} 1220 430 0 1 {name=l_M9_b sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1180 400 0 0 {name=l_M9_g sig_type=std_logic lab=QLE}
C {lab_pin.sym} 1220 400 0 1 {name=l_M9_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l_M10_t sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1220 630 0 1 {name=l_M10_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l_M10_g sig_type=std_logic lab=rblb}
C {lab_pin.sym} 1220 600 0 1 {name=l_M10_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_M11_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l_M11_b sig_type=std_logic lab=qsb}
C {lab_pin.sym} 1580 0 0 0 {name=l_M11_g sig_type=std_logic lab=QS}
C {lab_pin.sym} 1620 0 0 1 {name=l_M11_x sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l_M12_t sig_type=std_logic lab=qsb}
C {lab_pin.sym} 1620 230 0 1 {name=l_M12_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l_M12_g sig_type=std_logic lab=QS}
C {lab_pin.sym} 1620 200 0 1 {name=l_M12_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l_M13_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l_M13_b sig_type=std_logic lab=fb_p}
C {lab_pin.sym} 1980 0 0 0 {name=l_M13_g sig_type=std_logic lab=qsb}
C {lab_pin.sym} 2020 0 0 1 {name=l_M13_x sig_type=std_logic lab=VDD}
T {latch feedback, holds while QLE is low} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l_M14_t sig_type=std_logic lab=fb_p}
C {lab_pin.sym} 2020 230 0 1 {name=l_M14_b sig_type=std_logic lab=QS}
C {lab_pin.sym} 1980 200 0 0 {name=l_M14_g sig_type=std_logic lab=QLE}
C {lab_pin.sym} 2020 200 0 1 {name=l_M14_x sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l_M15_t sig_type=std_logic lab=QS}
C {lab_pin.sym} 2020 430 0 1 {name=l_M15_b sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 1980 400 0 0 {name=l_M15_g sig_type=std_logic lab=qleb}
C {lab_pin.sym} 2020 400 0 1 {name=l_M15_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l_M16_t sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 2020 630 0 1 {name=l_M16_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l_M16_g sig_type=std_logic lab=qsb}
C {lab_pin.sym} 2020 600 0 1 {name=l_M16_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M17 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l_M17_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=l_M17_b sig_type=std_logic lab=Q}
C {lab_pin.sym} 2380 0 0 0 {name=l_M17_g sig_type=std_logic lab=qsb}
C {lab_pin.sym} 2420 0 0 1 {name=l_M17_x sig_type=std_logic lab=VDD}
T {output drives 5 fF and the next inverter} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M18 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l_M18_t sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 230 0 1 {name=l_M18_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 200 0 0 {name=l_M18_g sig_type=std_logic lab=qsb}
C {lab_pin.sym} 2420 200 0 1 {name=l_M18_x sig_type=std_logic lab=VSS}
T {output drives 5 fF and the next inverter} 2460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M19 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M19_t sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 430 0 1 {name=l_M19_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l_M19_g sig_type=std_logic lab=RBLDN}
C {lab_pin.sym} 20 400 0 1 {name=l_M19_x sig_type=std_logic lab=VSS}
T {standby pull-down, holds RBL at VSS; at the width of least leakage, off like one cell in operation} 60 380 0 0 0.2 0.2 {}
