* access: write 0 into row 15, read it back, RWL15 rising and CLK falling to each Q falling

.include ../build/netlist/bitcol.spice
.include ../build/netlist/rowdec.spice
.include ../build/netlist/wwlgen.spice
.include ../build/netlist/wdrv.spice
.include ../build/netlist/sense.spice
.include ../build/netlist/ctrl.spice
.include ../spice/osamar.spice
.include access_ic.spice

.param vsup={vdd}
.options method=gear klu rshunt=1e12

vsup vdd 0 {vsup}
xdut vdd 0 clk en ibias tc0 tc1 tc2 a0 a1 a2 a3 we re bwe0 bwe1
+ d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0 d0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 osamar

* clock high first, so the first cycle starts in precharge
vclk clk_s 0 pulse({vsup} 0 10n 0.1n 0.1n 9.9n 20n)
rclk clk_s clk 500
ven en_s 0 {vsup}
ren en_s en 500
ibias vdd ibias 5u
rbias vdd ibias 50meg

* code 7: the highest WWL, the heaviest write disturb on the read path's neighbours
vtc tc_s 0 {vsup}
rtc0 tc_s tc0 500
rtc1 tc_s tc1 500
rtc2 tc_s tc2 500

* row 15, a write of zeros and then a read
va a_s 0 {vsup}
ra0 a_s a0 500
ra1 a_s a1 500
ra2 a_s a2 500
ra3 a_s a3 500
vbwe bwe_s 0 {vsup}
rbwe0 bwe_s bwe0 500
rbwe1 bwe_s bwe1 500
vd d_s 0 0
rd d_s d0 500
vwe we_s 0 pwl(0 {vsup} 22n {vsup} 22.1n 0)
rwe we_s we 500
vre re_s 0 pwl(0 0 22n 0 22.1n {vsup})
rre re_s re 500

* next stage and 5 fF of wire on each output
vload vddl 0 {vsup}
xqp0 qn0 q0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn0 qn0 q0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw0 q0 0 cparasitic c=5f
xqp1 qn1 q1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn1 qn1 q1 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw1 q1 0 cparasitic c=5f
xqp2 qn2 q2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn2 qn2 q2 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw2 q2 0 cparasitic c=5f
xqp3 qn3 q3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn3 qn3 q3 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw3 q3 0 cparasitic c=5f
xqp4 qn4 q4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn4 qn4 q4 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw4 q4 0 cparasitic c=5f
xqp5 qn5 q5 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn5 qn5 q5 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw5 q5 0 cparasitic c=5f
xqp6 qn6 q6 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn6 qn6 q6 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw6 q6 0 cparasitic c=5f
xqp7 qn7 q7 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn7 qn7 q7 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw7 q7 0 cparasitic c=5f
xqp8 qn8 q8 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn8 qn8 q8 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw8 q8 0 cparasitic c=5f
xqp9 qn9 q9 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn9 qn9 q9 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw9 q9 0 cparasitic c=5f
xqp10 qn10 q10 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn10 qn10 q10 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw10 q10 0 cparasitic c=5f
xqp11 qn11 q11 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn11 qn11 q11 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw11 q11 0 cparasitic c=5f
xqp12 qn12 q12 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn12 qn12 q12 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw12 q12 0 cparasitic c=5f
xqp13 qn13 q13 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn13 qn13 q13 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw13 q13 0 cparasitic c=5f
xqp14 qn14 q14 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn14 qn14 q14 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw14 q14 0 cparasitic c=5f
xqp15 qn15 q15 vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xqn15 qn15 q15 0 0 sg13_lv_nmos w=0.15u l=0.13u
xqw15 q15 0 cparasitic c=5f

.save v(clk) v(xdut.rwl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xdut.xcol0.q15)
.tran 0.01n 40n 0 0.02n

.meas tran t_clk when v(clk)='vsup/2' fall=1 from=20n
.meas tran t_rwl when v(xdut.rwl15)='vsup/2' rise=1 from=20n
.meas tran t_q0 when v(q0)='vsup/2' fall=1 from=20n
.meas tran t_q1 when v(q1)='vsup/2' fall=1 from=20n
.meas tran t_q2 when v(q2)='vsup/2' fall=1 from=20n
.meas tran t_q3 when v(q3)='vsup/2' fall=1 from=20n
.meas tran t_q4 when v(q4)='vsup/2' fall=1 from=20n
.meas tran t_q5 when v(q5)='vsup/2' fall=1 from=20n
.meas tran t_q6 when v(q6)='vsup/2' fall=1 from=20n
.meas tran t_q7 when v(q7)='vsup/2' fall=1 from=20n
.meas tran t_q8 when v(q8)='vsup/2' fall=1 from=20n
.meas tran t_q9 when v(q9)='vsup/2' fall=1 from=20n
.meas tran t_q10 when v(q10)='vsup/2' fall=1 from=20n
.meas tran t_q11 when v(q11)='vsup/2' fall=1 from=20n
.meas tran t_q12 when v(q12)='vsup/2' fall=1 from=20n
.meas tran t_q13 when v(q13)='vsup/2' fall=1 from=20n
.meas tran t_q14 when v(q14)='vsup/2' fall=1 from=20n
.meas tran t_q15 when v(q15)='vsup/2' fall=1 from=20n
.meas tran q15_written find v(xdut.xcol0.q15) at=29n
.meas tran t_slowest param='max(max(max(max(t_q0,t_q1),max(t_q2,t_q3)),max(max(t_q4,t_q5),max(t_q6,t_q7))),max(max(max(t_q8,t_q9),max(t_q10,t_q11)),max(max(t_q12,t_q13),max(t_q14,t_q15))))'
.meas tran t_access_ns param='(t_slowest - t_rwl) * 1e9'
.meas tran t_clk_q_ns param='(t_slowest - t_clk) * 1e9'
.end
