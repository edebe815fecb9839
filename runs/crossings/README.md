# Crossings

Each block's shortest bench, run once at the crossings that the specification's ranges allow,
outside the five corners of sign-off. Run: `tclsh runs/crossings/run.tcl` on 2026-12-24 (the wwl
rows again with `BENCHES=wwl`, after the runner's error filter was narrowed), schematic netlists,
seed 1 for the mismatch benches (wwl and margins, one sample each). The control timing bench at ff,
-40 C, 1.32 V was also run through `signoff sim signoff/osamar.toml ctrl --corner ff --at temp=-40`
(gap_min_ps 240 ps on the schematic column).

| crossing | process, supply, temperature, res and cap |
|---|---|
| ff_hot_low | ff, 1.08 V, 85 C, bcs |
| ff_cold_high | ff, 1.32 V, -40 C, bcs (fastest logic) |
| ss_passive_bc | ss, 1.08 V, -40 C, bcs (passives opposite) |
| ff_passive_wc | ff, 1.32 V, 85 C, wcs (passives opposite) |

| figure (row's limit) | ff_hot_low | ff_cold_high | ss_passive_bc | ff_passive_wc |
|---|---|---|---|---|
| loop pm_deg (>= 45) | 74.44 | 78.73 | 77.13 | 76.40 |
| start start_err_mv (<= 20) | 2.02 | 0.81 | 4.14 | 2.62 |
| start start_bits_ok (>= 11) | 11 | 11 | 11 | 11 |
| ctrl gap_min_ps (>= 150) | 473.8 | 239.8 | 309.2 | 349.5 |
| leak i_per_bit_na (<= 1.2) | 0.695 | 0.067 | 0.003 | 0.854 |
| access t_access_ns (<= 5) | 0.405 | 0.242 | 0.747 | 0.303 |
| access t_clk_q_ns | 1.31 | 0.81 | 2.00 | 0.96 |
| wwl err_mv, one sample (<= 20) | 3.13 | 6.11 | 8.03 | 3.42 |
| margins fused_code | 3 | 3 | 5 | 2 |
| margins wm_fresh_mv, one die (>= 30) | 208.2 | 246.8 | 114.8 | 281.9 |
| margins hs_snm_aged_mv, one die (>= 30) | 208.6 | 276.9 | 298.6 | 229.3 |
| func bits_ok (768) | 768 | 768 | 768 | 768 |
| func fused_code | 3 | 3 | 6 | 3 |
| func power_uw | 96.91 | 141.05 | 96.02 | 135.91 |

No block stopped working and no row was missed at a crossing. The whole macro (func, fresh, on
the schematic column) ran later at each crossing through `BENCHES=func tclsh runs/crossings/run.tcl
CROSSING`, one process a crossing, on 2026-12-24. Every one of the 768 bits was read right at
each crossing. The first pass of the runner reported the wwl runs as failed, because its filter
took the post script's comment "largest error" for an ngspice error; the filter now matches only
error lines.

These crossing runs used the schematic column, as did the macro benches then. With the extracted
column, the only change, the control gaps shrink: the smallest gap (WWL low to the input latches opening) is 173.9 ps at sf in
the closing CI run of ec3a85b, and 190.9 ps at the ff, -40 C, 1.32 V crossing in
`signoff sim signoff/osamar.toml ctrl --corner ff --at temp=-40` on 2026-12-24 (against 240 ps on
the schematic column). Both stay above the 150 ps of the project's row. The cause is the
wordline's wire, 24.4 fF a row in the extraction, which slows the tail of WWL's fall by 65 ps at
20 % of VDD (runs/gap_cause).
