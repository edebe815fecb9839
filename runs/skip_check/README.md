# Codes skipped by the cell 0 rule

The margins bench does not run the die at a code where the copy of cell 0 alone fails by 5 mV or
more, since the die must fail there too. That rule is checked here from the other side: with
`MARGINS_SKIP_CHECK=1` the bench also runs the die at the highest code that the rule skipped and
fails unless both the die and cell 0 inside it fail to write. The check costs one die run a sample,
so it is not part of CI.

    MARGINS_SKIP_CHECK=1 signoff sim signoff/osamar.toml margins --corner sf --samples 2 --out build/skip_check
    MARGINS_SKIP_CHECK=1 signoff sim signoff/osamar.toml margins --corner ss --samples 2 --out build/skip_check_ss

Run on 2026-12-24 on the schematic netlists, just before commit 0353355, which added the check
and this folder. `result.txt` holds each sample's search and check
lines. Codes are skipped only cold at these corners (cell 0 writes below code 0 hot).
