# Cost of a time point and of a block run, 2026-12-22

This report measures what a time point of the source's test cell costs, against its device count and
the simulator's settings, and what one whole pair costs, and projects both to the block's benches
(architecture §8 and §11, DR22, step 6b). It settles which of the two published figures holds, 9 ms
a point (runs/2026-12-21-source.md) or about 2 ms (§8).

- Commit: 1e3c231, in a worktree of its own, built with
  `make gmid cells layout merged` with an empty HOME (91 s wall, 169 s user), which merged lt_side to
  173 MOS from Magic's 1,456. The old layout is 93a980e, built the same way (163 and 1,316 MOS).
- Decks: those that `signoff sim signoff/source.toml BENCH --corner tt` wrote under
  build/signoff/source.sim.BENCH/spec, copied with `.temp 27`, both `.param vdd=3.3` lines changed
  and `rusage all` added. Unless a table says otherwise, a deck loads the
  kit as signoff does (`.include` of the tt files under libs.tech/combined), runs at
  `reltol=1e-4 method=gear`, seed 1, with signoff's own start-up file
  (`set num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`).
- Simulator: ngspice-45, built with KLU and with OpenMP (libgomp). Its logs say
  `Using SPARSE 1.3` unless the deck asks for `.options klu`.
- Machine: 8 vCPU (Xeon at 2.0 GHz, one thread a core), 23 GB, a Firecracker VM. Other sessions ran
  ngspice and Magic on it throughout (load average 1.5 to 4.3 besides these runs) and the host
  stole time now and then, so the same run varied by up to a factor of 2. Where a run was
  repeated, its figures are given as each value or as the minimum and median. At most three of
  these runs went at once, on at most three cores, except the runs of one deck with four threads.
- CPU is user plus system time from `/usr/bin/time`. "ms a point" is ngspice's transient analysis
  time over its transient time points. In this OpenMP build that analysis time is wall time, not
  CPU: pinned to a core shared with a busy loop, the kick deck read 8.27 s of analysis inside
  6.51 CPU-s. With one thread on a free core the two agree.

## Which figure holds

A time point of the merged test cell costs 1.4 to 1.8 ms of transient analysis on the kick and
settle benches, and 2.2 to 2.5 ms if the CPU of a whole kick run as signoff writes it is divided by
its points. The 9 ms
figure is the whole CPU of a deck that loads the kit with `.lib .../combined/sky130.lib.spice tt`,
which takes about 7 s before the first point, divided by about 1,600 points.

Kick at tt, 27 C, 3.3 V, one thread (`set num_threads=1` alone), on the old layout (93a980e):

| models loaded by | netlist | CPU-s | loading, s | time points | ms a point |
|---|---|---|---|---|---|
| signoff's includes | merged, 163 MOS | 3.8, 4.3, 4.5 | 0.4 to 0.5 | 1,635 | 1.41 to 1.65 |
| `.lib combined/sky130.lib.spice tt` | merged | 11.1, 11.4, 12.6 | 6.8 to 7.2 | 1,635 | 1.62 to 2.39 |
| the same, two threads | merged | 12.9 (10.4 s wall) | 6.5 | 1,635 | 1.49 |
| `.lib ngspice/sky130.lib.spice tt` | merged | 36.0 | 31.5 | 1,635 | 1.61 |
| signoff's includes | Magic's, 1,316 MOS | 75.5 | 0.7 | 1,635 | 20.2 |
| `.lib combined` | Magic's | 83.2 | 7.9 | 1,635 | 19.5 |
| the source's report | merged / Magic's | 14.3 / 105.7 | | | "9 ms" |

Every run read the report's figures (VBP 0.271 mV, I_hi 0.0148 %, settling 2.1955 ns, K's
headroom 0.6761 V), except the ngspice library's, whose models differ (0.266 mV, 2.1230 ns). Two
things tie the report to decks that load the kit with `.lib`. Magic's netlist over the merged one
is 7.4 in the report and 7.5 with `.lib`, against 19.7 with signoff's includes, because a fixed 7 s
of loading dilutes the ratio. And every bench of the report sits 8 to 11 CPU-s above the same bench
run as signoff writes it, one run each at 1e3c231 (173 MOS):

| bench | the report (93a980e) | signoff's includes | `.lib combined` | points |
|---|---|---|---|---|
| kick | 14.3 | 5.0 | 10.4 | 1,643 |
| settle | 18.0 | 7.5 | 18.0 | 3,704 |
| ratio | 11.5 | 3.5 | 9.0 | dc only |
| series | 12.8 | 3.5 | 9.8 | 1,026 |
| change | 16.7 | 5.7 | 13.3 | 3,129 |

Threads do not explain the gap, because the `.lib` deck with two threads cost 12.9 CPU-s, within
the one-thread spread. The remaining 2 to 4 CPU-s between the report and the `.lib` runs are within
what this machine's load does to one run, and were not reproduced. The decks the report ran were
not found, so this is the cause that fits every figure, not a proven one. The project's own decks
(gm/ID, mismatch, benches/size/checks.tcl) load the kit with that `.lib` line.

The report's projection of 220 CPU-s a run and 510 CPU-minutes for the block multiplies that 9 ms by
the points, so it counts the loading once a point instead of once a run.

Two more findings bear on the issue's own figures. The issue's adaptive-step run (363 points,
settling 2.407 against 2.380 ns) is the deck at 125 C and 3.6 V: that deck reads 363 points and
2.4102 against 2.3801 ns, while at 27 C and 3.3 V the adaptive run takes 374 points
and moves settling by 64 ps (below). The deck signoff writes sets `.param vdd` twice, in its header
and again after the body, and the last one wins: a copy with only the first line edited ran at
27 C and 3.6 V (VBP 1.822 V).

## Threads

signoff already holds its runs to one thread. It writes `set num_threads=1` into
build/signoff/NAME/spice/.spiceinit and points `SPICE_USERINIT_DIR` at it, and every ngspice that
`signoff sim ... window` started had one thread (sampled every 0.5 s). Without
a start-up file, ngspice-45 sets two OpenMP threads (cktsetup.c: `nthreads = 2` when
`num_threads` is unset, and `OMP_NUM_THREADS` cannot change it). Kick, merged netlist, at 1e3c231
(start-up file `set num_threads=N` alone):

| threads | runs | CPU-s | wall, s | transient analysis, s |
|---|---|---|---|---|
| 1 | alone, 3 | 4.2, 4.5, 5.3 | 4.2 to 5.3 | 2.6 to 2.9 |
| 2 | alone, 3 | 5.1, 6.2, 6.7 | 3.3 to 4.2 | 1.7 to 2.3 |
| none (ngspice's 2) | alone, 3 | 6.4, 6.4, 6.8 | 3.9 to 4.1 | 2.0 to 2.5 |
| 4 | alone, 3 | 9.2, 12.0, 23.2 | 3.5 to 9.0 | 1.7 to 5.3 |
| 1 | three at once on three cores, 2 rounds | 4.0 to 5.1 | 4.0 to 6.4 | 2.3 to 3.2 |
| 2 | three at once on three cores, 2 rounds | 22.5 to 23.6 | 22.6 to 24.1 | 18.5 to 19.7 |

On the 600-MOS netlist below, alone: one thread 23.7 and 27.9 CPU-s, two 28.0 and
37.6 CPU-s at 15.5 and 21.6 s wall, four 45.8 and 52.2 CPU-s at 13.7 and 16.5 s wall. A second
thread saves a quarter to a third of the wall time for a fifth to a half more CPU, and when runs
outnumber cores the spinning threads cost five times the CPU. CI runs many runs at once, so one
thread a run stays the rule.

## Cost of a point against devices

Intermediate netlists are copies of the merged one with its two 366-finger load devices (VBP's and
VBPC's, all terminals on fixed nets) split into more instances. Magic's netlist has every finger
. All carry the same 689 capacitors and read the same
figures (settling 2.1620 to 2.1621 ns). Kick at tt, 27 C, 3.3 V,
1,642 to 1,644 points, one thread, 2 to 18 runs each:

| MOS | equations | Sparse, ms a point, min / median | KLU, ms a point, min / median | expansion, s |
|---|---|---|---|---|
| 173 | 971 | 1.59 / 1.81 | 1.53 / 2.29 | 0.3 to 0.7 |
| 300 | 1,606 | 2.87 / 4.67 | 3.34 / 4.90 | 0.5 to 1.3 |
| 450 | 2,356 | 5.43 / 7.09 | 5.07 / 8.94 | 0.9 to 1.5 |
| 600 | 3,106 | 7.42 / 9.84 | 6.66 / 7.78 | 1.1 to 2.0 |
| 900 | 4,606 | 12.8 / 21.5 | 11.1 / 17.1 | 1.8 to 3.2 |
| 1,456 (Magic's) | 7,386 | 29.3 / 31.5 | 18.3 / 20.3 | 2.9 to 4.7 |

A power law through the minima gives ms a point = 1.46 (N/173)^1.36 with Sparse and
1.64 (N/173)^1.15 with KLU, so a point of the kick bench costs about 8 ms (Sparse) or 7 ms (KLU) at
600 MOS and 12 or 10 ms at 800. Device evaluation is about two thirds of it at every size. KLU takes the
factor and solve from 12 to 14 s down to 3 s at 1,456 MOS. The settle
deck, run with `set num_threads=1` alone and three at once, gave 1.58, 3.40,
9.09, 15.5 and 24.1 ms a point at 173, 300, 600, 900 and 1,456 MOS. On signoff's decks Magic's
netlist costs 12 (KLU) to 18 (Sparse) times the merged one a point, and 15 times a whole run, not
the 7 to 10 of §8.

signoff's `ngbehavior=hsa` changes where the time goes. Without it (start-up file
`set num_threads=1` alone) the subcircuit expansion grows with the square of the instances (1.0 s
at 173 MOS, 5.7 to 10.6 s at 600, 38.9 s at 1,456), but a point costs less: in three rounds of paired
runs at 600 MOS the transient took 9.7 to 11.9 s without it and 14.3 to 18.3 s with it. The whole kick run costs the same either way at 600 MOS. A run with more points would
favour the plain mode, but signoff sets `hsa` for the kit and it was not changed.

One run each with the kit's mismatch switched on (`MC_MM_SWITCH=1`, seed 1) cost the same a point
as the nominal one at 173 and 600 MOS.

## Settings

Merged netlist, kick and settle at tt, 27 C, 3.3 V, three runs each, three at once. The
reference rows are one run each at a fixed 5 ps step.

| setting | kick points | iterations a point | kick ms a point | vbp_kick_mv | ihi_err_pct | settle_ns | k_headroom_v | settle points | lag_ps |
|---|---|---|---|---|---|---|---|---|---|
| gear, reltol 1e-4, 10 ps (signoff's) | 1,643 | 2.31 | 1.67 | 0.308 | 0.01240 | 2.1620 | 0.6517 | 3,704 | 1.59 |
| trap | 1,628 | 2.78 | 1.97 | 0.308 | 0.01249 | 2.1732 | 0.6518 | 3,680 | 2.58 |
| reltol 1e-3 | 1,620 | 2.23 | 1.68 | 0.308 | 0.01259 | 2.1620 | 0.6514 | 3,665 | 0.02 |
| reltol 1e-5 | 1,834 | 2.46 | 1.72 | 0.308 | 0.01243 | 2.1617 | 0.6513 | 3,947 | 1.77 |
| bypass=0 | 1,643 | 2.31 | 1.68 | 0.308 | 0.01240 | 2.1620 | 0.6517 | 3,704 | 1.59 |
| bypass=1 | 1,642 | 3.04 | 1.58 | 0.173 | 0.01050 | 2.3650 | 0.6512 | 3,714 | fails |
| `.options klu` | 1,643 | 2.31 | 1.53 | 0.308 | 0.01240 | 2.1620 | 0.6517 | 3,704 | 1.59 |
| `.options sparse` | 1,643 | 2.31 | 1.68 | 0.308 | 0.01240 | 2.1620 | 0.6517 | 3,704 | 1.59 |
| step up to 100 ps | 374 | 3.05 | 1.91 | 0.304 | 0.01249 | 2.2263 | 0.6522 | 662 | 2.83 |
| up to 100 ps, reltol 1e-5 | 667 | 3.16 | 2.06 | 0.308 | 0.01252 | 2.0484 | 0.6512 | 998 | 1.77 |
| up to 100 ps, trap | 307 | 3.18 | 2.07 | 0.306 | 0.01246 | 5.766 | 0.6539 | 587 | 0.76 |
| reference: 5 ps, reltol 1e-5 | 3,309 | 2.31 | 2.82 | 0.308 | 0.01243 | 2.1628 | 0.6515 | 7,380 | 1.87 |
| reference: 5 ps, reltol 1e-6 | 3,755 | 2.45 | 2.25 | 0.308 | 0.01240 | 2.1627 | 0.6515 | 7,963 | 2.76 |

- Bypass is off by default in this build (bypass=0 repeats the default to the last digit). With
  bypass=1 the kick figures move by 44 % and the settle bench's node never reaches V_Href, so it
  is no option.
- KLU reads every figure as Sparse does. In runs made side by side it saves nothing measurable at
  173 and 300 MOS (KLU over Sparse 0.72 to 1.22), 4 to 9 % at 450, 13 to 22 % at 600, 14 to 32 %
  at 900 and 34 to 38 % at 1,456, and 31 % on the pair at 600 (below).
- A step that adapts up to 100 ps cuts the kick bench's points by 4.4 and settle's by 5.6. It moves
  settling by +64 ps (and by -114 ps at reltol 1e-5), because settle_ns reads the last crossing of
  a 0.2 % band, which large steps place coarsely. With trapezoidal steps the ringing keeps I_hi
  outside that band until 5.8 ns.
- Points a run follow the tolerance mildly (reltol 1e-5 adds 12 % at the 10 ps step and 78 % with
  adaptive steps). The cost of a point moves with the iterations a point, 2.3 at a fixed step and
  3.0 to 3.4 with adaptive steps.
- Threads are in the section above.

## One whole pair

A scratch deck drives the merged lt_side through a warm-up pair and a measured pair at
5 MHz, code 16 (D6 high), tt, 27 C, 3.3 V, inputs with 100 ps edges. PH1 rises at the input edge,
HOLD falls t_d = 3.5 ns later, PH1 falls and PB rises 0.35 ns after that (DONE), and B02 charges X
on its capacitor (X and XC joined by a 0 V source). X crosses V_Href = 0.66 V 54.0 ns after the
edge (probe run), so PB falls 50.7 ns after DONE, 0.5 ns after the crossing, as a comparator would
have it. HOLD shorts X again at 100 ns, and PH2 does what PH1 does 1 ns later. The cell has no node,
capacitor or hold on the other side, so X2 stays at 0 V as in the other benches.

A pair of the test cell has 7 event times (PH1 rise, PH2 rise, HOLD fall, DONE, PH2 fall, PB fall,
HOLD rise), 14 ramp corners. Figures of the measured pair against a reference at reltol 1e-6 with
steps up to 1 ns (cross_ns 53.934, X 0.2 ns after DONE 77.689 mV):

| steps | reltol, method | points a pair | runs' points | CPU-s, two pairs | cross_ns | X after DONE, mV | run |
|---|---|---|---|---|---|---|---|
| fixed 10 ps | 1e-4, gear | 20,092 | 40,796 | 72.2 | +69 ps | -0.68 | fix10 |
| fixed 5 ps | 1e-5, gear | 40,211 | 81,708 | 142.0 | +13 ps | -0.14 | fix5r5 |
| up to 1 ns | 1e-4, gear | 608 | 1,505 | 4.8 | +97 ps | -0.80 | ad1n |
| up to 5 ns | 1e-4, gear | 466 | 1,213 | 4.2 | +92 ps | -0.80 | ad5n |
| up to 5 ns | 1e-3, gear | 238 | 593 | 2.6 | +377 ps | -2.17 | ad5n3 |
| up to 5 ns | 1e-4, trap | 373 | 939 | 2.9 | +35 ps | -0.34 | ad5ntrap |
| up to 5 ns | 1e-5, gear | 973 | 2,560 | 6.9 | +19 ps | -0.18 | ad5n5 |
| up to 1 ns | 1e-5, gear | 1,123 | 2,865 | 8.1 | +16 ps | -0.16 | ad1n5 |
| up to 5 ns, about 10 ps in windows | 1e-4, gear | 976 | 1,966 | 5.7 | +50 ps | -0.54 | win5n |
| up to 1 ns, about 10 ps in windows | 1e-4, gear | 1,128 | 2,275 | 7.3 | +50 ps | -0.54 | win1n |
| up to 5 ns, about 10 ps in windows | 1e-5, gear | 2,138 | 4,299 | 9.7 | +8 ps | -0.09 | win5n5 |

Where the step adapts, most points gather in the nanosecond after each event. Points in the 1 ns
after each event time, in the order above:

| steps | PH1 rise | PH2 rise | HOLD fall | DONE | PH2 fall | PB fall | HOLD rise | whole pair |
|---|---|---|---|---|---|---|---|---|
| up to 5 ns, 1e-4, gear | 67 | 46 | 92 | 84 | 49 | 71 | 38 | 466 |
| up to 5 ns, 1e-4, trap | 51 | 38 | 75 | 64 | 37 | 51 | 34 | 373 |
| up to 5 ns, 1e-5, gear | 152 | 97 | 200 | 191 | 101 | 161 | 88 | 973 |

So a pair takes about 67 points an event time at signoff's settings (53 with trap, 139 at reltol
1e-5), about twice DR22's 30. The 50 ns charge of X takes only about 16 points.

ngspice's `tran` has one TMAX for the whole run, so a cap in windows is not a setting. A
breakpoint grid cannot stand in for it, because ngspice cuts the step after every breakpoint to a
tenth of the interval. The window runs above use an isolated pair of 1 pF capacitors driven by a
2.9 GHz sine and cosine that a PWL source gates on only in the windows. The
truncation error of those capacitors holds the step to a mean of 10.1 ps, largest 14.9 ps, in a
9.9 ns window at reltol 1e-4. The windows were the edges from PH1's rise to PH2's fall
(5.2 ns) and 1 ns before to 0.5 ns after X's crossing, 6.7 ns a pair, and they added 510 points, 76
a nanosecond of window. The crossing's error is set by the tolerance more than by the step. A 10 ps
cap at reltol 1e-4, everywhere or in the windows, leaves 50 to 69 ps of it, and adaptive steps at
reltol 1e-5 leave 16 to 19 ps for about twice signoff's points.

The measured pair of the test cell costs about 1.2 CPU-s (466 points at 2.6 ms, and the whole run of
two pairs 4.2 CPU-s). A point of the pair costs more than one of the kick bench because it takes 3.4
Newton iterations, not 2.3. The same deck on the larger netlists (ad5n_split600_*,
ad5n_magic1456_*, one run each, three at once), 466 and 475 points a pair:

| MOS | Sparse, ms a point | KLU, ms a point | run of two pairs, Sparse / KLU, CPU-s |
|---|---|---|---|
| 173 | 2.63 | | 4.2 / |
| 600 | 13.1 | 9.0 | 18.4 / 13.8 |
| 1,456 | 45.6 | 32.7 | 66.6 / 46.0 |

Loading, expansion and the operating point take about 3 CPU-s a run at 600 MOS.

## Projection to the block

The block's runs were projected as 840 pairs (tran 20 runs of a warm-up pair and seven, mc 40 of
five, codes 40 of four, the two faults' 40 of eight) at about 600 MOS, 20 event times a pair (DR22's
count, not measured here), the test cell's points an event time, 9.0 ms a point with KLU and 13.1 ms
with Sparse (the pair on 600 MOS), and 3 CPU-s a run beside the pairs:

| points an event time (settings) | points a pair | solver | CPU-s a pair | one tran run, CPU-s | the block's 140 runs, CPU-minutes | on 8 cores, minutes |
|---|---|---|---|---|---|---|
| 31 (DR22's plan) | 620 | KLU | 5.6 | 48 | 85 | 11 |
| 31 (DR22's plan) | 620 | Sparse | 8.1 | 68 | 121 | 15 |
| 53 (trap, 1e-4) | 1,070 | KLU | 9.6 | 80 | 141 | 18 |
| 67 (gear, 1e-4, signoff's) | 1,330 | KLU | 12.0 | 99 | 175 | 22 |
| 67 (gear, 1e-4, signoff's) | 1,330 | Sparse | 17.4 | 143 | 251 | 31 |
| 67 and 10 ps windows as above | 1,840 | KLU | 16.6 | 136 | 239 | 30 |
| 139 (gear, 1e-5) | 2,780 | KLU | 25.0 | 203 | 357 | 45 |
| §8's table | 620 | | | 30 to 60 | 60 to 110 | 10 to 18 |

At the points a pair the test cell takes today, a tran run costs about 100 to 140 CPU-s, two to
three times §8's 30 to 60, and the block's sign-off 175 to 250 CPU-minutes against 60 to 110. Only
DR22's 620 points a pair with KLU meets §8's rows. At 800 MOS instead of 600 every cost above grows
by 1.4 to 1.5 (the fit above). The wall column assumes the 140 runs keep 8 cores busy. §8's total
of 30 to 38 minutes for CI would become about 42 to 51 minutes on the 1,330-point rows.

## signoff's runs with `init = ["set num_threads=1"]`

`signoff sim signoff/source.toml window` (20 corner points) in a worktree, pinned to three cores
(`taskset -c 0-2`, so signoff ran three at once), with the worktree's [spice] edited and restored
afterwards:

| [spice] init | user, s | system, s | wall, s | ngspice at once | threads a run |
|---|---|---|---|---|---|
| none (as committed) | 116.5, 168.3 | 2.9, 3.8 | 46.3, 66.9 | 3 | 1 |
| `["set num_threads=1"]` | 136.7, 158.5 | 3.4, 3.6 | 53.5, 61.1 | 3 | 1 |
| `["set num_threads=2"]` | 731.4 | 8.1 | 253.4 | 3 | 2 |

The line changes nothing, because signoff's start-up file already begins with
`set num_threads=1`. The spread between repeats is the machine's load. The project's lines come
after signoff's, so a thread count set there does take effect, as the last row shows. All runs read
the same 20 window rows.

## Attempts

- Split netlists under `set num_threads=1` alone first, then under signoff's start-up file: the
  second is slower a point and faster to expand (section on devices), so every figure that feeds
  the projection uses signoff's.
- Runs alone one after another did not remove the spread, because other sessions loaded the machine
  as much as three of these runs did. Paired runs (the variants at once) were used where two
  settings are compared.
- The window cap by a PWL breakpoint grid was not run, for the reason given above.
- Not done: a strict 10 ps cap in windows (not available in ngspice), the block's own event count,
  a pair with the other side's node, hold and comparator, and runs with eight at once.

## Conclusions

1. About 2 ms a point holds: 1.4 to 1.8 ms of transient analysis on the merged test cell, 2.2 to
   2.5 ms of whole-run CPU a point on signoff's kick deck. The 9 ms came from decks that load the kit
   with `.lib`, 7 s before the first point, divided by the points. §8 should also read the
   analysis time as wall time, and the adaptive-step figures of the issue are those of 125 C, 3.6 V.
2. A point costs about 7 to 10 ms at 600 MOS on the kick bench and 9 to 13 ms on a pair, growing as
   MOS^1.15 with KLU and MOS^1.36 with Sparse. `.options klu` reads every figure as Sparse does
   and saves 13 to 31 % at 600 MOS and about a third at 1,456.
3. A pair of the test cell takes 466 points at signoff's settings: 7 event times at about 67 points
   each, twice DR22's 30. The crossing's error against a tight reference is 92 ps there, 16 to 19 ps
   at reltol 1e-5 (twice the points), and 50 to 69 ps with a 10 ps cap. Tolerance, not a window
   cap, decides the accuracy of the crossing on this cell.
4. At those densities a tran run of the block costs 100 to 140 CPU-s and its sign-off 175 to 250
   CPU-minutes, against §8's 30 to 60 and 60 to 110. §8's rows hold only if a pair of the block
   takes about 620 points, which the test cell does not support. The block's first pair on the
   merged block, and its step study, decide.
5. One thread a run is right, and signoff already enforces it. Setting it again in [spice] init has
   no effect on CPU or wall.

## The block's benches, planned from these figures

The shared drive brings the block's sources and generators to 444 MOS (doc/source.md: 26 sources
of 14 and four generators of 20, with the 64-unit sources' gates drawn as one lt_nand2_4 each), so
the merged block will hold 600 to 700 MOS with the delay lines, comparators, latches, detector and
bias. The benches of step 10 are planned as follows, before they are written:

- `.options klu` in the block's [spice] options, which reads every figure as Sparse does and saves
  13 to 31 % at 600 MOS.
- Gear at reltol 1e-4, steps that adapt (a TMAX of 5 ns on the tran bench), no fixed cap. A step
  cap does not buy accuracy here: the crossing's error against a tight reference is set by the
  tolerance, and 10 ps steps everywhere cost forty times the points. Where a figure is read at an
  edge, the bench reads it as a charge or a line fit across the edge, as the window and done
  benches do, not as a single crossing time.
- One thread a run, as signoff already sets.
- The first pair of the merged block is timed, with its step study (the same pair at reltol 1e-5
  and at a 5 ps step), before the tran, mc and codes benches are fixed.

At 700 MOS a point of a pair costs about 11 ms with KLU, so a tran run of a warm-up pair and seven
pairs costs about 110 CPU-s at the density measured here (1,330 points a pair) and 55 CPU-s at
DR22's 620. The block's sign-off then takes 195 CPU-minutes, 25 minutes on 8 cores, or 95
CPU-minutes and 12 minutes at 620 points a pair. The first is over §8's row for the block (60 to
110 CPU-minutes, 10 to 18 minutes), and CI would end near 50 minutes against the 45 planned, still
under the specification's 60. That row is written here with the measured figure and stays open
until the block's first pair is timed. The lever left is the block's own step study; the 72 MOS
of the 64-unit sources' gates are already saved (lt_nand2_4).

## The new test cell

The test cell as signed off (runs/2026-12-22-source.md) holds one source of each size with the
side's two generators and merges to 127 MOS. The kick deck that
`signoff sim signoff/source.toml kick --corner tt --at temp=27 --at vdd=3.3` wrote, with
`rusage` added and a start-up file of `set num_threads=1`, three runs:

| cell | MOS | time points | transient analysis, s | ms a point | CPU-s a run |
|---|---|---|---|---|---|
| old (93a980e, five lt_mbb) | 163 | 1,635 | 2.3 to 2.7 | 1.41 to 1.65 | 3.8 to 4.5 |
| new (f5d0f08) | 127 | 1,632 | 1.16 to 1.25 | 0.71 to 0.77 | 1.6 to 1.9 |

The whole `signoff run signoff/source.toml` on the new cell took 796 CPU-s and 2 min 36 s of wall
(spec 62 s, faults 94 s), against 19.1 CPU-minutes for the old one in runs/2026-12-21-source.md.

## The encoder's row and its fault

`/usr/bin/time -v signoff run signoff/tda.toml`, alone on the machine:

| commit | encoder deck | fault builds | user + system CPU-s | wall |
|---|---|---|---|---|
| bf30868 | reltol 1e-4 | `make layout`, `make cells layout` | 419.6 + 11.5 (beside other runs) | 4 min 07 s |
| f5d0f08 | reltol 1e-4 | the same | 294.5 + 13.3 | 2 min 48 s |
| f620468 | reltol 3e-4 | `make layout-source`, `make cells layout-encoder` | 265.2 + 11.2 = 276 | 2 min 24 s |

The encoder's 20 runs of the row and 20 of the fault are about 6 to 7 CPU-s each at reltol 3e-4
and 8 at 1e-4 (one run at ss, 125 C, 3.0 V: 5.97 against 7.84 CPU-s, the same errors,
errors_at_half 498 and settle_ns 2.82 against 2.78 ns). At ss, -40 C, 3.0 V reltol 3e-4 read
settle_ns 1.96 ns and every count as 1e-4 did, and reltol 1e-3 read 2.12 ns and 286 errors at
half, so 1e-3 was not taken. The fault still counts 128 errors at all 20 points, and the row 0.
Each fault build now redraws only the generator it patches, which saves about 25 CPU-s of Magic
a build; the gate library's four faults in signoff/cells.toml use `make layout-gates` the same
way.

## Files

The decks were copies of those `signoff sim` writes, edited by small scripts, in scratch folders
outside the repository, and were not kept. The pair deck is described above well enough to be
written again; the block's own benches replace it.
