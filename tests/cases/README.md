# Test cases

A case that was computed, or cut from the output of a simulator or a tool, says how it was made
in its first comment line. The files below are in formats that take no comment (ngspice's wrdata
and print lines, OpenROAD's reports and logs, KLayout's report database, the wwl schedule) or
are read by line position in their tests, so they are listed here instead. Files that are not
listed and have no comment line were typed for their tests.

## Computed

| file | how it was made |
|---|---|
| phase_two_pole_45.txt | loop gain of two poles at 1 kHz and 1 MHz, scaled to cross 0 dB at 1 MHz, in the wrdata layout of the loop bench; 50 points a decade from 1 kHz to 100 MHz |
| phase_two_pole_72.txt | the same with the second pole at 3 MHz |
| phase_three_pole_wrapped.txt | poles at 1 kHz, 4 MHz and 5 MHz, 0 dB at 1 MHz, from 1 kHz to 1 GHz, with the phase wrapped into (-180, 180] deg |
| phase_two_pole_45_negated.txt | phase_two_pole_45.txt with 180 deg added to the phase |
| snm_ramp_wrdata.txt | snm_ramp.txt sampled every 10 mV from 0 to 1.2 V in the wrdata layout |
| snm_ramp_names.txt | snm_ramp_wrdata.txt under the vector names line that wr_vecnames writes |
| wwlerr_schedule.txt | the schedule (wwl_steps.txt) that the wwl deck of benches/gen_wwl.tcl wrote at commit 68f04cf: 1 us after EN, 200 ns code wait, 80 ns windows |

The phase files are read back within 1e-5 dB and deg by these formulas. No generator script was
kept for them.

## Cut from simulator and tool output

| file | source |
|---|---|
| figures_ctrl.txt | lines of an ngspice log of the ctrl bench at ff (1.32 V, 85 C), added with commit 8796e8b |
| margins_aging_q0.txt | the delvto lines of cell 0 from the log of one margins run with mismatch, as drawn before the aging alter and read back after it, added with commit 170a619 |
| flow_drc_iter1.rpt | OpenROAD's detailed-route report after one iteration (detailed_route -droute_end_iter 1 on the flow's 5_1_grt.odb of the sequencer), added with commit 0843036 |
| flow_route.log | the violation-count and antenna lines of 5_2_route.log of a whole `make flow` run, commit 0843036 |
| flow_drc.lyrdb | 6_drc.lyrdb of the same whole run |
| flow_sta_slow.log | the slow-corner timing log of the same whole run |

## Edited copies

| file | made from |
|---|---|
| figures_ctrl_first.txt, figures_ctrl_garbled.txt, figures_ctrl_negative.txt, figures_ctrl_twice.txt | the figures of figures_ctrl.txt with the smallest gap first, one value garbled, a negative gap, or one figure printed twice |
| flow_drc_cut.rpt, flow_drc_garbled.rpt | flow_drc_iter1.rpt with its last violation cut short or one bounding box garbled |
| flow_drc_block.lyrdb, flow_drc_cut.lyrdb | flow_drc.lyrdb with one M2.b item added in the block, or cut in half |
| flow_route_no_antenna.log | flow_route.log without its antenna lines |
| wwlerr_schedule_garbled.txt, wwlerr_schedule_no_enable.txt, wwlerr_schedule_reversed.txt | wwlerr_schedule.txt with a letter O for a zero, without its enable line, or with one window ending before it starts |

## A few values in a tool's form

| file | form and values |
|---|---|
| figures_leak_first.txt, figures_leak_last.txt | leak bench figures as ngspice prints them, the same eight values in both files with the largest current on the first or on the last name |
| aging_macro.txt | ngspice print lines of delvto: 30 mV on the four aged devices of row 0, columns 0 and 1, and 14.3 mV on the write-weak cell's xm2 (its -15.7 mV plus 30 mV) |
| weak_fresh.txt | ngspice print lines of the write-weak cell's delvto and factuo, the values of its table in tcl/sequence.tcl |
| model_sweep.txt, model_sweep_garbled.txt | wrdata layout, four points of an RBL sweep (the model test says more) |
| phase_no_crossing.txt, phase_no_phase_column.txt, phase_garbled.txt | wrdata layout, a few points each |
| wwlerr_known.txt, wwlerr_two_windows_a.txt, wwlerr_two_windows_b.txt, wwlerr_garbled.txt | wrdata layout, VWWL at 1 V on a tap of 1/1.14 V with the errors that the wwlerr test names |
