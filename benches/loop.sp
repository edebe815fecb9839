* loop: regulator loop gain broken at FB, idle and full write load, codes 0 and 7

.include ../build/netlist/wwlgen.spice
.include ../build/netlist/rowdec.spice

.param bit0=0 bit1=0 bit2=0 write=0 rowq=0
* a full-row write moves about 30 fF x VWWL every 20 ns cycle
.param iload={rowq*30f*vdd*(0.72+0.03*(bit0+2*bit1+4*bit2))*50meg}

VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 5u
RB vdd ibias 10meg
VEN en_s 0 {vdd}
REN en_s en 500
VTC0 tc0_s 0 {vdd*bit0}
RTC0 tc0_s tc0 500
VTC1 tc1_s 0 {vdd*bit1}
RTC1 tc1_s tc1 500
VTC2 tc2_s 0 {vdd*bit2}
RTC2 tc2_s tc2 500
VWWE wwe_s 0 {vdd*write}
RWWE wwe_s wwe 500
VRWE rwe 0 0
VA a 0 0

* Middlebrook's double injection at FB, the far end of the rail: voltage run, then current run
xdut en ibias tc0 tc1 tc2 vwwl_gen fb vdd vss wwlgen
VINJ fb vwwl dc 0 ac 1
IINJ 0 vwwl dc 0 ac 0

* rail along the 16 rows: 40 um of Metal2, 1 um wide, 0.103 ohm/sq and 0.2 fF/um
rrail1 vwwl_gen vwwl_rail1 1.03
xcrail1 vwwl_rail1 vss cparasitic C=2f
rrail2 vwwl_rail1 vwwl_rail2 1.03
xcrail2 vwwl_rail2 vss cparasitic C=2f
rrail3 vwwl_rail2 vwwl_rail3 1.03
xcrail3 vwwl_rail3 vss cparasitic C=2f
rrail4 vwwl_rail3 vwwl 1.03
xcrail4 vwwl vss cparasitic C=2f

* row drivers; under write load row 0 is driven onto its 16 access gates and wire
xrow a a a a wwe rwe vwwl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rowdec
xcw0 wwl0 vss cparasitic C=30f
xcw1 wwl1 vss cparasitic C=15f
xcw2 wwl2 vss cparasitic C=15f
xcw3 wwl3 vss cparasitic C=15f
xcw4 wwl4 vss cparasitic C=15f
xcw5 wwl5 vss cparasitic C=15f
xcw6 wwl6 vss cparasitic C=15f
xcw7 wwl7 vss cparasitic C=15f
xcw8 wwl8 vss cparasitic C=15f
xcw9 wwl9 vss cparasitic C=15f
xcw10 wwl10 vss cparasitic C=15f
xcw11 wwl11 vss cparasitic C=15f
xcw12 wwl12 vss cparasitic C=15f
xcw13 wwl13 vss cparasitic C=15f
xcw14 wwl14 vss cparasitic C=15f
xcw15 wwl15 vss cparasitic C=15f
ILOAD vwwl 0 dc {iload}

.save v(vwwl) v(fb) i(vinj)

.control
* four cases: code 0 and 7, idle and under write load

* c0 idle
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam write = 0
alterparam rowq = 0
reset
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1k 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 1g

* c0 write
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam write = 1
alterparam rowq = 1
reset
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1k 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 1g

* c7 idle
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam write = 0
alterparam rowq = 0
reset
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1k 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 1g

* c7 write
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam write = 1
alterparam rowq = 1
reset
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1k 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 1g

set wr_singlescale
set wr_vecnames
option numdgt=7

setplot ac2
let tv = -ac1.v(vwwl) / ac1.v(fb)
let ib = -ac2.i(vinj)
let ti = (1 - ib) / ib
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
wrdata loop_c0_idle.txt gain_db gain_deg

setplot ac4
let tv = -ac3.v(vwwl) / ac3.v(fb)
let ib = -ac4.i(vinj)
let ti = (1 - ib) / ib
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
wrdata loop_c0_write.txt gain_db gain_deg

setplot ac6
let tv = -ac5.v(vwwl) / ac5.v(fb)
let ib = -ac6.i(vinj)
let ti = (1 - ib) / ib
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
wrdata loop_c7_idle.txt gain_db gain_deg

setplot ac8
let tv = -ac7.v(vwwl) / ac7.v(fb)
let ib = -ac8.i(vinj)
let ti = (1 - ib) / ib
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
wrdata loop_c7_write.txt gain_db gain_deg
.endc
.end
