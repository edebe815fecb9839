* start: parked-clock enable at code 5, first accesses, then a read, standby and wake

.include ../build/netlist/ctrl.spice
.include ../build/netlist/wwlgen.spice
.include ../build/netlist/rowdec.spice
.include ../build/netlist/bitcol.spice
.include ../build/netlist/wdrv.spice
.include ../build/netlist/sense.spice

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 5u
RB vdd ibias 10meg

* EN rises at 100 ns with CLK parked low, falls 6 ns into a parked read and rises 100 ns later,
* then falls and rises again while CLK is held high
VCLK clk_s 0 pwl(0 0 1100n 0 1100.1n {vdd} 1110n {vdd} 1110.1n 0 1120n 0 1120.1n {vdd} 1130n {vdd} 1130.1n 0 1140n 0 1140.1n {vdd} 1150n {vdd} 1150.1n 0 1160n 0 1160.1n {vdd} 1170n {vdd} 1170.1n 0 1180n 0 1180.1n {vdd} 1190n {vdd} 1190.1n 0 1200n 0 1200.1n {vdd} 1210n {vdd} 1210.1n 0 2316n 0 2316.1n {vdd} 2326n {vdd} 2326.1n 0 2336n 0 2336.1n {vdd} 2346n {vdd} 2346.1n 0 2356n 0 2356.1n {vdd} 2366n {vdd} 2366.1n 0 2376n 0 2376.1n {vdd} 3478n {vdd} 3478.1n 0 3488n 0 3488.1n {vdd} 3498n {vdd} 3498.1n 0)
RCLK clk_s clk 500
VEN en_s 0 pwl(0 0 100n 0 100.1n {vdd} 1216n {vdd} 1216.1n 0 1316n 0 1316.1n {vdd} 2378n {vdd} 2378.1n 0 2478n 0 2478.1n {vdd})
REN en_s en 500

* trim code 5 on the pins from the start
VTC0 tc0_s 0 {vdd}
RTC0 tc0_s tc0 500
VTC1 tc1_s 0 0
RTC1 tc1_s tc1 500
VTC2 tc2_s 0 {vdd}
RTC2 tc2_s tc2 500

* read 6, write 1 into 5, read 5, write 0 into 4, read 4, read 5 parked; after the first wake
* read 5, 4 and 6, after the second 4 and 5. RE is low at the pins when EN rises with CLK low.
VA0 a0_s 0 pwl(0 0 1122n 0 1122.1n {vdd} 1162n {vdd} 1162.1n 0 1202n 0 1202.1n {vdd} 2338n {vdd} 2338.1n 0 3490n 0 3490.1n {vdd})
RA0 a0_s a0 500
VA1 a1_s 0 pwl(0 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 2358n 0 2358.1n {vdd} 3470n {vdd} 3470.1n 0)
RA1 a1_s a1 500
VA2 a2_s 0 pwl(0 0 1102n 0 1102.1n {vdd})
RA2 a2_s a2 500
VWE we_s 0 pwl(0 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0)
RWE we_s we 500
VRE re_s 0 pwl(0 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1250n {vdd} 1250.1n 0 2318n 0 2318.1n {vdd})
RRE re_s re 500
VD d_s 0 pwl(0 0 1122n 0 1122.1n {vdd} 1162n {vdd} 1162.1n 0)
RD0 d_s d0 500
VBWE bwe_s 0 {vdd}
RBWE0 bwe_s bwe0 500
RBWE1 bwe_s bwe1 500
VLOW low_s 0 0
RA3 low_s a3 500
RD1 low_s d1 500
RD2 low_s d2 500
RD3 low_s d3 500
RD4 low_s d4 500
RD5 low_s d5 500
RD6 low_s d6 500
RD7 low_s d7 500
RD8 low_s d8 500
RD9 low_s d9 500
RD10 low_s d10 500
RD11 low_s d11 500
RD12 low_s d12 500
RD13 low_s d13 500
RD14 low_s d14 500
RD15 low_s d15 500

xctrl clk en a0 a1 a2 a3 we re bwe0 bwe1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tc0 tc1 tc2 al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 tl0 tl1 tl2 pchb wwe rwe wen0 wen1 qle rbldn vdd vss ctrl
xdut en ibias tl0 tl1 tl2 vwwl_gen vwwl vdd vss wwlgen

* rail to the far row as in the macro, sensed at its far end
rrail1 vwwl_gen vwwl_rail1 1.03
xcw_rail1 vwwl_rail1 vss cparasitic c=2f
rrail2 vwwl_rail1 vwwl_rail2 1.03
xcw_rail2 vwwl_rail2 vss cparasitic c=2f
rrail3 vwwl_rail2 vwwl_rail3 1.03
xcw_rail3 vwwl_rail3 vss cparasitic c=2f
rrail4 vwwl_rail3 vwwl 1.03
xcw_rail4 vwwl vss cparasitic c=2f
xrow al0 al1 al2 al3 wwe rwe vwwl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rowdec

* column 0 with its write driver and sense stage
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl wblb rbl vdd vss bitcol
xwd pchb wen0 dl0 wbl wblb vdd vss wdrv
xsa pchb qle rbldn rbl q0 vdd vss sense
xqp qn0 q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqn qn0 q0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcq0 q0 vss cparasitic C=5f
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd} v(xcol.q3)=0 v(xcol.qb3)={vdd}
+ v(xcol.q4)={vdd} v(xcol.qb4)=0 v(xcol.q5)=0 v(xcol.qb5)={vdd} v(xcol.q6)={vdd} v(xcol.qb6)=0 v(xcol.q7)=0 v(xcol.qb7)={vdd}
+ v(xcol.q8)=0 v(xcol.qb8)={vdd} v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd} v(xcol.q15)=0 v(xcol.qb15)={vdd}
+ v(xsa.qs)=0

* the other 15 columns' rows, write drivers, sense stages and wires; cell_wwl and cell_rwl,
* a cell's wire on each wordline, are set by benches/loaded.tcl from the run's extraction
xcw0 wwl0 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw1 wwl1 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw2 wwl2 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw3 wwl3 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw4 wwl4 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw5 wwl5 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw6 wwl6 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw7 wwl7 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw8 wwl8 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw9 wwl9 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw10 wwl10 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw11 wwl11 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw12 wwl12 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw13 wwl13 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw14 wwl14 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcw15 wwl15 vss cparasitic C={15 * (cell_wwl + 0.87e-15)}
xcr0 rwl0 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr1 rwl1 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr2 rwl2 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr3 rwl3 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr4 rwl4 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr5 rwl5 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr6 rwl6 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr7 rwl7 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr8 rwl8 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr9 rwl9 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr10 rwl10 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr11 rwl11 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr12 rwl12 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr13 rwl13 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr14 rwl14 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcr15 rwl15 vss cparasitic C={15 * (cell_rwl + 0.67e-15)}
xcp pchb vss cparasitic C=94f
xcq qle vss cparasitic C=28f
xcs rbldn vss cparasitic C=14f
xce0 wen0 vss cparasitic C=47f
xce1 wen1 vss cparasitic C=50f
xcd dl0 vss cparasitic C=5f

* 1 Tohm from every node to ground keeps the time step up at ss, where the middle nodes of
* the read stacks and the write bitlines float in standby. Without it the run at ss takes
* five times as long.
.options rshunt=1e12

.save v(vdd) v(vwwl) v(tl0) v(tl1) v(tl2) v(wwe) v(q0) v(rbl)
.tran 1n 3508n

.control
run
meas tran vdd_at find v(vdd) at=1100n
meas tran vwwl_at find v(vwwl) at=1100n
meas tran wwe_max max v(wwe) from=100n to=1100n
meas tran tl0_at find v(tl0) at=1100n
meas tran tl1_at find v(tl1) at=1100n
meas tran tl2_at find v(tl2) at=1100n

* a code bit left between 0.2 and 0.8 VDD has no value, so the code reads -1
let start_err_mv = 1000 * abs(vwwl_at - (0.72 + 0.03 * 5) * vdd_at)
let undefined = 0
let tl_code = 0
let undefined = undefined + (tl0_at gt 0.2 * vdd_at) * (tl0_at lt 0.8 * vdd_at)
let tl_code = tl_code + 1 * (tl0_at gt 0.5 * vdd_at)
let undefined = undefined + (tl1_at gt 0.2 * vdd_at) * (tl1_at lt 0.8 * vdd_at)
let tl_code = tl_code + 2 * (tl1_at gt 0.5 * vdd_at)
let undefined = undefined + (tl2_at gt 0.2 * vdd_at) * (tl2_at lt 0.8 * vdd_at)
let tl_code = tl_code + 4 * (tl2_at gt 0.5 * vdd_at)
if undefined > 0
  let tl_code = -1
end
echo start_err_mv = $&start_err_mv
echo tl_code = $&tl_code
let wwe_max_mv = 1000 * wwe_max
echo wwe_max_mv = $&wwe_max_mv

* Q at the end of each access, and once late in standby
meas tran q_first_read find v(q0) at=1119.5n
meas tran q_first_write find v(q0) at=1159.5n
meas tran q_zero find v(q0) at=1199.5n
meas tran q_parked find v(q0) at=1215.5n
meas tran q_standby find v(q0) at=1315n
meas tran q_wake_one find v(q0) at=2335.5n
meas tran q_wake_zero find v(q0) at=2355.5n
meas tran q_wake_untouched find v(q0) at=2375.5n
meas tran q_high_standby find v(q0) at=2477n
meas tran q_high_wake_zero find v(q0) at=3487.5n
meas tran q_high_wake_one find v(q0) at=3507.5n
meas tran rbl_standby find v(rbl) at=1315n
let high = 0.8 * vdd_at
let low = 0.2 * vdd_at
let start_bits_ok = (q_first_read gt high) + (q_first_write gt high) + (q_zero lt low) + (q_parked gt high)
let start_bits_ok = start_bits_ok + (q_standby gt high) + (q_wake_one gt high) + (q_wake_zero lt low) + (q_wake_untouched gt high)
let start_bits_ok = start_bits_ok + (q_high_standby gt high) + (q_high_wake_zero lt low) + (q_high_wake_one gt high)
echo start_bits_ok = $&start_bits_ok
let rbl_standby_mv = 1000 * rbl_standby
echo rbl_standby_mv = $&rbl_standby_mv
.endc

.end
