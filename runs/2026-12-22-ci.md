# CI on a clean clone, 2026-12-22

`.ci/run` on a fresh clone of main, as CI runs it: `env -i` with PATH and PDK_ROOT only, HOME an
empty folder, under `/usr/bin/time -v`, on the 8-core machine with little else running.

| commit | result | wall | user + system CPU |
|---|---|---|---|
| 1e3c231 (before issue 16, as the issue gives it) | green | 21 min 44 s | 80 CPU-minutes |
| f620468 | green (848 passed, 0 failed) | 10 min 08 s | 2,055 + 91 s = 35.8 CPU-minutes |
| daa7768 | green (848 passed, 0 failed) | 10 min 17 s | 2,073 + 88 s = 36.0 CPU-minutes |
| db56434 | green (848 passed, 0 failed) | 12 min 15 s | 2,339 + 96 s = 40.6 CPU-minutes |

At f620468 the configurations' runs took, in wall: cells 127 s, source 162 s, array 12 s, delay
1 s (open, not built) and tda 141 s; the rest is `make gmid`, the build, the unit tests and apt.
The gain on the source comes from the smaller test cell (127 MOS merged, against 163 to 173 with
five lt_mbb) and the faults' narrower builds (runs/2026-12-22-cost.md).

The run at db56434 shared its first minute with the leftovers of an aborted run of the commit
before it, killed by hand, which accounts for part of its longer wall and CPU; it was not repeated.
