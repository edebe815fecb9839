* wwl: level generator, row drivers and one written row, codes 0 to 7

.include ../build/netlist/wwlgen.spice
.include ../build/netlist/rowdec.spice
.include ../build/netlist/bitcell.spice
.include ../build/netlist/wdrv.spice

* supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 5u
RB vdd ibias 10meg

* standby, then enable at 20 ns
VEN en_s 0 PWL(0 0 20n 0 20.1n {vdd})
REN en_s en 500

* trim code, stepped in precharge
VTC0 tc0_s 0 PWL(0 0 1020n 0 1020.1n {vdd} 1260n {vdd} 1260.1n 0 1500n 0 1500.1n {vdd} 1740n {vdd} 1740.1n 0 1980n 0 1980.1n {vdd} 2220n {vdd} 2220.1n 0 2460n 0 2460.1n {vdd} 2700n {vdd} 2700.1n 0 2940n 0 2940.1n {vdd} 3180n {vdd} 3180.1n 0)
RTC0 tc0_s tc0 500
VTC1 tc1_s 0 PWL(0 0 1260n 0 1260.1n {vdd} 1740n {vdd} 1740.1n 0 2220n 0 2220.1n {vdd} 2700n {vdd} 2700.1n 0 2940n 0 2940.1n {vdd} 3180n {vdd} 3180.1n 0)
RTC1 tc1_s tc1 500
VTC2 tc2_s 0 PWL(0 0 1740n 0 1740.1n {vdd} 2700n {vdd} 2700.1n 0 2940n 0 2940.1n {vdd})
RTC2 tc2_s tc2 500

* ctrl outputs for a write every cycle: precharge in the high phase, access 10.3 to 19.7 ns
VPCHB pchb_s 0 PULSE(0 {vdd} 9.7n 100p 100p 10.3n 20n)
RPCHB pchb_s pchb 500
VWWE wwe_s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.3n 20n)
RWWE wwe_s wwe 500
VWEN wen_s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.3n 20n)
RWEN wen_s wen 500
VRWE rwe 0 0
VA a 0 0
* data inverts every cycle and alternates between columns, so every cell flips
VDA da_s 0 PULSE(0 {vdd} 2n 100p 100p 19.9n 40n)
RDA da_s da 500
VDB db_s 0 PULSE({vdd} 0 2n 100p 100p 19.9n 40n)
RDB db_s db 500

* regulator, sensed at the far end of the rail
xdut en ibias tc0 tc1 tc2 vwwl vwwl vdd vss wwlgen

* row drivers, row 0 selected
xrow a a a a wwe rwe vwwl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rowdec
* unselected rows: 16 access gates and wire each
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
xcr0 rwl0 vss cparasitic C=15f
xcr1 rwl1 vss cparasitic C=15f
xcr2 rwl2 vss cparasitic C=15f
xcr3 rwl3 vss cparasitic C=15f
xcr4 rwl4 vss cparasitic C=15f
xcr5 rwl5 vss cparasitic C=15f
xcr6 rwl6 vss cparasitic C=15f
xcr7 rwl7 vss cparasitic C=15f
xcr8 rwl8 vss cparasitic C=15f
xcr9 rwl9 vss cparasitic C=15f
xcr10 rwl10 vss cparasitic C=15f
xcr11 rwl11 vss cparasitic C=15f
xcr12 rwl12 vss cparasitic C=15f
xcr13 rwl13 vss cparasitic C=15f
xcr14 rwl14 vss cparasitic C=15f
xcr15 rwl15 vss cparasitic C=15f

* row 0 and its write drivers, bitlines carry 20 fF of column wire
xcell0 wwl0 rwl0 wbl0 wblb0 vdd q0 qb0 vdd vss bitcell
xwd0 pchb wen da wbl0 wblb0 vdd vss wdrv
xcb0 wbl0 vss cparasitic C=20f
xcbb0 wblb0 vss cparasitic C=20f
xcell1 wwl0 rwl0 wbl1 wblb1 vdd q1 qb1 vdd vss bitcell
xwd1 pchb wen db wbl1 wblb1 vdd vss wdrv
xcb1 wbl1 vss cparasitic C=20f
xcbb1 wblb1 vss cparasitic C=20f
xcell2 wwl0 rwl0 wbl2 wblb2 vdd q2 qb2 vdd vss bitcell
xwd2 pchb wen da wbl2 wblb2 vdd vss wdrv
xcb2 wbl2 vss cparasitic C=20f
xcbb2 wblb2 vss cparasitic C=20f
xcell3 wwl0 rwl0 wbl3 wblb3 vdd q3 qb3 vdd vss bitcell
xwd3 pchb wen db wbl3 wblb3 vdd vss wdrv
xcb3 wbl3 vss cparasitic C=20f
xcbb3 wblb3 vss cparasitic C=20f
xcell4 wwl0 rwl0 wbl4 wblb4 vdd q4 qb4 vdd vss bitcell
xwd4 pchb wen da wbl4 wblb4 vdd vss wdrv
xcb4 wbl4 vss cparasitic C=20f
xcbb4 wblb4 vss cparasitic C=20f
xcell5 wwl0 rwl0 wbl5 wblb5 vdd q5 qb5 vdd vss bitcell
xwd5 pchb wen db wbl5 wblb5 vdd vss wdrv
xcb5 wbl5 vss cparasitic C=20f
xcbb5 wblb5 vss cparasitic C=20f
xcell6 wwl0 rwl0 wbl6 wblb6 vdd q6 qb6 vdd vss bitcell
xwd6 pchb wen da wbl6 wblb6 vdd vss wdrv
xcb6 wbl6 vss cparasitic C=20f
xcbb6 wblb6 vss cparasitic C=20f
xcell7 wwl0 rwl0 wbl7 wblb7 vdd q7 qb7 vdd vss bitcell
xwd7 pchb wen db wbl7 wblb7 vdd vss wdrv
xcb7 wbl7 vss cparasitic C=20f
xcbb7 wblb7 vss cparasitic C=20f
xcell8 wwl0 rwl0 wbl8 wblb8 vdd q8 qb8 vdd vss bitcell
xwd8 pchb wen da wbl8 wblb8 vdd vss wdrv
xcb8 wbl8 vss cparasitic C=20f
xcbb8 wblb8 vss cparasitic C=20f
xcell9 wwl0 rwl0 wbl9 wblb9 vdd q9 qb9 vdd vss bitcell
xwd9 pchb wen db wbl9 wblb9 vdd vss wdrv
xcb9 wbl9 vss cparasitic C=20f
xcbb9 wblb9 vss cparasitic C=20f
xcell10 wwl0 rwl0 wbl10 wblb10 vdd q10 qb10 vdd vss bitcell
xwd10 pchb wen da wbl10 wblb10 vdd vss wdrv
xcb10 wbl10 vss cparasitic C=20f
xcbb10 wblb10 vss cparasitic C=20f
xcell11 wwl0 rwl0 wbl11 wblb11 vdd q11 qb11 vdd vss bitcell
xwd11 pchb wen db wbl11 wblb11 vdd vss wdrv
xcb11 wbl11 vss cparasitic C=20f
xcbb11 wblb11 vss cparasitic C=20f
xcell12 wwl0 rwl0 wbl12 wblb12 vdd q12 qb12 vdd vss bitcell
xwd12 pchb wen da wbl12 wblb12 vdd vss wdrv
xcb12 wbl12 vss cparasitic C=20f
xcbb12 wblb12 vss cparasitic C=20f
xcell13 wwl0 rwl0 wbl13 wblb13 vdd q13 qb13 vdd vss bitcell
xwd13 pchb wen db wbl13 wblb13 vdd vss wdrv
xcb13 wbl13 vss cparasitic C=20f
xcbb13 wblb13 vss cparasitic C=20f
xcell14 wwl0 rwl0 wbl14 wblb14 vdd q14 qb14 vdd vss bitcell
xwd14 pchb wen da wbl14 wblb14 vdd vss wdrv
xcb14 wbl14 vss cparasitic C=20f
xcbb14 wblb14 vss cparasitic C=20f
xcell15 wwl0 rwl0 wbl15 wblb15 vdd q15 qb15 vdd vss bitcell
xwd15 pchb wen db wbl15 wblb15 vdd vss wdrv
xcb15 wbl15 vss cparasitic C=20f
xcbb15 wblb15 vss cparasitic C=20f
.ic v(q0)=0 v(qb0)=1 v(q1)=0 v(qb1)=1 v(q2)=0 v(qb2)=1 v(q3)=0 v(qb3)=1 v(q4)=0 v(qb4)=1 v(q5)=0 v(qb5)=1 v(q6)=0 v(qb6)=1 v(q7)=0 v(qb7)=1 v(q8)=0 v(qb8)=1 v(q9)=0 v(qb9)=1 v(q10)=0 v(qb10)=1 v(q11)=0 v(qb11)=1 v(q12)=0 v(qb12)=1 v(q13)=0 v(qb13)=1 v(q14)=0 v(qb14)=1 v(q15)=0 v(qb15)=1

* the error against V(tap) / b (b = 50/57) is taken by wwl_post.tcl from these waves
.save v(vwwl) v(xdut.vtap) v(xdut.tail) v(xdut.pg) v(vdd)
.tran 1n 3420n

.control
run

* schedule for the post script: step time, old code, new code, window start, window end (ns)
echo "window 0 0 0 980 1020" > wwl_steps.txt
echo "step 1020 0 1 1220 1260" >> wwl_steps.txt
echo "step 1260 1 2 1460 1500" >> wwl_steps.txt
echo "step 1500 2 3 1700 1740" >> wwl_steps.txt
echo "step 1740 3 4 1940 1980" >> wwl_steps.txt
echo "step 1980 4 5 2180 2220" >> wwl_steps.txt
echo "step 2220 5 6 2420 2460" >> wwl_steps.txt
echo "step 2460 6 7 2660 2700" >> wwl_steps.txt
echo "step 2700 7 0 2900 2940" >> wwl_steps.txt
echo "step 2940 0 7 3140 3180" >> wwl_steps.txt
echo "step 3180 7 4 3380 3420" >> wwl_steps.txt
echo "enable 20" >> wwl_steps.txt
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wwl_wave.txt v(vwwl) v(xdut.vtap)

* headroom at codes 0 and 7, averaged over the measured writes
let pass_vsg = v(vdd) - v(xdut.pg)
let tail_vds_c0 = -1
meas tran tail_vds_c0 avg v(xdut.tail) from=980n to=1020n
if tail_vds_c0 < 0
  echo wwl: tail_vds_c0 not measured
  quit 1
end
print tail_vds_c0
let tail_vds_c7 = -1
meas tran tail_vds_c7 avg v(xdut.tail) from=2660n to=2700n
if tail_vds_c7 < 0
  echo wwl: tail_vds_c7 not measured
  quit 1
end
print tail_vds_c7
let pass_vsg_c0 = -1
meas tran pass_vsg_c0 avg pass_vsg from=980n to=1020n
if pass_vsg_c0 < 0
  echo wwl: pass_vsg_c0 not measured
  quit 1
end
print pass_vsg_c0
let pass_vsg_c7 = -1
meas tran pass_vsg_c7 avg pass_vsg from=2660n to=2700n
if pass_vsg_c7 < 0
  echo wwl: pass_vsg_c7 not measured
  quit 1
end
print pass_vsg_c7
.endc
.end
