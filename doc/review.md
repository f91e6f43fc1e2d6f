# LUMTAS review table

One row for each finding of the design review of the plan (DR1 to DR9): the test or run that will
show it fixed, and where it stands. A row is closed only by the test or run it names.

| finding | what goes wrong | test or run that shows it fixed | status |
|---|---|---|---|
| DR1 switched sources dump their charge at turn-on | 20 to 34 fC a unit lands on X at turn-on; no amplification at code 16 | a source bench measuring the charge beyond I t after hold release and the settling time (architecture section 10, step 4) | open: the switched source is not built |
| DR2 sources re-arm; each output pulses several times a pair | extra OUT edges after reset stage 1 | locked row `tda:spec:pulses` (tran.out_edge_errors = 0) | open: the switch sequencing is not built |
| DR3 the high-phase window is the delay line plus the gates to the switches | range at code 16 falls to 0.6 to 0.85 ns at the slow corner | locked rows `tda:spec:toff_in_place` and `delay:spec:toff`; range(64) in the codes bench at every corner | open: the delay element is not built |
| DR4 capacitance between X01 and X02 spends the gain-error limit | 50 fF of C_c gives G = 14.55 at C = 0.5 pF | C_c read from the extracted lt_tda at or below 1 % of C; the equation layer's model with C_c against the ideal core (tests/equations.test: `model-gain-dr4`, `model-gain-held-dr4`, `opoint-sim-cc-floating`, `opoint-sim-cc-held`) | open: the amplifier is not built. Found by the ideal core: the -9.1 % holds for a floating lagging node; with D3's hold switch shorting it, G = code C (C + 2 C_c)/(C + C_c)^2, -0.83 % at 50 fF and 0.5 pF (both forms agree with the core within 0.002 %). The layout rule of D6 stands. |
| DR5 the centroid test cannot pass for the one-unit sources | every unit is at least 0.71 pitch from an even array's centre | centroid tests of the placement of architecture section 3, D6, and a bound on the gradient error on G | open: the arrays are not built |
| DR6 CI cannot run the sign-off in time | about 140 whole-block runs of about 2,000 devices | the CPU time of each bench recorded at every sign-off in runs/; the first whole-block run timed before the benches are fixed; table sweeps looping inside one ngspice run a device and corner (tests/gmid.test `gmid-deck`) | open; data points below: the gates' sign-off and `make gmid` |
| DR7 the arrays do not fit their area | three 5 V devices a unit pass 40,000 um2 | locked row `tda:spec:area`, and the tool's area estimate against the extracted area at one point | open: the arrays are not built |
| DR8 the arbiter's grant flips at the first falling edge | the sign row misses the flip or fails the clean design | locked row `tda:spec:sign` read at t4 and 50 ps before the later falling edge; locked fault `en_swapped` | open: the input detector is not built |
| DR9 the specification reader silently takes a repeated key | `code 16` and a pasted `code 64`: the tool sizes for 64 | tests/spec.test: spec-4.* (a repeated key on line 3 and line 30, odd word counts, a value split across two lines, unknown and missing keys, values without unit or out of range), each failing with file, key and line | closed by tests/spec.test in `make test` and `make test-opoint` |

## DR6 data points

| run | what | CPU time |
|---|---|---|
| runs/2026-12-21-gmid.md | `make gmid` on two cores: 10 gm/ID runs (each loops 3 temperatures x 5 L inside one ngspice start) and 2 mismatch runs (15 sizes x 400 pairs, `mc_source` looped inside) | 48.7 s wall, 81 s CPU, against 5 minutes |
| runs/2026-12-21-cells.md | `make test` at 6906c14: signoff/cells.toml (four gates, 5 corners x 2 VDD x 2 temperatures and tt, four faults), tda and delay open | 7 min 16 s user for the whole `make test` (1 min 31 s wall on 8 cores); ngspice 35 to 103 s a bench |
