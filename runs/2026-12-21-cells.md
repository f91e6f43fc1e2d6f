# Sign-off run: thick-oxide gates, 2026-12-21

- Commit: 6906c14 (a fresh clone of main)
- Command: `HOME=$(mktemp -d) make test` (what `.ci/run` runs after its installs), on an 8-core
  machine; signoff 1.6c, ngspice 45, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8.
- Wall time of the whole `make test`: 1 min 31 s; CPU time (user): 7 min 16 s, sys 11 s.

## Verdicts

| config | last line |
|---|---|
| signoff/cells.toml | SIGNOFF PASS cells: 6 passed; not applicable: lef, rebuilt, goals |
| signoff/delay.toml | SIGNOFF OPEN delay: 1 passed; open: drc, lvs, pex, spec |
| signoff/tda.toml | SIGNOFF OPEN tda: 1 passed; open: drc, lvs, pex, spec, faults |

Unit tests: 43 passed, 0 failed (tests/gate_post.test). Closing line: `46 passed, 0 failed`.

## Checks of signoff/cells.toml (wall seconds, from report.json)

| check | status | s |
|---|---|---|
| drc (KLayout deck and Magic full rules) | pass | 7.3 |
| lvs | pass | 0.9 |
| pex (parasitics "rc") | pass | 1.9 |
| spec (20 rows x 21 runs over 4 benches) | pass | 37.1 |
| faults (4 planted layout faults) | pass | 47.0 |

## CPU time of each bench

Each bench runs 21 times: 5 corners x VDD {3.0, 3.6} V x T {-40, 125} C, and tt at 3.3 V, 27 C
for the rise-over-fall rows. ngspice runs one thread, so its elapsed time is its CPU time. Summed
from the "Total elapsed time" and "Total analysis time" lines of each run.log under
build/signoff/cells/spec/BENCH/ with
`awk '/Total elapsed time/ {s+=$6} /Total analysis time/ {a+=$6} END {print s, a}' build/signoff/cells/spec/BENCH/*/run.log`.

| bench | runs | ngspice elapsed, s | of which analysis, s |
|---|---|---|---|
| lt_inv_1 | 21 | 35.4 | 25.8 |
| lt_inv_4 | 21 | 48.9 | 39.3 |
| lt_nand2_1 | 21 | 69.5 | 59.7 |
| lt_nor2_1 | 21 | 102.8 | 92.2 |

## Figures (worst over every corner, supply and temperature; from spec/table.md)

| cell | level error, % of VDD | delay, ns (limit 1.0) | static current, nA (limit 100) | rise/fall at tt (0.8 to 1.25) |
|---|---|---|---|---|
| lt_inv_1 | 0.0003 | 0.252 (fs, 125 C, 3.0 V) | 2.47 (sf, 125 C, 3.6 V) | 1.026 |
| lt_inv_4 | 0.0003 | 0.161 (fs, 125 C, 3.0 V) | 9.85 (sf, 125 C, 3.6 V) | 1.079 |
| lt_nand2_1 | 0.0008 | 0.320 (fs, 125 C, 3.0 V) | 6.80 (sf, 125 C, 3.6 V) | 0.947 to 0.971 |
| lt_nor2_1 | 0.0013 | 0.303 (sf, 125 C, 3.0 V) | 8.90 (sf, 125 C, 3.6 V) | 1.044 to 1.059 |

Each planted fault failed its row: inv_1_pullup_narrow (inv_1_rise_fall_max),
inv_4_pullup_fingers_open (inv_4_rise_fall_max), nand2_pulldown_parallel (nand2_1_levels),
nor2_pullup_parallel (nor2_1_levels).

The static current is read as the mean of i(VDUT) over 4 ns at the end of each 20 ns vector; for
nand2 and nor2 it still holds the tail of the stack's inner node charging (about 4 to 7 nA at
sf, 125 C), so it is an upper bound on leakage.
