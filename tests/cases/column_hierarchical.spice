* two cells, as xschem writes the schematic column
.subckt bitcol WWL0 WWL1 RWL0 RWL1 WBL WBLB RBL VDD VSS
x0 WWL0 RWL0 WBL WBLB RBL Q0 QB0 VDD VSS bitcell
Xcw0 WWL0 VSS cparasitic C=4e-16
x1 WWL1 RWL1 WBL WBLB RBL Q1 QB1 VDD VSS bitcell
Xcw1 WWL1 VSS cparasitic C=4e-16
Xcb WBL VSS cparasitic C=2e-15
.ends

.subckt bitcell WWL RWL WBL WBLB RBL Q QB VDD VSS
*.PININFO WWL:I RWL:I WBL:B WBLB:B RBL:B Q:B QB:B VDD:B VSS:B
XM1 Q QB VDD VDD sg13_lv_pmos w=0.40u l=0.60u ng=1 m=1
XM2 Q QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XM3 QB Q VDD VDD sg13_lv_pmos w=0.40u l=0.60u ng=1 m=1
XM4 QB Q VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XM5 WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XM6 WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XM7 rs QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XM8 RBL RWL rs VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
.ends
