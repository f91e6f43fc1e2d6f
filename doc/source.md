# The steered source and its bias

This is the first part of the core drawn and signed off on its own: the bias cell, the steered
sources with the phase generators that drive them, the hold switch and the node capacitor, with
a test cell that stands for one side of the amplifier. Every size comes from
`designs/tda_g16/sizes.tcl`. The schematics are written by `lumtas schematic` and the layouts by
the Magic Tcl generators under `lib/lumtas/layout/`, both from that file.

## Cells

Port order is the order of the table's port column. All MOS are thick-oxide
(`sky130_fd_pr__pfet_g5v0d10v5`, `sky130_fd_pr__nfet_g5v0d10v5`); PMOS bulks are on VDD and NMOS
bulks on VSS unless the table says otherwise.

| cell | ports | devices |
|---|---|---|
| lt_phase_side | PH CH DM VDD VSS | make-before-break phase generator of a side's twelve switched sources, from the gate library (below) |
| lt_phase_b02 | PH CH DM VDD VSS | the same for I_B02's pair, with drivers for its one source |
| lt_bias | VBP VBPC VDD VSS | VBP diode: 2 unit fingers, drain and gate VBP. Mirror finger: 1 unit finger, gate VBP, drain NB. NMOS diode: drain and gate NB (nbias W, L). NMOS sink: gate NB, drain VBPC (nbias W, L). b1: diode from VDD to B (vbpc W, L). VBPC diode: one cascode unit, source B, drain and gate VBPC. VBPC decap: decap_units PMOS of decap W, L, gate VBPC, the rest on VDD. VBP decap: vbp_decap_units PMOS of decap W, L, gate VBP, the rest on VDD |
| lt_src_N (N = 1, 4, 16, 64) | D CH DM X VBP VBPC VDD VSS | N unit fingers, gate VBP, drain S. Cascode, m = N cascode units, source S, gate CG, drain K. Select: NMOS from VBPC to CG and PMOS from VDD to CG, both gated by D (selects and pullups W, select_L). Charge switch: source K, gate GC, drain X, bulk K. Dump switch: source K, gate GD, drain VSS, bulk K. Gates: xgc (A = D, B = CH, Y = GC) and xgd (A = D, B = DM, Y = GD), each one lt_nand2_1 where gates is 1 and one lt_nand2_4 where it is 4. K's pad, in the sources of k_pad_units units only: a MiM (cap_mim_m3_1) of k_pad_side square, top plate K, bottom plate VSS. Each value is the sizes' value of the source with N units (N = 1: B02) |
| lt_hold | X HOLD VDD VSS | NMOS hold (hold W, L): drain X, gate HOLD. Dummy NMOS (hold_dummy W, L): drain and source on X, gate HOLDB. lt_inv_4 from HOLD to HOLDB |
| lt_cnode | XC VSS | the node's MiM units (cap_mim_m3_1, mim_units of mim_side square): top plate XC, bottom plate VSS |
| lt_array | S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 SB VBP VDD | one side's unit fingers in common centroid (doc/centroid.md): source D_j's fingers on drain S_j, B02's on SB, gates on VBP, sources and wells on VDD; the ring's dummy fingers with every terminal on VDD |
| lt_cpair | X1 X2 VSS | both nodes' MiM units in one cross-quad (doc/cpair.md): c1, mim_units of mim_side square, top plate X1; c2 the same on X2; bottom plates on VSS. The layout's dummy units have both plates on VSS and are not in the schematic |
| lt_side | X XC X2 HOLD PH1 PB CH1 DM1 CH2 DM2 D0 D6 D9 VBP VBPC VDD VSS | the test cell (below) |

## The drive

A side's twelve switched sources share one phase generator, and I_B02 has one of its own. The
generator turns the side's phase PH into two lines, both high while their switches may conduct:

    CH = PH OR NOT DM          charge phase
    DM = NOT (PH AND CH)       dump phase

Each is the other's condition, so CH falls only after DM has risen and DM falls only after CH
has. Every source then gates both lines with its own code bit in NAND2 sized for its switch
(PMOS, low is on):

    GC = NAND(D, CH)           charge switch on for D AND CH
    GD = NAND(D, DM)           dump switch on for D AND DM

This is the old per-source driver lt_mbb cut in two. Its shared part stays in the generator, and
its two last stages, which were inverters, became each source's gates with D as the second
input. The paths from PH to the two switches therefore have the same gates as before, one stage
more on the dump side (PHB), and the pair still makes before it breaks: a switch lets go three
stages after the other has been told to conduct. A source outside the code keeps both switches
off and still. We first let the dump switches take DM's complement directly, as the plan had it,
and at the schematic level VBP then moved by 1.6 mV at tt against the 0.5 mV row (kick_vbp).
The shared dump line pumped the floating K of every source outside the code by 0.7 V at each
edge, and K reached VBP through the off cascode, the cascode's gate and the fingers, which sit
in triode with their drains at VDD. Holding those dump lines still took VBP to 0.89 mV, and the
select below to 0.26 mV (runs/2026-12-22-drive.md).

The code selects a source at its cascode's gate CG. The select is an inverter of D whose pull-down
NMOS passes VBPC: CG sits on VBPC while D is high and on VDD while D is low, so a source outside
the code carries no current. D's complement is not needed anywhere, so no device makes it, and
the encoder's outputs stay as they are. The NMOS is sized so that CG follows VBPC within the
switches' edge: the cascode's gate-drain capacitance hands it K's step at each steering edge,
and a CG that lags lets S, and through the fingers VBP, move with it.

| instance | gate | inputs | output |
|---|---|---|---|
| xi1, xi2, xi3, xi4, xi5 | lt_inv_1 | PH | PHN |
| xib1, xib2 | lt_inv_4 | PHN | PHB |
| xc2 | lt_nand2_1 | PHN, DM | c2 |
| xc3 | lt_inv_4 | c2 | c3 |
| xc4_1 ... xc4_ch | lt_inv_4 | c3 | CH |
| xd2 | lt_nand2_1 | PHB, CH | d2 |
| xd3 | lt_inv_4 | d2 | d3 |
| xd4_1 ... xd4_dm | lt_inv_4 | d3 | DM |

ch and dm are the generator's driver counts in the sizes (`phase`). The pre-drivers xc3 and xd3
are lt_inv_4. With lt_inv_1 there the kick bench settled about 0.35 ns later, and that time pays
for the pads on K below. After merging, every source brings fourteen devices (fingers,
cascode, the select's two, the pair, and two NAND2 of four, the 64-unit source's being lt_nand2_4
whose four stacks share one inner node), and a generator twenty. The block's sources and
generators then come to 26 x 14 + 4 x 20 = 444 MOS, against about 780 with a driver a source
(26 lt_mbb of 26 MOS beside the sources' own four).

## The test cell

lt_side stands for one side of the block. It holds one source of each size that a bench steers,
with the side's generators, on the real bias and the whole block's VBP load. The sources it
leaves out still load the phase lines, and stand-ins take their place there.

| part | instance | connections |
|---|---|---|
| bias | xbias | lt_bias |
| the side's generator | xph1 | lt_phase_side, PH1 to CH1 and DM1 |
| I_B02's generator | xphb | lt_phase_b02, PB to CHB and DMB |
| I_B02 | xb02 | lt_src_1, D tied to VDD, CHB, DMB, to X |
| D0, D6, D9 | xs0, xs6, xs9 | lt_src_1, lt_src_16 and lt_src_64, D_j, CH1, DM1, to X |
| the other side's D9 | xt9 | lt_src_64, D9, and the ports CH2 and DM2, to X2 |
| hold | xhold | lt_hold on X |
| node capacitor | xcap | lt_cnode on XC |
| the block's other fingers | mload | 2 x 256 - 146 = 366 unit fingers, gate VBP, drain, source and bulk on VDD |
| CH1's load | mlcp, mlcn | gate on CH1, the rest on VDD (PMOS) or VSS (NMOS), m = 15 |
| DM1's load | mldp, mldn | the same on DM1 |

The 146 units drawn are those of xb02, xs0, xs6, xs9 and xt9. The line loads stand for the gates of
D1 to D5, D7, D8, D10 and D11, whose NAND2 each put one input on CH1 and one on DM1. A source has
gates units of lt_nand2_1 (sizes, `gates`), which makes 15 today, so each stand-in has m = 15 and
the W and L of lt_nand2_1's own devices on that input (PMOS 2.8 um, NMOS 1.4 um, L = 0.5 um). The
writer takes the count from the sizes and the W and L from the gate's schematic.

X (the switch drains and the hold) and XC (the capacitor) are separate ports so that a bench can
read the node's current through a 0 V source between them; in the block they are one net. The
other side's node X2 has neither hold nor capacitor, and the benches hold it at a fixed voltage.
The other side's D9 takes its phase lines CH2 and DM2 straight from the bench, with no generator.
The cascodes of the fingers in mload sit outside the code in every bench, with their gates on
VDD, so they load neither VBP nor VBPC and are not drawn.

## Floor plan

Every cell puts its ports on its left edge. lt_side stacks its parts in two columns with a met3
line a net between them. The parts on X (xhold, xb02, xs0, xs6, xs9 and xbias, top to bottom)
form the right-hand column, so that no stub of X crosses a phase line. The left-hand column is
mirrored to face the lines and holds xcap, xph1, xphb, the line loads, xt9 and the VBP load. The
node's line X runs between VSS and VDD, and CH1, DM1 and D9 lie beyond the extractor's 8 um halo
from X. The right-hand stubs of VBP, VBPC, CHB, DMB, CH1 and DM1 cross X and the bias lines on met1
under a met2 lid on VSS, and the left-hand stubs cross the lines on met4. CH2 and DM2 are lines to
ports, like PH1 and PB. The cell is 191 um wide and 205 um tall and merges to 127 MOS.

The line loads are a cell of their own, lt_lineload. Its two NMOS rows sit in a closed ring of P+
taps, which `make rings` checks, and its two PMOS rows lie above them in an N-well with a tap under
each gate bar and a tap column at the end. CH's rows are the outer pair and DM's the inner, so the
two lines join their bars at the left without crossing. The VBP load, lt_load, has 16 fingers a
row, each row with its own well tap.

In a steered source the driver sits at the origin with the steering pair beside it, in its own
N-well on K, so the switch gates never cross the fingers. The unit rows and the cascode row lie
above them, in the VDD well. Each PMOS row has an N-well tap under its gate bar, to keep every
diffusion within 15 um of a tap (LU.3). A pair longer than 14 um is tapped at both ends. The
64-unit source's driver is two lt_nand2_4, whose stack-node strap lies on met1 across the way down,
so their B pins reach CH and DM on met2. The node leaves the pair on met3 over the driver's well
and runs out to the left on met2. K's met3 line rises from the pair to the cascode just beside the
pair's well, not at the cell's right edge with S and VSS, because K's wiring does not grow with the
source and its charge reaches the node at DONE. The 16- and 64-unit sources carry a MiM on K beyond
the VSS line, whose bottom plate is that line's met3 and whose top plate reaches K's line on met4.
VDD reaches the driver's rail on met3 at x = 1.8 um. In lt_bias the NMOS mirror sits inside a
closed ring of P+ taps on VSS, which `make rings` checks too (doc/rings.md).

## What the benches changed

The first drawing did not meet its rows. Each change below was made in the generators or in the
tool's rules and is in the committed sizes; the figures of each attempt are in
runs/2026-12-21-source.md.

| change | why |
|---|---|
| steering pair beside its driver | the switch gates crossed the unit rows on met3 and kicked VBP through 0.8 fF each, half of the 0.69 mV read at tt |
| lt_mbb's shorter loop | less time with both switches fully on, so K sags for less time and settles 0.2 ns sooner |
| t_d = 3.5 ns | the source settles to 0.2 % 2.9 ns after PH at worst (ss, 3.0 V, 125 C); the plan's 2 ns was a first value, and the tool now takes the measured one |
| hold at R_on C = 20 % of t_off, with a dummy | the 43 um hold left about 64 fC on X at release, which would add 13 ns to t_MSUS(16); half the width and a dummy of 0.365 W on HOLDB bring it within 4.2 fC |
| 2 pF on VBPC | K's sag at each steering edge reaches VBPC through the cascodes' gate-drain capacitance and VBP through the fingers; the decap takes VBP's move at ff, -40 C, 3.6 V from 0.51 mV to 0.36 mV |
| taps at both ends of a long pair | the wider switches of the new sizes made the 64-unit pair 16 um long |
| the node's column lines between VSS and VDD | next to VBPC, X coupled 15.6 fF to it, and HOLD reached X through the column, which the dummy had been tuned against |
| PHN and PHB on lt_mbb's d half | the 16- and 64-unit sources' windows were 0.63 to 0.83 of t_off, because the c half had one stage more from PH |

The shared drive then moved the rows again, and these changes followed (runs/2026-12-22-drive.md
for the schematic, runs/2026-12-22-source.md for the extracted cell):

| change | why |
|---|---|
| a NAND2 of D and DM on every dump switch | a dump line shared by the side swung the dump switches outside the code, and their floating K kicked VBP by 1.6 mV at tt |
| select NMOS at R_on C within an eighth of t_off | a narrow select let CG follow K's step, and VBP with it (0.61 to 0.26 mV at ff, -40 C, 3.6 V) |
| one lt_nand2_4 a gate of the 64-unit source | four lt_nand2_1 left four stack nodes that no merge joins, 12 MOS more a source |
| K's line beside the pair | at the cell's right edge it gave the 16-unit source's K 36.7 fF of wiring, 2.3 fF a unit against the 64-unit source's 1.2, and the 16-unit source 23 to 35 ps more t_done |
| MiM pads on K, 8 fF (16 units) and 75 fF (64 units) | trim the 64-unit source's t_done to the 16-unit one's, and hold K's dip at the steering edge within kick_vbp |
| lt_inv_4 pre-drivers in the generators | the pads cost 0.2 ns of settling, which the faster generator gives back |
| five PH inverters | the faster pre-drivers shortened the window at fs, 125 C, 3.0 V to 0.90 of t_off |
| 3 pF on VBP | the faster lines raised kick_vbp by a tenth; the decap takes 15 % off it |

The pads and the hold's dummy ratio are empirical. The dummy was set on the extracted test cell
so that the charge left on X spans zero over the corner grid, and the tool carries it as the rule
`hold_dummy`. The pads were set on the done bench, and the tool carries them as the rule
`k_pads`.

## The window

A node takes charge from a source only while the charge switch conducts and the dump switch does
not. The window t_off is therefore read by charge, as the plan asks (D5). It is the charge a source
delivers over a phase pulse, divided by its settled current. The switches conduct only with their
gates well below K (about 1.3 V), and while both conduct, the gates' coupling pulls K down by up to
0.5 V and the source has to charge it back. The node gets almost nothing until the second switch
lets go, so its current follows the dump switch's edges more than the charge switch's, and no gate
crossing marks the window (DR13, DR15).

The window bench steers one source at a time with X held at 0.1 VDD, the middle of the node's
swing. PH1 is high for t_d + t_off (3.85 ns) between its midpoints, as the lagging side's phase in
the block, with 200 ps ramps. A lone 350 ps pulse cannot be used, because the generator lets the
dump go three stages after the charge switch turns on, which takes longer than 350 ps.

The balance of the two edges is set by the generator's strengths. A stronger PH inverter
lengthens the window and narrows its spread between fs and sf, and stronger PHB drivers shorten
it. With five lt_inv_1 on PH, two lt_inv_4 on PHB and lt_inv_4 pre-drivers the windows read, over
the grid (runs/2026-12-22-source.md):

| source | window over t_off | worst point |
|---|---|---|
| 16 units | 0.933 to 1.065 | fs, 125 C, 3.0 V (low) |
| 64 units | 0.926 to 1.062 | fs, 125 C, 3.0 V (low) |
| 1 unit | 1.006 to 1.228 | sf, -40 C, 3.6 V (high) |

The one-unit source's window stays 0.07 to 0.17 above the others' at every corner, as it did with
a driver a source. Its gates are the same lt_nand2_1 as the 16-unit source's but drive a
sixteenth of the switch, and nothing in the shared generator can move it alone. The window also
depends on the node's voltage. With the node starting from 0 V instead of 0.1 VDD, the one-unit
window was 7 % longer with the first driver, and the 16-unit one 4.5 %.

Note that in the block a node's window opens when its hold lets go, t_d after PH rises (D4), and
only PH's falling edge ends it. The bench opens the window with PH's own rising edge, so it holds
the generator's two edges to each other. It also prints each edge's delay to the node (open_ps,
close_ps), and the block's path to the hold must match close_ps, which is 0.73 to 1.45 ns for the
16- and 64-unit sources over the corners.

## The charge at DONE

In the block the node is free when DONE ends its phase. The dump line rises, and the code's
charge switches let go a few stages later, so the node takes charge for a while after DONE. The
done bench runs that sequence: PH1 rises with the hold on, the hold lets go t_off before the dump
line crosses mid-rail (the first run finds that instant), and PH1 falls at DONE with the node on
its own capacitor. t_done is the node's rise from the hold's last instant to 3 ns after DONE, less
the same rise at code 0, as time at the code's current, less t_off. The slope of each code comes
from a run of its own in which PH1 never falls and the hold lets go 500 ps before DONE, so no line
moves while it is read. Code 0's own charge is its rise against a run with no phase pulse, as time
at I_16.

t_done is mostly delay: the generator's path from the dump line to the charge line, and each
source's own gate. It is 227 to 577 ps at code 16 over the grid and 327 ps at tt, 27 C, 3.3 V,
which the tool carries as the rule done_time, so the delay line's tap difference is t_off less
327 ps. Since the gates set both t_done and the corners' spread of it, the delay element must
follow the same gates for the window in place to hold (issue 17).

What differs between codes is K. K's charge reaches the node while the charge switch lets go, so
t_done grows with K's capacitance over the source's current. Wiring and well do not shrink with a
source. With K's line at the cell's right edge, the 16-unit source's K had 2.3 fF a unit against
the 64-unit source's 1.2, and its t_done was 23 to 35 ps longer. K's line now rises beside the
pair (1.28 against 1.22 fF a unit), and MiM pads of 8 and 75 fF on the 16- and 64-unit sources'
K, the tool's rule k_pads, trim the difference to -5.9 to +6.5 ps over the grid. The MiM moves by
about 14 % between its cap corners while the wiring does not, which is most of what remains. The
one-unit source's K is 6.3 fF for one unit, and its t_done runs up to 92 ps longer
(done_spread_1, a stretch row).

## Limits

The rows of signoff/source.limits.toml come from the specification's budgets as follows. The
gain error of 6 % is shared out as 2 % for the ratio of the sources, 1 % for C_c, 0.5 % for the
kick, 1.5 % for the comparators and the bent transfer curve, and 1 % for timing.

The window's tolerance, 0.75 to 1.25 of t_off in the locked row toff_in_place, is shared out as
15 % for the delay line, 2 % for the logic from its taps to the cells and 8 % for the switch
control. The line cannot do better than its capacitor, because a current-starved line's tap
difference goes as C / I with I set by IBIAS, and the MiM moves by -13.6 % and +14.8 % between its
low and high corners. The line must therefore hold the rest of its spread, such as the supply's
effect on its thresholds, close to nothing. The logic is the same gates on both edges (D5), so
only its loads can differ.

| row | limit | derivation |
|---|---|---|
| ratio_16, ratio_64 | 2 % | the source ratio's share of the gain error, at every node voltage the ramp passes |
| kick_current | 0.5 % | the kick's share of the gain error, read where the gain is read, in [t_d, t_d + 1 ns] |
| kick_vbp | 0.5 mV | at the unit finger's gm/ID of 2.3 /V this moves I_hi by 0.12 %, a quarter of kick_current; VBP takes 470 ns to recover, far longer than the window that kick_current reads |
| settling | t_d, 3.5 ns | by definition: the source must be settled to 0.2 % when the hold lets go (DR1) |
| k_headroom | 0.130 V | vdsat of the cascode unit at 5 uA, ss, -40 C, from the gm/ID tables: below it the cascode leaves saturation |
| release_lag | 136 ps | the window puts V_Href C / I_u at 62.95 ns, 4.35 ns inside each end of the band; half of that, 2.18 ns at I_u, is 10.9 fC, which is 136 ps at I_16 = 80 uA |
| supply | 105 uA within 5 % | one side at code 16 is 17 I_u (85 uA), and the bias cell draws IBIAS + 2 I_u (20 uA) |
| sigma_ratio_16 | 0.69 % to 1.73 % | the tool's 1.15 % within -40 % and +50 %: a 20-sample estimate of sigma scatters by 16 % a sigma, so the band is about 2.5 sigma of the estimate either way |
| series_kick_vbp, series_kick_current | 18 to 72 mV, 7 to 28 % | DR11's 36 mV and +14 % within a factor of 2 either way: the check that the kick bench reads a known kick |
| code_change_vbp, code_change_settling | 50 mV, 5 us (stretch) | datasheet figures (DR19); the specification sets no limit |
| window_16, window_64 | 0.92 to 1.08 | the switch control's 8 % of the window. Code 16, where toff_in_place is read and the rate rule binds, uses the 16-unit source alone, and code 64, where the range rule binds, the 64-unit source alone |
| window_1 | 0.75 to 1.25 (stretch) | the one-unit sources are group 0, which is in neither code 16 nor code 64 and carries at most 3 units of any code, so its window binds no row. It is held to the whole window tolerance as a datasheet figure |
| done_spread_64 | -7 to +7 ps | the logic's 2 % of the window, below |
| done_0 | -7 to +7 ps | the same share, read as time at I_16 |
| done_spread_1 | -7 to +7 ps (stretch) | as window_1: group 0 binds no row |

The three done rows were derived before their first run. In the block the window in place is the
delay line's tap difference plus t_done, the charge the node takes after the dump line rises at
DONE over the code's current. The tool trims the tap by t_done at code 16, so at code 16 it
costs nothing, and at any other code the window moves by t_done(N) - t_done(16). That difference
comes from each source's own gates and the node's voltage at DONE, which differ between codes,
while the line and the shared generator do not. The per-source gates are the only logic between
the taps and the switches that is not common to every code, so the difference takes the logic's
share of the ±25 % of toff_in_place, 2 % of 350 ps or 7 ps. A source outside the code should
put nothing on X, and whatever it does put lands at every code, as Q_0 / I_N; at code 16, where
toff_in_place is read, that is done_0 itself, so it is held to the same 7 ps. At code 64 the
two add, with the code-0 part a quarter as large.

## How the benches read the figures

The benches are in benches/source/ and signoff runs them on the merged extraction
(`make merged`). All of them drive lt_side from ideal sources, with IBIAS an ideal 10 uA sink out
of VBP.

- **kick**: code 64 on both sides, X and X2 held at 0 V by sources whose currents are I_hi. PH1
  rises at 5 ns and falls at 12 ns, and the other side's D9 takes this side's CH1 and DM1, so
  both sides steer at the same instant. The settled current comes from an operating point with
  every source at its final level. settle_ns runs from the start of the PH edge, so it includes
  the generator's delay, and is printed only when I_hi settles, so that an unsettled current
  fails that row alone.
- **settle**: code 16, HOLD falls 3.5 ns after PH. The same edge is then run again with the hold
  off and an ideal switch holding X until the hold's midpoint. lag_ps is the difference of the
  two crossings of V_Href, so the node's own C(V) cancels and only the charge the hold leaves
  counts.
- **ratio**: dc sweeps of X from 0 V to 0.2 VDD with one source steered to X at a time.
- **series**: kick with the 64-unit sources off (D9 low) until the edge, which is what a series
  switch does.
- **change**: D6 falls and D9 rises at once with both nodes charging, and the run lasts 6 us.
- **window**: one source at a time, with X held at 0.1 VDD and PH1 high for t_d + t_off. The
  node's current is integrated from before the pulse to 3 ns after it, less the leakage read with
  the source in the dump. window_ratio_N is that charge over the source's current from an
  operating point in the charge position, less t_d, over t_off. open_ps and close_ps place each
  edge where an ideal step of that current would have given the same charge.
- **done**: the block's sequence at DONE at codes 0, 1, 16 and 64, read as above (The charge at
  DONE).
