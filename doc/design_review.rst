Design review
=============

The plan of osamar was reviewed against the specification before design work, and again after
the first cut and after the change of the standby state. Each finding below is a concrete failing
case. The plan was fixed for each, and no limit of the specification was eased. The last column
names the test or run that covers the finding, or says plainly that it is still open. Bench names
are those of the project's sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - A half-selected cell with a small butterfly lobe but a large N-curve current peak reports a
       healthy margin.
     - serious
     - Seevinck's largest square in the butterfly, both half-cell curves from the same mismatched
       instance, the lobe of the stored state with its aging.
     - ``margins`` bench (``hs_snm_aged_mv``); ``tests/snm.test`` (known answers, both lobes in
       both orders, garbled curves).
   * - O2
     - The Q latch stays open while RBL precharges, so Q takes the precharged value before the
       next read.
     - serious
     - Q latch transparent only while RE and WLEN are high (QLE), closed before precharge.
     - ``func`` bench: P3 and P5 are consecutive reads, and every read bit is sampled at the end
       of its access and again late in the following precharge.
   * - O3
     - A or BWE change while WLEN is still high, so the next row or byte is written briefly.
     - moderate
     - Input and TCODE latches open only during precharge, after WLEN and WDEN have fallen.
     - ``func`` bench: P2 and P4 change row and byte enable on every consecutive write.
   * - O4
     - An OTA pair of about 1 um2 has a 3 sigma offset that fills the 20 mV VWWL budget alone.
     - serious
     - Pair W.L of 8 um2 or more, mirror of 4 um2 or more, 6 pF on VWWL, error taken after
       settling.
     - ``wwl`` bench with 8 mismatch samples at every corner (row ``wwl_error``).
   * - O5
     - A cell that already holds the pattern passes a trim write of the pattern at a code too low
       to write it.
     - serious
     - Pattern, inverse and pattern at every code, so every cell is written both ways.
     - ``func`` and ``margins`` trim searches; ``tests/trim.test`` (one direction failing fails
       the code).
   * - L1
     - The pass gate and VWWL are both high impedance, and the uncompensated loop has under 10 deg
       of phase margin.
     - serious
     - Miller cap_cmim from the pass gate to VWWL with a nulling rppd, and a bleeder (30 uA in
       the first cut).
     - ``loop`` bench, idle and full write load, every corner (row ``loop_phase_margin``);
       ``tests/phase.test``.
   * - L2
     - At fs, 1.08 V, code 7 asks for 1.0 V, and an OTA with inputs at 1.0 V cannot pull the pass
       gate low enough.
     - serious
     - Feedback divider b of matched rppd units, so that the string taps and OTA inputs sit at b
       times the level.
     - ``wwl`` bench at every corner, code 7 included (``err_mv``, ``pass_vsg_c7``).
   * - L3
     - A downward code step leaves VWWL high, because only the bleeder discharges it, and a code
       change during a write moves the level inside the access.
     - serious
     - TCODE latched like the inputs, t_code = 200 ns after a code change, t_en = 1 us after EN.
     - ``wwl`` bench: settling after every step, downward steps 7 to 0 and 7 to 4 included
       (case R2 below), error taken after t_code.
   * - L4
     - A full-row write at ff, 1.32 V, code 7 with 5 pF at the bcs corner droops more than 7 mV.
     - moderate
     - 6 pF nominal on VWWL.
     - ``wwl`` bench at ff (res and cap bcs).
   * - L5
     - A die whose writes pass at code 0 cannot show its write margin, which is then
       under-reported silently.
     - moderate
     - Record the shares of dies with c0 = 0, with c0 >= 6 and rejected, per corner.
     - ``make mc`` (runs/mc): 50 dies at sf and 50 at fs, none at c0 = 0, none at c0 >= 6 and
       none rejected. The ``margins`` bench prints ``c0_cold``, ``c0_hot`` and ``rejected`` for
       every sample.
   * - B1
     - Ten whole-macro runs, 60 margin samples and 40 level samples exceed the 30 minute CI
       target.
     - serious
     - ``func`` and ``access`` start from an operating point with the cells set by ``.ic``, one
       cell stands for a corner die in the ``func`` trim search, the die search stops at the first
       passing code, the time step is limited only near edges.
     - The run times in the Benches document and the CI time in the README. No corner, sample or
       row is dropped.
   * - B2
     - A mean - 3 sigma HS-SNM estimated from 12 samples spreads by about 14 mV, so a 10 mV design
       margin fails one seed in four.
     - serious
     - Design target of 60 mV mean - 3 sigma at fs hot and sf cold, the fused code's spread
       included.
     - ``margins`` bench at every corner (rows ``hs_snm_aged``, ``write_margin``); ``make mc``
       (runs/mc, both draws on the extracted loads, 2026-12-25): aged HS-SNM mean - 3 sigma
       227.5 mV at sf and 166.3 mV at fs over 100 dies each.
   * - B3
     - With b = 0.8 the OTA input at code 0, ss, 1.08 V, -40 C leaves the tail almost no drain
       voltage, and at code 7 the pass device has 76 mV across it.
     - serious
     - b = 50/57 (0.877), chosen at ss, -40 C for both code ends.
     - ``wwl`` bench at every corner prints ``tail_vds_c0``, ``tail_vds_c7``, ``pass_vsg_c0`` and
       ``pass_vsg_c7``. It also ran at the four crossings of the specification's ranges
       (runs/crossings, ``tclsh runs/crossings/run.tcl`` on 2026-12-24, schematic netlists, one
       sample at seed 1), with ``err_mv`` of 3.13 to 8.03 mV; the tail and pass figures of those
       runs are not recorded.

Second review
-------------

These cases came from the plan and the specification, each run on the shortest bench that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Power-up with CLK parked low: a TCODE latch that opens only while CLK is high wakes with a
       random code, and the first writes after t_en use it.
     - serious
     - The input and TCODE latches are transparent while EN is low, so the TCODE latch follows
       the pins in standby. EN must rise after the supply and TCODE are valid. (The first cut did
       this by keeping precharge on in standby; the standby state of C1 keeps the latches open
       with precharge off.)
     - ``start`` bench: CLK parked low, TCODE = 5, EN rises, VWWL checked after t_en before the
       first clock edge (row ``parked_clock_start``).
   * - R2
     - A downward step from code 7 to 0 is discharged by the divider alone while the pass gate
       has gone to VDD, so VWWL is still high at t_code.
     - serious
     - A clamp holds the pass gate near VDD less a replica's Vsg, and the bleeder carries 30 uA,
       so the 7 to 0 step settles in 94 ns at ss. The steps 7 to 0 and 7 to 4 are held to the
       same error limit.
     - ``wwl`` bench (``err_mv`` includes the downward steps).
   * - R3
     - A leakage deck that floats the bitlines or reads only the VDD pin leaves out the current
       that cells draw from the precharged bitlines.
     - moderate
     - Every current into the column is counted: the VDD pin and what flows in on WBL, WBLB and
       RBL. (The first cut held the bitlines at VDD, as its standby kept precharge on; C1
       replaced that state.)
     - ``leak`` bench, which counts the column's VDD pin and its three bitlines with the real
       write driver and sense stage in the standby state of C1.
   * - R4
     - Cells set by ``.ic`` to the checkerboard make the first pass a no-op, which hides a failing
       aged write and leaves cell flips out of the power window.
     - serious
     - The cells start at the inverse of the checkerboard, so P1 flips every cell, and the aged
       run writes the hard direction through the weakened devices.
     - ``func`` and ``func_aged`` benches.

Review of the first cut and of the standby change
-------------------------------------------------

The first cut was read as netlists and bench decks, its CI run was repeated on a clean clone, and
its standby state was simulated in decks of one column with its write driver and sense stage.
The standby change, the margins die, the control timing bench and the CI budget were then reviewed
as a changed plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Precharge on in standby holds WBL, WBLB and RBL at VDD, so a Q = 0 cell leaks through its
       write access device and its read stack as well as its latch: 1.58 nA a bit against 1.2 nA.
     - serious
     - One internal standby signal (STBY) from ctrl turns every precharge device off, so WBL and
       WBLB float, and drives RBLDN, which holds each RBL at VSS through an NMOS of 0.20/0.13 um
       in sense. The keeper is off with RBL low, the Q latch is closed and the input and TCODE
       latches are transparent.
     - ``leak`` bench (row ``leakage``, the column with its write driver and sense stage in
       standby, schematic); ``leak`` bench of the drawn column (row ``column_leakage`` of the
       column's configuration, extracted); ``start`` bench (row ``standby_wake``).
   * - C2
     - The margins die writes through one ideal WWL source and bitline sources of 1 kohm, while the
       real write driver moves the lowest writing WWL by 0.03 VDD.
     - serious
     - The WWL driver stage is a leaf cell (``wwldrv``) that rowdec repeats. The die has 16 of
       them on an ideal VWWL level, 16 cells on each, and every cell on its own bitline pair with
       the column's bitline load and its own write driver.
     - ``margins`` bench (rows ``hs_snm_aged``, ``write_margin``).
   * - C3
     - A negated loop gain starts near 180 deg, and a 45 deg loop with a sign slip printed
       225 deg and passed.
     - serious
     - The phase margin fails unless the loop gain's lowest-frequency phase lies within 60 deg
       of 0.
     - ``tests/phase.test`` (the 45 deg loop negated, a negated case among good ones, -59 deg
       passing and -61 deg failing); ``loop`` bench.
   * - C4
     - The write-margin bisection, the worse write direction, the butterfly lobe, the worst loop
       case and the wwl schedule parser lived in bench scripts without tests.
     - moderate
     - They are procedures in tcl/ (margins, phase, wwlerr and figures).
     - ``tests/margins.test``, ``tests/phase.test``, ``tests/wwlerr.test``,
       ``tests/figures.test`` (known answers, both orders, missing and garbled inputs).
   * - C5
     - The margins bench never read its aged DELVTO back, and func checked only the Q = 1 pair.
     - moderate
     - The margins bench prints each aged device's DELVTO after the alter and fails unless it is
       the drawn value plus 30 mV. func_aged measures the ON pull-up and pull-down of both stored
       values fresh and aged, and reads back the aged devices of two cells in the macro itself.
     - ``margins`` and ``func_aged`` benches; ``tests/aging.test``, ``tests/margins.test``.
   * - C6
     - A corner at which no code writes was run at code 7 and could still pass the checkerboard.
     - moderate
     - A rejected die prints ``rejected = 1`` and ``bits_ok = 0`` and the macro is not run.
     - ``func`` bench. No corner has rejected its die, so the path has not run in a bench; the
       rule that returns the rejection is tested in ``tests/trim.test``.
   * - C7
     - The non-overlap of wordlines, precharge and input latches had no bench, and its only
       figure was taken between control nodes at ff.
     - serious
     - A control timing bench of the macro measures each gap at the array's nodes.
     - ``ctrl`` bench (row ``control_gaps``, at least 150 ps at every corner). On the extracted
       column the smallest gap is 177.9 ps at sf in the closing CI run of 560e6fb (osamar datasheet,
       section Results) and 190.9 ps at the ff, -40 C, 1.32 V crossing outside CI (runs/crossings,
       ``signoff sim signoff/osamar.toml ctrl --corner ff --at temp=-40``, 2026-12-24).
   * - C8
     - The regulator's output and its sense point were one net, and the written row had no
       wordline wire.
     - moderate
     - The rail is four RC sections of 40 um of 1 um Metal2 (4.1 ohm, 8 fF) from wwlgen to the
       far row, where FB is taken, in the macro and the wwl, loop and start benches. The wwl
       bench's row has its wordline wire.
     - ``wwl`` bench (row ``wwl_error``) and ``loop`` bench (row ``loop_phase_margin``).
   * - C9
     - A mismatch-free cell writes below code 0 at tt, ff and fs, so the whole macro ran at code 2
       while real dies fuse 4 to 6.
     - moderate
     - The cell at row 15, column 15 of func and func_aged is shifted 3 sigma of its write trip
       along the most probable direction, and the one-cell trim runs on the same shifted cell.
     - ``func`` and ``func_aged`` benches (fused code 4 at tt and 5 at sf); the shifts come from
       runs/weak_cell. Against ``make mc`` (runs/mc): at sf 23 of 50 dies fuse 5 like the
       weak cell and 27 fuse 6, so the weak cell stands near the median die's worst cell.
   * - C10
     - The first cut's CI took 101.5 minutes on 8 cores and about 806 processor minutes.
     - serious
     - The margins die, the wwl bench and the func tolerances were measured and cut where the
       time went; the table of benches gives each one's processor minutes. The budget of 360
       minutes is not met (513 in the closing CI run of 67165a7, 504 in the run on ec3a85b). Three attempts on the margins
       search and one on func's integration method are recorded, and the row stays open.
     - Benches document (run times); runs/ci_cost (copies of the die's worst cells, 24 samples
       against the CI run); the CI run of the README.
   * - D1
     - EN falling after a read with CLK parked low lets the RBL pull-down trip the sense stage
       while QLE is still open, so Q latches 0.
     - serious
     - STBY follows EN falling only after a delay line, once WLEN and QLE are low, and RBLDN also
       waits for PCHB high.
     - ``ctrl`` bench (QLE low to RBLDN on and to RBL at the trip, at least 404 ps);
       ``start`` bench (read, standby, wake and read again, row ``standby_wake``).
   * - D2
     - 360 processor minutes on 2 cores is 180 minutes of ``signoff run`` against a 120 minute
       limit.
     - serious
     - None in the design. The risk is stated and the budget is counted in processor minutes.
     - Benches document (processor minutes of each bench).
   * - D3
     - With RBL held at VSS, the off precharge device and keeper leak from VDD through the standby
       NMOS without entering the column, so a change could lower the figure without lowering the
       supply current.
     - moderate
     - The leak bench also prints the slice (column, write driver and sense stage on one VDD
       source) and the whole macro per bit, at both D values.
     - ``leak`` bench (``i_slice_per_bit_na``, ``i_macro_per_bit_na``); README.
   * - D4
     - A one-cell deck that copies only the latch's four DELVTO values leaves the access devices
       nominal, and mean - 3 sigma reads about 18 mV high.
     - moderate
     - The one-cell deck copies all 32 drawn values (w, l, delvto, factuo) of cell 0 into devices
       with mm_ok = 0 and fails unless every one reads back equal.
     - ``margins`` bench.
   * - D5
     - The nominal cell was called the hardest case for writes, but it writes at 0.634 VDD at tt.
     - moderate
     - The write-weak cell of C9.
     - ``func`` and ``func_aged`` benches.

Review of the changes made while building
-----------------------------------------

The changes made while building the repairs (the margins die as built, the write-weak cell, the
standby state as built, the rail and the wwl windows) were written up as a changed plan and
reviewed against the specification alone, by reading and arithmetic without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A code step moves the margins by 32 mV, and 12 dies may include no die that fuses 7 at
       ss, so mean - 3 sigma need not represent the shipped dies with the highest WWL.
     - serious
     - None to the row, which the specification defines at each die's own fused code. The
       distribution of fused codes and the margins at code 7 are to come from ``make mc``.
     - ``make mc`` (runs/mc, 2026-12-25): no die of 100 at sf or 100 at fs fuses 7 (sf fuses 5 or
       6, fs 2 or 3), so the margins at code 7 are not reached by a die there.
   * - E2
     - The die and the one-cell deck use ideal tap levels, while the real WWL may sit up to 20 mV
       off its tap, which can move the fused code by one step.
     - moderate
     - The margins bench also gives the write margin with VWWL 20 mV (the wwl_error limit) below
       its tap and the aged half-select SNM with VWWL 20 mV above it. The trim itself needs no
       offset, because a tester searches c0 on the real level.
     - ``margins`` bench (``wm_fresh_low_mv``, ``hs_snm_aged_high_mv``); at sf, seeds 1 and 2,
       the SNM fell by 9 to 10 mV and stayed above 258 mV.
   * - E3
     - A die that is read only after its second write could hide a failing first write.
     - moderate
     - None needed: the die reads every cell at the end of each of its two writes and requires
       both.
     - ``margins`` bench (``die_passes`` samples both cycles).
   * - E4
     - A 3 sigma write-weak cell is the worst cell of a median die; the worst cell of a 99th
       percentile die lies near 4 sigma, which fuses 7 at ss and the func benches never run
       there.
     - moderate
     - The cell stays at the plan's worst cell of a 256-cell die; every code up to 7 is run on
       the transistor macro by ``make tmsweep``.
     - ``make tmsweep`` (runs/tmsweep): every code 0 to 7 run at tt (-40 and 85 C), fs (85 C)
       and sf (-40 C), no half-selected bit flipped at any; at sf the macro's c0 is 4, one code
       above the func trim's, so the func bench runs the weak cell one code under the
       macro's own fuse. ``make mc`` (runs/mc): no die at c0 >= 6 of 50 at sf and 50 at fs.
   * - E5
     - The write-weak shifts come from DC sensitivities of one direction without the kit's W and
       L draws, while the trim uses a 9.5 ns pulse in both directions.
     - moderate
     - Sensitivities of the bisected 9.5 ns pulse trip in both directions to all four drawn
       parameters (w, l, delvto, factuo) of every cell device. The present shifts put the cell at
       2.99 sigma of its pulse write level at sf (2.96 at tt), 0.4 mV from the new 3 sigma point,
       so they stay. The drivers' own draws are not in that sigma.
     - runs/weak_cell (``pulse.tcl``, ``result_pulse.txt``, sf and tt); the comparison with the
       dies' fused codes is in runs/mc.
   * - E6
     - EN rising with CLK low and WE high fires a write from the transparent latches, and EN
       falling inside a write cuts the pulse short.
     - moderate
     - None in the circuit: both break the EN rule of the ports table (EN changes only while
       CLK is high, or with CLK parked low after a cycle that captured WE and RE low).
     - README ports table; the sequencer's bench must keep the rule (open with the sequencer).
   * - E7
     - The column meets the leakage row while the slice draws 1.73 nA a bit and the macro
       24.8 nA a bit, 19.6 of it the IBIAS that the bench keeps on in standby.
     - moderate
     - The slice and the macro figures are printed beside the row and given in the README.
     - ``leak`` bench (``i_slice_per_bit_na``, ``i_macro_per_bit_na``).
   * - E8
     - A code change reaches the tap mux in the precharge phase of the cycle before a write, and
       the bench writes only later.
     - minor
     - None: a write waits t_code (200 ns) after a code change, a rule of the ports table, and
       the bench prints the settling time of every step against it.
     - ``wwl`` bench (``settle_ns``, longest about 104 ns at ss).
   * - E9
     - The rule that skips codes cell 0 fails by 5 mV is checked only at levels the die runs, so
       a die that writes cell 0 more easily than its copy would go unseen.
     - minor
     - One die run at the highest skipped code, which the die and cell 0 in it must fail, as a
       check run of the margins bench (``MARGINS_SKIP_CHECK=1``), outside CI because it adds a
       die run to a sample.
     - runs/skip_check: sf and ss, seeds 1 and 2, code 1 skipped cold, and the die and cell 0
       failed there in every case.

Review of the test mode, the model and the flow
-----------------------------------------------

The sequencer as built, the tester's procedure of its bench, the equations of the real-number
model and the settings of the flow were written up as a changed plan and given with the
specification to one reviewer that had no part in them. The reviewer read the plan, the
specification and the flow's platform files, and ran two scratch decks of a read stack at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - The hot sweep starts at code 0 right after code 7 of the cold sweep. A level generator
       that cannot sink current would leave VWWL near code 7 for the first writes, so a die
       with a hot c0 of 5 would pass at code 0 and fuse too low.
     - serious, if the generator cannot sink
     - None in the circuit: the feedback divider is also a 20 uA bleeder, and VWWL settles
       after a 7 to 0 step inside t_code, which the sequencer waits after every code change.
       The model writes nothing until t_code has passed.
     - ``wwl`` bench (``settle_ns`` of the 7 to 0 step at every corner, longest about 104 ns
       at ss against 200 ns).
   * - H2
     - "Inverts once" read as inverting on every half-selected write lets an even hammer count
       hide a flip; read as once a simulation, a cell that flipped at a lower code cannot
       flip again at the fused code.
     - moderate
     - None needed: in the model a half-selected cell whose flip level is at or below VWWL
       takes the inverse once and stays so until it is written again, and every run writes
       every cell before its hammer. A die that flips from two codes below its fused code is
       added.
     - ``seq`` bench (``tests/cases/seq_die_hs_from_c0.txt``, rejected).
   * - H3
     - The bench rejects dies on aged flip levels, while a tester sees fresh silicon, so a die
       that flips only after aging passes the tester.
     - moderate
     - The flip level of a die case is that of the die as tested. Aging is held by design
       margin, the aged half-select SNM rows at the fused code.
     - ``margins`` bench (``hs_snm_aged_mv`` at every corner); the die cases of the ``seq``
       bench.
   * - H4
     - Every half-selected cell held the checkerboard value only, so a cell whose aged margin
       is smaller while it holds the other value was never disturbed.
     - moderate
     - The hammer step is repeated with the inverse checkerboard, so every cell is
       half-selected in both states, and the bench's monitor counts a run that leaves a cell
       half-selected in one state only.
     - ``seq`` bench (the monitor counts a coverage miss on every die when run on the
       sequence without the inverse hammer); planted fault ``hammer_both_bytes.patch``.
   * - H5
     - The specification bounds the read access from RWL, while Q's input delay in the flow
       is taken as 5 ns after CLK falling.
     - minor
     - None: 5 ns after CLK falling is the port timing of the macro, and the access bench
       measures 2.181 ns of clock to Q at ss on the extracted column.
     - ``access`` bench (``t_clk_q_ns``); ``flow`` bench.
   * - H6
     - A read current and keeper current taken at one bitline voltage, and a model delay that
       starts at CLK falling, would not compare with the specification's RWL to Q figure.
     - minor
     - The model's read and keeper currents are averages over the swing from VDD to the trip,
       the delay of the read current behind RWL is a parameter of its own, and the comparison
       runs from RWL 50 % to Q 50 %.
     - ``model`` bench (``err_pct`` at every corner).
   * - H7
     - A die whose write fails at its fused code (a tap multiplexer that gives code 6 a lower
       level than code 4) is accepted, because only the half-select check rejects at the
       fused code.
     - moderate
     - The tester also rejects a die whose write fails at its fused code at either
       temperature, and a die with a non-monotonic level table is added.
     - ``seq`` bench (``tests/cases/seq_die_tap_out_of_order.txt``, rejected);
       ``tests/seq.test``.
   * - H8
     - The larger of the two c0 is picked, and only a hot-binding die was named.
     - minor
     - None needed: cold-binding dies are among the cases (c0 2 and 1, 5 and 4, 4 and 2).
     - ``seq`` bench; ``tests/seq.test``.
   * - H9
     - A monitor of unwritten cells defined on the cell state would fail every run below c0,
       and unknown inputs before the first reset would count as breaches.
     - minor
     - None needed: the monitor counts commanded writes and half-selects, and the capture
       checks run only while EN is high, which the sequencer raises after its reset.
     - ``seq`` bench (``failures`` = 0 on dies with c0 above 0).

Review of the drawn column and of the array plan
------------------------------------------------

The column as first drawn was read as layout script, extraction, decks and run logs, and the
array plan was then given with the specification to one reviewer that had no part in it. The
findings are below with their repairs. F5 is a limit of signoff's extraction and stays open as
a 'tool:' row in signoff/pending with its stand-in run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The column's M2 supply straps lay outside the 4.16 um pitch, so two columns abutted at
       the pitch put one column's VSS strap on the other's wordline pads and shorted VSS to all
       32 wordlines. Only a column was drawn.
     - serious
     - The VDD strap runs on the cell's axis and the VSS straps as a mirrored pair inside the
       pitch. The layout script draws the 16 x 16 array, listed as cell ``bitarray``, with its
       LVS netlist typed out by ``xschem/lvs/gen_bitarray.tcl``.
     - ``drc`` and ``lvs`` of ``bitarray`` in signoff/bitcol.toml; planted fault
       ``array_strap_outside_pitch.patch`` (drc fails on ``bitarray`` only).
   * - F2
     - The wwl, margins and start benches and the schematic column carried 0.4 fF of wordline wire
       a cell, for a cell 2 um wide, where the drawn cell's extraction holds 1.44 to 1.56 fF of WWL
       and 0.87 to 0.95 fF of RWL a cell, so the WWL error was understated.
     - serious
     - Each run reads a cell's WWL and RWL wire on row 7 and the column's bitlines from its own
       extraction (``osamar::array_loads`` in tcl/loads.tcl: 1.526 and 0.896 fF a cell, WBL 20.0
       and WBLB 21.2 fF). The wwl and start decks take them as parameters through
       ``benches/loaded.tcl``, the margins die through the same procedure, and the schematic
       column and the sizing notes of rowdec and wwldrv are typed from the extraction at 8515387.
     - ``wwl`` bench at every corner (row ``wwl_error``; mean + 3 sigma 14.6 mV at ss, 11.3 tt,
       11.1 ff, 10.8 sf and 12.7 fs in the closing CI run of c9ea75c, against 12.2, 9.0, 11.1, 8.5
       and 10.4 mV on the old loads); ``start`` and ``margins``
       benches; ``tests/loads.test``. The cause of the smaller control gap on the extracted column
       is this wire (runs/gap_cause).
   * - F3
     - The leak rows were printed for the easier data state, where one write bitline sees no cell
       holding 0, and a current leaving the column on a bitline was subtracted.
     - serious
     - Both leak decks add alternate rows to the two uniform states, at both D values, and take
       the worst. What the column draws is its VDD pin and each bitline's current only where it
       flows into the column.
     - ``leak`` benches of both configurations (rows ``leakage`` and ``column_leakage``; 0.887 nA a bit at ff
       for alternate rows in the closing CI run of c9ea75c, against 0.843 and 0.863 nA before).
   * - F4
     - The cell's halves matched in active area only. Extracted Q was 0.98 fF against QB
       1.22 fF, and WBLB coupled more to QB than WBL to Q.
     - moderate
     - The 6T core and the write bitlines are drawn as one half and its mirror image about the
       cell's axis. The two cross-coupling links sit at two heights on identical pads.
     - ``nodes`` bench and row ``storage_node_mismatch`` in signoff/bitcol.toml, with
       ``tests/nodes.test``.
   * - F5
     - signoff's extraction writes plain capacitors, which the kit's capacitance corners do not
       scale, so the drawn column carries typical wire at ss and ff.
     - moderate
     - None in the design. A 'tool:' row in signoff/pending, and a stand-in run with the column's
       capacitors scaled (``osamar::scale_capacitors`` in tcl/capscale.tcl).
     - runs/capscale (``tclsh runs/capscale/run.tcl``, 2026-12-25): access at ss 1.019 ns, 1.061 ns
       with the column's capacitors times 1.1; ctrl at ff, 1.32 V, -40 C 191.7 ps, 198.5 ps times
       0.9; ``tests/capscale.test``.
   * - F6
     - The planted layout fault removed every tie, and ties drawn without contacts passed the
       kit's deck.
     - moderate
     - The array has its own fault from the abutment slip of F1, and a second fault draws the
       ties without their contacts.
     - planted faults ``array_strap_outside_pitch.patch`` (drc) and
       ``ties_without_contacts.patch`` (lvs) in signoff/bitcol.toml.
   * - F7
     - The access bench loaded Q with the next stage only, where func and start add 5 fF of wire.
     - minor
     - Every Q of the access bench drives the next stage and 5 fF.
     - ``access`` bench (row ``read_access``; 1.019 ns at ss in the closing CI run of
       c9ea75c, against 0.961 ns with the lighter load).
   * - F8
     - Records rested on runs that were never committed: the CI cost's reltol and trap trials, the
       control gaps of C7, the crossings sentence of B3, the weak cell's kit sigma check, a leakage
       attempt that no longer ran, computed test cases without their origin, and make tmsweep did
       not mark a die rejected at a half-select failure.
     - moderate
     - The trap trial is committed as a patch with its runs, and the reltol claim is withdrawn
       (runs/ci_cost). C7 and B3 cite committed runs, the weak cell's sigma claim is withdrawn,
       the leakage attempts name their commit, tests/cases/README.md says how each computed case
       was made, and the figures of runs/ name their runs. ``make tmsweep`` marks a die rejected
       and exits non-zero when its half-select check fails at the fused code. The CI aim of
       30 minutes has its own row in signoff/pending.
     - The records themselves; ``tests/trim.test`` (``osamar::sweep_verdict``).
   * - G1
     - Stepped at the pitch, the tie strips of neighbouring columns were 0.16 um apart, and
       0.10 um when mirrored, both under Act.b.
     - serious
     - The tie strip, both Metal1 rails and the Metal3 wordlines run across the whole pitch. The
       array steps columns 0 to 8 and mirrors every other column from 9, so it holds both
       kinds of junction.
     - ``drc`` of ``bitarray``.
   * - G2
     - The kit's deck flags an N+ area only when no part of it lies within 20 um of a tie, so an
       N+ strip from 20.00 to 20.30 um passes.
     - serious
     - The project's own script (``layout/kit_rules.py``) measures LU.b and the wide-line
       spacing as the specification states them on the drawn array.
     - ``kitrules`` bench with rows ``kit_rules_lub``, ``kit_rules_wide`` and
       ``kit_rules_examined`` in signoff/bitcol.toml; ``tests/kit_rules.test`` (the straddling
       strip among its cases).
   * - G3
     - The drawn column's leak deck had typed precharge devices but no write driver, so its
       floating bitlines had no pull-down as a sink.
     - serious
     - The column's leak deck is written by the same generator as the macro's and holds the
       extracted column with its own wdrv and sense stage.
     - ``leak`` bench of signoff/bitcol.toml (row ``column_leakage``).
   * - G4
     - Typed loads go stale: the edge rows carry less wire than the interior ones, and the cell is
       redrawn.
     - moderate
     - Each run reads an interior row's total from its own extraction, and an edge row is refused.
     - ``tests/loads.test``; the ``wwl``, ``margins`` and ``start`` benches print the wire they
       read (``cell_wwl_ff``, ``wwl_wire_ff``).
   * - G5
     - The read stack hangs on QB alone, so an 8T cell cannot be mirrored in every layer.
     - moderate
     - Only the 6T core and the write bitlines are mirrored. The layout script also draws
       ``bitcol_split``, the column with every QB's read branch cut off at its strap, and Q is
       compared with QB in its extraction, less QB's couplings to the branch and the read port.
     - ``nodes`` bench (Q 1.018 fF, QB 0.994 fF, 2.5 %).
   * - G6
     - Leakage rows were labelled as holding the write driver and sense stage but omitted their
       current.
     - moderate
     - The labels name the column's VDD pin and bitline inflow. The slice row adds the driver
       and stage.
     - ``leak`` bench (``i_per_bit_na``, ``i_slice_per_bit_na``).
