* start: parked-clock enable with trim code 5, level and held code after t_en

.include ../build/netlist/ctrl.spice
.include ../build/netlist/wwlgen.spice
.include ../build/netlist/rowdec.spice

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 5u
RB vdd ibias 10meg

* clock parked low, standby until 100 ns
VCLK clk_s 0 0
RCLK clk_s clk 500
VEN en_s 0 PWL(0 0 100n 0 100.1n {vdd})
REN en_s en 500

* trim code 5 on the pins from the start
VTC0 tc0_s 0 {vdd}
RTC0 tc0_s tc0 500
VTC1 tc1_s 0 0
RTC1 tc1_s tc1 500
VTC2 tc2_s 0 {vdd}
RTC2 tc2_s tc2 500

* no access requested
VLOW low_s 0 0
RA0 low_s a0 500
RA1 low_s a1 500
RA2 low_s a2 500
RA3 low_s a3 500
RWE low_s we 500
RRE low_s re 500
RBWE0 low_s bwe0 500
RBWE1 low_s bwe1 500
RD0 low_s d0 500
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

xctrl clk en a0 a1 a2 a3 we re bwe0 bwe1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tc0 tc1 tc2 al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 tl0 tl1 tl2 pchb wwe rwe wen0 wen1 qle vdd vss ctrl
xdut en ibias tl0 tl1 tl2 vwwl vwwl vdd vss wwlgen
xrow al0 al1 al2 al3 wwe rwe vwwl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rowdec

* row and control loads
xcw0 wwl0 vss cparasitic C=20f
xcw1 wwl1 vss cparasitic C=20f
xcw2 wwl2 vss cparasitic C=20f
xcw3 wwl3 vss cparasitic C=20f
xcw4 wwl4 vss cparasitic C=20f
xcw5 wwl5 vss cparasitic C=20f
xcw6 wwl6 vss cparasitic C=20f
xcw7 wwl7 vss cparasitic C=20f
xcw8 wwl8 vss cparasitic C=20f
xcw9 wwl9 vss cparasitic C=20f
xcw10 wwl10 vss cparasitic C=20f
xcw11 wwl11 vss cparasitic C=20f
xcw12 wwl12 vss cparasitic C=20f
xcw13 wwl13 vss cparasitic C=20f
xcw14 wwl14 vss cparasitic C=20f
xcw15 wwl15 vss cparasitic C=20f
xcr0 rwl0 vss cparasitic C=17f
xcr1 rwl1 vss cparasitic C=17f
xcr2 rwl2 vss cparasitic C=17f
xcr3 rwl3 vss cparasitic C=17f
xcr4 rwl4 vss cparasitic C=17f
xcr5 rwl5 vss cparasitic C=17f
xcr6 rwl6 vss cparasitic C=17f
xcr7 rwl7 vss cparasitic C=17f
xcr8 rwl8 vss cparasitic C=17f
xcr9 rwl9 vss cparasitic C=17f
xcr10 rwl10 vss cparasitic C=17f
xcr11 rwl11 vss cparasitic C=17f
xcr12 rwl12 vss cparasitic C=17f
xcr13 rwl13 vss cparasitic C=17f
xcr14 rwl14 vss cparasitic C=17f
xcr15 rwl15 vss cparasitic C=17f
xcp pchb vss cparasitic C=100f
xcq qle vss cparasitic C=30f
xce0 wen0 vss cparasitic C=50f
xce1 wen1 vss cparasitic C=50f

.save v(vdd) v(en) v(vwwl) v(tl0) v(tl1) v(tl2) v(wwe)
.tran 1n 1100n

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
.endc

.end
