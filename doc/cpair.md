# The node capacitor pair

Each node of the amplifier, X01 and X02, is charged on a capacitance C of 476.9 fF, of which C_mim =
326.4 fF is MiM capacitance and 33.6 fF is the allowance for this cell's wiring. The rest is the
drains of the switches and the hold switch (`designs/tda_g16/sizes.tcl`, doc/sizing.md). lt_cpair
holds the MiM part of both nodes in one cell: four `sky130_fd_pr__cap_mim_m3_1` units a node, each
6.235 um square (mim_units, mim_side), and four dummy units. Its ports are X1 and X2 (X01 and X02 in the block) and VSS. The layout is written by
`lib/lumtas/layout/cpair.tcl` (`make layout`) and the schematic by `lumtas schematic`.

| port | layer | where |
|---|---|---|
| X1 | met4 | a bus along the lower edge |
| X2 | met4 | a bus along the upper edge |
| VSS | met3 | the bottom plate, under the whole cell |

## The cross-quad

The units sit in two rows of six, 2 um apart capm to capm (A is a unit of X1, B one of X2, D a
dummy):

    column   -1    0    1    2    3    4
    upper     D    A    B    B    A    D        X2 bus above
    lower     D    B    A    A    B    D        X1 bus below

Each half of the array is a cross-quad, with the nodes on its diagonals. Both nodes have their
centroid at the centre of the array, and they have the same second moments too (the sums of x^2 and
of x y over a node's units are equal), so linear and quadratic gradients move C1 and C2 alike. Half
a turn about the centre maps every unit of X1 onto one of X2, and the wiring is drawn with the same
symmetry. The extraction therefore gives both nodes exactly the same capacitance, and it takes a
change that breaks the symmetry to make them differ.

The dummies sit at the ends of the rows, where they do the most for the least area. Without them the
four end units would see open space on one side and the four middle ones would not. The pattern
already puts two units of each node at the ends, so the ends do not unbalance the nodes, but with
the dummies every live unit has a unit 2 um away on both sides. A full ring would add twelve more
dummies for the upper and lower edges, which face the buses in any case. Every unit has the same
geometry. The dummies have both plates on VSS, each with a met4 tab to a via3 on the bottom plate.
LVS drops a device whose terminals are shorted, so the schematic leaves the dummies out.

## Wiring and shields

The bottom plates are one met3 plate on VSS. Each top plate is met4, drawn 0.4 um inside its capm,
with the MiM contact 0.6 um inside. The two middle units of the lower row drop straight onto the X1
bus. The upper left A reaches the bus through the gap at its left, between the dummies and the lower
left B. The upper right A has a diagonal link through the gap between columns 2 and 3 to the A below
it. X2 is drawn the same way turned half round, so X1 and X2 leave the cell on opposite edges and
never run side by side. Nothing is routed on met5.

VSS shields on met4 lie wherever a unit or line of one node would face one of the other:

- a 1.2 um shield along the whole gap between the rows, with via3s to the bottom plate every 2 um;
- a 0.4 um shield beside each unit that faces a line or a link of the other node in a column gap
  (at a diagonal link, the link passes between two such shields, 0.4 um from each);
- a 0.6 um shield above or below each unit that faces the other node's bus.

The plates are wider than 3 um, so everything beside them keeps met4's 0.4 um spacing for wide
metal. That spacing, a 0.4 um shield and a 0.4 um link just fill the 2 um gap, and the cell passes
Magic's and KLayout's rules as drawn.

## Coupling between the nodes

A capacitance C_c between the nodes enters the gain. With the held node floating, G = code C / (C +
C_c), and 1 % of C would cost 1 % of G (DR4). The block shorts the held node to VSS, so the leading
node charges alone on C + C_c and the gain falls only by (C_c / (C + C_c))^2: 0.0098 % at the budget
of 1 % of C (4.77 fF, `C_c_max` in sizes.tcl, doc/sizing.md).

Magic extracts no capacitance at all between X1 and X2: wherever an edge of one faces the other
within Magic's 8 um side halo, a VSS shape stands between them. For comparison, the same cell with
the shields taken out extracts 3.18 fF (0.67 % of C), so the shields take C_c from two thirds of the
budget to nothing. They add 5.4 fF to each node's capacitance to VSS. The extraction has no lateral
capacitance between the capm plates themselves. They lie 2 um apart and a few tens of nanometres
above the shared VSS plate, so their coupling to each other is far smaller than that of the met4
plates above them.

## Capacitance and mismatch

`benches/array/cap.sp` runs two ac points at 1 MHz on the extracted cell, with both nodes at 0 V. It
drives X1 with X2 held, then X2 with X1 held. A node's capacitance (c1_ff, c2_ff) is the imaginary
part of its own current over omega, with the other node held, and C_c is the current of the held
node. c_c_pct is C_c over C = 476.9 fF (a `.param` in the deck, from sizes.tcl), and c_diff_pct is
|C1 - C2| over their mean. The MiM model is linear and has no series resistance, so one frequency
gives the capacitance. The same deck on ideal capacitors of 393.9 fF and 390.0 fF with 4.7 fF
between them, and 1 GOhm of leakage, read back 398.6 fF, 394.7 fF and 4.700 fF, exact to the six
printed digits.

Figures from `signoff run signoff/array.toml` on the units of 6.235 um (runs/2026-12-22-array.md):

| corner | cap | c1_ff | c2_ff | c_c_ff | c_diff_pct |
|---|---|---|---|---|---|
| tt | nominal | 357.66 | 357.66 | 0 | 0.0002 |
| ss, sf | low | 313.21 | 313.21 | 0 | 0.0002 |
| ff, fs | high | 406.07 | 406.07 | 0 | 0.0002 |

The bench prints c_c_ff as 1e-21 fF, the solver's residue, and the two nodes differ by 0.6 aF where
the grid rounds the two halves differently. Each node is its four units (81.54 fF each at tt) plus
31.51 fF of wiring: 30.50 fF to VSS and 1.02 fF to the substrate below the bottom plate. The first
drawing, with units of 6.56 um, had 33.70 fF, and the sizing's rule `mim_wiring` (8.4 fF a unit)
was taken from it, so the allowance is now 2.1 fF larger than the wiring. Of the wiring, about 4 fF a unit is the fringe of the met4 plate over the bottom plate at the
capm edge, which a lone unit extracts too. The rest is the buses, the links and the shields beside
them. Magic's extraction is the same at every corner; only the MiM model moves.

By hand, from the kit's models, one unit of 6.235 um square is:

- `libs.tech/ngspice` (r+c, typical): 2.00 fF/um2 x 38.88 um2 = 77.75 fF of area and
  0.19 fF/um x 24.94 um = 4.74 fF of perimeter, 82.49 fF;
- `libs.tech/combined` (which signoff simulates): 2.00 fF/um2 x (6.235 + 0.15 um)^2 = 81.54 fF,
  the perimeter folded into a widening dw of 0.15 um; at the low cap corner
  1.78 fF/um2 x (6.235 + 0.055 um)^2 = 70.42 fF, at the high one 2.23 fF/um2 x
  (6.235 + 0.245 um)^2 = 93.64 fF.

The bench's 357.66 fF less the 31.51 fF of wiring is 81.54 fF a unit, within 1.2 % of the ngspice
model's 82.49 fF, and the corners move it by -13.6 % and +14.8 % as the parameters say.

## Limits

| row | limit | derivation |
|---|---|---|
| cpair_coupling | c_c_pct at most 1 % | the plan's budget (DR4), 4.77 fF |
| cpair_c1, cpair_c2 | 281.9 to 446.3 fF | below: C_mim at the low cap corner, 326.4 fF x 70.42 / 81.54 = 281.9 fF, since wiring can only add to it. Above: C_mim at the high cap corner, 374.8 fF, plus the sizing's wiring allowance of 33.6 fF and the window's slack at its upper end. The sizing allows C to be 15 % high (`c_tolerance`) and places V_Href C / I_u at 62.95 ns, in the middle of 58.60 to 67.31 ns, so C may be 15 % high and a further 6.9 % before t_MSUS(16) leaves the rate rule: C x 1.15 x (67.31 / 62.95 - 1) = 37.9 fF, 446.3 fF in all |
| cpair_mismatch | c_diff_pct at most 0.05 % | see below |
| cpair_area | 1,000 um2 | the plan's area budget for both nodes' MiM (section 4) |

A difference dC between the nodes does not change the slope of the transfer curve. Each node must
reach V_Href C_i, so dC moves t4 - t3 by V_Href dC / I_lo at every dt. That is an offset of 62.95 ns
x dC / C at the output and 3.93 ns x dC / C at the input. Where a gain is read as a ratio dt_out /
dt from a single pair of 1 ns, the same shift reads as a gain error of 3.93 x dC / C. The limit is
about one sigma of the pair's random mismatch, which the tool predicts as 0.037 % a node for units
of 6.235 um, so sqrt 2 x 0.037 % = 0.052 % for the difference, rounded down to 0.05 %. At that limit the offset is 2.0 ps, a tenth of the offset row's
20 ps, and the gain error on a 1 ns pair is 0.2 %. That is a fifth of the 1 % that doc/source.md's
split of the 6 % gives to C_c, which the held node leaves almost unspent.

The upper limit on C1 and C2 is the one that binds. At the first drawing the cell's 33.70 fF of
wiring was not in the sizes' C_mim, and at the high cap corner it spent 89 % of the window's slack,
leaving 3.9 fF. The sizing now takes the wiring out of C_mim (rule `mim_wiring`), and the high
corner reads 406.07 fF against 446.3 fF, with the slack whole for the comparator's input and the
routing of X, which are not counted yet (doc/sizing.md).

## Area and cost

The cell is 887 um2 for both nodes, against the plan's budget of about 1,000 um2 and the sizing's
estimate of 1,017 um2. At the first drawing, with units of 6.56 um, it was 49.96 um by 19.12 um,
955 um2, and the four dummies took 327 um2 of it.

The extracted netlist holds the 12 units as 12 devices. Parallel units are not merged there (LVS
merges them for its comparison, into one device a node), and the 4 dummies have both ends on VSS.
With 5 capacitors of wiring, the bench runs in 0.3 to 0.5 CPU-s a corner, 1.9 CPU-s for all five.
Magic's extraction of the cell takes 0.95 CPU-s, and the whole sign-off of the cell alone (DRC in
Magic and KLayout, LVS, extraction and the five bench runs) 8 to 9 s, 12 to 13 CPU-s.
