# gm/ID and mismatch tables of the thick-oxide devices

Use case 1 sizes the cascoded mirrors from gm/ID tables swept in ngspice per corner and
temperature (architecture, section 5, modules `gmid` and `mismatch`; section 8; finding DR6).
`make gmid` writes them under build/gmid/; CI runs it before anything that sizes. The figures
below come from the run report "gm/ID tables and mismatch fits, 2026-12-21". The commands, the
table formats and the lookup rules are described in "The LUMTAS tool".

## Tables: `lumtas gmid`

| what | value |
|---|---|
| devices | sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5; W = 10 um, nf = 1; source and bulk tied |
| corners | tt ss ff sf fs (`libs.tech/combined/sky130.lib.spice`) |
| temperatures | -40, 27, 125 C |
| lengths | 0.5, 0.8, 1, 2, 4 um |
| VGS sweep | 0 to 3.6 V by 10 mV at \|VDS\| = 1.65 V |
| VDS sweeps | 25 mV to 3.6 V by 25 mV at \|VGS\| = 1, 1.5, 2, 2.5, 3 V |
| columns | ID/W, gm/ID, gds/ID, vdsat, cgg/W, vth; magnitudes for the PMOS |
| runs | one ngspice run a device and corner (10 in all), each looping temperature (`option temp`) and L (`alterparam`, `reset`) inside `.control`; one run folder and one thread a run; up to `--jobs` runs side by side |

The lookups (`lumtas::gmid::at_gmid`, `at_vgs`) take gm/ID on its strong-inversion branch, above
the last peak of the sweep, because in weak inversion it is not monotonic at every corner. For
example, the nfet at -40 C and L = 4 um gives 43.8 /V at VGS = 0, then 22 /V, then a second peak
of 23.6 /V near 0.85 V.

![gm/ID against ID/W, nfet_g5v0d10v5](gmid_nfet.png)

![gm/ID against ID/W, pfet_g5v0d10v5](gmid_pfet.png)

Both plots: `gnuplot doc/gmid.gp` (`make gmid-plots`), from the tables of `lumtas gmid`; 27 C,
corners tt, ss and ff, L = 0.5 and 4 um.

Looked up at tt, 27 C, L = 0.5 um:

| device | gm/ID (1/V) | ID/W (A/m) | \|VGS\| (V) |
|---|---|---|---|
| nfet_g5v0d10v5 | 10 | 5.775 | 0.943 |
| nfet_g5v0d10v5 | 15 | 1.547 | 0.837 |
| pfet_g5v0d10v5 | 10 | 1.971 | 1.095 |
| pfet_g5v0d10v5 | 15 | 0.496 | 0.984 |

Second simulation (tests/gmid.test): the interpolated ID at tt, 27 C, L = 1 um, W = 10 um,
gm/ID = 12 /V, off the sweep's grid, against a direct `.op` of that device at the interpolated VGS:
nfet 1.3115 against 1.3119 A/m (-0.03 %), pfet 0.56674 against 0.56711 A/m (-0.06 %); the
test's bar is 1 %.

Seen in the tables: the 0.5 um bin has a far lower output resistance. At |VDS| = 1.65 V the
nfet's gm/gds is about 38 to 40 at L = 0.5 um against 330 to 420 at L = 1 um: the size module
should not put a cascode or a mirror at 0.5 um without reading gds/ID.

## Mismatch: `lumtas mismatch`

A fixed-seed pair Monte Carlo at the kit's tt_mm section, 27 C: for each device, L of 0.5, 0.8,
1, 2 and 4 um at three W each (W L from 0.5 to 20 um2), 4 pairs a size in one netlist, drawn
again 100 times by `mc_source` inside one ngspice run (`setseed 1301` before the loop): 400 pairs a
size. Bias |VDS| = 1.65 V; |VGS| = 1.2 V (nfet), 1.6 V (pfet; 13 uA at W 4 um L 2 um, the unit
finger's current). From each pair, dVT = vth1 - vth2 and dbeta/beta = dID/ID + (gm/ID) dVT. Fit:
sigma sqrt(W L) weighted by each size's samples, over all L (what the tool uses) and per L.

| device | A_VT (mV um), all L | per L 0.5 / 0.8 / 1 / 2 / 4 um | A_beta (% um), all L | the kit's sqrt(2) sw_mm_vth0 (mV um) |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 11.51 | 11.24 / 11.76 / 11.66 / 11.18 / 11.70 | 0.083 | 11.60 |
| pfet_g5v0d10v5 | 17.17 | 17.31 / 17.31 / 17.05 / 16.86 / 17.30 | 0.402 | 16.97 |

Second simulation (tests/mismatch.test): at pfet W 4 um L 2 um, a size the grid does not hold,
the fit gives sigma(dVT) = 6.07 mV and a direct 200-pair run (seed 2718) 5.94 mV: -2.2 %, against
a 10 % bar. The same run gives 12.96 uA and gm/ID = 3.06 /V, so sigma(dI/I) is about 2.0 %,
against the 1.8 % over 40 runs that the architecture records (section 4).

What the fit shows of the kit: at tt_mm these two devices draw a threshold shift only (the
oxide-thickness mismatch line of the kit's models is commented out). What the fit calls
dbeta/beta is the model's mobility following the threshold, with a correlation of -1.00, so
A_beta is not an independent beta mismatch and fits Pelgrom's law poorly (up to 35 % off at a
single size). A pair's current error is dID/ID = -(gm/ID + k) dVT, k = sigma(dbeta)/sigma(dVT):
about 0.07 /V (nfet) and 0.23 to 0.30 /V (pfet). The prediction of sigma(G)/G must add the two
terms in phase, not as independent draws (about 8 % more).

Not swept yet: mismatch at other corners and temperatures; W other than 10 um in the gm/ID tables
(the kit's narrow-width threshold shift and its model bins depend on W).
