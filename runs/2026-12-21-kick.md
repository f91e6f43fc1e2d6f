# VBP kick on the sized devices, 2026-12-21

The code's sources take their gates from VBP, which carries all 512 unit fingers of the block and
is held only by the 10 uA bias diode. A source that goes from off into saturation pulls charge off
VBP, so every source of the code runs high until VBP recovers. The design review (DR11) measured
this on kit devices of its own size. Here we rebuild its two cases with the devices `lumtas size`
chose for the code-16 core: series switches (the code's sources stopped by a switch, their drains
at VDD while off) and steering (the code's sources conduct into a dump at VSS until their node
charges). This is a study outside signoff.

- Sizes: `designs/tda_g16/sizes.tcl` at commit ca6b149 (`git log -1 --format=%h -- designs/tda_g16/sizes.tcl`).
  The sizes have moved since (820c51b: steering-pair wells on K, unit finger W 2.17 um, switch
  0.62 um a unit), partly because of this study; it has not been run again on them.
- ngspice 45, SKY130A combined models at tt, 27 C, VDD 3.3 V, `.options method=gear`, one thread a
  run and two runs at a time. Waveforms stay under `build/kick/`.
- `benches/kick/kick.tcl` writes one deck a run from `benches/kick/kick.sp` into
  `build/kick/RUN/kick.sp`, runs it and prints the figures below.

## Bench

| part | devices (pfet_g5v0d10v5 unless noted, bulk on VDD) |
|---|---|
| IBIAS | ideal 10 uA sink out of VBP |
| VBP diode | 2 unit fingers (W 1.97 um, L 4 um) |
| VBPC | diode W 12.12 um L 1 um from VDD to B, a cascode unit (W 2.57 um, L 0.5 um) diode-connected from B to VBPC, nfet_g5v0d10v5 sink W 3.72 um L 2 um mirrored from a diode of the same size that one unit finger feeds |
| fingers outside the code | 2 (256 - code) unit fingers, gate VBP, drain on VDD, each its own instance |
| cascodes outside the code | one instance a side, m = 256 - code, gate VBPC, other terminals on VDD |
| source of the code, each side | `code` unit fingers with their drains joined (S), a cascode with m = code (drain K) |
| series switch | one switch from K to the node, W 11.52 um (D6, code 16) or 46.12 um (D9, code 64), L 0.5 um |
| steering pair | a charge switch from K to the node and a dump switch from K to VSS, each as wide as the series switch |
| node | ideal 0 V source; I_hi is its current |

The series switch's gate falls from 3.3 V to 0 V between 20.0 and 20.1 ns. In the steering case
the charge gate falls between 19.9 and 20.0 ns and the dump gate rises between 20.0 and 20.1 ns
(make-before-break). Times below count from 20 ns, the edge, so t_d = 2 ns is 22 ns. Diffusions are
drawn as the kit's xschem symbols draw them (0.29 um beyond the gate).

The settled values come from an operating point of the same deck with the gates at their final
levels, and the transient starts from the operating point at their initial levels. The VBPC stack
gave no trouble, so VBPC is biased by the stack and not by an ideal source. Settled, VBP is
1.5214 V, VBPC 0.8436 V, S 2.198 V and K 1.622 V, and I_hi is 79.05 uA (code 16) and 316.21 uA
(code 64). We also hang the cascodes outside the code on VBPC, so that VBPC carries the block's
gate load as VBP does.

## Runs

Each command ran under `/usr/bin/time -f "user %U s, system %S s, wall %e s"`. Every run has 524
MOS instances with series switches and 526 with steering. The transient uses `tran 1n`, so its step
is at most 1 ns, and each 4 us run took about 4050 time points. CPU time a run is ngspice's user
plus system time as the project's runner reads it.

| command | runs | CPU a run, s | whole command |
|---|---|---|---|
| `tclsh benches/kick/kick.tcl` (reltol 1e-4, 4 us) | series16, series64, steer16, steer64 | 47.6, 45.2, 51.0, 48.5 | user 190.5 s, wall 97.9 s |
| `tclsh benches/kick/kick.tcl -reltol 1e-5` (4 us) | the same four | 46.5, 49.8, 52.6, 49.8 | user 196.8 s, wall 101.9 s |
| `tclsh benches/kick/kick.tcl -reltol 1e-6 -stop 1.1e-6` | the same four, to 1.1 us | 31.3, 32.1, 28.2, 30.9 | user 120.4 s, wall 63.7 s |
| `tclsh benches/kick/kick.tcl -mode steer -bulk k -jobs 1` (reltol 1e-4, 4 us) | steer16, steer64 with the switches' bulk on K | 39.8, 43.4 | user 82.3 s, wall 83.8 s |

## Figures

From the reltol 1e-5 runs to 4 us. VBP and VBPC are read against their level 0.5 ns before the
edge, and I_hi against its settled value. "Window" is the mean over 22 to 23 ns, "later" the mean
over 72 to 73 ns and "end" the mean over the last 10 ns. The kick a unit is VBP's capacitance at
the settled point (from a 10 MHz ac probe) times VBP's peak, over the 2 x code units that switched.

| case | VBP peak, mV | VBP at t_d, mV | I_hi window | I_hi later | I_hi end | VBPC peak, mV | K peak, V | kick a unit, fC |
|---|---|---|---|---|---|---|---|---|
| series, code 16 | -12.52 | -12.49 | +2.96 % | +2.62 % | +0.0008 % | -74.5 | (3.30 while off) | 4.34 |
| series, code 64 | -53.28 | -53.12 | +12.83 % | +11.05 % | +0.0023 % | -341.4 | (3.30 while off) | 4.43 |
| steering, code 16 | -0.005 | under 0.001 | +0.0026 % (see below) | under 0.0001 % | under 0.0001 % | -1.33 | 1.696 | 0.002 |
| steering, code 64 | -0.035 | under 0.001 | +0.0025 % (see below) | under 0.0001 % | under 0.0001 % | -6.00 | 1.698 | 0.003 |
| review, series, code 16 | -9 | | +3.5 % | +3 % | | | | 2.9 |
| review, series, code 64 | -36 | | +14 % | +12 % | | | | 2.9 |

VBP's capacitance reads 11.10 pF at code 16 and 10.64 pF at code 64, the diode's gm 22.75 uS, and
VBP recovers with a time constant of 486 ns (code 16) and 462 ns (code 64), read between 250 ns and
1 us after the edge. The series runs end 4 us after the edge within 0.0023 % of the settled
current, so they ran long enough. Both sides read the same to the printed digits. The reltol 1e-4
series runs read +3.02 % and +12.96 % in the window and +2.62 % and +11.06 % later.

## Against the review

Every series figure agrees with the review's within a factor of 2. VBP moves 1.4 to 1.5 times as
far here while I_hi is 0.85 to 0.92 times the review's. Our finger (W/L 1.97/4 at 5 uA, gm/ID
2.33 /V) runs at a higher overdrive than the review's 4/2 at 8 uA, so it gives up more gate
charge when it saturates (4.4 fC against 2.9 fC) but its current moves less a millivolt (0.24 % a
mV here, 0.39 % a mV from the review's 14 % at 36 mV). The two nearly cancel, and the gate load is
about the same (10.6 to 11.1 pF against 10.5 pF), so I_hi lands close.

VBP recovers with about 470 ns instead of the review's 260 ns, because the diode's gm/ID is also
low. Our diode gives 22.75 uS against the roughly 40 uS that 260 ns on 10.5 pF implies.

## Steering and the solver

The steered window reading falls with the tolerance, so it shows the solver's error and not the
circuit's. The circuit's own error is under 0.0004 % at both codes.

| run | window at reltol 1e-4 | 1e-5 | 1e-6 |
|---|---|---|---|
| steer16 | +0.0164 % | +0.0026 % | +0.0004 % |
| steer64 | +0.0142 % | +0.0025 % | +0.0003 % |
| series16 | +3.024 % | +2.963 % | +2.959 % |
| series64 | +12.96 % | +12.83 % | +12.83 % |

A later bench that wants to read the steered kick must run at reltol 1e-6 or read VBP directly.
Steered, VBP dips 5 uV (code 16) and 35 uV (code 64) while both switches conduct at 20.0 ns and is
back within 1 uV by t_d. VBPC dips 1.3 and 6.0 mV at the same instant. K falls to 1.47 V during
the overlap and peaks at 1.70 V as the dump switch turns off, 75 mV above its settled 1.62 V.

## Switch bulk

The switches' bulk is on VDD in every run above. With their bulk on K instead (the last command),
K settles at 1.286 V (code 16) and 1.288 V (code 64) instead of 1.621 and 1.622 V, and peaks at
1.49 V. The steered window reads +0.0043 % and +0.0017 % at reltol 1e-4, and VBPC dips 6.1 and
27.8 mV. The gm/ID tables that set the tool's K are swept with the bulk on the source, so they
describe switches whose wells are tied to K. With the wells on VDD, K sits about 0.33 V higher at
tt. The sizing report leaves the cascode 0.003 V of margin at sf, -40 C, so a shift of this size
there would take the cascode out of saturation unless the layout ties the steering switches' wells
to K or the tool carries the body effect. That corner was not run here.

## Not run

- Other corners, temperatures and supplies: only tt, 27 C, 3.3 V.
- Real gate drivers and the real IBIAS: both are ideal sources.
- The hold switch and a charging node: the node is a 0 V source, so K never sees the node rise
  to V_Href.
- Extraction: no wiring capacitance on VBP, VBPC, S or K.
- A code change in mid-stream (DR19): not simulated. By hand from the figures above, 96 units
  entering from code 16 to code 64 at 4.4 fC a unit would move VBP by about 40 mV on 10.6 pF.
  At 0.24 % a mV I_hi would start about 10 % high and, with a 470 ns time constant, take about
  1.8 us to come within 0.2 %.
