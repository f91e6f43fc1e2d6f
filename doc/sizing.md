# Sizing the core

`lumtas size SPEC` turns a specification of kind tda into the sizes of the core's current
sources, their steering pairs, the bias cell and the hold switch, and writes them to
`designs/NAME/sizes.tcl` for the schematic and layout generators. It reads the gm/ID tables and
the mismatch fits of `make gmid` (build/gmid) and nothing else, and every rule is checked at every
corner (tt ss ff sf fs) and at each table temperature of the specification's range, with the worst
point printed beside the figure. A rule that cannot be met stops the tool with the rule's name and
the amount it misses by; it never sizes anyway.

The figures below are from `tclsh bin/lumtas size specs/tda_g16.tcl` at 189905d
(runs/2026-12-21-source.md), after the source bench of step 4 set t_d, the hold's width and its
dummy. The first sizing, with t_d at 2 ns and the hold at 10 % of t_off, is runs/2026-12-21-size.md;
the second simulations quoted under Predictions are from that run, and tests/size.test repeats
them on the present sizes at every test run.

## The rules, in the order they are applied

| rule | what it sets | how | tda_g16 |
|---|---|---|---|
| supply | I_u | IBIAS over the smallest whole m for which 2 (code + 1) I_u, the bias cell (IBIAS + 2 I_u) and the other blocks' allowances stay within 80 % of the supply limit | m = 2, I_u = 5 uA, 300 uA against 400 uA |
| window | V_Href C / I_u | range(code) >= the specified range and range(64) >= 0.2 ns with C -15 %, V_Href at VDD_min, t_off +25 % and the hold's R_on C; t_d + t_MSUS(code) + range + stage 1 within 90 % of the high half with C +15 %, V_Href at VDD_max and t_off -25 %; the middle of the band | 58.60 to 67.31 ns, 62.95 ns |
| sigma_gain | unit L | the shortest table length at which sigma(G)/G at tt, 27 C is at most two thirds of the limit | L = 4 um: 1.14 % against 2.00 % |
| headroom | unit W, switch width, VBPC stack | at every point, VSG(b1) - vdsat(source) >= 0.1 V and VDD_min - K - VSG(b1) - vdsat(cascode) >= 0.1 V, which together are the plan's VDD_min - K >= vdsat(source) + vdsat(cascode) + 0.2 V | W 1.97 um; margins 3 mV over their 0.1 V at fs 125 C and sf -40 C |
| reference | V_Href / VDD | V_Href at VDD_max stays under K - vdsat of the charge switch at its worst point, on a 0.005 ladder step | 0.200 VDD (0.660 V at 3.3 V), fs 125 C |
| hold | hold switch and its dummy | R_on C at most 20 % of t_off at the worst point, VGS = VDD_min; a dummy of 0.365 W on X, driven from HOLD by an inverter | W 21.97 um, dummy 8.02 um, fs 125 C |
| parasitics | (check) | the device share of C on X stays within 25 % when the switch width is picked, and under a third always | 24.5 % |
| area | (check) | arrays, steering, MiM and the other blocks' allowances within the specified area | 35,497 um2 against 40,000 |
| gate | each switch's gate, in lt_nand2_1 units | the gate's pull-up R_on (pfet, VDD_min, worst point) times the switch's gate capacitance within an eighth of t_off, in whole units | 4 units for the 64-unit switches and 1 for the rest, 38 ps against 44 ps at ss 125 C |
| select | each cascode's select NMOS | R_on at VGS 2.0 V (VDD_min less VBPC, less the body effect) times the cascode's gate capacitance within an eighth of t_off; the pull-up PMOS at the least width | 15.22, 3.82, 0.97 and 0.42 um for 64, 16, 4 and 1 unit, 44 ps at fs 125 C |
| phase | each generator's CH and DM drivers, in lt_inv_4 units | R_on of the drivers' pull-up times the NAND2 inputs they feed (the side's gates, or I_B02's) within an eighth of t_off | 2 for a side (37 ps), 1 for I_B02 (7 ps) |
| window in place | the delay line's tap difference | t_off less t_done, the charge the node takes after the dump line rises at DONE as time at I_16, measured on the test cell at tt, 27 C, 3.3 V (doc/source.md) | 0.327 ns of t_done, 0.023 ns of tap |
| k_pads | a MiM on K of the 16- and 64-unit sources | the side of a square holding the rule's capacitance at 2 fF/um2 over the side grown by 0.15 um, set on the done bench so that t_done at 64 units matches 16 units | 8 fF, 1.87 um; 75 fF, 6.02 um |
| vbp_decap | VBP's decap in lt_bias | PMOS squares of decap_side at 2.84 fF/um2, from VBP to VDD, set on the kick bench | 3 pF, 43 squares of 5 um |

The gate and phase rules are first cuts. Their R_on C leaves out the wiring and the slope of the
input, and on the extracted test cell the side generator's lines switch in 237 ps (CH1) and
239 ps (DM1) from 10 to 90 % at tt, 27 C, 3.3 V, where 2.2 R_on C of the rule gives 81 ps. The
drive's delays are therefore taken from the source's benches, not from these rules
(runs/2026-12-22-source.md).

t_off (0.35 ns) is a target: the window the delay element and the switch control must deliver
(within 25 %). In place it is the delay line's tap difference plus t_done, so the tool prints
both and writes the tap difference for the delay element. t_done is a measured constant of the
tool (rule done_time), like the hold's dummy ratio, and is replaced whenever the source bench
moves it. t_d (3.5 ns) is the measured settling of the steered source to 0.2 %, 2.88 ns at
worst on the extracted test cell, with some margin. The hold's rule and its dummy ratio also come
from that bench: a hold at 10 % of t_off was 43 um wide and left 64 fC on X at release, which
would have added 13 ns to t_MSUS(16); at 20 % and with a dummy the charge stays within
4.2 fC over the corner grid, and the range rules carry the longer R_on C. The stage-1 reset (5 ns) and the blocks not sized yet
(comparators 40 uA, ladder 10 uA, delay lines 20 uA, logic 40 uA, and 16,000 um2 of area) are
allowances from the plan's first numbers, replaced as each block is sized.

How the three widths are chosen: for each switch width a unit (0.42 um up in 0.05 um steps) the
tool finds the narrowest unit finger that closes the headroom, with the VBPC stack placed so the
source and cascode margins are equal. Wider switches lower K, which lets the unit finger shrink,
but they add drain capacitance to X. Of the widths whose device share of C stays within 25 %, the
one with the least area of arrays and steering wins. For tda_g16 that is 0.72 um a unit, against
1.97 um of unit width. The first sizing, with the wider hold on X, could afford only 0.62 um.

## The circuit it sizes

Each side has 13 sources: D0 to D11 (group k carries 4^k units a source) and I_B02 (one unit).
Every source is its unit fingers in the array (gates on VBP), one cascode of m = units cascode
units (gate VBPC), and one steering pair of PMOS switches sized for its current (charge to X, dump
to VSS) whose common node is K. The switches of all sources run at the same current density, so K
is the same for every source. The dump goes to VSS, where the node starts, so K does not move when
a source is steered.

| device | size (tda_g16) |
|---|---|
| unit finger | pfet_g5v0d10v5 W 1.97 um, L 4 um |
| cascode unit | pfet_g5v0d10v5 W 2.57 um, L 0.5 um (gm/ID 10 /V at tt, 27 C) |
| charge and dump switch | pfet_g5v0d10v5 W 0.72 um a unit (0.42 um least), L 0.5 um, N-well on K |
| VBP diode | 2 unit fingers, carrying IBIAS (10 uA) from the pin |
| VBPC stack | diode b1 (W 12.12 um, L 1 um) from VDD to B, then a cascode unit as a diode from B to VBPC, bulk at VDD, and 2 pF of PMOS (29 x W 5 um, L 5 um) from VBPC to VDD |
| NMOS diode and sink | nfet_g5v0d10v5 W 3.72 um, L 2 um (gm/ID 8 /V), fed by one unit finger |
| hold switch | nfet_g5v0d10v5 W 21.97 um, L 0.5 um, and a dummy of W 8.02 um with both ends on X, gated by HOLD inverted |
| node | C = 476.9 fF in all, of which 326.4 fF is MiM (four cap_mim_m3_1 units of 6.235 um) and 33.6 fF the capacitor pair's wiring |

The steering pair of each source sits in an N-well of its own, tied to K. The tables are swept
with bulk and source tied, and the flat-deck kick study (runs/2026-12-21-kick.md) found K 0.33 V
higher at tt with the wells on VDD, which would take the whole cascode margin at sf, -40 C. The
cascodes keep their wells on VDD, and the VBPC stack below takes care of their body effect.

The VBPC stack sets the unit finger's VSD to VSG(b1). Its lower device is a copy of a cascode unit
at the cascode's current and with the same source-to-bulk voltage, so the cascode's body effect,
which the tables (source and bulk tied) cannot give, cancels. The price is that VSG(b1) follows
the threshold, 0.75 V hot and fast to 1.23 V cold and slow, while vdsat of the unit finger does
not; this is what makes the two margins tight. A bias whose threshold cancels would leave more room
but would carry the cascode's body effect uncorrected; the step-4 bench is where we find out
whether that trade is worth making.

## What the tables showed

- The thick-oxide PMOS is slowest at `sf`, not `ss`, in the kit's combined library: its threshold
  at -40 C is 1.23 V at sf against 1.19 V at ss (L = 2 um). K is highest at sf, -40 C (1.48 V), and
  the tool takes the worst point from the tables rather than from the corner's name.
- The plan's first V_Href of about 1.0 V (0.3 VDD) does not keep the charge switch saturated: at fs,
  125 C, K - vdsat is only 0.73 V, so V_Href at 3.6 V may not pass 0.2 VDD. With V_Href at 0.66 V,
  C grows to about 0.47 pF for the same V_Href C / I_u.
- sigma(G)/G hardly depends on the unit's width in strong inversion (the gm/ID gained by a wider
  device cancels the area), but falls as 1/L: 5 % at L = 1 um, 2.4 % at 2 um and 1.15 % at 4 um.
  Only L = 4 um meets the two-thirds target.

## Predictions

| prediction | tda_g16 | compared with |
|---|---|---|
| sigma(G)/G at code 16 | 1.14 % | 40-draw Monte Carlo of 16 sized fingers against one at tt_mm (tests/size.test `size-mc-ratio`): 1.22 % |
| offset, 1 sigma, input-referred | 56.3 ps (I_B02 alone 56.3 ps) | the ideal core with I_B02 and C of one side off by 1 % (tests/size.test `size-offset-ideal`) |
| supply at code 16 | 300 uA; over 500 uA from code 37 | hand calculation (tests/size.test `size-supply-hand`, `size-g16-supply`) |
| device capacitance on X | 117.0 fF (24.5 % of C) | ngspice, the switches and hold switch of one side charged by 1 uA (tests/size.test `size-node-capacitance`): 119.1 fF |
| area | 35,497 um2: arrays 15,809, steering 2,670, MiM 1,017, others 16,000 | hand calculation (tests/size.test `size-g16-area-hand`) |
| C_c budget between the nodes | 4.77 fF (1 % of C); gain error 0.0098 % at code 16 | model_gain_held by hand (tests/size.test `size-g16-coupling`); the drawn pair extracts no coupling (doc/cpair.md) |

sigma(G)/G adds the threshold and beta terms in phase, as the mismatch fits found (rho = -1 at
tt_mm), and uses the fit over all lengths. The 40-draw estimate scatters by about 11 % a sigma.

The offset is that of the sources and capacitors only. At dt = 0 a side crosses V_Href at
t_d + t_off + (V_Href C - I_hi t_off) / I_lo, so an error e of its I_B02 moves it by
-(V_Href C / I_u - G t_off) e, about 54 ns a unit of e. The one-unit I_B02 carries 1.1 % of sigma,
so two sides give 55 ps at the input. The stretch row asks for 20 ps on every one of 40 samples,
so a sigma of about 8 ps: seven times lower, which takes about 50 unit areas of I_B02 a side (for
instance a 7 x 7 series-parallel composite of unit fingers, at a systematic cost in G that the
prediction would have to carry). The comparators' offset and the delay lines' mismatch are not in
the figure yet.

The device capacitance is the mean over the node's swing from 0 to V_Href at tt, from the kit's
junction and overlap parameters, with drains 0.29 um long as the kit's schematic symbols assume.
The switch drains are reverse biased by K - V_X (their wells sit on K, 1.30 V at tt), so they
weigh more than they would in wells on VDD.
The capacitor pair's bus, shields and plate fringe come off the MiM as the rule `mim_wiring`,
8.4 fF a unit, which the extracted lt_cpair gave at the first drawing (33.7 fF a node, doc/cpair.md).
The comparator's input and the routing of X are not counted yet.

The budget for the capacitance C_c between X01 and X02 is 1 % of C (DR4), and sizes.tcl carries it
as C_c_max for the capacitor pair's bench. With the held node shorted to VSS, the leading node
charges alone on C + C_c, so C_c enters G only in the second order: G falls by
(C_c / (C + C_c))^2 (model_gain_held, doc/tool.md), 0.0098 % at the budget. Had the held node
floated, the same C_c would have cost 0.99 %, a sixth of the 6 % limit.

The arrays' area follows their drawing (doc/array.md): a unit cell of L + 0.645 um by W + 2.3 um
in a ring of dummies, with 15 um more in width for the VBP line, ring and collectors and 3.3 um
more in height for the ring. That gives 15,809 um2 for both sides against 15,813 um2 drawn, 58 %
over the plan's 10,000 um2 budget, because every row carries up to six drain tracks. The first
estimate, a unit cell of L + 0.8 um by W + 1.2 um in a 2 um guard ring, gave 11,040 um2. The
steering is still an estimate (L + 0.8 um a finger), and so is the MiM: units 2 um apart in a
cross-quad with half-width dummy units, 1,017 um2 against 887 um2 drawn (doc/cpair.md).

## What is not modelled

- The hold's charge at release, the kick of a code change on VBP (DR19), the settling of a newly
  steered source and K's peak at a steering edge with real drivers (DR17) are not in the rules.
  The source's sign-off measures them on the extracted test cell (doc/source.md,
  runs/2026-12-21-source.md), and the tool takes t_d and the hold's dummy ratio from it. At tt,
  27 C, 3.3 V a code change from 16 to 64 moves VBP 37.5 mV and takes 2.39 us to settle to 0.2 %
  (runs/2026-12-22-source.md); it is not measured at any other corner.
- Narrow-width effects: the tables are swept at W = 10 um, while the unit finger is 1.97 um and
  the switches down to 0.42 um. The Monte Carlo of the sized fingers and the ratio bench of step 4
  run the real sizes.
