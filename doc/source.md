# The steered source and its bias

This is the first part of the core drawn and signed off on its own: the bias cell, a steered
source of N units, the hold switch and the node capacitor, with a test cell that stands for one
side of the amplifier. Every size comes from `designs/tda_g16/sizes.tcl`. The schematics are
written by `lumtas schematic` and the layouts by the Magic Tcl generators under
`lib/lumtas/layout/`, both from that file.

## Cells

Port order is the order of the table's port column. All MOS are thick-oxide
(`sky130_fd_pr__pfet_g5v0d10v5`, `sky130_fd_pr__nfet_g5v0d10v5`); PMOS bulks are on VDD and NMOS
bulks on VSS unless the table says otherwise.

| cell | ports | devices |
|---|---|---|
| lt_mbb | D PH GC GD VDD VSS | make-before-break driver of one steering pair, from the gate library (below) |
| lt_bias | VBP VBPC VDD VSS | VBP diode: 2 unit fingers, drain and gate VBP. Mirror finger: 1 unit finger, gate VBP, drain NB. NMOS diode: drain and gate NB (nbias W, L). NMOS sink: gate NB, drain VBPC (nbias W, L). b1: diode from VDD to B (vbpc W, L). VBPC diode: one cascode unit, source B, drain and gate VBPC. VBPC decap: decap_units PMOS of decap W, L, gate VBPC, the rest on VDD |
| lt_src_N (N = 1, 16, 64) | D PH X VBP VBPC VDD VSS | N unit fingers, gate VBP, drain S. Cascode, m = N cascode units, source S, gate VBPC, drain K. Charge switch: source K, gate GC, drain X, bulk K. Dump switch: source K, gate GD, drain VSS, bulk K. One lt_mbb (D, PH to GC, GD). Switch width: the sizes' width of the source with N units (N = 1: B02) |
| lt_hold | X HOLD VDD VSS | NMOS hold (hold W, L): drain X, gate HOLD. Dummy NMOS (hold_dummy W, L): drain and source on X, gate HOLDB. lt_inv_4 from HOLD to HOLDB |
| lt_cnode | XC VSS | the node's MiM units (cap_mim_m3_1, mim_units of mim_side square): top plate XC, bottom plate VSS |
| lt_side | X XC X2 HOLD PH1 PH2 PB D0 D6 D9 VBP VBPC VDD VSS | the test cell (below) |

lt_mbb turns a code bit D and a phase PH into the two switch gates (PMOS, low is on):

    GC = NAND(D, PH OR GD)        charge on for D AND PH
    GD = NAND(D, NOT PH OR GC)    dump on for D AND NOT PH

Each half takes the other's gate back from the inverter ahead of its last stage (c4 is NOT GC,
d4 is NOT GD), so a switch turns off only three stages after the other's gate has started to
fall: the pair makes before it breaks, and both are off while D is low. The loop is kept that
short because K sags while both switches are fully on and overshoots when the second one lets go;
the first draft, which fed back GC and GD themselves through a NOR2 and an inverter, sagged K by
0.42 V and settled 0.2 ns later (runs/2026-12-21-source.md).

| instance | gate | inputs | output |
|---|---|---|---|
| xi | lt_inv_1 | PH | PHN |
| xc2 | lt_nand2_1 | PHN, d4 | c2 |
| xc3 | lt_nand2_1 | D, c2 | c3 |
| xc4 | lt_inv_1 | c3 | c4 |
| xc5 | lt_inv_4 | c4 | GC |
| xd2 | lt_nand2_1 | PH, c4 | d2 |
| xd3 | lt_nand2_1 | D, d2 | d3 |
| xd4 | lt_inv_1 | d3 | d4 |
| xd5 | lt_inv_4 | d4 | GD |

## The test cell

Until the arrays exist, lt_side stands for one side of the block on the real bias and the real
VBP load:

| part | instance | connections |
|---|---|---|
| bias | xbias | lt_bias |
| I_B02 | xb02 | lt_src_1, D tied to VDD, PH = PB, to X |
| D0 | xs0 | lt_src_1, D0, PH1, to X |
| D6 | xs6 | lt_src_16, D6, PH1, to X |
| D9 | xs9 | lt_src_64, D9, PH1, to X |
| the other side's D9 | xt9 | lt_src_64, D9, PH2, to X2 |
| hold | xhold | lt_hold on X |
| node capacitor | xcap | lt_cnode on XC |
| the rest of the block's fingers | mload | 512 - 146 = 366 unit fingers, gate VBP, drain, source and bulk on VDD |
| the rest of the block's cascodes | mcasc | 366 cascode units, gate VBPC, drain, source and bulk on VDD |

X (the switch drains and the hold) and XC (the capacitor) are separate ports so that a bench can
read the node's current through a 0 V source between them; in the block they are one net. The
other side's node X2 has neither hold nor capacitor, and the benches hold it at a fixed voltage.
