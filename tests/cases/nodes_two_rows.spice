* two cells of the column in the form Magic extracts them, with capacitors chosen for the tests
.subckt bitcol WWL0 WWL1 RWL0 RWL1 WBL WBLB RBL VDD VSS
X0 VDD qb1 q1 VDD sg13_lv_pmos w=0.4u l=0.6u
X1 x0_rs RWL0 RBL VSS sg13_lv_nmos w=0.2u l=0.13u
X2 qb0 q0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X3 q1 WWL1 WBL VSS sg13_lv_nmos w=0.2u l=0.13u
X4 VSS qb0 q0 VSS sg13_lv_nmos w=0.2u l=0.13u
X5 qb0 q0 VDD VDD sg13_lv_pmos w=0.4u l=0.6u
X6 WBLB WWL0 qb0 VSS sg13_lv_nmos w=0.2u l=0.13u
X7 VSS qb1 x1_rs VSS sg13_lv_nmos w=0.2u l=0.13u
X8 q0 qb0 VDD VDD sg13_lv_pmos w=0.4u l=0.6u
X9 RBL RWL1 x1_rs VSS sg13_lv_nmos w=0.2u l=0.13u
X10 q1 qb1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X11 WBL WWL0 q0 VSS sg13_lv_nmos w=0.2u l=0.13u
X12 VDD q1 qb1 VDD sg13_lv_pmos w=0.4u l=0.6u
X13 qb1 q1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X14 x0_rs qb0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X15 qb1 WWL1 WBLB VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 RBL q0 4e-18
Cw1 RBL qb0 2.6e-17
Cw2 RBL q1 5e-18
Cw3 RBL qb1 3e-17
Cw4 RBL x1_rs 3.4e-18
Cw5 RWL0 q0 1.4e-17
Cw6 RWL0 qb0 4e-17
Cw7 RWL0 qb1 8e-18
Cw8 RWL1 q1 2e-17
Cw9 RWL1 qb1 4e-17
Cw10 RWL1 x1_rs 2e-18
Cw11 VDD q0 2.5e-16
Cw12 VDD q1 3e-16
Cw13 VDD qb0 2.1e-16
Cw14 VDD qb1 2.5e-16
Cw15 VSS q0 1.3e-16
Cw16 VSS q1 2e-16
Cw17 VSS qb0 2.8e-16
Cw18 VSS qb1 2.8e-16
Cw19 VSS x1_rs 1.8e-18
Cw20 WBL q0 1.3e-16
Cw21 WBL q1 1.5e-16
Cw22 WBLB qb0 1.8e-16
Cw23 WBLB qb1 1.7e-16
Cw24 WWL1 qb1 6e-17
Cw25 q0 q1 1.5e-17
Cw26 q0 qb0 3.9e-16
Cw27 q1 qb1 3.5e-16
Cw28 qb0 qb1 1e-17
Cw29 qb1 x1_rs 2e-18
.ends
