# The LUMTAS tool

`bin/lumtas` is a tclsh program. Its package `lumtas` lives in `lib/lumtas/`, one namespace a
module (`lumtas::gmid`, `lumtas::spec` ...), written as plain procs on dicts. Values are held in SI
units inside the tool, and every printed figure carries its unit. The benches under `benches/`
are ngspice templates that the tool fills in, together with the Tcl scripts that read their logs.
This note describes the modules up to the gm/ID and mismatch tables. What the tables show is
covered in "gm/ID and mismatch tables of the thick-oxide devices".

## Modules

| module | files | job |
|---|---|---|
| spec | `spec.tcl` | reads a specification file into a dict of SI values |
| equations | `equations.tcl` | the TDA paper's timing equations and the design's own model |
| gmid | `gmid.tcl`, `gmid_table.tcl` | `lumtas gmid`: sweeps both thick-oxide devices and writes the gm/ID tables, then loads a table and looks points up in it |
| mismatch | `mismatch.tcl`, `mismatch_log.tcl`, `mismatch_stats.tcl`, `mismatch_table.tcl` | `lumtas mismatch`: the pair Monte Carlo, its log reader, the statistics and Pelgrom fits, and the table `mismatch.csv` |
| runner | `runner.tcl` | runs ngspice decks side by side, one folder and one thread a run, and times each run |
| meas | `meas.tcl` | reads one `.meas` result from an ngspice log |
| files | `files.tcl` | whole-file reads and writes |
| encoder | `encoder.tcl` | `lumtas encoder CODE`: the switch enables D11..D0 of a gain code through each group's 2-bit thermometer, and their units (doc/encoder.md) |

A module that is split over several files is still one package. `gmid.tcl` requires
`lumtas::gmid::table`, and `mismatch.tcl` requires `lumtas::mismatch::stats`, `::log` and
`::table`, so `package require lumtas::gmid` or `lumtas::mismatch` loads the whole module. The
log and table parts of mismatch read the settings of `mismatch.tcl` (its devices, for example),
so they must be loaded through `lumtas::mismatch` and never alone. The gm/ID table part and the
mismatch statistics stand on their own.

## Errors

Every failure is an error whose message names the file and line (`PATH:LINE: ...`) or the run
(`run NAME: ...`) and says what is wrong. A command prints the message on one line of stderr
(`lumtas gmid: ...`) and returns 1. A check that cannot run is a failure too. A missing ngspice,
an unset `PDK_ROOT`, a missing output file or a log line that is not understood all stop the
command, and a lookup outside a table is refused rather than extrapolated.

Most modules also set an error code, so that a caller can trap one kind of failure.

| module | error code | WHAT |
|---|---|---|
| spec | `LUMTAS SPEC WHAT PATH LINE KEY` | FILE SYNTAX ODD SPLIT KIND UNKNOWN REPEATED MISSING NUMBER UNIT RANGE ORDER |
| gmid | `LUMTAS GMID WHAT` | FILE COLUMN ROW NUMBER AXIS SPAN DEVICE MODELS DECK RUN OUTPUT USAGE |
| runner | `LUMTAS RUNNER WHAT` | JOBS VERSION CPU THREADS DECK START RUNS BUSY RUN |
| meas | `LUMTAS MEAS WHAT` | FAILED MISSING REPEATED NUMBER |
| files | `LUMTAS FILE MISSING` | |
| size | `LUMTAS SIZE WHAT` | AXIS RULE SPAN SPEC TABLE |
| centroid | `LUMTAS CENTROID WHAT`, and `LUMTAS CENTROID RULE NAME` for a placement rule | FILE GRADIENT PLACEMENT SIZES RULE |
| schematic | `LUMTAS SCHEMATIC WHAT` | KEY SIZES SYMBOL VALUE |
| encoder | `LUMTAS ENCODER WHAT` | CODE RANGE PATTERN |

The mismatch and equations modules raise plain errors with the same kind of message.

## Specifications

A specification is a file of `key value` lines with `#` comments and blank lines. The published
operating point of use case 2 reads:

```
kind   opoint
C      1pF
V_Href 0.7V
t_off  640ps
I_B01  94uA
I_B02  19.6uA
I_B03  227.3uA
```

Physical lines are joined while Tcl's `info complete` says the text is incomplete, and the words
of each line are formed by a safe interpreter in which every command is hidden. A `[exec ...]` in
a specification therefore fails as an unknown command and runs nothing. Each key keeps its line
number for the error messages, and a key without a line (a missing one) is reported as
`PATH: key 'KEY': missing`.

Values take the SPICE scale suffixes f p n u m k meg g t in either case, and the key's unit may
follow (640ps, 19.6uA, 5megHz). A dimensional value must carry a suffix or its unit. Note that M
is milli, as in SPICE, so 5MHz reads as 5 mHz, and the range error then suggests 5megHz. The
exceptions are `code` (a bare integer), `sigma_gain` (a fraction, 0.03 or 3%), `area` (written in
um2 and held in m2) and the temperatures (written and held in C). The ranges are those of the
specification, for example VDD from 3.0 to 3.6 V and -40 to 125 C.

## Equations

The equation layer has two sets of procs. The first is the TDA paper's own, section 2.3 of "A
13.73 ns Input Time Range TDA Design Based on Adjustable Current Sources Using 40-nm CMOS
Process": `gain` (eqs. 3 and 6), `dt_in_max` (eq. 8), `t_msus` (eq. 10), `t_min` (eq. 11) and
`f_max` (eq. 12). The second is the design's model, which adds the hold time t_d after each input
edge and a capacitance C_c between X01 and X02 beside each node's C to ground. Here
I_hi = I_B01 + I_B03 and I_lo = I_B02.

| proc | held node | result |
|---|---|---|
| `model_gain` | floating | G = (I_hi / I_lo) C / (C + C_c) |
| `model_gain_held` | shorted to VSS | G = (I_hi / I_lo) (1 - (C_c / (C + C_c))^2) |
| `model_dt_in_max` | floating | dt_IN,max = (C + 2 C_c) / (C + C_c) (V_Href C / I_hi - t_off) |
| `model_dt_in_max_held` | shorted to VSS | dt_IN,max = (C + C_c) / C (V_Href C / I_hi - t_off) |
| `model_t_msus` | either | t_d + (V_Href C - (I_hi - I_lo) t_off) / I_lo |

All of them follow from the node equations Q1 = C V1 + C_c (V1 - V2) and
Q2 = C V2 + C_c (V2 - V1). The difference V1 - V2 is (Q1 - Q2) / (C + 2 C_c), and a node that
alone takes a current I rises at I (C + C_c) / (C (C + 2 C_c)). With a floating held node, the
charge difference I_hi dt lies on C + 2 C_c. With the held node shorted, the leading node charges
alone on C + C_c until the other is released, so C_c enters the gain only in the second order.
The hold time drops out of the gain and the range because both nodes lose the same t_d, and C_c
drops out of t_MSUS because at dt = 0 both nodes move together. At C_c = 0 and t_d = 0 the model
gives the paper's equations.

Each proc checks its arguments. C, V_Href, t_off and the low current must be positive, C_c, t_d
and each of I_B01 and I_B03 must not be negative, and I_B01 + I_B03 must be positive (code 16 has
I_B01 = 0). A result outside the formulas' own range is returned as it is. A negative dt_IN,max
means there is no range at all, and the caller judges that.

## ngspice runs

The runner takes a list of runs, each a dict with a name, a folder and a deck already written
there, and starts `ngspice -b DECK` in each folder with its output copied to `run.log`. At most N
runs go at once, where N is `--jobs`, else `LUMTAS_JOBS`, else the core count from `nproc`. Every
run is held to one thread by `OMP_NUM_THREADS=1` and by a `.spiceinit` holding
`set num_threads=1`. The runner writes that file when there is none and refuses one that sets no
thread count or another one. The outcomes come back in the order of the runs, whichever ended first.
What a run printed is for the caller to check, so a run that exits 0 with an empty log passes here.

The CPU time of a run is the change in this process's children's time (cutime + cstime, fields 16
and 17 of `/proc/self/stat`) across the blocking close that waits for that run's ngspice. The
close reaps that one process and nothing else runs between the two reads, so runs that end
together are each charged their own time. Read across the whole run instead, the figure would
include every other run reaped meanwhile. The wall time runs from the start to the close.

## gm/ID tables

`lumtas gmid [--jobs N] [--out DIR]` makes one ngspice run a device and corner (ten in all), each
looping the temperatures and lengths inside `.control`, and writes one table a run as
`DIR/DEVICE_CORNER.csv` (DIR is `build/gmid` unless given). The sweep plan is listed in "gm/ID
and mismatch tables of the thick-oxide devices". `DIR/stamp.txt` records the command, the time, the ngspice version
and each run's CPU and wall time. The old tables are deleted first. A run that fails (a non-zero
exit, a missing output file, a line that does not parse, a point with ID or gm not positive)
leaves no table and makes the command return 1.

The deck `benches/gmid/sweep.sp` ties source, bulk and node 0 together, sweeps the PMOS with
negative voltages and reads the BSIM4 quantities of the model device inside the kit's subcircuit
(`m.xm1.m` followed by the subcircuit name). Each temperature and length writes two `wrdata`
files, one for the VGS sweep and one for the VDS sweeps. Tokens such as `@CORNER@` are replaced
outside comment lines, and a token left without a value is an error.

A table starts with `#` comment lines (device, corner, W, sweeps and the command), then a header
line and one row a point. PMOS values are magnitudes.

| column | unit | content |
|---|---|---|
| sweep | | `vgs` (VGS swept at a fixed VDS) or `vds` (VDS swept at a fixed VGS) |
| temp_C | C | temperature |
| L_um | um | drawn length |
| vds_V, vgs_V | V | \|VDS\|, \|VGS\| |
| id_w_A_per_m | A/m | \|ID\| / W (1 A/m is 1 uA/um) |
| gm_id_per_V | 1/V | gm / ID |
| gds_id_per_V | 1/V | gds / ID |
| vdsat_V | V | BSIM4 vdsat |
| cgg_w_F_per_m | F/m | BSIM4 cgg / W |
| vth_V | V | BSIM4 vth |

The VGS sweep starts at 0 V. The VDS sweeps start at 25 mV, because at VDS = 0 the current is zero
and gm/ID and gds/ID have no value.

The lookups work in SI units (L in m, ID/W in A/m, cgg/W in F/m, temperatures in C).

| proc | returns |
|---|---|
| `lumtas::gmid::load PATH` | the table as a dict of its temperatures, lengths and curves |
| `lumtas::gmid::at_vgs TABLE TEMP L VGS` | the VGS sweep's point at that VGS, with gm/gds added |
| `lumtas::gmid::at_gmid TABLE TEMP L GM_ID` | the same at that gm/ID |
| `lumtas::gmid::operating_point ...` | a direct `.op` of one device (`benches/gmid/op.sp`), the second simulation of the lookups |

Temperature and L must be values the table holds, because there is no interpolation between
temperatures or lengths. Along the VGS sweep, ID/W is interpolated on a log scale and the other
columns linearly. gm/ID is looked up only on the branch above its last peak, where it falls
strictly as VGS rises. Below that peak the kit's models give a gm/ID that falls and rises again in
weak inversion, so one gm/ID can have several VGS. A VGS outside the sweep, or a gm/ID above the
branch's peak or below its end, is an error naming the value and the table's span.

## Mismatch tables

`lumtas mismatch [--jobs N] [--out DIR] [--seed N]` runs one ngspice a device at section tt_mm of
the kit's library and 27 C (`benches/mismatch/pairs.sp`). The deck holds four pair instances of
every size of the grid, and a loop inside `.control` draws them 100 times (`mc_source`, then `op`)
after `setseed SEED`. The seed is a whole number from 1 to 2^31 - 1, 1301 unless given.

Each instance of the kit's subcircuit draws its own AGAUSS when the deck is read, and `mc_source`
draws again. We fix the sequence with `setseed` in `.control`, so the same seed gives the same
numbers and another seed other numbers. `.option seed` cannot be used, because it re-seeds at
every `mc_source` and every draw then comes out the same. `set rndseed` comes too late for the
draws.

The log reader understands every line of a run's log or fails. Value lines, the sample markers,
the version line and a short list of ngspice's own messages are known. A line that mentions an
error or a warning fails the run, as does a value that is missing or repeated within a draw.

For each pair at |VDS| = 1.65 V and the device's |VGS|, from the BSIM4 instance:

- dVT = |vth_A| - |vth_B|
- dbeta/beta = dID/ID + (gm/ID) dVT, with dID = |id_A| - |id_B| and ID, gm the means of the pair

The second line follows from |ID| = beta f(|VGS| - |VT|), which gives
dID/ID = dbeta/beta - (gm/ID) dVT. For each size the tool takes the sample sigma (n - 1) of both
and rho, their correlation. The Pelgrom fit sigma = A / sqrt(W L) is weighted by the inverse of
each sigma's variance, about sigma^2 / 2n, which gives A = sum(n sigma sqrt(W L)) / sum(n). It is
made per device, over each L and over all L, and the sizing uses the fit over all L. dev is the
largest |sigma sqrt(W L) / A - 1| over the sizes of a fit.

At tt_mm these two devices draw a threshold shift only. dbeta/beta is then the model's own
response to that shift and rho comes out at -1, so a pair's current error is
dID/ID = -(gm/ID + sigma_dbeta / sigma_dvt) dVT and not the sum of two independent draws. The
stamp of the table says so whenever rho is below -0.99.

`DIR/mismatch.csv` starts with a stamp of `#` lines (command, seed, ngspice version, CPU time,
units), then a header and one row a size and one row a fit.

| column | unit | size row | fit row |
|---|---|---|---|
| kind | | `size` | `fit` |
| device | | nfet_g5v0d10v5 or pfet_g5v0d10v5 | the same |
| L_um | um | length | length, or `all` |
| W_um | um | width | empty |
| samples | | pairs of the size | pairs of the fit |
| id_A | A | mean \|ID\| | empty |
| gm_id_perV | 1/V | mean gm/ID | empty |
| sigma_dvt_V | V | sigma(dVT) | empty |
| sigma_dbeta | 1 | sigma(dbeta/beta) | empty |
| rho | 1 | correlation of dVT and dbeta/beta | sample-weighted mean of the sizes' rho |
| A_VT_Vum | V um | empty | A_VT |
| A_beta_um | um | empty | A_beta (0.001 um is 0.1 % um) |
| dev_dvt, dev_dbeta | 1 | empty | dev of each fit |

`lumtas::mismatch::load` fits the size rows again and checks each fit row of the file against that
fit to its printed digits, so a hand-edited fit row is caught. `lumtas::mismatch::sigma` then
gives sigma(dVT), sigma(dbeta/beta) and rho of a pair of any W and L from the fit over all L. The
printed report gives A_VT in mV um and A_beta in % um.

## Bench scripts

`benches/ideal/core.tcl` runs the ideal core, `benches/ideal/core.sp`, which is the second
simulation of the equation layer. Every element of that bench is ideal (current sources, switches,
and a comparator and latch written as behavioural sources), and nothing of it goes into lt_tda.
IN01 rises at t0 and IN02 at t1 = t0 + dt. Each node's hold releases t_d after its own input, it
charges from I_hi until DONE at t2 = t1 + t_d + t_off, and from I_lo until it crosses V_Href at t3
or t4. The parameter `hold_short` selects a held node shorted to VSS (1) or floating (0). The two
agree at C_c = 0. The high phase is not clamped, so past the range the leading node crosses V_Href
before t2 and goes on charging.

`tclsh benches/ideal/core.tcl [NAME VALUE ...]` sets any one-line `.param` of the deck to a plain
SI number (1e-12, not 1p) and runs in a folder named from the changed parameters, for example
`build/ideal/core_Cc=5e-14_hold_short=0`. The figures come from the measures alone, with
dt = tin02 - tin01 as simulated. A dt that differs from the one asked for, or t4 not after t3, is
an error.

| figure | unit | meaning |
|---|---|---|
| G_sim | 1 | (t4 - t3) / dt |
| limit_sim | s | dt + (V_Href - v1_t2) / (I_hi / C), the range read off one pair as the tran bench reads it |
| t_msus_sim | s | t4 - tin02, from the lagging input's edge to its node's crossing |

`benches/gates/gate_post.tcl CELL` prints the figures of a gate bench from
`$SIGNOFF_DIR/run.log`, with the supply from `$SIGNOFF_VDD`.

| figure | unit | meaning |
|---|---|---|
| level_err_pct | % | worst distance of y from its rail, over vdd |
| tpd_ns | ns | longest tplh or tphl |
| idd_na | nA | largest \|idd\| over the input vectors |
| rf_ratio_max | 1 | largest tplh/tphl over the inputs |
| rf_ratio_min | 1 | least tplh/tphl over the inputs |

A delay measure that failed means the gate did not switch. The delay and both ratios then print
as `failed`, which signoff judges as a failing figure, while the level and the current are still
printed. A missing log, a missing, repeated or garbled measure, a failed level or current
measure, a delay that is not positive, an unknown cell or a bad `SIGNOFF_VDD` stops the script
with exit code 1.

Both scripts read their measures through `lumtas::meas::value`. ngspice 45 prints a measure as
`NAME = 1.23e-10 ...` and reports a failed one as `Error: measure NAME ...` or
`.meas tran NAME ... failed!` without a value line. The reader also takes `NAME = failed` as
failed, and refuses a measure that is missing, printed twice or not a finite number.

## Netlisting the cells

`xschem/netlist.sh [--lvs] OUTDIR CELL...` netlists each cell with xschem in batch, from any
folder. It finds the schematic at xschem/*/CELL.sch, xschem/CELL.sch or designs/*/CELL.sch (the
last written by `lumtas schematic`) and writes OUTDIR/CELL.spice as one `.subckt CELL` with the
pin order of the symbol CELL.sym beside the schematic: with `top_is_subckt` (or `lvs_netlist`)
set, xschem 3.4 writes the top level as a subcircuit and takes its pins from the symbol of the same
name. By default the device lines follow the kit symbols' format for simulation (L W nf ad as pd ps
nrd nrs sa sb sd mult m); `--lvs` takes their `lvs_format` (L W nf m). It needs PDK_ROOT and xschem
3.4 on PATH, and exits non-zero, naming the cell, when xschem fails (a symbol whose pins differ
from the schematic's makes it fail), when the netlist has no `.subckt CELL` or `.ends` line, or
when it names a missing symbol.
