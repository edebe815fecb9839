* three cells of a column in the form Magic extracts them, typed with capacitors chosen for the tests
.subckt bitcol WWL0 WWL1 WWL2 RWL0 RWL1 RWL2 WBL WBLB RBL VDD VSS
X0 q1 WWL1 WBL VSS sg13_lv_nmos w=0.2u l=0.13u
X1 qb1 WWL1 WBLB VSS sg13_lv_nmos w=0.2u l=0.13u
X2 RBL RWL1 x1_rs VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 VSS WWL1 6e-16
Cw1 WWL0 WWL1 2.5e-16
Cw2 WWL1 WWL2 2.5e-16
Cw3 RWL1 WWL1 2.6e-16
Cw4 WWL1 q1 4e-17
Cw5 VSS RWL1 4e-16
Cw6 RWL1 RBL 1.5e-16
Cw7 RWL0 RWL1 2e-17
Cw8 VSS WBL 1.2e-14
Cw9 WBL q1 1.3e-16
Cw10 VSS WBLB 1.1e-14
Cw11 VSS RBL 9e-15
Cw12 VSS WWL0 5e-16
Cw13 VSS RWL2 3e-16
Cw14 WWL0 WWL1 1e-17
.ends
