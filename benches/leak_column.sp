* leak_column: standby current of the drawn column, extracted

.param vsup={vdd}

* column holding ones
vdd_one vdd_one 0 {vsup}
vcol_one vdd_one colvdd_one 0
xcol_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wl_one wbl_one wblb_one rbl_one colvdd_one 0 bitcol
rwl_one wl_one 0 500
rpchb_one vdd_one pchb_one 500
rrbldn_one vdd_one rbldn_one 500
xpwbl_one wbld_one pchb_one vdd_one vdd_one sg13_lv_pmos w=0.40u l=0.13u
xpwblb_one wblbd_one pchb_one vdd_one vdd_one sg13_lv_pmos w=0.40u l=0.13u
xpeq_one wbld_one pchb_one wblbd_one vdd_one sg13_lv_pmos w=0.20u l=0.13u
xprbl_one rbls_one pchb_one vdd_one vdd_one sg13_lv_pmos w=0.50u l=0.13u
xnrbl_one rbls_one rbldn_one 0 0 sg13_lv_nmos w=0.20u l=0.13u
vwbl_one wbld_one wbl_one 0
vwblb_one wblbd_one wblb_one 0
vrbl_one rbls_one rbl_one 0
.ic v(xcol_one.q0)={vsup} v(xcol_one.qb0)=0 v(xcol_one.q1)={vsup} v(xcol_one.qb1)=0 v(xcol_one.q2)={vsup} v(xcol_one.qb2)=0 v(xcol_one.q3)={vsup} v(xcol_one.qb3)=0 v(xcol_one.q4)={vsup} v(xcol_one.qb4)=0 v(xcol_one.q5)={vsup} v(xcol_one.qb5)=0 v(xcol_one.q6)={vsup} v(xcol_one.qb6)=0 v(xcol_one.q7)={vsup} v(xcol_one.qb7)=0 v(xcol_one.q8)={vsup} v(xcol_one.qb8)=0 v(xcol_one.q9)={vsup} v(xcol_one.qb9)=0 v(xcol_one.q10)={vsup} v(xcol_one.qb10)=0 v(xcol_one.q11)={vsup} v(xcol_one.qb11)=0 v(xcol_one.q12)={vsup} v(xcol_one.qb12)=0 v(xcol_one.q13)={vsup} v(xcol_one.qb13)=0 v(xcol_one.q14)={vsup} v(xcol_one.qb14)=0 v(xcol_one.q15)={vsup} v(xcol_one.qb15)=0

* column holding zeros
vdd_zero vdd_zero 0 {vsup}
vcol_zero vdd_zero colvdd_zero 0
xcol_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wl_zero wbl_zero wblb_zero rbl_zero colvdd_zero 0 bitcol
rwl_zero wl_zero 0 500
rpchb_zero vdd_zero pchb_zero 500
rrbldn_zero vdd_zero rbldn_zero 500
xpwbl_zero wbld_zero pchb_zero vdd_zero vdd_zero sg13_lv_pmos w=0.40u l=0.13u
xpwblb_zero wblbd_zero pchb_zero vdd_zero vdd_zero sg13_lv_pmos w=0.40u l=0.13u
xpeq_zero wbld_zero pchb_zero wblbd_zero vdd_zero sg13_lv_pmos w=0.20u l=0.13u
xprbl_zero rbls_zero pchb_zero vdd_zero vdd_zero sg13_lv_pmos w=0.50u l=0.13u
xnrbl_zero rbls_zero rbldn_zero 0 0 sg13_lv_nmos w=0.20u l=0.13u
vwbl_zero wbld_zero wbl_zero 0
vwblb_zero wblbd_zero wblb_zero 0
vrbl_zero rbls_zero rbl_zero 0
.ic v(xcol_zero.q0)=0 v(xcol_zero.qb0)={vsup} v(xcol_zero.q1)=0 v(xcol_zero.qb1)={vsup} v(xcol_zero.q2)=0 v(xcol_zero.qb2)={vsup} v(xcol_zero.q3)=0 v(xcol_zero.qb3)={vsup} v(xcol_zero.q4)=0 v(xcol_zero.qb4)={vsup} v(xcol_zero.q5)=0 v(xcol_zero.qb5)={vsup} v(xcol_zero.q6)=0 v(xcol_zero.qb6)={vsup} v(xcol_zero.q7)=0 v(xcol_zero.qb7)={vsup} v(xcol_zero.q8)=0 v(xcol_zero.qb8)={vsup} v(xcol_zero.q9)=0 v(xcol_zero.qb9)={vsup} v(xcol_zero.q10)=0 v(xcol_zero.qb10)={vsup} v(xcol_zero.q11)=0 v(xcol_zero.qb11)={vsup} v(xcol_zero.q12)=0 v(xcol_zero.qb12)={vsup} v(xcol_zero.q13)=0 v(xcol_zero.qb13)={vsup} v(xcol_zero.q14)=0 v(xcol_zero.qb14)={vsup} v(xcol_zero.q15)=0 v(xcol_zero.qb15)={vsup}

.control
save v(vdd_one) v(xcol_one.q0) v(xcol_one.q15) v(xcol_zero.q0) v(xcol_zero.q15) i(vcol_one) i(vwbl_one) i(vwblb_one) i(vrbl_one) i(vcol_zero) i(vwbl_zero) i(vwblb_zero) i(vrbl_zero)
tran 0.2u 40u

* both columns must still hold their data
meas tran supply find v(vdd_one) at=40u
meas tran q_one_first find v(xcol_one.q0) at=40u
meas tran q_one_last find v(xcol_one.q15) at=40u
meas tran q_zero_first find v(xcol_zero.q0) at=40u
meas tran q_zero_last find v(xcol_zero.q15) at=40u
if (q_one_first < 0.9 * supply) | (q_one_last < 0.9 * supply) | (q_zero_first > 0.1 * supply) | (q_zero_last > 0.1 * supply)
  echo leak: a cell lost its state
  quit 1
end

* supply pin and the three bitlines
let col_one = i(vcol_one) + i(vwbl_one) + i(vwblb_one) + i(vrbl_one)
let col_zero = i(vcol_zero) + i(vwbl_zero) + i(vwblb_zero) + i(vrbl_zero)
meas tran one_late avg col_one from=36u to=40u
meas tran one_early avg col_one from=16u to=20u
meas tran zero_late avg col_zero from=36u to=40u
meas tran zero_early avg col_zero from=16u to=20u
meas tran one_vdd_pin avg i(vcol_one) from=36u to=40u
meas tran zero_vdd_pin avg i(vcol_zero) from=36u to=40u

let i_q1_na = one_late / 16 * 1e9
let i_q0_na = zero_late / 16 * 1e9
let i_q1_pin_na = one_vdd_pin / 16 * 1e9
let i_q0_pin_na = zero_vdd_pin / 16 * 1e9
let i_per_bit_na = max(i_q1_na, i_q0_na)
let settle_q1_pct = 100 * abs(one_late - one_early) / abs(one_late)
let settle_q0_pct = 100 * abs(zero_late - zero_early) / abs(zero_late)
echo i_q1_na = $&i_q1_na
echo i_q0_na = $&i_q0_na
echo i_q1_pin_na = $&i_q1_pin_na
echo i_q0_pin_na = $&i_q0_pin_na
echo i_per_bit_na = $&i_per_bit_na
echo settle_q1_pct = $&settle_q1_pct
echo settle_q0_pct = $&settle_q0_pct
.endc
.end
