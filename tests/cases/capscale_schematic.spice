* made by hand for tests/capscale.test: a column as the schematic has it, with its wire
* loads as kit capacitors and no plain capacitor
.subckt bitcol WWL0 RWL0 WBL WBLB RBL VDD VSS
X0 q0 WWL0 WBL VSS sg13_lv_nmos w=0.2u l=0.13u
xcw0 RBL VSS cparasitic c=10f
.ends
