# Common-centroid placement of the source arrays

Each side of the amplifier has its own array of 256 unit fingers, one geometry throughout
(`sky130_fd_pr__pfet_g5v0d10v5`, W 1.97 um, L 4 um from `designs/tda_g16/sizes.tcl`). The units
sit on a 16 x 16 grid inside an 18 x 18 ring of shorted dummies. The pitch is the drawn one
(doc/array.md): a finger's length runs along x, so the unit pitch is L + 0.645 um = 4.645 um in
x, and a row holds W with its tap, gate bars and tracks, W + 2.3 um = 4.27 um in y. The sources are D0 to D11 (three each of 1, 4, 16 and 64
units) and I_B02 (`B02`, 1 unit).

`lumtas centroid designs/tda_g16/sizes.tcl` places side 1, mirrors it about the block's axis
(x to -x) for side 2, checks both and writes `designs/tda_g16/placement.tcl`. The file sets a
dict `placement` with the pitch in um and each side's grid as 18 rows of names, top row (+y)
first and columns from the left (-x), with `DUM` for a dummy. Rows and columns are counted from
0 and include the ring. The tool works in pitches and reports um.

## Placement rule

Every unit outside the central 2 x 2 belongs to a quad: the cells (x, y), (-x, y), (x, -y) and
(-x, -y) all hold the same source. The centroid of every source of 4 units or more is then exactly
the array's centre, so a linear gradient in any direction leaves those sources untouched.

Each quadrant of 8 x 8 cells is cut into sixteen 2 x 2 blocks, and every block gives one cell each
to D9, D10 and D11. Its fourth cell goes to a smaller source. In a block whose block row plus block
column is even, the fourth cell is the block's corner nearest the centre, D9 sits next to it along
x, D10 along y and D11 across the diagonal. Odd blocks hold the same pattern turned half a turn,
so the blocks alternate like a chessboard. This spreads each large source over the whole array
instead of a ring, and D9, D10 and D11 each end up with exactly the array's own mean x^2 and y^2,
which makes a second-order gradient move them alike.

The fourth cells are given out by a fixed table (block rows outward in y, blocks outward in x):

| block row | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | central quad | D6 | D6 | D7 |
| 1 | D7 | D8 | D5 | D8 |
| 2 | D7 | D4 | D3 | D6 |
| 3 | D6 | D8 | D7 | D8 |

D3, D4 and D5 have one quad each, so each takes a block near the array's mean radius. D6, D7 and
D8 take four blocks each, split so that their second moments stay close to one another:

| source | mean x^2 (pitch^2) | mean y^2 (pitch^2) |
|---|---|---|
| whole array | 21.25 | 21.25 |
| D9, D10, D11 | 21.25 | 21.25 |
| D6 | 22.75 | 22.25 |
| D7 | 22.25 | 22.75 |
| D8 | 24.25 | 24.25 |
| D3 | 20.25 | 20.25 |
| D4 | 12.25 | 30.25 |
| D5 | 30.25 | 12.25 |

The one-unit sources fill the central 2 x 2. All four cells are equally near the centre (0.71
pitch, 2.88 um), so no cell is nearest, and B02 is given a fixed corner. Side 1 lies to the left
of the block's axis, and its B02 takes the upper central cell facing the axis (row 8, column 9).
D0, D1 and D2 take the upper left, lower left and lower right cells. Side 2, being the mirror,
has its B02 at row 8, column 8, again facing the axis. This keeps the two I_B02, whose mismatch
sets the offset at dt = 0, as close together as the two arrays allow.

Side 1 (`.` is a dummy):

```
.   .   .   .   .   .   .   .   .   .   .   .   .   .   .   .   .   .
.   D11 D10 D7  D9  D11 D10 D6  D9  D9  D6  D10 D11 D9  D7  D10 D11 .
.   D9  D8  D10 D11 D9  D8  D10 D11 D11 D10 D8  D9  D11 D10 D8  D9  .
.   D6  D9  D11 D10 D4  D9  D11 D10 D10 D11 D9  D4  D10 D11 D9  D6  .
.   D10 D11 D9  D3  D10 D11 D9  D7  D7  D9  D11 D10 D3  D9  D11 D10 .
.   D11 D10 D5  D9  D11 D10 D7  D9  D9  D7  D10 D11 D9  D5  D10 D11 .
.   D9  D8  D10 D11 D9  D8  D10 D11 D11 D10 D8  D9  D11 D10 D8  D9  .
.   D7  D9  D11 D10 D6  D9  D11 D10 D10 D11 D9  D6  D10 D11 D9  D7  .
.   D10 D11 D9  D6  D10 D11 D9  D0  B02 D9  D11 D10 D6  D9  D11 D10 .
.   D10 D11 D9  D6  D10 D11 D9  D1  D2  D9  D11 D10 D6  D9  D11 D10 .
.   D7  D9  D11 D10 D6  D9  D11 D10 D10 D11 D9  D6  D10 D11 D9  D7  .
.   D9  D8  D10 D11 D9  D8  D10 D11 D11 D10 D8  D9  D11 D10 D8  D9  .
.   D11 D10 D5  D9  D11 D10 D7  D9  D9  D7  D10 D11 D9  D5  D10 D11 .
.   D10 D11 D9  D3  D10 D11 D9  D7  D7  D9  D11 D10 D3  D9  D11 D10 .
.   D6  D9  D11 D10 D4  D9  D11 D10 D10 D11 D9  D4  D10 D11 D9  D6  .
.   D9  D8  D10 D11 D9  D8  D10 D11 D11 D10 D8  D9  D11 D10 D8  D9  .
.   D11 D10 D7  D9  D11 D10 D6  D9  D9  D6  D10 D11 D9  D7  D10 D11 .
.   .   .   .   .   .   .   .   .   .   .   .   .   .   .   .   .   .
```

## Gradient bound

`lumtas::centroid::gradient_error PLACEMENT UNITS G_X G_Y PITCH` takes the unit current as
I_u (1 + G_X x + G_Y y), with G_X and G_Y in fraction per um, x and y in um from each array's own
centre and PITCH as {x y} in um. A source's relative error is then the gradient applied to its
centroid. For each side it returns every source's error, the error of I_n / (n I_B02) for every
code n, and the worst code, then the worst over both sides. Code n turns on, for each base-4
digit d_k of n, the first d_k sources (by name) of 4^k units, so code 16 is D6 alone and code 64
is D9 alone. The worst is taken over every code from 1 to 255.

Because every source of 4 units or more sits exactly at the centre, codes 16 and 64 see only
B02's own offset (+2.3225 um in x and +2.135 um in y on side 1). The worst codes are 1 to 3, where
D0 to D2 add theirs. For a gradient of 1 %/100 um (printed by `lumtas centroid`, in ppm):

| gradient along | side | code 16 | code 64 | worst | at code |
|---|---|---|---|---|---|
| x | 1 | -232.2 | -232.2 | -464.4 | 1 |
| x | 2 | +232.3 | +232.3 | +464.6 | 1 |
| y | 1 | -213.5 | -213.5 | -284.6 | 3 |
| y | 2 | -213.5 | -213.5 | -284.6 | 3 |
| x+y diagonal | 1 | -315.1 | -315.1 | -479.3 | 2 |
| x+y diagonal | 2 | +13.3 | +13.3 | +328.5 | 1 |
| x-y diagonal | 1 | -13.3 | -13.3 | -328.4 | 1 |
| x-y diagonal | 2 | +315.3 | +315.3 | +479.6 | 2 |

The bound is 0.048 % at worst, against the 1.14 % sigma(G)/G that mismatch gives at code 16. Note
that along x the two sides move in opposite directions, as the mirror demands, so the gain
errors of the sides differ by up to 465 ppm at code 16.

The bound was checked in ngspice (`tests/centroid.test`, `centroid-sim-gradient`, with the deck
in `benches/centroid/`). Side 1's B02 finger and D6's 16 fingers share one VBP, set by a diode
finger fed 5 uA, with VDD at 3.3 V and the drains at 2.0 V, tt, 27 C and reltol 1e-5. Each
finger's W is scaled by 1 + g x for 1 %/100 um along x. The run gives I_16 / (16 I_B02) - 1 =
-216.0 ppm against the bound's -232.2 ppm, 0.930 of it, because a finger's current at this size
follows its width a little less than one to one. The test accepts 0.75 to 1.25 of the bound,
which catches a factor of 2 or a wrong sign.

## What the checker refuses

`lumtas::centroid::check PLACEMENT UNITS` checks both sides against the rules and then side 2
against the mirror of side 1. The writer runs it on the text it is about to write, read back, and
writes nothing when it fails. A refusal is an error with code `LUMTAS CENTROID RULE name` and a
message that starts with the rule's name and gives the side, the source and the cell.

| rule | refused when |
|---|---|
| shape | a side is not 18 rows of 18 cells (for the 256 units of the sizes) |
| unknown | a cell holds a name that is neither a source of the sizes nor `DUM` |
| ring | a ring cell is open (`-`) or holds anything but `DUM` |
| count | a source holds more or fewer units than the sizes give (a dropped unit, a dummy inside) |
| central | a one-unit source lies outside the central 2 x 2 |
| b02 | B02 is not at its corner (row 8, column 9 on side 1, column 8 on side 2) |
| centroid | a source of 4 units or more has its centroid more than 0.5 pitch from the centre, the distance taken in pitches |
| mirror | a cell of side 2 differs from the mirrored cell of side 1 |

Bad inputs fail with `LUMTAS CENTROID SIZES`, `FILE`, `PLACEMENT` or `GRADIENT`. Examples are a
missing sizes file, a sources entry that is not name and count pairs, a source of 2 or 3 units
and sources of another split than the block table's.
