# Source arrays, capacitor pair and guard rings through sign-off, 2026-12-22

- Commit: 79fff0b. Sizes from `tclsh bin/lumtas size specs/tda_g16.tcl` with the capacitor pair's
  wiring taken off the MiM (C_mim 326.4 fF, four units of 6.235 um; C, the unit finger and the
  switches unchanged), placement from `lumtas centroid` on the drawn pitch (4.645 x 4.27 um),
  schematics from `lumtas schematic`, then `make cells layout merged`.
- `signoff run signoff/array.toml`: `SIGNOFF PASS array: 5 passed` (lock, drc, lvs, pex, spec).
  The whole run took 20 s wall and 112 s user CPU on 8 cores.
- `signoff run signoff/source.toml` again on the new sizes: `SIGNOFF PASS source: 6 passed`,
  1,091 s user CPU, 208 s wall.
- `make rings`: both rings closed, 4.2 s.

## Array figures

Worst over tt, ss, ff, sf and fs, each at VDD 3.0 and 3.6 V and -40 and 125 C; the mismatch rows
at tt over seeds 1 to 40.

| row | figure | where | limit |
|---|---|---|---|
| ratio_each | 1.4e-9 % | tt, -40 C, 3.6 V | 0.5 % |
| sigma_ratio_16 | 1.0755 % (tool 1.144 %) | tt, 40 samples | 0.82 % to 1.48 % |
| sigma_ratio_64 | 1.0515 % (tool 1.119 %) | tt, 40 samples | 0.80 % to 1.45 % |
| lt_array area | 7,906.5 um2 (98.64 x 80.15 um) | | tool 7,904 um2 a side |

Second simulation of ratio_each, once, by hand with `signoff extract` on a configuration that set
`parasitics = "rc"` for lt_array, and `signoff sim ... ratio --corner tt`: 73,010 resistors,
ratio_err_pct 0.0060 %, I_D6 / I_B02 16.001, I_D9 / I_B02 63.999, I_B02 4.838 uA (4.911 uA without
wire resistance).

## Capacitor pair figures

| row | figure | where | limit |
|---|---|---|---|
| cpair_coupling | 1.8e-22 % (no capacitance extracted between X1 and X2) | every corner | 1 % |
| cpair_c1, cpair_c2 | 313.21 to 406.07 fF, 357.66 fF at tt | ss/sf low, ff/fs high | 281.9 to 446.3 fF |
| cpair_mismatch | 0.0002 % | ss | 0.05 % |
| cpair_area | 886.7 um2 | | 1,000 um2 |

Each node is 4 x 81.54 fF of MiM at tt and 31.51 fF of wiring; the first drawing, on units of
6.56 um (c1 446.77 fF at the high cap corner against a bound of 450.7 fF), had 33.70 fF, from which
the sizing's `mim_wiring` of 8.4 fF a unit was taken.

## Source sign-off on the new sizes

Only lt_cnode (the node's MiM) changed. Every row passed; the figures that moved:

| row | 2026-12-21 (189905d) | now |
|---|---|---|
| release_lag | 52.7 ps | 62.2 ps (limit 136 ps) |
| sigma_ratio_16 | 1.01 % | 1.17 % (0.69 to 1.73 %); a new extraction numbers the devices anew, so each seed draws differently |

kick_vbp 0.362 mV, settling 2.876 ns, k_headroom 0.169 V, supply 102.9 uA and both ratios
(0.684 %, 0.697 %) read as before. The stretch row code_change_vbp still misses at 51.1 mV.

## Cost

| step | CPU | devices |
|---|---|---|
| Magic extraction of lt_array, capacitance only | about 4 s | 324 MOS (256 units and 68 dummies), 14 after LVS merges parallel fingers |
| the same with wire resistance (`parasitics = "rc"`) | 224 s | 324 MOS, 73,010 resistors |
| one ratio run (DC sweep of 8 points) | 3.9 s, mostly loading the models | 324 MOS plus the bias diode |
| Magic extraction of lt_cpair | 0.95 s | 12 MiM units (4 dummies) and 5 wiring capacitors |
| one cap run (two ac points) | 0.36 s | |

Parallel fingers are not merged for the array's benches: they are DC runs, and Magic's netlist
gives each finger its own mismatch. `lumtas merge` on the same netlist gives 14 devices and the
same ratio to 1e-8 %.
