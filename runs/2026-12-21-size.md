# First sizing of the code-16 core, 2026-12-21

- Commit: 820c51b (lib/lumtas/size.tcl, lib/lumtas/predict.tcl), on the
  tables of `make gmid` run at 249a2eb (build/gmid/stamp.txt: ngspice-45, the kit's combined
  library).
- Command: `tclsh bin/lumtas size specs/tda_g16.tcl`, which wrote designs/tda_g16/sizes.tcl.
  CPU 6.7 s user, 6.8 s wall, of which about 5 s is loading the ten gm/ID tables.
- Second simulations: `tclsh tests/all.tcl -file size.test` (57 tests, all passed), 57 s user CPU
  on one core, most of it the ngspice runs below and the ideal core.
- An earlier sizing (37710bf) put the switch drains in wells on VDD. The kick study
  (runs/2026-12-21-kick.md, on those sizes) showed K 0.33 V higher with the wells on VDD than the
  tables give, so the wells now sit on K; the drains then weigh more on X, and the switch width
  fell from 0.72 to 0.62 um a unit to hold the device share of C within 25 %.

## Sizes

| quantity | value | set by |
|---|---|---|
| I_u | 5 uA (IBIAS / 2) | supply rule: 300 uA at code 16 against 80 % of 500 uA |
| V_Href C / I_u | 62.10 ns | middle of the window, 55.70 ns (range(64) >= 0.2 ns) to 68.50 ns (t_MSUS(16) in the high half) |
| V_Href | 0.200 VDD, 0.660 V at 3.3 V | K - vdsat of the charge switch, 0.732 V at fs, 125 C |
| C | 470.5 fF, of which MiM 354.9 fF (4 units of 6.51 um) | V_Href C / I_u and V_Href |
| unit finger | W 2.17 um, L 4 um | L by sigma(G)/G at tt, 27 C; W by the headroom at fs 125 C and sf -40 C |
| cascode unit | W 2.57 um, L 0.5 um | gm/ID 10 /V at tt, 27 C |
| switch | W 0.62 um a unit, L 0.5 um, dump to VSS, N-well on K | least area with the device share of C within 25 % |
| VBPC stack | b1 W 18.72 um, L 1 um, over a cascode unit | source and cascode margins equal (2 mV over 0.1 V each) |
| NMOS bias | W 3.72 um, L 2 um | gm/ID 8 /V at tt, 27 C |
| hold switch | W 43.32 um, L 0.5 um | R_on C = 35 ps at fs, 125 C, VGS 3 V |

K is highest at sf, -40 C (1.477 V). The plan's headroom rule (VDD_min - K >= vdsat(source) +
vdsat(cascode) + 0.2 V) holds with 0.566 V to spare at its worst point, sf, 125 C.

## Predictions and their comparisons

| prediction | tool | second simulation or hand calculation | test |
|---|---|---|---|
| sigma(G)/G, code 16 | 1.15 % | 1.22 % (mean ratio 16.00) over 40 draws of 16 sized fingers against one, tt_mm, seed 2027 | `size-mc-ratio` |
| offset, I_lo 1 % high on one side | -0.565 ns at the output | -0.559 ns in the ideal core at the sized point, dt = 1 ns | `size-offset-ideal` |
| offset, C 1 % high on one side | +0.621 ns | +0.621 ns | `size-offset-ideal` |
| offset, I_hi 1 % high on one side | -0.056 ns | -0.056 ns | `size-offset-ideal` |
| offset, 1 sigma, input-referred | 55.5 ps (I_B02 alone 55.5 ps) | from the terms above and sigma of a unit, 1.11 % | |
| supply, code 16 | 300 uA | 2 x 17 x 5 + 20 + 110 uA by hand | `size-supply-hand`, `size-g16-supply` |
| supply, highest code within 500 uA | 36 | 2 x 37 x 5 + 130 = 500 uA by hand | `size-supply-highest` |
| device capacitance on X | 115.5 fF (24.6 % of C) | 119.1 fF in ngspice (1 uA charging X from 0 to V_Href past the 13 switch drains, wells on K at 1.30 V, and the hold switch, tt) | `size-node-capacitance` |
| area | 31,314 um2 (arrays 11,691, steering 2,537, MiM 1,086, others 16,000) | arrays by hand: 2 x 90.4 x 64.7 um | `size-g16-area-hand` |
| range | 2.527 ns at code 16, 0.277 ns at code 64 (low corner) | | |
| t_MSUS(16) | 73.97 ns at the high corner, against 82 ns left of the high half | hand: 62.10 x 1.2545 - 15 x 0.2625 ns | `size-rate-past` |

The 40-draw figure scatters by about 11 % a sigma, so 1.22 % against 1.15 % is within one sigma.

## Limits the sizing meets and misses

| specification changed | result |
|---|---|
| rate 6.05 MHz / 6.12 MHz | sizes / window rule fails, 0.41 ns short (the window closes near 6.09 MHz) |
| range 2.74 ns / 2.80 ns | sizes / window rule fails (closes near 2.77 ns) |
| supply 376 uA / 374 uA / 150 uA | I_u 5 uA / I_u 3.33 uA / supply rule fails by 36 uA |
| sigma_gain 2 % above / below what 1.15 % needs | sizes / sigma rule fails at every length |
| area 100 um2 above / below the predicted area | sizes / area rule fails by 100 um2 |
| code 64 | window rule fails (range 1 ns at code 64 does not fit the rate) |
