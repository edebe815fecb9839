* ctrl: control timing at the array's nodes, write, read, then EN low after a read

.include ../build/netlist/bitcol.spice
.include ../build/netlist/rowdec.spice
.include ../build/netlist/wwlgen.spice
.include ../build/netlist/wdrv.spice
.include ../build/netlist/sense.spice
.include ../build/netlist/ctrl.spice
.include ../spice/osamar.spice

* every cell and every sense latch at 1
.include access_ic.spice

.param vsup={vdd}

* Against a run with 20 ps steps, the default reltol reads the gaps up to 28 ps low at sf
* and 1e-4 reads them within 5 ps.
.options method=gear klu rshunt=1e12 reltol=1e-4

vsup vdd 0 {vsup}
xdut vdd 0 clk en ibias tc0 tc1 tc2 a0 a1 a2 a3 we re bwe0 bwe1
+ d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 osamar

* clock: write, read, then a read with CLK parked low from 50 ns
vclk clk_s 0 pwl(0 {vsup} 10n {vsup} 10.1n 0 20n 0 20.1n {vsup} 30n {vsup} 30.1n 0 40n 0 40.1n {vsup} 50n {vsup} 50.1n 0)
rclk clk_s clk 500
ven en_s 0 pwl(0 {vsup} 56n {vsup} 56.1n 0)
ren en_s en 500
ibias vdd ibias 5u
rbias vdd ibias 50meg

* code 7, the highest WWL
vtc tc_s 0 {vsup}
rtc0 tc_s tc0 500
rtc1 tc_s tc1 500
rtc2 tc_s tc2 500

* zeros into row 14 over the stored ones, then row 15 read twice
va0 a0_s 0 pwl(0 0 22n 0 22.1n {vsup})
ra0 a0_s a0 500
va a_s 0 {vsup}
ra1 a_s a1 500
ra2 a_s a2 500
ra3 a_s a3 500
rbwe0 a_s bwe0 500
rbwe1 a_s bwe1 500
vd d_s 0 0
rd d_s d0 500
vwe we_s 0 pwl(0 {vsup} 22n {vsup} 22.1n 0)
rwe we_s we 500
vre re_s 0 pwl(0 0 22n 0 22.1n {vsup})
rre re_s re 500

* next stage on each output
vload vddl 0 {vsup}
xqp0 qn0 q0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn0 qn0 q0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp1 qn1 q1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn1 qn1 q1 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp2 qn2 q2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn2 qn2 q2 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp3 qn3 q3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn3 qn3 q3 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp4 qn4 q4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn4 qn4 q4 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp5 qn5 q5 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn5 qn5 q5 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp6 qn6 q6 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn6 qn6 q6 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp7 qn7 q7 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn7 qn7 q7 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp8 qn8 q8 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn8 qn8 q8 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp9 qn9 q9 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn9 qn9 q9 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp10 qn10 q10 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn10 qn10 q10 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp11 qn11 q11 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn11 qn11 q11 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp12 qn12 q12 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn12 qn12 q12 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp13 qn13 q13 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn13 qn13 q13 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp14 qn14 q14 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn14 qn14 q14 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqp15 qn15 q15 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn15 qn15 q15 0 0 sg13_lv_nmos w=0.15u l=0.13u

.save v(xdut.wwl14) v(xdut.rwl15) v(xdut.pchb) v(xdut.qle) v(xdut.rbldn) v(xdut.xctrl.g)
+ v(xdut.xsa15.rblb) v(q15) v(xdut.xcol15.q14) v(vdd)

.control
tran 0.1n 60n 0 0.5n
meas tran supply find v(vdd) at=1n
let lo = 0.2 * supply
let hi = 0.8 * supply
let half = 0.5 * supply

* A wordline counts as off below 20 % of VDD and precharge as on below 80 %, where the
* devices start to conduct. RBL has reached the sense trip when rblb passes VDD/2.
meas tran t_pch_off1 when v(xdut.pchb)=$&hi rise=1
meas tran t_wwl_on when v(xdut.wwl14)=$&lo rise=1
meas tran t_wwl_off when v(xdut.wwl14)=$&lo fall=1
meas tran t_pch_on2 when v(xdut.pchb)=$&hi fall=1 from=19n
meas tran t_latch_open when v(xdut.xctrl.g)=$&lo rise=1 from=19n
meas tran t_pch_off2 when v(xdut.pchb)=$&hi rise=1 from=29n
meas tran t_rwl_on when v(xdut.rwl15)=$&lo rise=1
meas tran t_rwl_off when v(xdut.rwl15)=$&lo fall=1
meas tran t_pch_on3 when v(xdut.pchb)=$&hi fall=1 from=39n
meas tran t_qle_off when v(xdut.qle)=$&lo fall=1 from=55n
meas tran t_rwl_standby when v(xdut.rwl15)=$&lo fall=1 from=55n
meas tran t_latch_standby when v(xdut.xctrl.g)=$&lo rise=1 from=55n
meas tran t_rbldn_on when v(xdut.rbldn)=$&lo rise=1 from=55n
meas tran t_rbl_trip when v(xdut.xsa15.rblb)=$&half rise=1 from=55n
meas tran q15_read find v(q15) at=55.9n
meas tran q15_standby find v(q15) at=60n
meas tran written find v(xdut.xcol15.q14) at=29n

let wwl_to_pch_ps = 1e12 * (t_pch_on2 - t_wwl_off)
let rwl_to_pch_ps = 1e12 * (t_pch_on3 - t_rwl_off)
let pch_to_wwl_ps = 1e12 * (t_wwl_on - t_pch_off1)
let pch_to_rwl_ps = 1e12 * (t_rwl_on - t_pch_off2)
let wwl_to_latch_ps = 1e12 * (t_latch_open - t_wwl_off)
let qle_to_rbldn_ps = 1e12 * (t_rbldn_on - t_qle_off)
let rwl_to_latch_standby_ps = 1e12 * (t_latch_standby - t_rwl_standby)
let qle_to_trip_ps = 1e12 * (t_rbl_trip - t_qle_off)
echo wwl_to_pch_ps = $&wwl_to_pch_ps
echo rwl_to_pch_ps = $&rwl_to_pch_ps
echo pch_to_wwl_ps = $&pch_to_wwl_ps
echo pch_to_rwl_ps = $&pch_to_rwl_ps
echo wwl_to_latch_ps = $&wwl_to_latch_ps
echo qle_to_rbldn_ps = $&qle_to_rbldn_ps
echo rwl_to_latch_standby_ps = $&rwl_to_latch_standby_ps
echo qle_to_trip_ps = $&qle_to_trip_ps

* the write and the read must have happened for the gaps to mean anything
if (written > lo) | (q15_read < hi)
  echo ctrl: row 14 was not written or row 15 not read
  quit 1
end
if q15_standby < hi
  echo ctrl: Q changed when EN fell after the read
  quit 1
end
.endc
.end
