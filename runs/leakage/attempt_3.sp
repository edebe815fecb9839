* leakage attempt 3: variants of the 8T cell with the bitlines at VDD, and single off devices

.subckt cell_first WWL RWL WBL WBLB RBL Q QB VDD VSS
xm1 Q QB VDD VDD sg13_lv_pmos w=0.40u l=0.60u
xm2 Q QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm3 QB Q VDD VDD sg13_lv_pmos w=0.40u l=0.60u
xm4 QB Q VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm5 WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u
xm6 WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u
xm7 rs QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm8 RBL RWL rs VSS sg13_lv_nmos w=0.20u l=0.13u
.ends

.subckt cell_reordered WWL RWL WBL WBLB RBL Q QB VDD VSS
xm1 Q QB VDD VDD sg13_lv_pmos w=0.40u l=0.60u
xm2 Q QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm3 QB Q VDD VDD sg13_lv_pmos w=0.40u l=0.60u
xm4 QB Q VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm5 WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u
xm6 WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u
xm7 RBL QB rs VSS sg13_lv_nmos w=0.20u l=0.13u
xm8 rs RWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u
.ends

.subckt cell_narrow WWL RWL WBL WBLB RBL Q QB VDD VSS
xm1 Q QB VDD VDD sg13_lv_pmos w=0.20u l=0.30u
xm2 Q QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm3 QB Q VDD VDD sg13_lv_pmos w=0.20u l=0.30u
xm4 QB Q VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm5 WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u
xm6 WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u
xm7 rs QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm8 RBL RWL rs VSS sg13_lv_nmos w=0.20u l=0.13u
.ends

.subckt cell_long WWL RWL WBL WBLB RBL Q QB VDD VSS
xm1 Q QB VDD VDD sg13_lv_pmos w=0.40u l=1.00u
xm2 Q QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm3 QB Q VDD VDD sg13_lv_pmos w=0.40u l=1.00u
xm4 QB Q VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm5 WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u
xm6 WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u
xm7 rs QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
xm8 RBL RWL rs VSS sg13_lv_nmos w=0.20u l=0.13u
.ends

vwl wl 0 0
vdd_first_one vdd_first_one 0 {vdd}
vwbl_first_one wbl_first_one 0 {vdd}
vwblb_first_one wblb_first_one 0 {vdd}
vrbl_first_one rbl_first_one 0 {vdd}
x_first_one wl wl wbl_first_one wblb_first_one rbl_first_one q_first_one qb_first_one vdd_first_one 0 cell_first
.ic v(q_first_one)={1*vdd} v(qb_first_one)={0*vdd}
vdd_first_zero vdd_first_zero 0 {vdd}
vwbl_first_zero wbl_first_zero 0 {vdd}
vwblb_first_zero wblb_first_zero 0 {vdd}
vrbl_first_zero rbl_first_zero 0 {vdd}
x_first_zero wl wl wbl_first_zero wblb_first_zero rbl_first_zero q_first_zero qb_first_zero vdd_first_zero 0 cell_first
.ic v(q_first_zero)={0*vdd} v(qb_first_zero)={1*vdd}
vdd_reordered_one vdd_reordered_one 0 {vdd}
vwbl_reordered_one wbl_reordered_one 0 {vdd}
vwblb_reordered_one wblb_reordered_one 0 {vdd}
vrbl_reordered_one rbl_reordered_one 0 {vdd}
x_reordered_one wl wl wbl_reordered_one wblb_reordered_one rbl_reordered_one q_reordered_one qb_reordered_one vdd_reordered_one 0 cell_reordered
.ic v(q_reordered_one)={1*vdd} v(qb_reordered_one)={0*vdd}
vdd_reordered_zero vdd_reordered_zero 0 {vdd}
vwbl_reordered_zero wbl_reordered_zero 0 {vdd}
vwblb_reordered_zero wblb_reordered_zero 0 {vdd}
vrbl_reordered_zero rbl_reordered_zero 0 {vdd}
x_reordered_zero wl wl wbl_reordered_zero wblb_reordered_zero rbl_reordered_zero q_reordered_zero qb_reordered_zero vdd_reordered_zero 0 cell_reordered
.ic v(q_reordered_zero)={0*vdd} v(qb_reordered_zero)={1*vdd}
vdd_narrow_one vdd_narrow_one 0 {vdd}
vwbl_narrow_one wbl_narrow_one 0 {vdd}
vwblb_narrow_one wblb_narrow_one 0 {vdd}
vrbl_narrow_one rbl_narrow_one 0 {vdd}
x_narrow_one wl wl wbl_narrow_one wblb_narrow_one rbl_narrow_one q_narrow_one qb_narrow_one vdd_narrow_one 0 cell_narrow
.ic v(q_narrow_one)={1*vdd} v(qb_narrow_one)={0*vdd}
vdd_narrow_zero vdd_narrow_zero 0 {vdd}
vwbl_narrow_zero wbl_narrow_zero 0 {vdd}
vwblb_narrow_zero wblb_narrow_zero 0 {vdd}
vrbl_narrow_zero rbl_narrow_zero 0 {vdd}
x_narrow_zero wl wl wbl_narrow_zero wblb_narrow_zero rbl_narrow_zero q_narrow_zero qb_narrow_zero vdd_narrow_zero 0 cell_narrow
.ic v(q_narrow_zero)={0*vdd} v(qb_narrow_zero)={1*vdd}
vdd_long_one vdd_long_one 0 {vdd}
vwbl_long_one wbl_long_one 0 {vdd}
vwblb_long_one wblb_long_one 0 {vdd}
vrbl_long_one rbl_long_one 0 {vdd}
x_long_one wl wl wbl_long_one wblb_long_one rbl_long_one q_long_one qb_long_one vdd_long_one 0 cell_long
.ic v(q_long_one)={1*vdd} v(qb_long_one)={0*vdd}
vdd_long_zero vdd_long_zero 0 {vdd}
vwbl_long_zero wbl_long_zero 0 {vdd}
vwblb_long_zero wblb_long_zero 0 {vdd}
vrbl_long_zero rbl_long_zero 0 {vdd}
x_long_zero wl wl wbl_long_zero wblb_long_zero rbl_long_zero q_long_zero qb_long_zero vdd_long_zero 0 cell_long
.ic v(q_long_zero)={0*vdd} v(qb_long_zero)={1*vdd}

* single off NMOS and a stack of two, drain at VDD
vd_w20_l13 d_w20_l13 0 {vdd}
xd_w20_l13 d_w20_l13 0 0 0 sg13_lv_nmos w=0.20u l=0.13u
vd_w20_l15 d_w20_l15 0 {vdd}
xd_w20_l15 d_w20_l15 0 0 0 sg13_lv_nmos w=0.20u l=0.15u
vd_w20_l18 d_w20_l18 0 {vdd}
xd_w20_l18 d_w20_l18 0 0 0 sg13_lv_nmos w=0.20u l=0.18u
vd_w25_l13 d_w25_l13 0 {vdd}
xd_w25_l13 d_w25_l13 0 0 0 sg13_lv_nmos w=0.25u l=0.13u
vd_stack d_stack 0 {vdd}
xs1 d_stack 0 mid_stack 0 sg13_lv_nmos w=0.20u l=0.13u
xs2 mid_stack 0 0 0 sg13_lv_nmos w=0.20u l=0.13u

.control
save i(vdd_first_one) i(vwbl_first_one) i(vwblb_first_one) i(vrbl_first_one) v(q_first_one) i(vdd_first_zero) i(vwbl_first_zero) i(vwblb_first_zero) i(vrbl_first_zero) v(q_first_zero) i(vdd_reordered_one) i(vwbl_reordered_one) i(vwblb_reordered_one) i(vrbl_reordered_one) v(q_reordered_one) i(vdd_reordered_zero) i(vwbl_reordered_zero) i(vwblb_reordered_zero) i(vrbl_reordered_zero) v(q_reordered_zero) i(vdd_narrow_one) i(vwbl_narrow_one) i(vwblb_narrow_one) i(vrbl_narrow_one) v(q_narrow_one) i(vdd_narrow_zero) i(vwbl_narrow_zero) i(vwblb_narrow_zero) i(vrbl_narrow_zero) v(q_narrow_zero) i(vdd_long_one) i(vwbl_long_one) i(vwblb_long_one) i(vrbl_long_one) v(q_long_one) i(vdd_long_zero) i(vwbl_long_zero) i(vwblb_long_zero) i(vrbl_long_zero) v(q_long_zero) i(vd_w20_l13) i(vd_w20_l15) i(vd_w20_l18) i(vd_w25_l13) i(vd_stack)
tran 20n 4u
meas tran q_first_one_end find v(q_first_one) at=4u
if q_first_one_end < 0.9*1.32
  echo leak: a cell lost its state
  quit 1
end
meas tran q_first_zero_end find v(q_first_zero) at=4u
if q_first_zero_end > 0.1*1.32
  echo leak: a cell lost its state
  quit 1
end
meas tran q_reordered_one_end find v(q_reordered_one) at=4u
if q_reordered_one_end < 0.9*1.32
  echo leak: a cell lost its state
  quit 1
end
meas tran q_reordered_zero_end find v(q_reordered_zero) at=4u
if q_reordered_zero_end > 0.1*1.32
  echo leak: a cell lost its state
  quit 1
end
meas tran q_narrow_one_end find v(q_narrow_one) at=4u
if q_narrow_one_end < 0.9*1.32
  echo leak: a cell lost its state
  quit 1
end
meas tran q_narrow_zero_end find v(q_narrow_zero) at=4u
if q_narrow_zero_end > 0.1*1.32
  echo leak: a cell lost its state
  quit 1
end
meas tran q_long_one_end find v(q_long_one) at=4u
if q_long_one_end < 0.9*1.32
  echo leak: a cell lost its state
  quit 1
end
meas tran q_long_zero_end find v(q_long_zero) at=4u
if q_long_zero_end > 0.1*1.32
  echo leak: a cell lost its state
  quit 1
end
let i_first_one = -(i(vdd_first_one) + i(vwbl_first_one) + i(vwblb_first_one) + i(vrbl_first_one))
meas tran i_first_one_avg avg i_first_one from=2u to=4u
let first_one_na = i_first_one_avg * 1e9
echo first_one_na = $&first_one_na
let i_first_zero = -(i(vdd_first_zero) + i(vwbl_first_zero) + i(vwblb_first_zero) + i(vrbl_first_zero))
meas tran i_first_zero_avg avg i_first_zero from=2u to=4u
let first_zero_na = i_first_zero_avg * 1e9
echo first_zero_na = $&first_zero_na
let i_reordered_one = -(i(vdd_reordered_one) + i(vwbl_reordered_one) + i(vwblb_reordered_one) + i(vrbl_reordered_one))
meas tran i_reordered_one_avg avg i_reordered_one from=2u to=4u
let reordered_one_na = i_reordered_one_avg * 1e9
echo reordered_one_na = $&reordered_one_na
let i_reordered_zero = -(i(vdd_reordered_zero) + i(vwbl_reordered_zero) + i(vwblb_reordered_zero) + i(vrbl_reordered_zero))
meas tran i_reordered_zero_avg avg i_reordered_zero from=2u to=4u
let reordered_zero_na = i_reordered_zero_avg * 1e9
echo reordered_zero_na = $&reordered_zero_na
let i_narrow_one = -(i(vdd_narrow_one) + i(vwbl_narrow_one) + i(vwblb_narrow_one) + i(vrbl_narrow_one))
meas tran i_narrow_one_avg avg i_narrow_one from=2u to=4u
let narrow_one_na = i_narrow_one_avg * 1e9
echo narrow_one_na = $&narrow_one_na
let i_narrow_zero = -(i(vdd_narrow_zero) + i(vwbl_narrow_zero) + i(vwblb_narrow_zero) + i(vrbl_narrow_zero))
meas tran i_narrow_zero_avg avg i_narrow_zero from=2u to=4u
let narrow_zero_na = i_narrow_zero_avg * 1e9
echo narrow_zero_na = $&narrow_zero_na
let i_long_one = -(i(vdd_long_one) + i(vwbl_long_one) + i(vwblb_long_one) + i(vrbl_long_one))
meas tran i_long_one_avg avg i_long_one from=2u to=4u
let long_one_na = i_long_one_avg * 1e9
echo long_one_na = $&long_one_na
let i_long_zero = -(i(vdd_long_zero) + i(vwbl_long_zero) + i(vwblb_long_zero) + i(vrbl_long_zero))
meas tran i_long_zero_avg avg i_long_zero from=2u to=4u
let long_zero_na = i_long_zero_avg * 1e9
echo long_zero_na = $&long_zero_na
let i_w20_l13 = -i(vd_w20_l13)
meas tran i_w20_l13_avg avg i_w20_l13 from=2u to=4u
let off_w20_l13_na = i_w20_l13_avg * 1e9
echo off_w20_l13_na = $&off_w20_l13_na
let i_w20_l15 = -i(vd_w20_l15)
meas tran i_w20_l15_avg avg i_w20_l15 from=2u to=4u
let off_w20_l15_na = i_w20_l15_avg * 1e9
echo off_w20_l15_na = $&off_w20_l15_na
let i_w20_l18 = -i(vd_w20_l18)
meas tran i_w20_l18_avg avg i_w20_l18 from=2u to=4u
let off_w20_l18_na = i_w20_l18_avg * 1e9
echo off_w20_l18_na = $&off_w20_l18_na
let i_w25_l13 = -i(vd_w25_l13)
meas tran i_w25_l13_avg avg i_w25_l13 from=2u to=4u
let off_w25_l13_na = i_w25_l13_avg * 1e9
echo off_w25_l13_na = $&off_w25_l13_na
let i_stack = -i(vd_stack)
meas tran i_stack_avg avg i_stack from=2u to=4u
let off_stack_na = i_stack_avg * 1e9
echo off_stack_na = $&off_stack_na
.endc
.end
