# Window of the steered sources, 2026-12-22

- Commits: 9a1165a (lt_mbb's d half takes PH through PHN and PHB), 48d5466 (the window bench and
  its rows), 0592b4a (the planted fault). `make cells layout merged` drew lt_mbb 42.72 um long
  with no DRC error and merged lt_side to 173 MOS from 1,456, in 42.7 s of user CPU.
- Command: `signoff run signoff/source.toml` on the tree committed as 0592b4a, which ended
  `SIGNOFF PASS source: 6 passed` (lock, drc, lvs, pex, spec 14 of 14, faults 3 of 3). Under
  `/usr/bin/time` it took 2,301 s user and 42 s system CPU and 7 min 5 s wall, beside other jobs
  on the same 8 cores. spec took 224 s wall and faults 199 s.
- The window bench alone, the same deck on the same netlist outside signoff with one ngspice
  thread: 112 CPU-s for the 20 corner points, 5.6 CPU-s a point (three operating points and three
  8.85 ns transients at a 10 ps step).
- `tclsh tests/all.tcl`: 826 passed, 179 s user CPU.

## Figures

window_N is the charge source N gives the node over a pulse of PH1 that is t_d + t_off wide, over
its settled current, less t_d, over t_off (350 ps). PH1's ramps take 200 ps and X is held at
0.33 V at 3.3 V (0.1 VDD). close_ps is the delay from PH1's falling midpoint to the point where an
ideal step of the settled current would end with the same charge.

| corner | VDD | T | window_1 | window_16 | window_64 | close_ps_16 | close_ps_64 |
|---|---|---|---|---|---|---|---|
| tt | 3.0 V | -40 C | 1.136 | 1.003 | 1.001 | 751 | 788 |
| tt | 3.6 V | -40 C | 1.210 | 1.048 | 1.023 | 636 | 680 |
| tt | 3.0 V | 125 C | 1.068 | 0.956 | 0.955 | 1030 | 1082 |
| tt | 3.6 V | 125 C | 1.138 | 1.026 | 1.020 | 841 | 897 |
| ss | 3.0 V | -40 C | 1.121 | 0.987 | 0.984 | 814 | 850 |
| ss | 3.6 V | -40 C | 1.194 | 1.030 | 1.004 | 663 | 710 |
| ss | 3.0 V | 125 C | 1.054 | 0.939 | 0.935 | 1128 | 1186 |
| ss | 3.6 V | 125 C | 1.127 | 0.993 | 0.987 | 893 | 950 |
| ff | 3.0 V | -40 C | 1.148 | 1.017 | 1.014 | 705 | 744 |
| ff | 3.6 V | -40 C | 1.225 | 1.046 | 1.021 | 618 | 659 |
| ff | 3.0 V | 125 C | 1.079 | 0.970 | 0.972 | 952 | 1000 |
| ff | 3.6 V | 125 C | 1.152 | 1.022 | 1.012 | 801 | 856 |
| sf | 3.0 V | -40 C | 1.162 | 1.024 | 1.021 | 756 | 791 |
| sf | 3.6 V | -40 C | 1.235 | 1.069 | 1.043 | 637 | 681 |
| sf | 3.0 V | 125 C | 1.110 | 0.983 | 0.980 | 1028 | 1077 |
| sf | 3.6 V | 125 C | 1.182 | 1.046 | 1.041 | 839 | 892 |
| fs | 3.0 V | -40 C | 1.113 | 0.982 | 0.978 | 751 | 790 |
| fs | 3.6 V | -40 C | 1.178 | 1.028 | 1.005 | 636 | 681 |
| fs | 3.0 V | 125 C | 1.026 | 0.930 | 0.931 | 1036 | 1092 |
| fs | 3.6 V | 125 C | 1.090 | 1.005 | 0.999 | 845 | 903 |

window_16 and window_64 are held to 0.92 to 1.08 and meet it everywhere, with 1.0 % of margin at
the low end (fs, 125 C, 3.0 V) and 1.1 % at the high end (sf, -40 C, 3.6 V). window_1 is a stretch
row at 0.75 to 1.25 and meets it with 1.5 % to spare. At tt, 27 C and 3.3 V the windows are 400.6,
353.7 and 351.7 ps for 1, 16 and 64 units.

The planted fault window_path_unbalanced (PHB from one lt_inv_1) was caught: window_16 read 1.247
to 1.327, outside its row at all 20 points.

The other rows moved as follows on the new driver, against the sign-off of 79fff0b:

| row | before | now | limit |
|---|---|---|---|
| kick_vbp | 0.362 mV (ff, -40 C, 3.6 V) | 0.412 mV (fs, 125 C, 3.6 V) | 0.5 mV |
| kick_current | 0.019 % | 0.017 % | 0.5 % |
| settling | 2.876 ns | 2.817 ns | 3.5 ns |
| k_headroom | 0.169 V | 0.146 V | 0.130 V |
| release_lag | 62.2 ps | 60.4 ps | 136 ps |
| sigma_ratio_16 | 1.17 % | 1.11 % | 0.69 to 1.73 % |

supply (102.9 to 104.7 uA), ratio_16 (0.684 %) and ratio_64 (0.697 %) did not move. The stretch
row code_change_vbp still misses at 51.1 mV.

## Second measurement

The window was read a second way once at tt, 27 C, 3.3 V, by a deck outside the project that
leaves the node floating on its own capacitor plus an ideal one of 60 fF a unit. An ideal switch
holds X at 0.1 VDD until 0.5 ns before PH rises. Three runs a source give the delays from node
voltages alone, so the node's C(V) and the source's output resistance cancel:

- the pulse of the bench, and the node's final voltage V_P;
- PH rising and staying high, whose crossing of V_P, less PH's falling midpoint, is the closing
  delay;
- PH high from the start with the ideal switch letting go at PH's rising midpoint, whose crossing
  of a level reached 2.5 ns later, against the run before, is the opening delay.

| driver | source | bench, open / close / window | check, open / close / window |
|---|---|---|---|
| first | 1 unit | 455.4 / 427.3 / 321.9 ps | 460.5 / 426.2 / 315.7 ps |
| first | 16 units | 700.0 / 615.5 / 265.4 ps | 700.3 / 616.3 / 266.0 ps |
| first | 64 units | 752.6 / 668.8 / 266.1 ps | 756.1 / 670.5 / 264.4 ps |
| now | 1 unit | 591.5 / 642.2 / 400.6 ps | 603.1 / 639.2 / 386.0 ps |
| now | 16 units | 765.6 / 769.3 / 353.7 ps | 766.1 / 769.4 / 353.3 ps |
| now | 64 units | 813.9 / 815.6 / 351.7 ps | 817.4 / 816.6 / 349.2 ps |

The two agree within 0.7 % for the 16- and 64-unit sources and within 3.6 % for the one-unit
source, whose 5 uA makes the leakage subtraction count most. With the node starting from 0 V
instead of 0.1 VDD, the check read 344.5, 277.4 and 273.4 ps on the first driver, 7 %, 4.5 % and
2.7 % more than at 0.1 VDD.

The time GC spends under a threshold is not a usable second figure here. On the first driver at
tt, the 16-unit source's GC was under VDD/2 for 720 ps more than t_d and under 0.5 V for 618 ps
more, against 265 ps of charge, because K falls by about 0.47 V while both switches conduct
(from 1.28 V to 0.81 V) and the node takes almost nothing until the dump switch lets go.

The step and tolerance were checked once on the final netlist. A 2 ps step moved window_16 from
0.9304 to 0.9292 at fs, 125 C, 3.0 V and from 1.0693 to 1.0689 at sf, -40 C, 3.6 V, and reltol
1e-5 moved it from 0.9304 to 0.9298.

## Attempts

The limit was derived from the budget before the committed driver was found, and it has not
moved. Attempts 1 to 4 are from the merged extraction at all 20 corner points.

| attempt | driver | window_16 | window_64 | window_1 | result |
|---|---|---|---|---|---|
| 0 | first driver, a lone 350 ps pulse at tt | 0.17 ps | 0.02 ps | 13.6 ps | the dump never lets go: xd2 needs PH and c4 high together, and c4 rises four stages after PH |
| 1 | first driver, the bench as committed | 0.630 to 0.831 | 0.641 to 0.830 | 0.739 to 1.052 | short at every corner |
| 2 | one lt_inv_4 from PHN to PHB, xd2 on PHB | 0.876 to 1.053 | 0.887 to 1.058 | 0.985 to 1.208 | short at all four fs points and at ss, 125 C, 3.6 V |
| 3 | as 2, with two lt_inv_1 on PH | 1.001 to 1.113 | 1.011 to 1.118 | 1.109 to 1.276 | long at sf, 3.0 V, at both temperatures |
| 4 | four lt_inv_1 on PH, two lt_inv_4 on PHB, xd4 an lt_inv_4 | 0.930 to 1.069 | 0.931 to 1.043 | 1.026 to 1.235 | met, committed |

Between attempts, about 25 variants were tried at three to five corner points on hybrid netlists,
the merged extraction with the three steered sources' drivers replaced by their schematics. These
read 0.01 to 0.03 away from the full extraction and were used to choose, never as figures. What
they showed:

- A stronger PH inverter lengthens the window and narrows its spread between fs and sf. Stronger
  PHB drivers shorten it and widen the spread.
- Doubling both last stages (xc5, xd5) left the 16-unit window at 0.774 at tt and the one-unit
  source 0.16 above it.
- Two more inverters between PHN and xc2 shortened the window by about 0.4 and made it fall with
  temperature (0.69 at 125 C, 0.84 at -40 C).
- A spare lt_inv_1 input on c3 shortened it by 0.1 to 0.17 and widened the spread.
- Two lt_inv_4 for xd4 turned the spread round (fs above sf) but lengthened the window to 1.26 to
  1.31.
- A single lt_inv_4 for xi could not be routed with PH on the top track, because its output strap
  lies over its input. LVS found PH shorted to PHN, and four lt_inv_1 take its place.

## The phase edges

An lt_inv_4 driving lt_mbb's PH inputs (the first driver's, 8 um of gate each, plus 20 fF of wire)
gave these 10 to 90 % edges, from the gate netlists:

| load | tt, 27 C, 3.3 V, rise / fall | ss, 125 C, 3.0 V, rise / fall |
|---|---|---|
| 1 lt_mbb | 151 / 142 ps | 217 / 207 ps |
| 3 lt_mbb | 204 / 202 ps | 289 / 297 ps |
| 13 lt_mbb, one side | 465 / 538 ps | 643 / 779 ps |

The bench's 200 ps ramps (160 ps from 10 to 90 %) stand for one such driver a source. A single
lt_inv_4 for a whole side would make PH's edges longer than t_off, and the new driver's PH load is
nearly twice the first one's.

## Cost

The search took about 40 CPU-minutes of ngspice, two runs at a time, and six rebuilds of the
layout and extraction in a scratch copy of the tree, about a minute each.
