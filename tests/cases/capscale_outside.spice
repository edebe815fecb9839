* made by hand for tests/capscale.test: the column between a sense stage, a subcircuit whose
* name starts with bitcol and top-level capacitors, none of which may change
.subckt sense PCHB QLE RBLDN RBL Q VDD VSS
XMp RBL PCHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
C1 RBL VSS 2f
.ends
.subckt bitcol WWL0 RWL0 WBL WBLB RBL VDD VSS
X0 q0 WWL0 WBL VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 RBL RWL0 1e-16
.ends bitcol
.subckt bitcolumn A B
Cw0 A B 3e-16
.ends
C9 rbl 0 3e-15
Cq q 0 5f
