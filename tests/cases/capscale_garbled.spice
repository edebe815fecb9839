* made by hand for tests/capscale.test: a capacitor with a multiplier, which the scaling
* cannot read and must refuse
.subckt bitcol WWL0 RWL0 WBL WBLB RBL VDD VSS
X0 q0 WWL0 WBL VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 RBL RWL0 1e-16
Cw1 q0 VSS 2e-16 m=2
.ends bitcol
