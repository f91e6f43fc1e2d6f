# Gain encoder through sign-off, 2026-12-22

- Commit: fcb9eda. lt_encoder netlisted and drawn by the lines that `make cells` and `make layout`
  run for it (`bash xschem/netlist.sh build/cells lt_encoder`, then magic on
  `lib/lumtas/layout/encoder.tcl`: Magic DRC 0).
- `signoff run signoff/tda.toml --only drc,lvs,pex,spec`: lt_encoder passed drc, lvs (72 devices
  and 22 ports) and pex (93.43 fF of wiring, capacitance only), and the row encoder passed at all
  20 points. lt_tda's items stay open, so the verdict is `SIGNOFF PARTIAL`. 72 s wall, 6 min 51 s
  user CPU (the 20 encoder runs side by side).
- `signoff run signoff/tda.toml --only faults -j 2`: encoder_thermometer_swapped was caught by
  spec:encoder with 128 errors at all 20 points. gain_formula_inverted and guard_ring_deleted were
  caught too, and ib02_fingers_doubled and en_swapped stay open. 11 min 12 s wall, 11 min 48 s user.
- `signoff lock`: `LOCK PASS` after tda:spec:encoder* and lumtas:encoder_model left
  signoff/pending.
- `tclsh tests/all.tcl -file encoder.test`: 21 passed, 0 failed.

## Figures

Worst of each corner's four points (VDD 3.0 and 3.6 V, -40 and 125 C), from the run.log of each
point under build/signoff/tda/spec/encoder/.

| corner | errors | errors_at_half | settle_ns (at) | load_ff |
|---|---|---|---|---|
| tt | 0 | 0 | 1.16 (125 C, 3.0 V) | 13.43 to 14.14 |
| ss | 0 | 0 | 1.26 (125 C, 3.0 V) | 13.08 to 13.82 |
| ff | 0 | 0 | 1.06 (125 C, 3.0 V) | 13.80 to 14.50 |
| sf | 0 | 0 | 1.10 (125 C, 3.0 V) | 13.40 to 14.10 |
| fs | 0 | 0 | 1.22 (125 C, 3.0 V) | 13.46 to 14.21 |

Every run sampled 256 codes, the last one 255. The 60 fF stand-in is at least twice load_ff
everywhere (2 x 14.50 = 29.0 fF at worst).

## Cost

| step | CPU | devices |
|---|---|---|
| `signoff extract signoff/tda.toml lt_encoder` (Magic extraction and the match) | 3.1 s (2.71 user, 0.36 sys) | 80 MOS, 231 wiring capacitors |
| one encoder run, ss, 125 C, 3.0 V, one thread (`set num_threads=1`) | 19.2 s, 8,997 time points | 80 MOS and the 4 of the load reference |
| the row encoder, 20 runs | about 6.4 min | |
| the fault: `make cells layout` in the copy, then the 20 runs one at a time | 47 s and 354 s wall | |

The load was chosen on its cost. By hand, on the schematic netlist at tt, 125 C, 3.0 V and on one
thread, ngspice took 22.8 s of analysis with one lt_nand2_1 a enable as the load and 11.7 s with
15 fF capacitors instead, which settled within 0.02 ns of the gates. The deck now loads each
enable with 60 fF and checks it against one lt_mbb's D pin measured in the same run. The encoder's
runs are not in the plan's CPU budget. The row and its fault add about 13 CPU-minutes to a
sign-off of signoff/tda.toml.
