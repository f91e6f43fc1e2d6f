# The gain encoder

lt_encoder turns the gain code B7..B0 into the twelve enables D11..D0 of a side's switched
sources. The code is split into four groups of two bits, and group k (k = 0 to 3) drives three
sources of 4^k units each through a 2-bit thermometer. Because a group's bits count exactly as
many of its sources as their binary value, the units switched on always equal the code.

| B[2k+1] B[2k] | D[3k+2] D[3k+1] D[3k] | units of group k |
|---|---|---|
| 00 | 000 | 0 |
| 01 | 001 | 4^k |
| 10 | 011 | 2 x 4^k |
| 11 | 111 | 3 x 4^k |

For example, code 27 is 00 01 10 11 in groups 3 to 0. That gives D11..D0 = 000 001 011 111, so
D0, D1, D2, D3, D4 and D6 are on, for 3 + 2 x 4 + 16 = 27 units. Code 16, the design's gain,
turns on D6 alone. The tool computes the same pattern (`lumtas::encoder`), and
`bin/lumtas encoder 27` prints it:

```
$ bin/lumtas encoder 27
code 27  B7..B0 00011011  D11..D0 000001011111  units 27
```

## Ports

The subcircuit's port order is the order of this table, B0 to B7, D0 to D11, then VDD and VSS.
Every signal port is on met2 and crosses the rail of its edge, at the x given (um from the cell's
left edge).

| port | direction | meaning | edge, x |
|---|---|---|---|
| B0 .. B7 | in | gain code, B0 the least significant bit | bottom: B0 1.675, B1 0.875, B2 16.555, B3 15.755, B4 31.435, B5 30.635, B6 46.315, B7 45.515 |
| D0 .. D11 | out | enable of source j, in group j / 3 | top: D0 5.595, D1 9.435, D2 14.235, D3 20.475, D4 24.315, D5 29.115, D6 35.355, D7 39.195, D8 43.995, D9 50.235, D10 54.075, D11 58.875 |
| VDD | supply | met1 rail at the top | |
| VSS | supply | met1 rail at the bottom | |

## Circuit

Each group has three chains of two gates from the gate library, one chain per enable:

| enable | logic | first gate | output gate |
|---|---|---|---|
| D[3k] | B[2k+1] OR B[2k] | xnor*k*, lt_nor2_1 | xd[3k], lt_inv_1 |
| D[3k+1] | B[2k+1] | xb[2k+1], lt_inv_1 | xd[3k+1], lt_inv_1 |
| D[3k+2] | B[2k+1] AND B[2k] | xnand*k*, lt_nand2_1 | xd[3k+2], lt_inv_1 |

D[3k+1] goes through two inverters, so that no output port is a wire from an input port and
every enable has the same driver. The cell holds 80 MOS, 20 a group (LVS merges the parallel
fingers of each lt_nor2_1's pull-down and counts 72). B[2k+1] drives three gate inputs and B[2k]
two.

Each enable drives the D pin of one steered source on each side of the amplifier: the gates of
its select and the A inputs of its two NAND2 gates (doc/source.md). A 64-unit source has a
15.22 um select and four lt_nand2_1 in each gate, and its pin takes 64 to 75 fF over the corners
(the schematic netlist at tt, ss -40 C 3.0 V and ff 125 C 3.6 V). An lt_inv_1 is enough for both
pins and their wire, because the code only changes between measurements. After a code change the
sources' bias takes far longer to settle than the slowest enable needs.

## Layout

The 24 gates are abutted in one row on the row template, group after group, each in the order
xnor, xd, xb, xd, xnand, xd. The cell is 59.52 x 7.20 um (455.49 um2). Inside a group, nets run
on these tracks:

| net | layer | y, um |
|---|---|---|
| high bit B[2k+1], joined to each A pin | met1 | 5.40 |
| low bit B[2k] | met2 | 1.20 |
| gate to output inverter | met1 | 1.80 |
| enable, via from met1 to met2 | met2 | from 4.20 up to the top edge |

The low bit needs a via on each B pin, because lt_nor2_1's own met1 encloses its B pin (its A
bar above, its output strap below and beside). The high bit enters on met2 at the group's
lt_nor2_1 A column and drops to its met1 track through a via. `make layout` draws the cell
(`lib/lumtas/layout/encoder.tcl`) and writes build/mag/lt_encoder.mag and
build/gds/lt_encoder.gds.

## Testbench

`benches/tda/encoder.sp` runs all 256 codes in one transient of 1.024 us. Each Bi is a square
wave of period 2^(i+1) x 4 ns, so the code counts up by one every 4 ns, and every input edge
(100 ps) starts at a multiple of 4 ns. The deck works out the thermometer table in ngspice's
control language from the code of each time point. It takes nothing from the tool. An enable is
wrong while it is more than a tenth of VDD away from the rail the table wants. The bench prints
these figures:

| figure | meaning |
|---|---|
| errors | (code, enable) pairs that are wrong at the last 20 ps point of the code's 4 ns, out of 256 x 12 |
| errors_at_half | the same, sampled 2 ns after the code's edges |
| settle_ns | the latest time after a code's edges at which any enable is still wrong |
| load_ff | the charge that the D pin of one 64-unit source takes on an edge, over VDD |
| codes, last_code | the codes sampled (256) and the last one (255) |

Each enable carries 160 fF to ground. This stands in for two D pins of a 64-unit source and the
wire to them, because real gates as the load doubled the run's time. Before the first code, the
deck drives the D pin of one real lt_src_64 (off, its VBP on VDD) from VREF and integrates its
current on a fixed 5 ps step. It prints no errors figure, so that the row fails, if 160 fF is
less than twice that charge over VDD, or if the run sampled fewer than 256 codes. The row
`encoder` of the locked limits asks for errors = 0 at tt, ss, ff, sf and fs, each at VDD 3.0 and
3.6 V and -40 and 125 C.

We chose the 4 ns period for the slowest corner. With the 160 fF load the enables settle within
2.82 ns at worst (ss, 125 C, 3.0 V), so the sample at 4 ns still comes 1.2 ns after the last
wrong point. errors_at_half is zero at -40 C and up to 498 at 125 C, where 2 ns is too early; it
shows the margin and gates nothing.

The transient's step adapts up to 1 ns between edges, and the deck runs at reltol 3e-4. At
1e-4 the row and its fault took about 13 CPU-minutes with a fixed small step, and the whole
`signoff/tda.toml` run (the encoder's row, its fault and the guard-ring fault) now takes 276
CPU-s (runs/2026-12-22-cost.md).

## Results

From `signoff run signoff/tda.toml` at f620468 (runs/2026-12-22-cost.md), on the
extracted netlist. lt_encoder passed drc, lvs and pex. Each line is the worst of the corner's four
supply and temperature points.

| corner | errors | errors_at_half | settle_ns (at) | load_ff |
|---|---|---|---|---|
| tt | 0 | 498 | 2.58 (125 C, 3.0 V) | 69.4 to 72.8 |
| ss | 0 | 498 | 2.82 (125 C, 3.0 V) | 67.6 to 71.1 |
| ff | 0 | 498 | 2.36 (125 C, 3.0 V) | 71.3 to 74.6 |
| sf | 0 | 498 | 2.42 (125 C, 3.0 V) | 69.6 to 72.8 |
| fs | 0 | 498 | 2.76 (125 C, 3.0 V) | 69.3 to 72.8 |

## Planted fault

`tests/faults/encoder_thermometer_swapped.patch` swaps D3 and D4, the first two enables of group
1, in the schematic and in the layout alike, so LVS still matches and only the bench can see it.
It is entered in signoff/tda.toml with `build = "make cells layout-encoder"` and must fail
spec:encoder.
With it, the bench counts 128 errors at every corner. These are the 64 codes whose B3 B2 is 01,
each with D3 low and D4 high where the table has them the other way round.
