# gm/ID tables and mismatch fits, 2026-12-21

- Commit: 200cedc, with the shared runner (lib/lumtas/runner.tcl) of the next commit in the work
  tree; the tables were compared row by row with those of 200cedc and are identical.
- Command: `taskset -c 0,1 env LUMTAS_JOBS=2 make gmid` (two cores, two runs at once), which runs
  `tclsh bin/lumtas gmid` then `tclsh bin/lumtas mismatch`; ngspice 45, one thread a run.
- Whole `make gmid`: 48.7 s wall, 81.2 s user CPU, 4.9 s system. The budget (architecture,
  section 8): 5 minutes on two cores.

## gm/ID runs (one a device and corner; 3 temperatures x 5 L looped inside each)

| run | CPU, s |
|---|---|
| nfet_g5v0d10v5 tt / ss / ff / sf / fs | 5.7 / 5.3 / 4.1 / 5.7 / 4.8 |
| pfet_g5v0d10v5 tt / ss / ff / sf / fs | 3.6 / 4.6 / 5.2 / 4.4 / 3.3 |
| all ten | 46.6 CPU, 30.1 wall |

## Mismatch runs (one a device; 15 sizes x 400 pairs, `mc_source` looped inside)

| run | CPU, s | wall, s |
|---|---|---|
| mismatch_nfet_g5v0d10v5 | 14.2 | 14.3 |
| mismatch_pfet_g5v0d10v5 | 17.3 | 17.4 |

| device | A_VT, all L (mV um) | A_beta, all L (% um) | worst size off the fit, dVT |
|---|---|---|---|
| nfet_g5v0d10v5 | 11.51 | 0.083 | 8.3 % |
| pfet_g5v0d10v5 | 17.17 | 0.402 | 6.3 % |

## Unit tests on the same two cores

`taskset -c 0,1 env HOME=$(mktemp -d) tclsh tests/all.tcl`: 606 passed, 0 failed, 45.9 s wall,
56.4 s user CPU (the gm/ID, mismatch and ideal-core second simulations included).
