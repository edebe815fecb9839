v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p_WWE lab=WWE}
C {ipin.sym} -400 80 0 0 {name=p_PL lab=PL}
C {ipin.sym} -400 120 0 0 {name=p_PH lab=PH}
C {iopin.sym} -400 160 0 0 {name=p_VWWL lab=VWWL}
C {opin.sym} -400 200 0 0 {name=p_WWL lab=WWL}
C {iopin.sym} -400 240 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_b sig_type=std_logic lab=WB}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=WWE}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_x sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_M2_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l_M2_b sig_type=std_logic lab=WB}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_g sig_type=std_logic lab=PL}
C {lab_pin.sym} 220 0 0 1 {name=l_M2_x sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M3_t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l_M3_b sig_type=std_logic lab=WB}
C {lab_pin.sym} 380 0 0 0 {name=l_M3_g sig_type=std_logic lab=PH}
C {lab_pin.sym} 420 0 0 1 {name=l_M3_x sig_type=std_logic lab=VDD}
T {row NAND3 on VDD} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M4_t sig_type=std_logic lab=WB}
C {lab_pin.sym} 20 230 0 1 {name=l_M4_b sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 200 0 0 {name=l_M4_g sig_type=std_logic lab=WWE}
C {lab_pin.sym} 20 200 0 1 {name=l_M4_x sig_type=std_logic lab=VSS}
T {enable next to the output} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M5_t sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 430 0 1 {name=l_M5_b sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 400 0 0 {name=l_M5_g sig_type=std_logic lab=PL}
C {lab_pin.sym} 20 400 0 1 {name=l_M5_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_M6_t sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 630 0 1 {name=l_M6_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l_M6_g sig_type=std_logic lab=PH}
C {lab_pin.sym} 20 600 0 1 {name=l_M6_x sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l_M7_t sig_type=std_logic lab=VWWL}
C {lab_pin.sym} 820 30 0 1 {name=l_M7_b sig_type=std_logic lab=WWL}
C {lab_pin.sym} 780 0 0 0 {name=l_M7_g sig_type=std_logic lab=WB}
C {lab_pin.sym} 820 0 0 1 {name=l_M7_x sig_type=std_logic lab=VDD}
T {source on VWWL, body on VDD, so a VDD gate keeps it off} 860 -40 0 0 0.2 0.2 {}
T {2u pull-up: 32 access gates and 24.4 fF of wire (1.53 fF a cell, extraction at 8515387)} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_M8_t sig_type=std_logic lab=WWL}
C {lab_pin.sym} 820 230 0 1 {name=l_M8_b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l_M8_g sig_type=std_logic lab=WB}
C {lab_pin.sym} 820 200 0 1 {name=l_M8_x sig_type=std_logic lab=VSS}
