# LUMTAS

LUMTAS sizes a current-source time-difference amplifier (TDA) for serial-link test chips from a
written specification. It writes the amplifier's xschem schematic, its ngspice benches and its
Magic layout on SKY130A thick-oxide devices (g5v0d10v5, VDD 3.0 to 3.6 V, -40 to 125 C), and
proves every figure it predicts on the extracted block. It is for test-chip designers who read a
sampling-phase error of a few hundred picoseconds with a slow coarse TDC behind the amplifier.

The plan is in the architecture document (shared with the project); its known faults and their
fixes are in the design review, and the review table in `doc/design_review.rst` tracks each
finding here.

## Two commands

| command | what it does |
|---|---|
| `make` | the main job: sweeps the tables, sizes the code-16 core, netlists the hand-drawn cells, draws their layouts, signs off every configuration and prints what is not built yet (`signoff/pending`) |
| `make test` | the tcltest suite (`tests/all.tcl`), then `signoff run` on every configuration, then `signoff/pending`, then one line `N passed, N failed` |

Today `make` builds and signs off the thick-oxide gates, the steered sources with the phase
generators they share, their bias, the hold switch and the node capacitor (`signoff/source.toml`), the common-centroid source arrays with
the MiM capacitor pair (`signoff/array.toml`, doc/array.md, doc/cpair.md) and the gain encoder
(the `encoder` row of `signoff/tda.toml`, doc/encoder.md), and checks the guard rings (`make
rings`, doc/rings.md); `bin/lumtas opoint` reproduces the published operating point; `make gmid`
sweeps the gm/ID and mismatch tables; `make size` sizes the core's sources, bias, hold switch and
capacitors. Not built yet, and listed row by row in `signoff/pending`: the amplifier `lt_tda`, the
delay element `lt_delay`, the top cell's schematic and the bench writer, the gain prediction and
the datasheet.

Other targets: `make gmid` (gm/ID tables and mismatch fits into build/gmid), `make size`
(designs/tda_g16/sizes.tcl), `make gmid-plots`,
`make centroid` (the arrays' common-centroid placement, designs/tda_g16/placement.tcl), `make schematic` (the source cells' xschem schematics from the sizes, committed under
designs/tda_g16), `make cells` (xschem netlists into build/cells), `make layout` (Magic GDS into
build/gds; `make layout-NAME` runs lib/lumtas/layout/NAME.tcl alone), `make rings` (the guard-ring check of the drawn GDS), `make merged` (the test cell's extraction with parallel fingers merged, which the
source benches run on), `make signoff`, `make unit`, `make test-opoint`, `make pending`. The tool itself is
`bin/lumtas` (`bin/lumtas help` lists its subcommands).
`bin/lumtas encoder CODE` prints the switch enables D11..D0 of a gain code and their units (doc/encoder.md).

## Reproduce the published operating point

Use case 2: the equation layer against "A 13.73 ns Input Time Range TDA Design Based on Adjustable
Current Sources Using 40-nm CMOS Process" (the TDA paper), section 3, eqs. 3, 8 and 10 to 12.

```
$ bin/lumtas opoint specs/opoint_paper.tcl
Operating point of specs/opoint_paper.tcl (the TDA paper, eqs. 3, 8, 10 to 12)
  gain G                     16.39
  input limit dt_IN,max      1.539 ns   compared: the TDA paper prints 1575 ps (section 3); used for nothing
  t_MSUS                     25.9 ns
  t_MIN                      51.7 ns
  f_MAX                      19.3 MHz
```

By hand: G = 321.3/19.6 = 16.39; dt_IN,max = 0.7 pC/321.3 uA - 0.64 ns = 1.539 ns;
t_MIN = 2 (0.7 pC - 301.7 uA x 0.64 ns)/19.6 uA = 51.7 ns. The paper prints 1575 ps for the
limit at its own point, so the tool shows that figure beside the limit only when every value of
the specification matches the paper's within a relative 1e-9, and uses it for nothing.
`make test-opoint` runs the equation, reader and command tests, and the second simulation: an
ngspice model of the core built from ideal sources and switches (`benches/ideal/`, a bench, not
a block) at the paper's point, dt = 130 ps and 1.57 ns as in its Figs. 15 and 16.

A specification is a Tcl dict file (`specs/*.tcl`), read in a safe interpreter: one `key value`
pair a line, SPICE suffixes (`640p`, `19.6uA`, `5megHz`: M is milli), each value with its unit
or suffix. An unknown, missing or repeated key, an odd word count, a value split across two lines,
or a value out of its range or without its unit stops the tool with file, line and key.

## gm/ID and mismatch tables

`make gmid` runs `bin/lumtas gmid` (nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt ss ff sf fs: one
ngspice run a device and corner, looping -40, 27 and 125 C and L of 0.5, 0.8, 1, 2 and 4 um)
and `bin/lumtas mismatch` (a fixed-seed pair Monte Carlo at tt_mm, Pelgrom fits of A_VT and
A_beta). The runs go side by side, one thread each (`LUMTAS_JOBS` or `--jobs` sets how many).
Tables, lookups, plots and the fitted figures: `doc/gmid.md`.

## Sizing the core

`bin/lumtas size specs/tda_g16.tcl` (`make size`) sizes the unit current, V_Href, C, the unit
finger, each source's cascode, steering pair, gates and select, the phase generators, the bias
cell and the hold switch from the tables, checks every rule at every corner and temperature, prints each size beside the rule and
table point that set it with its predictions (sigma(G)/G, offset, supply per code, device
capacitance on the node, area), and writes `designs/tda_g16/sizes.tcl`. A rule that cannot be
met stops it with the rule and the amount it misses by. At code 16 it gives I_u = 5 uA, V_Href =
0.2 VDD, C = 0.48 pF and a unit finger of W 1.97 um, L 4 um, with sigma(G)/G predicted at 1.14 %.
Rules, sizes, predictions and their second simulations: `doc/sizing.md`.

## Tools it runs on

| tool | use |
|---|---|
| tclsh 8.6 with tcllib | the tool, the bench post-scripts and the tests |
| xschem 3.4 | schematics and their netlists (`xschem/netlist.sh`, batch, with `xschem/xschemrc`) |
| Magic 8.3 | layout generators (`lib/lumtas/layout/*.tcl`) and extraction |
| ngspice 45 | every bench |
| netgen, KLayout | LVS and DRC, run by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches over corners on the extracted netlists, the planted faults and the lock |
| gnuplot | plots in the docs |

The kit is SKY130A under `$PDK_ROOT`; models come from `libs.tech/combined/sky130.lib.spice`.
`.ci/run` installs tcl, tcllib and gnuplot and checks that magic, xschem, ngspice, netgen,
klayout and signoff are on PATH.

**Only a run whose last line reads `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`; that is not signed off, and no release is cut
while `signoff/pending` holds a row.

## Sign-off configurations

| config | cells | limits |
|---|---|---|
| `signoff/cells.toml` | lt_inv_1, lt_inv_4, lt_nand2_1, lt_nand2_4, lt_nor2_1 | the project's own, `signoff/cells.limits.toml` |
| `signoff/source.toml` | the phase generators lt_phase_side and lt_phase_b02, lt_bias, lt_src_1, lt_src_4, lt_src_16, lt_src_64, lt_hold, lt_cnode and the test cell lt_side (one source of each size with the side's generators, 127 MOS merged) | the project's own, `signoff/source.limits.toml`, derived in `doc/source.md` |
| `signoff/array.toml` | lt_array (one side's source array) and lt_cpair (the node capacitor pair) | the project's own, `signoff/array.limits.toml`, derived in `doc/array.md` and `doc/cpair.md` |
| `signoff/delay.toml` | lt_delay (not drawn yet) | the specification's, locked: `signoff/delay.limits.toml` |
| `signoff/tda.toml` | lt_tda (not drawn yet) and the gain encoder lt_encoder (doc/encoder.md) | the specification's, locked: `signoff/tda.limits.toml` |

The locked limits and the locked open list live outside the repository; the project keeps equal
copies (`signoff lock` compares them) and may only drop or narrow locked rows of
`signoff/pending`, or add rows whose reason starts with `tool:`.

## The thick-oxide gates

| cell | NMOS W/L (um) | PMOS W/L (um) | size (um) |
|---|---|---|---|
| lt_inv_1 | 1.0/0.5 | 2.8/0.5 | 1.92 x 7.20 |
| lt_inv_4 | 4 x 1.0/0.5 | 4 x 2.8/0.5 | 4.32 x 7.20 |
| lt_nand2_1 | 1.4/0.5 in series | 2.8/0.5 in parallel | 2.88 x 7.20 |
| lt_nand2_4 | 4 x 1.4/0.5 in series, one stack node | 8 x 2.8/0.5 in parallel | 7.68 x 7.20 |
| lt_nor2_1 | 2 x 0.65/0.5 a input, in parallel | two stacks of 2.8/0.5 in series | 4.32 x 7.20 |

All share one row template: height 7.20 um, VSS and VDD rails on met1 (0.48 um), a substrate tap
under VSS and an N-well tap under VDD inside each cell, pins A, B, Y on met1 labels. Poly gates
run as columns through both diffusion rows at one pitch, and the diffusion between two columns is
one terminal. `lib/lumtas/layout/gates.tcl` draws them into build/mag and build/gds. Figures and
the run that made them: `runs/`.

## Layout of the repository

```
bin/ lib/lumtas/          the tool (lib/lumtas/layout/: Magic Tcl)
xschem/                   hand-drawn schematics and symbols, the rc file, the netlister
benches/                  ngspice benches and their post-scripts
signoff/                  configurations, locked limits, the open list
tests/                    tcltest suites, their inputs (cases/), planted faults (faults/*.patch)
doc/                      design notes and the review table
runs/                     short reports of sign-off runs
build/                    everything made; never committed
```
