# The source's sign-off on the shared drive, 2026-12-22

The source's test cell rebuilt on the shared phase drive (doc/source.md), and its sign-off with the
three rows of the charge at DONE and the fault gate_ignores_code.

- Commit: f5d0f08 (f620468 after it changes only the Makefile's layout targets and the fault
  builds of tda.toml and cells.toml).
- Build: `make schematic cells layout merged rings` with HOME pointed at an empty folder.
  lt_side merges to 127 MOS from Magic's 1,115 and is 191.32 x 205.26 um.
- Command: `/usr/bin/time -v signoff run signoff/source.toml`, from the project's root, on the
  8-core machine with little else running.

## Verdict and cost

SIGNOFF PASS: drc, lvs and pex 10 of 10 cells, spec 16 of 16 rows, faults 4 of 4. The run took
2 min 36 s of wall and 796 CPU-s (763.8 user, 32.0 system): spec 62 s and faults 94 s of wall.

One kick run at tt, 27 C, 3.3 V, one thread, the deck signoff writes with `rusage`: 1,632 time
points in 1.16 to 1.25 s of transient analysis (0.71 to 0.77 ms a point) and 1.6 to 1.9 CPU-s a
run at 127 MOS, three runs. The old test cell took 1.4 to 1.8 ms a point and 4.2 to 5.3 CPU-s a
run at 163 to 173 MOS (runs/2026-12-22-cost.md).

## Rows

Every row over the five corners at 3.0 and 3.6 V and -40 and 125 C (20 points) unless the row
names fewer.

| row | limit | least | greatest | worst at |
|---|---|---|---|---|
| kick_vbp | at most 0.5 mV | 0.244 | 0.429 | fs, 125 C, 3.6 V |
| kick_current | at most 0.5 % | 0.00058 | 0.0070 | sf, 125 C, 3.0 V |
| settling | at most 3.5 ns | 2.189 | 3.293 | ss, 125 C, 3.0 V |
| k_headroom | at least 0.130 V | 0.184 | | ss, -40 C, 3.0 V |
| release_lag | at most 136 ps | 3.2 | 77.6 | sf, -40 C, 3.6 V |
| supply | 99.75 to 110.25 uA | 102.9 | 104.7 | fs, 125 C, 3.0 V |
| window_16 | 0.92 to 1.08 | 0.933 | 1.065 | fs, 125 C, 3.0 V |
| window_64 | 0.92 to 1.08 | 0.926 | 1.062 | fs, 125 C, 3.0 V |
| window_1 (stretch) | 0.75 to 1.25 | 1.006 | 1.228 | sf, -40 C, 3.6 V |
| done_spread_64 | -7 to +7 ps | -5.89 | +6.47 | ff, 125 C, 3.0 V |
| done_0 | -7 to +7 ps | 0.92 | 6.84 | ff, -40 C, 3.6 V |
| done_spread_1 (stretch) | -7 to +7 ps | -15.6 | +92.5 | sf, -40 C, 3.6 V, missed at 18 points |
| ratio_16 | at most 2 % | 0.0029 | 0.683 | fs, 125 C, 3.6 V |
| ratio_64 | at most 2 % | 0.0028 | 0.695 | fs, 125 C, 3.6 V |
| sigma_ratio_16 | 0.69 to 1.73 % | 0.880 | | tt, 20 samples |
| code_change_vbp (stretch) | at most 50 mV | 37.5 | | tt |
| code_change_settling (stretch) | at most 5 us | 2.39 us | | tt |
| series_kick_vbp | 18 to 72 mV | 38.3 | | tt |
| series_kick_current | 7 to 28 % | 7.99 | | tt |

window_1, the stretch row that read up to 1.235 with the per-source drivers, reads 1.006 to 1.228:
the one-unit source's window still runs 0.07 to 0.17 of t_off above the 16- and 64-unit ones',
as before, and inside the stretch band. done_spread_1 is the one-unit source's charge at DONE:
up to 92 ps more than the 16-unit source's, because its K, gates and wiring do not shrink with its
one unit of current. Group 0 carries at most three units of any code, so at code 17 this moves
the window by 92 / 17 = 5.4 ps. It stays printed as a missed stretch row.

Margins are thin on three rows: done_0 (0.16 ps), window_64 (0.006) and done_spread_64 (0.5 ps).

The charge at DONE at code 16, as time at I_16 (done_ps_16), is 227 to 577 ps over the grid:

| corner | -40 C, 3.0 V | -40 C, 3.6 V | 125 C, 3.0 V | 125 C, 3.6 V |
|---|---|---|---|---|
| tt | 318 | 239 | 519 | 373 |
| ss | 351 | 247 | 577 | 396 |
| ff | 294 | 233 | 473 | 347 |
| sf | 305 | 227 | 495 | 353 |
| fs | 335 | 252 | 547 | 394 |

At tt, 27 C, 3.3 V (`signoff sim signoff/source.toml done --corner tt --at temp=27 --at vdd=3.3`)
it reads 326.6 ps at code 16 and 328.4 ps at code 64, and the tool now carries 327 ps as the rule
done_time. t_done is mostly gate delay, so it follows the corners as the gates do. The window in
place is the delay line's tap difference plus t_done, and a tap difference of 23 ps cannot hold it
within toff_in_place's 25 %: the delay element must take its timing from gates of the same kind,
so that its own delay follows t_done (issue 17).

## Second measurement of t_done

At tt, 27 C, 3.3 V a deck holds X at 0.1 V with an ideal source, runs the done bench's sequence
with the hold off, and integrates the node's current from the dump line's crossing to the end,
less the same integral at code 0, over the current before DONE. It read 327.5 ps at code 16 and
325.4 ps at code 64, against the bench's 326.6 and 328.4 ps. The spread reads -2.1 ps held and
+1.8 ps free, so the two agree within 4 ps. On the netlist before the pads (tt, -40 C, 3.6 V)
the same comparison read 256.1 against 251.3 ps at code 16 and 230.6 against 224.9 ps at code
64.

## How the charge at DONE was matched

The first done bench read the node at the dump line's crossing. The lines' coupling to X is in
full swing there, and code 0 read -8 to -14 ps on the extracted cell for a net charge of about
+1 ps: at tt, -40 C, 3.6 V the node stood 2.4 mV above the run without a phase pulse at the
crossing and 0.2 mV above it at the end. The bench now reads the node before the hold lets go and
long after the edges, and takes each code's slope from runs of its own in which no line moves.

done_spread_64 was then -22.6 to -35.3 ps over the grid on the per-source gates as first drawn
(the 16-unit source held more charge at DONE a unit of current than the 64-unit one). Adding
capacitance to the 64-unit source's K raised its t_done by about 0.5 ps a femtofarad, and the
16-unit source's K carried 36.7 fF of wiring and well against 78.1 fF for the 64-unit source,
2.3 against 1.2 fF a unit. The attempts, each on the whole grid unless it says otherwise:

| attempt | done_spread_64 | what else moved |
|---|---|---|
| 1. one lt_nand2_4 a gate of the 64-unit source (lt_src_64 from 26 to 14 MOS) | -13.0 to -28.5 ps, read by the first bench at the crossing on the whole-side cell | kick_vbp 0.558 mV |
| 2. test cell cut to one source of each size, 55 fF MiM on the 64-unit source's K | -12.8 to +6.5 ps | settling 3.58 ns at ss, 125 C, 3.0 V, over the 3.5 ns row |
| 3. as 2 with 60 fF, the generators' pre-drivers lt_inv_4 | -9.9 to +8.7 ps | settling 3.27 ns; window_16 0.898 and window_64 0.891 at fs, 125 C, 3.0 V |
| 4. K's line beside the pair instead of at the cell's right edge, no pad | -17.9 to -11.3 ps | the 16-unit source's K 20.5 fF (1.28 fF a unit); kick_vbp 0.644 mV |
| 5. as 4 with 60 fF on the 64-unit and 8 fF on the 16-unit source, six PH inverters, 3 pF on VBP | -11.2 to -3.7 ps | window_16 up to 1.076; done_0 up to 6.27 ps |
| 6. as 5 with 75 fF and five PH inverters (the design) | -5.9 to +6.5 ps | all rows met |

The pads hold the spread at a few picoseconds, but they are a trim against the layout, not a
match by construction: the MiM moves by about 14 % between its cap corners while K's wiring does
not, which is most of the spread that remains (cap-low corners low, cap-high ones high).

Between attempts, variants were first tried on copies of the extracted netlist with devices'
multipliers edited and ideal capacitors added (scaled by 0.864 and 1.148 at the cap-low and
cap-high corners for the MiM), at three to seven points each; only the rows of full runs are
quoted above. The pads cost settling about 0.2 ns each 55 fF, which the pre-drivers gave back
(0.35 ns), and the faster lines raised kick_vbp by about 10 %, which the larger pad and the
3 pF on VBP took back (-15 %). A VBPC decap of 2 or 4 pF more did not move kick_vbp (0.529 to
0.536 mV at fs, 125 C, 3.6 V).

## The generator's lines

With the generator as signed off, the side generator's CH1 rises 618 ps after PH1's midpoint at
tt, 27 C, 3.3 V, and CH1 and DM1 switch in 237 and 239 ps from 10 to 90 % (code 16, a deck
cut from the done bench's). The phase rule of `lumtas size` puts R_on C of each line at 37 ps, so
2.2 R_on C is 81 ps, a third of what the lines do, because the rule leaves out the wiring and the
slope of the drivers' input. The pending row lumtas:drive_rule keeps that open.

## Faults

| fault | row | least | greatest |
|---|---|---|---|
| dump_switch_open | kick_vbp | 36.1 mV | 48.7 mV |
| hold_dummy_in_phase | release_lag | 817 ps | 1140 ps |
| window_path_unbalanced | window_16 | 1.217 | 1.407 |
| gate_ignores_code (lt_src_16's charge gate on CH alone) | done_0 | 170 ps | 231 ps |

dump_switch_open now fails kick_vbp where it once left the row unmeasured: the kick bench prints
settle_ns only when I_hi has settled, so an unsettled current no longer voids the run.

## Not done

- The merged test cell holds 127 MOS, over the 120 that issue 16 set (163 with five lt_mbb). Its
  two generators bring 40, its five sources 70 (each 14, the 64-unit ones with lt_nand2_4 gates),
  and the bias, hold, load and line stand-ins 17. The dump gates per source, which the plan did
  not have and which kick_vbp needs (runs/2026-12-22-drive.md), are 20 of them.

- The one-unit source's charge at DONE (done_spread_1) was not matched, and no pad was put on the
  one- and four-unit sources.
- The window bench and the done bench read the test cell's three steered sources. The other nine
  sources of a side stand only as gate loads on CH1 and DM1, so done_0 holds the charge of three
  sources outside the code, not twelve.
- The other side's D9 takes this side's lines in the kick and series benches, so both sides steer
  at the same instant; the block's second generator is not in the cell.
