* made by hand for tests/capscale.test: two cells of the column in the form Magic extracts
* them, with four capacitors in the notations the parser accepts
.subckt bitcol WWL0 WWL1 RWL0 RWL1 WBL WBLB RBL VDD VSS
X0 VDD qb1 q1 VDD sg13_lv_pmos ad=87.99999f pd=0.84u as=0.136p ps=1.48u w=0.4u l=0.6u pre_layout=0
X1 x0_rs RWL0 RBL VSS sg13_lv_nmos ad=35f pd=0.55u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X2 q0 WWL0 WBL VSS sg13_lv_nmos ad=70.99999f pd=0.86u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
Cw0 RBL RWL0 1.6449e-16
Cw1 q0 qb0 2.5e-16
Cw2 WBL VSS 0.5fF
Cw3 q1 VSS 40a
.ends bitcol
