* made by hand for tests/capscale.test: cells without the column
.subckt sense PCHB QLE RBLDN RBL Q VDD VSS
XMp RBL PCHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
C1 RBL VSS 2f
.ends
Cq q 0 5f
