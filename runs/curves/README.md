# The datasheet's curves

`make curves` runs `runs/curves/run.tcl` for each result below and `make plots` draws the figures
in doc/ from them with `runs/curves/plot.tcl` (gnuplot 6). The waves behind the butterfly, the
read waveform and the Bode plot stay in build/curves, and only the tables are committed here.

| file | run | netlist | figure |
|---|---|---|---|
| snm_wwl_CORNER.txt | `run.tcl sweep CORNER` on 2dce4af with run.tcl not yet committed (committed unchanged in 47629f6), 2026-12-25 | schematic, nominal cell 0 of the margins bench | doc/snm_wwl.png |
| wwl_levels.txt | `run.tcl wwl tt ss ff sf fs` on 2dce4af, the same | schematic, nominal (`--samples 0`) | doc/vwwl_code.png |
| loop.txt | `run.tcl loop tt ss ff sf fs` on 2dce4af, the same | schematic, nominal | doc/loop_bode.png (fs) |
| access.txt | `run.tcl access` on 560e6fb (the redrawn column), 2026-12-25 | extracted column, transistors | doc/read_wave.png |
| (build only) | `run.tcl die fs 34` on 2dce4af, the same | schematic, mismatch of die 34 of make mc | doc/butterfly.png |
| runs/mc/result.txt | `make mc`, draw 1 (runs/mc) | schematic, mismatch | doc/mc_margins.png |

No block, bench or configuration that the sweep, wwl, loop and die runs use changed between
2dce4af and 560e6fb, since none of them holds the drawn column (`git diff 2dce4af 560e6fb` adds
files and, besides documents and runs, changes the layout script, the plotting scripts, the
Makefile's targets, .ci/run, the kit set-up's start-up file, signoff/bitcol.toml, the new
benches of signoff/osamar.toml and signoff/pending).

## What they show

The sweep (snm_wwl_CORNER.txt, schematic, 2dce4af) holds the nominal cell 0 of the margins bench
at each corner, aged as the bench ages it, and moves its WWL level from 0.60 to 1.00 VDD in steps of 0.01 VDD. At the full-VDD wordline
the aged half-select SNM is 186.9 mV at tt, 234.0 at ss, 113.5 at ff, 228.8 at sf and 135.5 at
fs; at the code that the same cell fuses it is 303.7 mV at tt (code 2), 314.1 at ss (4), 236.1
at ff (2), 308.0 at sf (4) and 238.9 at fs (2). The underdrive thus buys 79 to 123 mV of
half-select margin on the nominal cell. Die 34 at fs is the die of make mc with the smallest
aged HS-SNM, 156.8 mV at its fused code 3 (draw 1 of runs/mc, schematic with mismatch).

The settled VWWL of the wwl bench (wwl_levels.txt, schematic, 2dce4af) lies within 5 mV of
(0.72 + 0.03 code) VDD at every code and corner (largest -4.73 mV at ss, code 7). The loop bench's
smallest phase margin is 74.8 deg, at fs, code 0, idle (loop.txt, schematic, 2dce4af). The access
run (access.txt, extracted column, 560e6fb) repeats the access bench at ss and writes the waves of
its slowest column: RWL 50 % to Q 50 % 0.961 ns, CLK 50 % falling to Q 50 % 2.196 ns, as in the
bench.
