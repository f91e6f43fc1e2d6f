# Steered source and bias through sign-off, 2026-12-21

- Commit: 189905d. Sizes from `tclsh bin/lumtas size specs/tda_g16.tcl` (t_d 3.5 ns, hold
  W 21.97 um with an 8.02 um dummy, VBPC decap 29 x 5 x 5 um), schematics from
  `lumtas schematic`, then `make cells layout merged`.
- Command: `signoff run signoff/source.toml`, which ended `SIGNOFF PASS source: 6 passed`
  (lock, drc, lvs, pex, spec, faults). Under `/usr/bin/time` it took 1,120 s user and 27 s
  system CPU. It ran beside a CI run on the same 8 cores and took 4 min 57 s wall; alone, the run
  before it took 3 min 30 s. spec took 133 s wall and faults 163 s.
- The benches ran on the project's merged extraction (`build/merged/lt_side.spice`, see Cost).
  signoff accepts it as an extraction of lt_side: it matches the schematic and holds all of
  Magic's capacitance.

## Sizes

`tclsh bin/lumtas size specs/tda_g16.tcl` at 189905d, 7.9 s user CPU. Every rule holds:

| quantity | value |
|---|---|
| V_Href C / I_u | 62.95 ns, the middle of 58.60 to 67.31 ns |
| C | 476.9 fF, of which MiM 360.0 fF (4 units of 6.56 um) |
| unit finger, switch | W 1.97 um L 4 um; 0.72 um a unit, L 0.5 um |
| VBPC stack and decap | b1 W 12.12 um L 1 um; 29 PMOS of W 5 um L 5 um (2 pF) |
| hold | W 21.97 um, R_on C 70 ps at fs 125 C; dummy W 8.02 um |
| t_d | 3.5 ns |
| predictions | sigma(G)/G 1.14 %, offset 56.3 ps, 300 uA at code 16, device share of C 24.5 %, area 30,809 um2 |

## Figures

Worst over tt, ss, ff, sf and fs, each at VDD 3.0 and 3.6 V and -40 and 125 C, unless the row says
otherwise (signoff's spec table).

| row | worst | where | limit |
|---|---|---|---|
| kick_vbp: VBP's move, both sides steering code 64 | 0.362 mV | ff, -40 C, 3.6 V | 0.5 mV |
| kick_current: I_hi in [t_d, t_d + 1 ns] against settled | 0.019 % | ff, -40 C, 3.6 V | 0.5 % |
| settling: PH edge to I_hi within 0.2 % | 2.876 ns | ss, 125 C, 3.0 V | 3.5 ns (t_d) |
| k_headroom: least V(S) - V(K) | 0.169 V (K peaks at 1.639 V) | ss, -40 C, 3.0 V | 0.130 V |
| release_lag: crossing of V_Href against an ideal release | 52.7 ps (4.2 fC) | sf, -40 C, 3.6 V | 136 ps |
| supply: one side at code 16 with the bias cell | 102.87 to 104.67 uA | | 99.75 to 110.25 uA |
| ratio_16 over 0 V to V_Href | 0.684 % | fs, 125 C, 3.6 V | 2 % |
| ratio_64 over 0 V to V_Href | 0.697 % | fs, 125 C, 3.6 V | 2 % |
| sigma_ratio_16, 20 samples at tt | 1.01 % | tt | 0.69 to 1.73 % (tool: 1.14 %) |
| series_kick_vbp (second simulation) | 51.5 mV | tt | 18 to 72 mV (DR11: 36 mV) |
| series_kick_current (second simulation) | +12.05 % | tt | 7 to 28 % (DR11: +14 %) |
| code_change_vbp (stretch) | 51.1 mV | tt | 50 mV, missed |
| code_change_settling (stretch) | 1.998 us | tt | 5 us |

The charge the hold leaves on X spans -2.5 to +4.2 fC over the grid. The code change's VBP step is
the one figure outside its bar, a stretch row. It is DR19's kick from the sources that enter the
code, and the 2 pF on VBPC does not help it. The hand estimate said about 40 mV and 1.8 us.

Both planted faults were caught in the same run:

| fault | row | result |
|---|---|---|
| dump_switch_open | spec:kick_vbp | failed, as it must |
| hold_dummy_in_phase | spec:release_lag | failed, as it must |

## Attempts

The limits were written before the first run. Three have moved since, none of them looser than
its derivation allows. release_lag went from 187 ps to 181 ps and then to 136 ps, each time
because the window of the new sizes left less margin. settling is t_d by definition, and t_d went
from 2 ns to 3.5 ns when the tool took the measured settling instead of the plan's first value.
The first K row held K's peak to 1.65 V, a number not derived from anything; it became
k_headroom, V(S) - V(K) against the cascode's vdsat from the tables, which is what DR17 asks. Every
figure below is from the extracted test cell.

| attempt | change | what it showed |
|---|---|---|
| 1 | first drawing, t_d 2 ns, hold 43 um | tt only: VBP 0.69 mV, I_hi 0.45 %, settling 2.37 ns; at 20 points VBP 0.54 to 0.88 mV, I_hi up to 22.9 % (ss, 125 C, 3.0 V), settling up to 3.12 ns, K at ss -40 C 3.0 V 1.663 V; the schematic read the hold's charge at 64 fC |
| 2 | steering pair beside the driver, lt_mbb's shorter loop | VBP 0.26 to 0.46 mV, I_hi up to 5.9 %, settling up to 2.83 ns |
| 3 | t_d 3.5 ns, hold dummy 0.30 W | every row but release_lag met; its lag read 16 to 326 ps on the first bench definition, which mixed the node's C(V) into it. The first merged netlist also wrote m without the kit's own mult, so the mismatch of a 16-finger source was that of one finger and sigma_ratio_16 read 1.74 %; `lumtas merge` now writes both |
| 4 | hold at R_on C 20 % of t_off (21.97 um), dummy 0.36 W, lag against an ideal release | release_lag met (69 to 180 ps); the new sizes' wider switches put VBP at 0.508 mV at ff, -40 C, 3.6 V and the 64-unit pair past LU.3 |
| 5 | 2 pF decap on VBPC, taps at both ends of the pair | every row met; VBP 0.362 mV |
| 6 | dummy 0.45 W to centre the hold's charge | release_lag 75.5 ps at worst (-2.9 to +6.0 fC) |
| 7 | lt_side's column lines reordered: the node's lines between VSS and VDD, away from VBPC (15.6 fF to X before, 0.26 fF after) and HOLD | the hold's charge moved to +7.8 to +15.7 fC (lag up to 196 ps), because HOLD had been reaching X through the column; the dummy went back to 0.365 W, and release_lag reads 52.7 ps at worst |

Tried by hand on the schematic and dropped: an lt_inv_1 in place of lt_inv_4 as the switches'
last stage. It slowed the rising edges as intended but left both switches off for a moment, and
K rose to 1.77 to 1.86 V.

## Cost

One run of each bench at tt, 27 C, 3.3 V, one ngspice thread (`set num_threads=1`), on the layout of 93a980e, under
`/usr/bin/time`, on the two netlists of the same layout:

| bench | what it simulates | merged, 163 MOS + 4 MiM, 650 C | Magic's, 1,316 MOS + 4 MiM |
|---|---|---|---|
| kick | op, 16 ns tran at a 10 ps step | 14.3 CPU-s | 105.7 CPU-s |
| settle | two 18 ns trans at a 10 ps step | 18.0 CPU-s | about 290 CPU-s at a 5 ps step |
| ratio | op and three dc sweeps | 11.5 CPU-s | |
| series | op, 10 ns tran at a 10 ps step | 12.8 CPU-s | |
| change | op, 6 us tran, steps up to 2 ns | 16.7 CPU-s | |

On the merged netlist the kick bench read VBP 0.271 mV, I_hi 0.0148 %, settling 2.1955 ns and
K's headroom 0.6761 V at tt; Magic's own netlist read the same to four digits (0.0148 % against
0.01477 %). The settle bench read the hold's charge as 0.088 fC and 0.094 fC. So merging costs
nothing measurable and saves a factor of 7 on kick and about 10 on settle at the same step. The
settle bench at a 10 ps step reads within 4.2 ps of the 5 ps step (tt, fs 125 C 3.6 V, sf -40 C
3.6 V), under a tenth of the row's 60 ps of margin, for a third less CPU.

Magic's extraction keeps every finger (1,316 MOS for 512 unit gates, 512 cascode units and 26
drivers); the merged netlist has 163. Of those, the five lt_mbb drivers are 130.

### Projection to the whole block

The kick bench costs about 9 ms a time point on 163 MOS and 650 capacitors. The architecture's
section 8 counts 430 MOS for the merged block, but each of the 26 steered sources brings its own
lt_mbb (26 merged devices), so the block will be nearer 800. At 800 MOS a time point costs about
45 ms, and 25 CPU-s buys about 550 points. The tran bench's 8 pairs need, at a 10 ps step for
about 1 ns around each of 6 edges a pair, some 5,000 points, or about 220 CPU-s a run. The 140
whole-block runs of the locked tables would then cost about 510 CPU-minutes against the 42 in
the budget.

Section 8's levers, in its order, and what each buys here:

1. Shorter benches. The 10 ps step is needed only around edges. The settle bench read within
   5 ps at a 20 ps step, so the tran bench can cap the step only where it must, as the change
   bench does, which we expect to cut the points by 3 to 5.
2. Fewer instances. lt_mbb is 80 % of the merged test cell. A driver of 4 gates with the same
   make-before-break, shared by the three sources of a group where their D bits allow, would take
   the block to about 450 MOS.
3. `parasitics = "c"` is already what the source benches use.

Together the first two bring one run to about 20 to 40 CPU-s. That is near the 25 CPU-s budget
but does not close it with the 20 % margin section 8 asks for. The first whole-block run
(step 10) decides.

The source configuration itself took 19.1 CPU-minutes (3 min 30 s on 8 cores when alone), of
which the two faults took about 40 % of the wall time. It is not in section 8's table, which has 12 CPU-minutes for all cells and
delay sign-off, so it takes most of the 25 CPU-minutes of margin the budget keeps.
