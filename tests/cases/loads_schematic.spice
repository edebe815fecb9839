* the schematic column's form: wire estimates as the kit's cparasitic, typed for the tests
.subckt bitcol WWL0 WWL1 WWL2 RWL0 RWL1 RWL2 WBL WBLB RBL VDD VSS
x1 WWL1 RWL1 WBL WBLB RBL Q1 QB1 VDD VSS bitcell
Xcw1 WWL1 VSS cparasitic C=1.5e-15
Xcr1 RWL1 VSS cparasitic C=9e-16
Xcwbl WBL VSS cparasitic C=2e-14
Xcwblb WBLB VSS cparasitic C=2.1e-14
Xcrbl RBL VSS cparasitic C=1.05e-14
.ends
