* osamar standby leakage of one column

.include ../build/netlist/bitcol.spice

* wordlines off
vwl wl 0 0

* column holding all ones, bitlines held at vdd as in standby precharge
vdd_one vdd_one 0 {vdd}
vwbl_one wbl_one 0 {vdd}
vwblb_one wblb_one 0 {vdd}
vrbl_one rbl_one 0 {vdd}
xcol_one wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wbl_one wblb_one rbl_one vdd_one 0 bitcol
.ic v(xcol_one.q0)={1*vdd} v(xcol_one.qb0)={0*vdd} v(xcol_one.q1)={1*vdd} v(xcol_one.qb1)={0*vdd} v(xcol_one.q2)={1*vdd} v(xcol_one.qb2)={0*vdd} v(xcol_one.q3)={1*vdd} v(xcol_one.qb3)={0*vdd} v(xcol_one.q4)={1*vdd} v(xcol_one.qb4)={0*vdd} v(xcol_one.q5)={1*vdd} v(xcol_one.qb5)={0*vdd} v(xcol_one.q6)={1*vdd} v(xcol_one.qb6)={0*vdd} v(xcol_one.q7)={1*vdd} v(xcol_one.qb7)={0*vdd} v(xcol_one.q8)={1*vdd} v(xcol_one.qb8)={0*vdd} v(xcol_one.q9)={1*vdd} v(xcol_one.qb9)={0*vdd} v(xcol_one.q10)={1*vdd} v(xcol_one.qb10)={0*vdd} v(xcol_one.q11)={1*vdd} v(xcol_one.qb11)={0*vdd} v(xcol_one.q12)={1*vdd} v(xcol_one.qb12)={0*vdd} v(xcol_one.q13)={1*vdd} v(xcol_one.qb13)={0*vdd} v(xcol_one.q14)={1*vdd} v(xcol_one.qb14)={0*vdd} v(xcol_one.q15)={1*vdd} v(xcol_one.qb15)={0*vdd}

* column holding all zeros, bitlines held at vdd as in standby precharge
vdd_zero vdd_zero 0 {vdd}
vwbl_zero wbl_zero 0 {vdd}
vwblb_zero wblb_zero 0 {vdd}
vrbl_zero rbl_zero 0 {vdd}
xcol_zero wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wbl_zero wblb_zero rbl_zero vdd_zero 0 bitcol
.ic v(xcol_zero.q0)={0*vdd} v(xcol_zero.qb0)={1*vdd} v(xcol_zero.q1)={0*vdd} v(xcol_zero.qb1)={1*vdd} v(xcol_zero.q2)={0*vdd} v(xcol_zero.qb2)={1*vdd} v(xcol_zero.q3)={0*vdd} v(xcol_zero.qb3)={1*vdd} v(xcol_zero.q4)={0*vdd} v(xcol_zero.qb4)={1*vdd} v(xcol_zero.q5)={0*vdd} v(xcol_zero.qb5)={1*vdd} v(xcol_zero.q6)={0*vdd} v(xcol_zero.qb6)={1*vdd} v(xcol_zero.q7)={0*vdd} v(xcol_zero.qb7)={1*vdd} v(xcol_zero.q8)={0*vdd} v(xcol_zero.qb8)={1*vdd} v(xcol_zero.q9)={0*vdd} v(xcol_zero.qb9)={1*vdd} v(xcol_zero.q10)={0*vdd} v(xcol_zero.qb10)={1*vdd} v(xcol_zero.q11)={0*vdd} v(xcol_zero.qb11)={1*vdd} v(xcol_zero.q12)={0*vdd} v(xcol_zero.qb12)={1*vdd} v(xcol_zero.q13)={0*vdd} v(xcol_zero.qb13)={1*vdd} v(xcol_zero.q14)={0*vdd} v(xcol_zero.qb14)={1*vdd} v(xcol_zero.q15)={0*vdd} v(xcol_zero.qb15)={1*vdd}

.control
save v(vdd_one) i(vdd_one) i(vwbl_one) i(vwblb_one) i(vrbl_one) i(vdd_zero) i(vwbl_zero) i(vwblb_zero) i(vrbl_zero) v(xcol_one.q0) v(xcol_zero.q0)
tran 20n 4u

* the cells must still hold their state after settling
meas tran q_one find v(xcol_one.q0) at=4u
meas tran q_zero find v(xcol_zero.q0) at=4u
meas tran supply find v(vdd_one) at=4u
if (q_one < 0.9*supply) | (q_zero > 0.1*supply)
  echo leak: a cell lost its state
  quit 1
end

let i_one = -(i(vdd_one) + i(vwbl_one) + i(vwblb_one) + i(vrbl_one))
let i_zero = -(i(vdd_zero) + i(vwbl_zero) + i(vwblb_zero) + i(vrbl_zero))
meas tran i_col_one avg i_one from=2u to=4u
meas tran i_col_zero avg i_zero from=2u to=4u
let i_q1_na = i_col_one / 16 * 1e9
let i_q0_na = i_col_zero / 16 * 1e9
let i_per_bit_na = i_q1_na
if i_q0_na > i_q1_na
  let i_per_bit_na = i_q0_na
end
echo i_q1_na = $&i_q1_na
echo i_q0_na = $&i_q0_na
echo i_per_bit_na = $&i_per_bit_na
.endc
.end
