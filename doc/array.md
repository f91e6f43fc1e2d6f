# Source arrays

Each side of the amplifier has one array, `lt_array`, which holds only the matched unit fingers
of its 13 sources: 256 fingers of `sky130_fd_pr__pfet_g5v0d10v5` (W 1.97 um, L 4 um) with their
gates on VBP and their sources and well on VDD, and a ring of 68 dummy fingers. Each source's
fingers share one drain net, which leaves the array on its own line to the source's cascode and
steering pair (doc/source.md). `lib/lumtas/layout/array.tcl` draws the cell from side 1 of
`designs/tda_g16/placement.tcl` (doc/centroid.md), and side 2 is the same cell mirrored about the
block's axis. `make layout` writes build/gds/lt_array.gds, and `make schematic` writes its
schematic from the sizes.

| port | direction | |
|---|---|---|
| S0 ... S11 | out | drains of D0 ... D11's fingers |
| SB | out | drain of I_B02's finger |
| VBP | in | gates of every source finger |
| VDD | inout | sources, N-well, ring, and every terminal of the dummies |

## Drawing

The fingers run with their length along x. A row of the placement is drawn as a single dummy at
each end and eight pairs between them. A pair is two fingers that share the VDD diffusion in the
middle and have their drains at the outer ends, so two neighbours of different sources never
share a drain. Within a pair the two fingers face opposite ways. Every quad of the placement holds
two of each, so the orientation cancels for every source of 4 units or more, as a linear gradient
does.

Each row has its N+ tap row below the diffusion, and the VDD strips of the pairs drop straight
onto it. The gate bars sit above the diffusion, and one met2 track over the bars joins all of a
row's VBP bars to a VBP line left of the ring. Every drain net that appears in a row has a met2
track of its own in that row, from the net's first finger to its collector, a met3 line right of
the ring. The 13 collectors end in the ports at the top. The dummies have their gates strapped to
their own VDD terminals, so they load neither VBP nor a drain.

The ring is a closed N+ tap ring in the N-well around the whole array, joined to every row's tap.
`make rings` reads the drawn layout and fails if the ring does not enclose every PMOS diffusion
(doc/rings.md).

## Pitch and area

A row needs the VBP track and one track for each drain net in it. The two central rows hold six
drain nets (a one-unit pair, D6, D9, D10 and D11), so every row has room for six, five of them
over the diffusion and one above the bars. That fixes the pitch at L + 0.645 um = 4.645 um in x
and W + 2.3 um = 4.27 um in y, which the placement takes as its own (`lumtas centroid` writes it,
and `array.tcl` refuses a placement whose pitch it cannot draw).

| | one side | both sides |
|---|---|---|
| drawn (lt_array.area_um2, signoff) | 98.64 x 80.15 um, 7,906 um2 | 15,813 um2 |
| the tool's first estimate, before drawing | 90.4 x 61.1 um, 5,520 um2 | 11,040 um2 |
| the tool's estimate now (`lumtas size`) | 98.61 x 80.16 um, 7,904 um2 | 15,809 um2 |
| the plan's budget (architecture, section 4) | | 10,000 um2 |

The drawn arrays are 43 % over the tool's first estimate and 58 % over the budget. That estimate
took a unit cell of L + 0.8 um by W + 1.2 um and a 2 um guard ring, and the tool now takes the
drawn cell instead (doc/sizing.md). The drawing spends 2.3 um of each row on the tap and tracks,
and the 13 collectors with the VBP line add 15 um to the width. The block's estimate is now
35,497 um2 (30,809 um2 before drawing), still inside the specification's 40,000 um2.

## Sign-off

`signoff/array.toml` signs off the array beside the capacitor pair (doc/cpair.md). The array's
benches are DC runs on Magic's finger-by-finger netlist (324 MOS), which solve in seconds, so no
merged netlist is needed, and each finger draws its own mismatch. `benches/array/ratio.sp` makes
VBP from a diode of two unit fingers on a 10 uA sink, as lt_bias does, and holds every drain at
one voltage, swept from 0.9 V to 1.25 V below VDD. That is the span of V_SD that the cascodes give
the fingers in lt_side over the corners. The diode is part of the testbench, and signoff notes it
as a kit device in no layout.

| row | limit | derivation |
|---|---|---|
| ratio_each | 0.5 % | worst \|I_j / (N_j I_B02) - 1\| over the 12 switched sources: a quarter of the 2 % that the gain-error budget gives the source ratio (doc/source.md, Limits), leaving the rest to the cascodes and switches |
| sigma_ratio_16 | 0.82 % to 1.48 % | sigma/mean of I_D6 / I_B02 over 40 seeds at tt: the tool's 1.144 % (one unit 1.110 %, sqrt(1 + 1/16)) times 0.716 and 1.296, the 99 % band of a 40-sample sigma (chi-square, 39 degrees of freedom) |
| sigma_ratio_64 | 0.80 % to 1.45 % | the same for I_D9 / I_B02: the tool's 1.119 % (sqrt(1 + 1/64)) |

The ratio rows run at every corner with VDD at 3.0 and 3.6 V and at -40 and 125 C. Magic's
netlist has no wire resistance, so every finger sees the same bias and the extracted ratio is
exact to 1e-9 %. The row then checks that each source has its fingers and that they reach its
drain. A finger missing or on the wrong drain moves a source by at least 1/64, 1.6 %. The wire
resistance was measured once instead, because it is costly (below).

## Figures

From `signoff run signoff/array.toml` at 5b83ee6 (runs/2026-12-22-array.md):

| row | figure | limit |
|---|---|---|
| ratio_each | 1.4e-9 % at worst (tt, -40 C, 3.6 V) | 0.5 % |
| sigma_ratio_16 | 1.076 %, 0.940 of the tool's 1.144 % | 0.82 % to 1.48 % |
| sigma_ratio_64 | 1.051 %, 0.940 of the tool's 1.119 % | 0.80 % to 1.45 % |

The second simulation of the ratio uses Magic's extraction with wire resistance (parasitics "rc",
73,010 resistors) at tt, 27 C, 3.3 V: the worst source is off by 0.0060 %, with I_D6 / I_B02 =
16.001 and I_D9 / I_B02 = 63.999. The drop along the VDD taps and the drain tracks is therefore
far below the 0.5 % of the row. A gradient across the array is not in any netlist, and the
placement's bound covers it: 232 ppm at code 16 for 1 %/100 um along x (doc/centroid.md).
