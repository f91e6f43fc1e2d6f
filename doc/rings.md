# Guard rings

The bias cell's NMOS mirror (the NB diode and the VBPC sink) sits inside a closed ring of P+
substrate taps on VSS, and each side's PMOS source array sits inside a ring of N+ taps on VDD
within its N-well. In Magic's sky130A names the taps are mvpsd and mvnsd. Extraction cannot see
a ring, because the substrate is one node to it whether the taps close around the devices or stand
at one side, so the rings have a check of their own that reads the drawn GDS.

## The rings

| cell | kind | taps | guarded | net |
|---|---|---|---|---|
| lt_bias | p | mvpsd ring, contacted all round | NMOS diode and sink, with their gate bar | VSS |
| lt_lineload | p | the same ring, drawn by the same procedure | the test cell's two NMOS rows of line load | VSS |
| lt_array | n | mvnsd ring in the N-well, joined to every row's tap | unit and dummy fingers | VDD |

In lt_bias the ring is 0.29 um of mvpsd with a contact row, local interconnect and met1 all the
way round. Its inner edge is 0.655 um from the mirror's diffusion at the sides and the top, and
0.505 um below the gate bar at the bottom. The right side stands where the single tap column used
to be, and the VSS bus lands on it through a via there. The NB, VSS and VBPC buses cross the ring
on met2, so nothing else is drawn in its path. The PMOS rows of lt_bias have an N-well tap under
each gate bar rather than a ring, so that cell is listed only as kind p. lt_lineload, the load
that lt_side puts on its phase lines, rings its NMOS rows the same way, with its CH and DM bars
crossing the ring on met2. side.tcl writes its GDS beside lt_side's for the check. The array's
ring is described with the array.

## The check

`make rings` runs `tclsh lib/lumtas/layout/rings.tcl` on the items of the Makefile's RINGS
variable, each written CELL:KIND (now `lt_bias:p lt_lineload:p lt_array:n`), and `make test` runs it too. For
each item, magic reads build/gds/CELL.gds, flattens the cell and writes the flat cell as a .mag
under build/rings/. The front end then takes the rectangles of the kind's types from that file:

| kind | tap, and its types in a .mag | guarded diffusion, and its types in a .mag |
|---|---|---|
| n | mvnsd: mvnsubdiff, mvnsubdiffcont | mvpdiff: mvpdiff, mvpdiffc, mvpmos |
| p | mvpsd: mvpsubdiff, mvpsubdiffcont | mvndiff: mvndiff, mvndiffc, mvnmos |

The contact types are listed because Magic writes a contact's area as its own type, and the
transistor type because the diffusion under a gate is written as the transistor.

The plane is cut into horizontal bands at every tap edge. In each band the taps cover a set of x
spans, and the gaps between them are open runs. Runs in neighbouring bands are joined when they
share an edge or a corner, and everything reached from a margin around the whole cell is outside.
The item passes when no guarded rectangle has any area outside. There is no raster: the check
works on Magic's own coordinates, so its grid is Magic's internal unit of 0.005 um and a gap of
one unit opens a ring. Taps that meet only at a corner leave a ring open as well. Note that Magic
writes a .mag in whole lambda (0.01 um) unless some edge needs the half grid, and then adds a
`magscale 1 2` line, so the check reads the unit from each file.

The check prints one line an item and exits with status 1 if any item failed:

```
lt_bias:p pass: 18.19 um2 of mvndiff, all inside a closed mvpsd ring
lt_bias:p FAIL: 18.19 of 18.19 um2 of mvndiff outside every closed mvpsd ring, the first at (3.000, 1.500) um
```

The failing line gives the guarded area outside and the lower left corner of the lowest
rectangle that lies outside, in the cell's own um. An item also fails when:

- the cell has no GDS, or the GDS holds no cell of that name (a garbled file reads as none),
- the cell has no diffusion of the guarded kind,
- the kind is neither n nor p, or Magic's technology does not know one of the kind's types,
- magic cannot be started, crashes or gives no answer, or the Magic startup file is missing,
- no item is listed at all.

A run over lt_bias takes 0.7 to 0.9 s of CPU, most of it magic's start-up. The array's flat cell,
7,900 um2 in 67,000 rectangles, takes about 3 s.

## What it cannot see

The check reads only the tap and diffusion layers. It does not look at metal or contacts, so a
ring that is not tied to its supply, or has too few contacts, passes. It does not judge the
ring's width or its distance from the devices beyond DRC's minimums, and it leaves to DRC whether
an N+ ring lies inside its N-well. Thin-oxide, native and ESD devices and diffusion resistors are
not among the guarded types. Every diffusion of the listed kind in a cell must be inside a ring,
so a cell is listed only when all its devices of that kind are meant to be guarded. A ring drawn
in a parent around a listed child is not seen, because each listed cell is read alone.

## Tests

tests/rings.test draws small cells in magic into build/tests/rings/: an NMOS or PMOS of 2 x 1 um
with its gate, inside a ring 0.29 um wide whose outer edge is 4 x 3 um.

| test | case | result |
|---|---|---|
| rings-closed | P+ ring with contacts around an NMOS | pass, 2.00 um2 |
| rings-abutting | the top side in two pieces that abut, no edge on the half grid | pass, 2.00 um2 |
| rings-gap | a cut of 0.005 um through the top side | fail |
| rings-corner-gap | the corner square removed, so two sides touch at a point | fail |
| rings-wrong-tap | N+ ring around an NMOS | fail |
| rings-pmos-wrong-tap | P+ ring around a PMOS in an N-well, kind n | fail |
| rings-no-device | a ring with nothing inside | fail |
| rings-second-device | a second NMOS outside the ring | fail, on its 2.00 um2 only |
| rings-against-ring | diffusion abutting the ring's inner edge | pass |
| rings-pmos | N+ ring around a PMOS in an N-well, kind n | pass |
| rings-pmos-as-p | the PMOS cell as kind p | fail |
| rings-missing-layout, rings-garbled-layout | no GDS, a GDS that is not one | fail |
| rings-unknown-kind, rings-unknown-layer | kind q, a type nolayer | fail |
| rings-magic-crash, rings-no-rcfile | `false` as magic, a missing startup file | fail |
| rings-command-line, rings-command-line-pass, rings-no-cells, rings-not-cell-kind | the output lines and exit status | as above |
| rings-outside-diagonal, rings-outside-partial | the band method on given rectangles | outside areas 4 and 10 |
| rings-lt-bias | the built lt_bias | pass, 18.19 um2 |

When build/gds/lt_bias.gds is missing, rings-lt-bias fails and says to run `make layout` first.

## The planted fault

The fault `guard_ring_deleted` in the amplifier's sign-off configuration takes lt_bias back to
the single P+ tap column at the mirror's right that it had before the ring, a layout that passed
DRC and LVS. It is rebuilt with `make layout`, and `make rings` prints the failing line above.
