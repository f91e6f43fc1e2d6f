# The shared drive on the schematic, 2026-12-22

Before the test cell was drawn again, the shared drive was tried on lt_side's schematic netlist
(xschem's, no wiring) to choose its structure and the sizes of its select. Every figure here is
from that netlist, so none of it stands for the extracted cell. The sign-off figures are in
runs/2026-12-22-source.md.

- Netlist: `make schematic cells` from the working tree of bb0141f and the variants named below,
  each a copy of build/cells/lt_side.spice with the changed lines edited by hand.
- Decks: the source benches (benches/source/kick.sp, window.sp, done.sp) with the kit's
  combined models at the corner named, `.option reltol=1e-4 method=gear`, one ngspice thread a
  run, three or four runs at a time.

## The dump line

The plan let every dump switch of a side take the generator's dump line directly, because their
drains are on VSS. The kick bench (both sides at code 64) read:

| variant | tt, 27 C, 3.3 V | other points |
|---|---|---|
| shared dump line, select NMOS 2.7, 0.68 and 0.42 um (64, 16, 4 and 1 unit) | 1.613 mV | ss -40 C 3.0 V: 1.058 mV |
| as above, the select's pull-ups 10 um | 0.557 mV | |
| as above (pull-ups 0.42 um), the dump gates of the sources outside the code held at VDD | 0.893 mV | |
| a NAND2 of D and the dump phase on every dump switch, select as in the first line | 0.429 mV | ff -40 C 3.6 V: 0.609 mV, fs 125 C 3.6 V: 0.867 mV, ss -40 C 3.0 V: 0.287 mV |

kick_vbp is held to 0.5 mV. With the shared line, the dump switches of the sources outside the
code swing with every edge, and their K nodes float. At tt each such K rose by 0.7 V when the
dump line rose (0.31 to 1.03 V for D0, 0.44 to 1.20 V for D10), reached the off cascode's gate
through its gate-drain capacitance and S through its gate-source one, and S moved the fingers'
gates. Those fingers sit in triode with S at VDD, where their gate capacitance is largest, so
192 of them coupled VBP by 7 mV on S (D10). Gating the dump switches too keeps the sources
outside the code still, and the drive became the old lt_mbb cut in two (doc/source.md).

## The select

With the gated dump, the rest of the kick came from the code's own cascode gate. Its select's
NMOS (2.7 um for 64 units) let CG follow K's step at the dump's rising edge by 100 mV, and S and
VBP followed. The kick against the NMOS's width, the other selects scaled with their units:

| select NMOS, 64 / 16 / 4 units | ff -40 C 3.6 V | fs 125 C 3.6 V |
|---|---|---|
| 2.7 / 0.68 / 0.42 um | 0.609 mV | 0.867 mV |
| 8 / 2 / 0.5 um | 0.334 mV | 0.424 mV |
| 16 / 4 / 1 um | 0.254 mV | 0.295 mV |
| 15.22 / 3.82 / 0.97 um (the rule select: R_on C within an eighth of t_off) | 0.258 mV | 0.302 mV |

With the sizes the tool now writes, the kick bench read 0.136 mV at ss -40 C 3.0 V and at ss
125 C 3.0 V, settling 2.33 ns and 2.92 ns, and k_headroom 0.137 V at ss -40 C 3.0 V against the
0.130 V row.

## The window

The generator keeps lt_mbb's gates, and each source's last two stages are its own NAND2, so the
paths are the same on both edges and nothing was tuned. The window bench read:

| point | window_1 | window_16 | window_64 |
|---|---|---|---|
| tt, 27 C, 3.3 V | 1.017 | 1.021 | 1.021 |
| fs, 125 C, 3.0 V | 0.939 | 0.959 | 0.958 |
| sf, -40 C, 3.6 V | 1.048 | 1.043 | 1.042 |
| ss, 125 C, 3.0 V | 0.984 | 1.000 | 1.000 |

The planted fault window_path_unbalanced (PHB from one lt_inv_1) read 1.191 to 1.212 at the
first three points.

## The charge at DONE

The done bench (benches/source/done.sp) in its final form read, in ps:

| point | t_done at code 16 | code 64 less code 16 | code 1 less code 16 | code 0 |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 237.2 | +10.0 | -80.9 | -6.9 |
| ff, -40 C, 3.6 V | 171.2 | +5.3 | -73.2 | -8.0 |
| fs, 125 C, 3.0 V | 416.5 | +11.7 | -124.3 | -4.0 |
| sf, -40 C, 3.6 V | 168.8 | +6.2 | -73.7 | -9.5 |
| ss, 125 C, 3.0 V | 459.8 | +12.0 | -141.8 | -5.0 |

t_done is mostly delay: the source's own gate and the pair's handover after the dump line rises,
which follow the gates' speed over the corners. The charge of the charge switch's gate edge is
about 140 ps of it at tt (1 fC a micron of switch, as DR20's flat deck moved). The one-unit
source's gate is sixteen times stronger for its switch than the others', so its handover is
shorter. Its first two versions read the slope before DONE without the quiet run, and at code
64 the node had reached 1.06 V at DONE, which is why the final deck lets the node go t_off before
the dump line rises, as a balanced hold path would.

As a second measurement at tt, a deck that holds X with an ideal source at the voltage the free
node has at DONE (67 mV) and integrates the current after the dump line's crossing read 240.3 ps
at code 16, and 239.8 ps with X held at 0 V. That figure includes the sources outside the code
(-6.9 ps), which the bench takes off, so the two agree within 4 %.

## Cost

About 60 runs of 2 to 6 CPU-s each, three or four at a time, on the 8 cores beside two helpers'
work.
