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
     - ``make mc`` (not built yet; listed as an open item). The ``margins`` bench prints
       ``c0_cold``, ``c0_hot`` and ``rejected`` for every sample meanwhile.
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
       with 200 dies (not built yet).
   * - B3
     - With b = 0.8 the OTA input at code 0, ss, 1.08 V, -40 C leaves the tail almost no drain
       voltage, and at code 7 the pass device has 76 mV across it.
     - serious
     - b = 50/57 (0.877), chosen at ss, -40 C for both code ends.
     - ``wwl`` bench at every corner prints ``tail_vds_c0``, ``tail_vds_c7``, ``pass_vsg_c0`` and
       ``pass_vsg_c7``; the crossing runs are not done yet (listed as an open item).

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
     - Precharge, and with it every input latch, is on while EN is low, so the TCODE latch follows
       the pins in standby. EN must rise after the supply and TCODE are valid.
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
     - Standby is precharge on. The leak deck holds WBL, WBLB and RBL at VDD, adds their currents
       to the VDD pin's and prints the worse uniform data state.
     - ``leak`` bench. The row is still missed (1.58 nA against 1.2 nA) and is an open item.
   * - R4
     - Cells set by ``.ic`` to the checkerboard make the first pass a no-op, which hides a failing
       aged write and leaves cell flips out of the power window.
     - serious
     - The cells start at the inverse of the checkerboard, so P1 flips every cell, and the aged
       run writes the hard direction through the weakened devices.
     - ``func`` and ``func_aged`` benches.
