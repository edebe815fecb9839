* osamar: 256-bit 8T SRAM macro, 16 rows by 16 columns, two byte-write enables a row

.subckt osamar VDD VSS CLK EN IBIAS TCODE0 TCODE1 TCODE2 A0 A1 A2 A3 WE RE BWE0 BWE1
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* control and input latches
xctrl CLK EN A0 A1 A2 A3 WE RE BWE0 BWE1
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 TCODE0 TCODE1 TCODE2
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ TL0 TL1 TL2 PCHB WWE RWE WEN0 WEN1 QLE RBLDN VDD VSS ctrl

* write wordline level, sensed at the far end of the rail
xgen EN IBIAS TL0 TL1 TL2 VWWL_GEN VWWL VDD VSS wwlgen

* rail along the 16 rows: 40 um of Metal2, 1 um wide, at the PDK's high-end 0.103 ohm/sq
* and 0.2 fF/um, so 4.1 ohm and 8 fF in four sections
rrail1 VWWL_GEN VWWL_RAIL1 1.03
xcw_rail1 VWWL_RAIL1 VSS cparasitic c=2f
rrail2 VWWL_RAIL1 VWWL_RAIL2 1.03
xcw_rail2 VWWL_RAIL2 VSS cparasitic c=2f
rrail3 VWWL_RAIL2 VWWL_RAIL3 1.03
xcw_rail3 VWWL_RAIL3 VSS cparasitic c=2f
rrail4 VWWL_RAIL3 VWWL 1.03
xcw_rail4 VWWL VSS cparasitic c=2f

* row decoder and wordline drivers
xdec AL0 AL1 AL2 AL3 WWE RWE VWWL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS rowdec

* array, byte 0
xcol0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBLB0 RBL0 VDD VSS bitcol
xcol1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL1 WBLB1 RBL1 VDD VSS bitcol
xcol2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL2 WBLB2 RBL2 VDD VSS bitcol
xcol3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL3 WBLB3 RBL3 VDD VSS bitcol
xcol4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL4 WBLB4 RBL4 VDD VSS bitcol
xcol5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL5 WBLB5 RBL5 VDD VSS bitcol
xcol6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL6 WBLB6 RBL6 VDD VSS bitcol
xcol7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL7 WBLB7 RBL7 VDD VSS bitcol

* array, byte 1
xcol8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL8 WBLB8 RBL8 VDD VSS bitcol
xcol9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL9 WBLB9 RBL9 VDD VSS bitcol
xcol10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL10 WBLB10 RBL10 VDD VSS bitcol
xcol11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL11 WBLB11 RBL11 VDD VSS bitcol
xcol12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL12 WBLB12 RBL12 VDD VSS bitcol
xcol13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL13 WBLB13 RBL13 VDD VSS bitcol
xcol14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL14 WBLB14 RBL14 VDD VSS bitcol
xcol15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL15 WBLB15 RBL15 VDD VSS bitcol

* write drivers, byte 0 on WEN0 and byte 1 on WEN1
xwd0 PCHB WEN0 DL0 WBL0 WBLB0 VDD VSS wdrv
xwd1 PCHB WEN0 DL1 WBL1 WBLB1 VDD VSS wdrv
xwd2 PCHB WEN0 DL2 WBL2 WBLB2 VDD VSS wdrv
xwd3 PCHB WEN0 DL3 WBL3 WBLB3 VDD VSS wdrv
xwd4 PCHB WEN0 DL4 WBL4 WBLB4 VDD VSS wdrv
xwd5 PCHB WEN0 DL5 WBL5 WBLB5 VDD VSS wdrv
xwd6 PCHB WEN0 DL6 WBL6 WBLB6 VDD VSS wdrv
xwd7 PCHB WEN0 DL7 WBL7 WBLB7 VDD VSS wdrv
xwd8 PCHB WEN1 DL8 WBL8 WBLB8 VDD VSS wdrv
xwd9 PCHB WEN1 DL9 WBL9 WBLB9 VDD VSS wdrv
xwd10 PCHB WEN1 DL10 WBL10 WBLB10 VDD VSS wdrv
xwd11 PCHB WEN1 DL11 WBL11 WBLB11 VDD VSS wdrv
xwd12 PCHB WEN1 DL12 WBL12 WBLB12 VDD VSS wdrv
xwd13 PCHB WEN1 DL13 WBL13 WBLB13 VDD VSS wdrv
xwd14 PCHB WEN1 DL14 WBL14 WBLB14 VDD VSS wdrv
xwd15 PCHB WEN1 DL15 WBL15 WBLB15 VDD VSS wdrv

* read sensing
xsa0 PCHB QLE RBLDN RBL0 Q0 VDD VSS sense
xsa1 PCHB QLE RBLDN RBL1 Q1 VDD VSS sense
xsa2 PCHB QLE RBLDN RBL2 Q2 VDD VSS sense
xsa3 PCHB QLE RBLDN RBL3 Q3 VDD VSS sense
xsa4 PCHB QLE RBLDN RBL4 Q4 VDD VSS sense
xsa5 PCHB QLE RBLDN RBL5 Q5 VDD VSS sense
xsa6 PCHB QLE RBLDN RBL6 Q6 VDD VSS sense
xsa7 PCHB QLE RBLDN RBL7 Q7 VDD VSS sense
xsa8 PCHB QLE RBLDN RBL8 Q8 VDD VSS sense
xsa9 PCHB QLE RBLDN RBL9 Q9 VDD VSS sense
xsa10 PCHB QLE RBLDN RBL10 Q10 VDD VSS sense
xsa11 PCHB QLE RBLDN RBL11 Q11 VDD VSS sense
xsa12 PCHB QLE RBLDN RBL12 Q12 VDD VSS sense
xsa13 PCHB QLE RBLDN RBL13 Q13 VDD VSS sense
xsa14 PCHB QLE RBLDN RBL14 Q14 VDD VSS sense
xsa15 PCHB QLE RBLDN RBL15 Q15 VDD VSS sense

* global wires across the 16 columns (3 um pitch, 0.2 fF/um)
xcw_pchb PCHB VSS cparasitic c=20f
xcw_qle QLE VSS cparasitic c=10f
xcw_rbldn RBLDN VSS cparasitic c=10f
xcw_wen0 WEN0 VSS cparasitic c=5f
xcw_wen1 WEN1 VSS cparasitic c=5f
xcw_wwe WWE VSS cparasitic c=5f
xcw_rwe RWE VSS cparasitic c=5f

* data lines from the latches to the write drivers, 25 um on average
xcw_dl0 DL0 VSS cparasitic c=5f
xcw_dl1 DL1 VSS cparasitic c=5f
xcw_dl2 DL2 VSS cparasitic c=5f
xcw_dl3 DL3 VSS cparasitic c=5f
xcw_dl4 DL4 VSS cparasitic c=5f
xcw_dl5 DL5 VSS cparasitic c=5f
xcw_dl6 DL6 VSS cparasitic c=5f
xcw_dl7 DL7 VSS cparasitic c=5f
xcw_dl8 DL8 VSS cparasitic c=5f
xcw_dl9 DL9 VSS cparasitic c=5f
xcw_dl10 DL10 VSS cparasitic c=5f
xcw_dl11 DL11 VSS cparasitic c=5f
xcw_dl12 DL12 VSS cparasitic c=5f
xcw_dl13 DL13 VSS cparasitic c=5f
xcw_dl14 DL14 VSS cparasitic c=5f
xcw_dl15 DL15 VSS cparasitic c=5f

.ends osamar
