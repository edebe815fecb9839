* two cells, flat, as Magic extracts them
.subckt bitcol WWL0 WWL1 RWL0 RWL1 WBL WBLB RBL VDD VSS
X0 VDD qb1 q1 VDD sg13_lv_pmos ad=88f pd=0.84u as=0.136p ps=1.48u w=0.4u l=0.6u
X1 x0_rs RWL0 RBL VSS sg13_lv_nmos w=0.2u l=0.13u
X2 qb0 q0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X3 q1 WWL1 WBL VSS sg13_lv_nmos w=0.2u l=0.13u
X4 VSS qb0 q0 VSS sg13_lv_nmos w=0.2u l=0.13u
X5 qb0 q0 VDD VDD sg13_lv_pmos w=0.4u l=0.6u
X6 WBLB WWL0 qb0 VSS sg13_lv_nmos w=0.2u l=0.13u
X7 VSS qb1 x1_rs VSS sg13_lv_nmos w=0.2u l=0.13u
X8 q0 qb0 VDD VDD sg13_lv_pmos
+ w=0.4u l=0.6u
X9 RBL RWL1 x1_rs VSS sg13_lv_nmos w=0.2u l=0.13u
X10 q1 qb1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X11 WBL WWL0 q0 VSS sg13_lv_nmos w=0.2u l=0.13u
X12 VDD q1 qb1 VDD sg13_lv_pmos w=0.4u l=0.6u
X13 qb1 q1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X14 x0_rs qb0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X15 qb1 WWL1 WBLB VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 RBL RWL0 1.65e-16
Cw1 WBL q0 2.1e-17
Cw2 VSS qb1 2.78e-16
.ends
