* leakage attempt 2: one column with its write driver and sense stage, precharge off in standby

vdd vdd 0 {vdd}
vwl wl 0 0
voff off 0 {vdd}
von on 0 0

* every precharge off, all cells at 1
vcol_all_one vcol_all_one 0 {vdd}
xcol_all_one wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wbl_all_one wblb_all_one rbl_all_one vcol_all_one 0 bitcol
vwbl_all_one wbld_all_one wbl_all_one 0
vwblb_all_one wblbd_all_one wblb_all_one 0
vrbl_all_one rbls_all_one rbl_all_one 0
xwd_all_one off wl wl wbld_all_one wblbd_all_one vdd 0 wdrv
xsa_all_one off wl rbls_all_one q_all_one vdd 0 sense
.ic v(xcol_all_one.q0)={1*vdd} v(xcol_all_one.qb0)={0*vdd} v(xcol_all_one.q1)={1*vdd} v(xcol_all_one.qb1)={0*vdd} v(xcol_all_one.q2)={1*vdd} v(xcol_all_one.qb2)={0*vdd} v(xcol_all_one.q3)={1*vdd} v(xcol_all_one.qb3)={0*vdd} v(xcol_all_one.q4)={1*vdd} v(xcol_all_one.qb4)={0*vdd} v(xcol_all_one.q5)={1*vdd} v(xcol_all_one.qb5)={0*vdd} v(xcol_all_one.q6)={1*vdd} v(xcol_all_one.qb6)={0*vdd} v(xcol_all_one.q7)={1*vdd} v(xcol_all_one.qb7)={0*vdd} v(xcol_all_one.q8)={1*vdd} v(xcol_all_one.qb8)={0*vdd} v(xcol_all_one.q9)={1*vdd} v(xcol_all_one.qb9)={0*vdd} v(xcol_all_one.q10)={1*vdd} v(xcol_all_one.qb10)={0*vdd} v(xcol_all_one.q11)={1*vdd} v(xcol_all_one.qb11)={0*vdd} v(xcol_all_one.q12)={1*vdd} v(xcol_all_one.qb12)={0*vdd} v(xcol_all_one.q13)={1*vdd} v(xcol_all_one.qb13)={0*vdd} v(xcol_all_one.q14)={1*vdd} v(xcol_all_one.qb14)={0*vdd} v(xcol_all_one.q15)={1*vdd} v(xcol_all_one.qb15)={0*vdd}

* every precharge off, all cells at 0
vcol_all_zero vcol_all_zero 0 {vdd}
xcol_all_zero wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wbl_all_zero wblb_all_zero rbl_all_zero vcol_all_zero 0 bitcol
vwbl_all_zero wbld_all_zero wbl_all_zero 0
vwblb_all_zero wblbd_all_zero wblb_all_zero 0
vrbl_all_zero rbls_all_zero rbl_all_zero 0
xwd_all_zero off wl wl wbld_all_zero wblbd_all_zero vdd 0 wdrv
xsa_all_zero off wl rbls_all_zero q_all_zero vdd 0 sense
.ic v(xcol_all_zero.q0)={0*vdd} v(xcol_all_zero.qb0)={1*vdd} v(xcol_all_zero.q1)={0*vdd} v(xcol_all_zero.qb1)={1*vdd} v(xcol_all_zero.q2)={0*vdd} v(xcol_all_zero.qb2)={1*vdd} v(xcol_all_zero.q3)={0*vdd} v(xcol_all_zero.qb3)={1*vdd} v(xcol_all_zero.q4)={0*vdd} v(xcol_all_zero.qb4)={1*vdd} v(xcol_all_zero.q5)={0*vdd} v(xcol_all_zero.qb5)={1*vdd} v(xcol_all_zero.q6)={0*vdd} v(xcol_all_zero.qb6)={1*vdd} v(xcol_all_zero.q7)={0*vdd} v(xcol_all_zero.qb7)={1*vdd} v(xcol_all_zero.q8)={0*vdd} v(xcol_all_zero.qb8)={1*vdd} v(xcol_all_zero.q9)={0*vdd} v(xcol_all_zero.qb9)={1*vdd} v(xcol_all_zero.q10)={0*vdd} v(xcol_all_zero.qb10)={1*vdd} v(xcol_all_zero.q11)={0*vdd} v(xcol_all_zero.qb11)={1*vdd} v(xcol_all_zero.q12)={0*vdd} v(xcol_all_zero.qb12)={1*vdd} v(xcol_all_zero.q13)={0*vdd} v(xcol_all_zero.qb13)={1*vdd} v(xcol_all_zero.q14)={0*vdd} v(xcol_all_zero.qb14)={1*vdd} v(xcol_all_zero.q15)={0*vdd} v(xcol_all_zero.qb15)={1*vdd}

* read precharge off only, all cells at 1
vcol_rbl_one vcol_rbl_one 0 {vdd}
xcol_rbl_one wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wbl_rbl_one wblb_rbl_one rbl_rbl_one vcol_rbl_one 0 bitcol
vwbl_rbl_one wbld_rbl_one wbl_rbl_one 0
vwblb_rbl_one wblbd_rbl_one wblb_rbl_one 0
vrbl_rbl_one rbls_rbl_one rbl_rbl_one 0
xwd_rbl_one on wl wl wbld_rbl_one wblbd_rbl_one vdd 0 wdrv
xsa_rbl_one off wl rbls_rbl_one q_rbl_one vdd 0 sense
.ic v(xcol_rbl_one.q0)={1*vdd} v(xcol_rbl_one.qb0)={0*vdd} v(xcol_rbl_one.q1)={1*vdd} v(xcol_rbl_one.qb1)={0*vdd} v(xcol_rbl_one.q2)={1*vdd} v(xcol_rbl_one.qb2)={0*vdd} v(xcol_rbl_one.q3)={1*vdd} v(xcol_rbl_one.qb3)={0*vdd} v(xcol_rbl_one.q4)={1*vdd} v(xcol_rbl_one.qb4)={0*vdd} v(xcol_rbl_one.q5)={1*vdd} v(xcol_rbl_one.qb5)={0*vdd} v(xcol_rbl_one.q6)={1*vdd} v(xcol_rbl_one.qb6)={0*vdd} v(xcol_rbl_one.q7)={1*vdd} v(xcol_rbl_one.qb7)={0*vdd} v(xcol_rbl_one.q8)={1*vdd} v(xcol_rbl_one.qb8)={0*vdd} v(xcol_rbl_one.q9)={1*vdd} v(xcol_rbl_one.qb9)={0*vdd} v(xcol_rbl_one.q10)={1*vdd} v(xcol_rbl_one.qb10)={0*vdd} v(xcol_rbl_one.q11)={1*vdd} v(xcol_rbl_one.qb11)={0*vdd} v(xcol_rbl_one.q12)={1*vdd} v(xcol_rbl_one.qb12)={0*vdd} v(xcol_rbl_one.q13)={1*vdd} v(xcol_rbl_one.qb13)={0*vdd} v(xcol_rbl_one.q14)={1*vdd} v(xcol_rbl_one.qb14)={0*vdd} v(xcol_rbl_one.q15)={1*vdd} v(xcol_rbl_one.qb15)={0*vdd}

* read precharge off only, all cells at 0
vcol_rbl_zero vcol_rbl_zero 0 {vdd}
xcol_rbl_zero wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wbl_rbl_zero wblb_rbl_zero rbl_rbl_zero vcol_rbl_zero 0 bitcol
vwbl_rbl_zero wbld_rbl_zero wbl_rbl_zero 0
vwblb_rbl_zero wblbd_rbl_zero wblb_rbl_zero 0
vrbl_rbl_zero rbls_rbl_zero rbl_rbl_zero 0
xwd_rbl_zero on wl wl wbld_rbl_zero wblbd_rbl_zero vdd 0 wdrv
xsa_rbl_zero off wl rbls_rbl_zero q_rbl_zero vdd 0 sense
.ic v(xcol_rbl_zero.q0)={0*vdd} v(xcol_rbl_zero.qb0)={1*vdd} v(xcol_rbl_zero.q1)={0*vdd} v(xcol_rbl_zero.qb1)={1*vdd} v(xcol_rbl_zero.q2)={0*vdd} v(xcol_rbl_zero.qb2)={1*vdd} v(xcol_rbl_zero.q3)={0*vdd} v(xcol_rbl_zero.qb3)={1*vdd} v(xcol_rbl_zero.q4)={0*vdd} v(xcol_rbl_zero.qb4)={1*vdd} v(xcol_rbl_zero.q5)={0*vdd} v(xcol_rbl_zero.qb5)={1*vdd} v(xcol_rbl_zero.q6)={0*vdd} v(xcol_rbl_zero.qb6)={1*vdd} v(xcol_rbl_zero.q7)={0*vdd} v(xcol_rbl_zero.qb7)={1*vdd} v(xcol_rbl_zero.q8)={0*vdd} v(xcol_rbl_zero.qb8)={1*vdd} v(xcol_rbl_zero.q9)={0*vdd} v(xcol_rbl_zero.qb9)={1*vdd} v(xcol_rbl_zero.q10)={0*vdd} v(xcol_rbl_zero.qb10)={1*vdd} v(xcol_rbl_zero.q11)={0*vdd} v(xcol_rbl_zero.qb11)={1*vdd} v(xcol_rbl_zero.q12)={0*vdd} v(xcol_rbl_zero.qb12)={1*vdd} v(xcol_rbl_zero.q13)={0*vdd} v(xcol_rbl_zero.qb13)={1*vdd} v(xcol_rbl_zero.q14)={0*vdd} v(xcol_rbl_zero.qb14)={1*vdd} v(xcol_rbl_zero.q15)={0*vdd} v(xcol_rbl_zero.qb15)={1*vdd}

.control
save i(vcol_all_one) i(vwbl_all_one) i(vwblb_all_one) i(vrbl_all_one) v(xcol_all_one.q0) i(vcol_all_zero) i(vwbl_all_zero) i(vwblb_all_zero) i(vrbl_all_zero) v(xcol_all_zero.q0) i(vcol_rbl_one) i(vwbl_rbl_one) i(vwblb_rbl_one) i(vrbl_rbl_one) v(xcol_rbl_one.q0) i(vcol_rbl_zero) i(vwbl_rbl_zero) i(vwblb_rbl_zero) i(vrbl_rbl_zero) v(xcol_rbl_zero.q0)
tran 1u 300u

* the cells must still hold their state after settling
meas tran q_all_one find v(xcol_all_one.q0) at=300u
meas tran q_all_zero find v(xcol_all_zero.q0) at=300u
meas tran q_rbl_one find v(xcol_rbl_one.q0) at=300u
meas tran q_rbl_zero find v(xcol_rbl_zero.q0) at=300u
if q_all_one < 0.9*1.32
  echo leak: a cell lost its state
  quit 1
end
if q_all_zero > 0.1*1.32
  echo leak: a cell lost its state
  quit 1
end
if q_rbl_one < 0.9*1.32
  echo leak: a cell lost its state
  quit 1
end
if q_rbl_zero > 0.1*1.32
  echo leak: a cell lost its state
  quit 1
end

* the column's supply plus what flows into its bitlines, per bit
let i_all_one = -i(vcol_all_one) + i(vwbl_all_one) + i(vwblb_all_one) + i(vrbl_all_one)
meas tran i_all_one_avg avg i_all_one from=250u to=300u
let all_one_na = i_all_one_avg / 16 * 1e9
echo all_one_na = $&all_one_na
let i_all_zero = -i(vcol_all_zero) + i(vwbl_all_zero) + i(vwblb_all_zero) + i(vrbl_all_zero)
meas tran i_all_zero_avg avg i_all_zero from=250u to=300u
let all_zero_na = i_all_zero_avg / 16 * 1e9
echo all_zero_na = $&all_zero_na
let i_rbl_one = -i(vcol_rbl_one) + i(vwbl_rbl_one) + i(vwblb_rbl_one) + i(vrbl_rbl_one)
meas tran i_rbl_one_avg avg i_rbl_one from=250u to=300u
let rbl_one_na = i_rbl_one_avg / 16 * 1e9
echo rbl_one_na = $&rbl_one_na
let i_rbl_zero = -i(vcol_rbl_zero) + i(vwbl_rbl_zero) + i(vwblb_rbl_zero) + i(vrbl_rbl_zero)
meas tran i_rbl_zero_avg avg i_rbl_zero from=250u to=300u
let rbl_zero_na = i_rbl_zero_avg / 16 * 1e9
echo rbl_zero_na = $&rbl_zero_na
.endc
.end
