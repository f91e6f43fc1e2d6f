# Pair mismatch: statistics, fits, table, deck, runs and log reader

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
source [file join $root lib lumtas mismatch.tcl]

# the table of a real run of `lumtas mismatch --jobs 2`, seed 1301
set fixture [file join $here cases mismatch mismatch_seed1301.csv]

# A scratch folder beside the system's temporary files.
close [file tempfile probe]
set scratch [file join [file dirname $probe] lumtas_mismatch_[pid]]
file delete $probe
file mkdir $scratch

# "ok" when $value is within $tolerance of $expected (absolute), else both figures.
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The fixture's text with each {old new} replaced once; an old text not in it is an error.
proc edited_fixture {name changes} {
    set text [text_of $::fixture]
    foreach {old new} $changes {
        set at [string first $old $text]
        if {$at < 0} {
            error "no '$old' in the fixture"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $::scratch $name.csv]
    write_text $path $text
    return $path
}

# The error message of a script, or "no error: RESULT".
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error: $message"
}

# --- Statistics, against hand calculations ---

test mismatch-mean {the mean of 1 2 3 4 is 2.5} -body {
    lumtas::mismatch::mean {1 2 3 4}
} -result 2.5

test mismatch-mean-empty {the mean of no values fails} -body {
    failure {lumtas::mismatch::mean {}}
} -result {mean of no values}

# 2 4 4 4 5 5 7 9: mean 5, squares 9 1 1 1 0 0 4 16 = 32, sigma = sqrt(32/7) = 2.138090.
test mismatch-sigma {sample sigma (n - 1) of 2 4 4 4 5 5 7 9 is sqrt(32/7)} -body {
    near [lumtas::mismatch::sigma_of {2 4 4 4 5 5 7 9}] 2.138090 1e-6
} -result ok

test mismatch-sigma-two {two values are enough: sigma of 1 3 is sqrt(2)} -body {
    near [lumtas::mismatch::sigma_of {1 3}] [expr {sqrt(2)}] 1e-12
} -result ok

test mismatch-sigma-one {sigma of one value fails} -body {
    failure {lumtas::mismatch::sigma_of {1}}
} -result {sigma of 1 value(s): at least 2 are needed}

# dx = dy' = -1.5 -0.5 0.5 1.5 against -1.5 0.5 -0.5 1.5: sxy = 4, sxx = syy = 5: r = 0.8.
test mismatch-correlation {correlation by hand: 0.8, then +1 and -1} -body {
    list [near [lumtas::mismatch::correlation {1 2 3 4} {1 3 2 4}] 0.8 1e-12] \
        [near [lumtas::mismatch::correlation {1 2 3} {2 4 6}] 1 1e-12] \
        [near [lumtas::mismatch::correlation {1 2 3} {3 2 1}] -1 1e-12]
} -result {ok ok ok}

test mismatch-correlation-flat {correlation with a list without spread, or of unequal lengths, fails} -body {
    list [failure {lumtas::mismatch::correlation {1 2 3} {2 2 2}}] \
        [failure {lumtas::mismatch::correlation {1 2 3} {1 2}}]
} -result {{correlation of a list without spread} {correlation of lists of 3 and 2 values}}

# --- One pair ---

# A: vth 0.80 V, id 10 uA, gm 50 uS; B: 0.79 V, 11 uA, 52 uS. ID = 10.5 uA, gm = 51 uS,
# dVT = 10 mV, dID/ID = -1/10.5 = -0.0952381, gm/ID dVT = 4.857143 x 0.01 = 0.0485714:
# dbeta/beta = -0.0466667.
test mismatch-pair {one pair's dVT and dbeta/beta by hand} -body {
    set p [lumtas::mismatch::pair {0.80 10e-6 50e-6} {0.79 11e-6 52e-6}]
    list [near [dict get $p dvt] 0.01 1e-12] [near [dict get $p dbeta] -0.0466667 1e-7] \
        [near [dict get $p id] 10.5e-6 1e-15] [near [dict get $p gm_id] 4.857143 1e-6]
} -result {ok ok ok ok}

test mismatch-pair-pfet {a pfet's signed values give the same figures as their magnitudes} -body {
    set p [lumtas::mismatch::pair {-0.80 -10e-6 50e-6} {-0.79 -11e-6 52e-6}]
    list [near [dict get $p dvt] 0.01 1e-12] [near [dict get $p dbeta] -0.0466667 1e-7]
} -result {ok ok}

test mismatch-pair-dead {a pair without current fails} -body {
    failure {lumtas::mismatch::pair {0.8 0 0} {0.8 0 0}}
} -result {pair with id 0.0 A and gm 0.0 S: both must be positive}

# --- Pelgrom fit ---

# sigma sqrt(area): 10 mV x 1 um = 10, 6 mV x 2 um = 12, 3 mV x 4 um = 12 mV um; weights
# 100 100 200: A = (1000 + 1200 + 2400) / 400 = 11.5 mV um; dev = |10/11.5 - 1| = 0.130435
# (the others 0.043478).
set points {{1e-12 0.010 100} {4e-12 0.006 100} {16e-12 0.003 200}}

test mismatch-pelgrom {Pelgrom fit by hand: A 11.5 mV um, worst deviation 13.04 %} -body {
    set f [lumtas::mismatch::pelgrom $points]
    list [near [dict get $f A] 11.5e-9 1e-15] [near [dict get $f dev] 0.130435 1e-6]
} -result {ok ok}

test mismatch-pelgrom-reversed {the worst deviation is found with the points in either order} -body {
    set f [lumtas::mismatch::pelgrom [lreverse $points]]
    list [near [dict get $f A] 11.5e-9 1e-15] [near [dict get $f dev] 0.130435 1e-6]
} -result {ok ok}

# Above, the worst point comes first, then (reversed) last. Here it is in the middle:
# sigma sqrt(area) 13, 12, 16 mV um, weights 100 100 200: A = (1300 + 1200 + 3200)/400 =
# 14.25 mV um; deviations 0.087719, 0.157895, 0.122807.
test mismatch-pelgrom-worst-middle {the worst deviation in the middle of the points, both orders} -body {
    set p {{1e-12 0.013 100} {4e-12 0.006 100} {16e-12 0.004 200}}
    list [near [dict get [lumtas::mismatch::pelgrom $p] dev] 0.157895 1e-6] \
        [near [dict get [lumtas::mismatch::pelgrom [lreverse $p]] dev] 0.157895 1e-6]
} -result {ok ok}

test mismatch-pelgrom-one-size {a fit over one W L fails, two sizes of one area too} -body {
    list [failure {lumtas::mismatch::pelgrom {{1e-12 0.01 10}}}] \
        [failure {lumtas::mismatch::pelgrom {{1e-12 0.01 10} {1e-12 0.02 10}}}]
} -result {{Pelgrom fit over 1 size(s): at least 2 different W L are needed} {Pelgrom fit over 1 size(s): at least 2 different W L are needed}}

test mismatch-pelgrom-bad-point {a zero sigma, a zero count or a zero area fails} -body {
    list [failure {lumtas::mismatch::pelgrom {{1e-12 0 10} {4e-12 0.01 10}}}] \
        [failure {lumtas::mismatch::pelgrom {{1e-12 0.01 0} {4e-12 0.01 10}}}] \
        [failure {lumtas::mismatch::pelgrom {{0 0.01 10} {4e-12 0.01 10}}}]
} -match glob -result {{Pelgrom point {1e-12 0 10}: *} {Pelgrom point {1e-12 0.01 0}: *} {Pelgrom point {0 0.01 10}: *}}

# --- The table and the fit of the fixture ---

# The fixture's pfet fit at L = 2 um by hand, the mean of sigma(dVT) sqrt(W L) over its three
# sizes of 400 pairs each:
#   W 0.42 um: 18.8703 mV x sqrt(0.84 um2) = 18.8703 x 0.916515 = 17.2949 mV um
#   W 2 um:     8.22556 mV x sqrt(4 um2)   =  8.22556 x 2        = 16.4511 mV um
#   W 10 um:    3.76134 mV x sqrt(20 um2)  =  3.76134 x 4.47214  = 16.8212 mV um
#   A_VT = (17.2949 + 16.4511 + 16.8212) / 3 = 50.5672 / 3 = 16.8557 mV um
# Over all 15 pfet sizes it is 17.1652 mV um, so sigma(dVT) at W 4 um L 2 um is
# 17.1652 / sqrt(8) = 6.0688 mV.
test mismatch-fixture-hand {the fixture's pfet fit at L 2 um is the hand-checked 16.8557 mV um} -body {
    set fits [lumtas::mismatch::load $fixture]
    near [dict get $fits pfet_g5v0d10v5 2e-06 A_VT] 16.8557e-9 0.0001e-9
} -result ok

test mismatch-fixture-all {the fixture's fits over all L: 11.5084 and 17.1652 mV um, 6000 pairs of 15 sizes} -body {
    set fits [lumtas::mismatch::load $fixture]
    list [near [dict get $fits nfet_g5v0d10v5 all A_VT] 11.5084e-9 0.0001e-9] \
        [near [dict get $fits pfet_g5v0d10v5 all A_VT] 17.1652e-9 0.0001e-9] \
        [dict get $fits pfet_g5v0d10v5 all samples] [dict get $fits pfet_g5v0d10v5 all sizes] \
        [dict keys [dict get $fits pfet_g5v0d10v5]]
} -result {ok ok 6000 15 {all 5e-07 8e-07 1e-06 2e-06 4e-06}}

test mismatch-sigma-lookup {sigma at pfet W 4 um L 2 um: 17.1652 mV um / sqrt(8 um2) = 6.0688 mV; 4.01751e-3 um / sqrt(8 um2) = 0.14204 %} -body {
    set fits [lumtas::mismatch::load $fixture]
    set s [lumtas::mismatch::sigma $fits pfet_g5v0d10v5 4e-6 2e-6]
    list [near [dict get $s dvt] 6.0688e-3 0.0001e-3] \
        [near [dict get $s dbeta] [expr {4.01751e-9 / sqrt(8e-12)}] 1e-8] [dict get $s rho]
} -result {ok ok -1.0}

test mismatch-sigma-lookup-bad {an unknown device, or a zero, negative or non-numeric size fails} -body {
    set fits [lumtas::mismatch::load $fixture]
    list [failure {lumtas::mismatch::sigma $fits nfet_01v8 1e-6 1e-6}] \
        [failure {lumtas::mismatch::sigma $fits pfet_g5v0d10v5 0 2e-6}] \
        [failure {lumtas::mismatch::sigma $fits pfet_g5v0d10v5 4e-6 -2e-6}] \
        [failure {lumtas::mismatch::sigma $fits pfet_g5v0d10v5 4u 2e-6}]
} -result {{no mismatch fit for device 'nfet_01v8' (fitted: nfet_g5v0d10v5, pfet_g5v0d10v5)} {W is '0' m: it must be a positive size} {L is '-2e-6' m: it must be a positive size} {W is '4u' m: it must be a positive size}}

test mismatch-table-missing {a missing table fails, naming it} -body {
    failure {lumtas::mismatch::load [file join $scratch no_such.csv]}
} -match glob -result {*no_such.csv: no such file}

test mismatch-table-garbled-cell {a cell that is not a number fails with file and line} -body {
    set path [edited_fixture garbled_cell {,0.0188703, ,abc,}]
    failure {lumtas::mismatch::load $path}
} -match glob -result {*garbled_cell.csv:*: sigma_dvt_V is not a number: 'abc'}

test mismatch-table-short-row {a row short of a cell fails with file and line} -body {
    set path [edited_fixture short_row {2.72968,0.0188703,0.00486422,-1.0000,,,, 2.72968,0.0188703,0.00486422,-1.0000,,,}]
    failure {lumtas::mismatch::load $path}
} -match glob -result {*short_row.csv:*: 13 cells, 14 columns}

test mismatch-table-missing-column {a header without the column rho fails} -body {
    set path [edited_fixture no_rho {sigma_dbeta,rho,A_VT_Vum sigma_dbeta,A_VT_Vum}]
    failure {lumtas::mismatch::load $path}
} -match glob -result {*no_rho.csv:*: no column 'rho' in the header}

test mismatch-table-unknown-kind {an unknown kind of row or an unknown device fails} -body {
    list [failure {lumtas::mismatch::load [edited_fixture kind {size,pfet_g5v0d10v5,2,2, sizes,pfet_g5v0d10v5,2,2,}]}] \
        [failure {lumtas::mismatch::load [edited_fixture device {size,pfet_g5v0d10v5,2,2, size,pfet_01v8,2,2,}]}]
} -match glob -result {{*kind.csv:*: unknown kind 'sizes' (size or fit)} {*device.csv:*: unknown device 'pfet_01v8'}}

test mismatch-table-negative {a negative sigma fails} -body {
    failure {lumtas::mismatch::load [edited_fixture negative {,0.0188703, ,-0.0188703,}]}
} -match glob -result {*negative.csv:*: sigma_dvt_V is -0.0188703: it must be positive}

test mismatch-table-rho-range {a rho past 1 fails; 1 itself is read} -body {
    list [failure {lumtas::mismatch::read_table [edited_fixture rho_past {0.00486422,-1.0000 0.00486422,-1.0001}]}] \
        [llength [dict get [lumtas::mismatch::read_table [edited_fixture rho_at {0.00486422,-1.0000 0.00486422,-1}]] sizes]]
} -match glob -result {{*rho_past.csv:*: rho is -1.0001: a correlation, -1 to 1} 30}

test mismatch-table-count {a size row of one sample fails; two samples are read} -body {
    list [failure {lumtas::mismatch::read_table [edited_fixture count_1 {size,pfet_g5v0d10v5,2,2,400, size,pfet_g5v0d10v5,2,2,1,}]}] \
        [llength [dict get [lumtas::mismatch::read_table [edited_fixture count_2 {size,pfet_g5v0d10v5,2,2,400, size,pfet_g5v0d10v5,2,2,2,}]] sizes]]
} -match glob -result {{*count_1.csv:*: samples is '1': a count of at least 2} 30}

test mismatch-table-fit-row {a fit row unlike the fit of its size rows fails} -body {
    failure {lumtas::mismatch::load [edited_fixture fit_row {,0.0168558, ,0.0178558,}]}
} -match glob -result {*fit_row.csv:*: A_VT of pfet_g5v0d10v5, L 2e-06 is 1.7855*e-8, its size rows give 1.6855*e-8}

test mismatch-table-round-trip {a table written from the fixture's fits reads back to the same fits} -body {
    set table [lumtas::mismatch::read_table $fixture]
    set fits [lumtas::mismatch::fit [dict get $table sizes]]
    set path [file join $scratch round_trip.csv]
    lumtas::mismatch::write_table $path [dict get $table sizes] $fits {{a stamp line}}
    set back [lumtas::mismatch::load $path]
    list [near [dict get $back pfet_g5v0d10v5 all A_VT] [dict get $fits pfet_g5v0d10v5 all A_VT] 1e-14] \
        [string match "# a stamp line\nkind,device,*" [text_of $path]]
} -result {ok 1}

# --- Options ---

test mismatch-seed-limits {seeds 1 and 2147483647 are taken; 0 and 2147483648 fail} -body {
    list [dict get [lumtas::mismatch::options {--jobs 1 --seed 1}] seed] \
        [dict get [lumtas::mismatch::options {--jobs 1 --seed 2147483647}] seed] \
        [failure {lumtas::mismatch::options {--jobs 1 --seed 0}}] \
        [failure {lumtas::mismatch::options {--jobs 1 --seed 2147483648}}]
} -result {1 2147483647 {--seed is '0': an integer from 1 to 2147483647} {--seed is '2147483648': an integer from 1 to 2147483647}}

test mismatch-options-unknown {an unknown option or a missing value fails; main returns 1} -body {
    list [failure {lumtas::mismatch::options {--draws 5}}] \
        [failure {lumtas::mismatch::options {--jobs}}] \
        [lumtas::mismatch::main {--frobnicate 1}]
} -match glob -errorOutput {lumtas mismatch: unknown option '--frobnicate'*} \
    -result {{unknown option '--draws'; usage: *} {usage: lumtas mismatch *} 1}

# --- The deck ---

test mismatch-deck {the deck holds two instances and one print a pair of each size, the pfet's bias negative} -body {
    set text [lumtas::mismatch::deck pfet_g5v0d10v5 {{2e-6 4e-6} {0.5e-6 1e-6}} 3 10 77]
    list [regexp -all -line {^XS\d\dP\dA d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 } $text] \
        [regexp -all -line {^XS\d\dP\dB d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 } $text] \
        [regexp -all -line {^  print @m\.xs\d\dp\d[ab]\.msky130_fd_pr__pfet_g5v0d10v5\[vth\] } $text] \
        [regexp -line {^XS01P1A .* L=2 W=4 nf=1 mult=1 m=1$} $text] \
        [regexp -line {^XS02P3B .* L=0\.5 W=1 nf=1 mult=1 m=1$} $text] \
        [regexp -line {^VD d 0 -1\.65$} $text] [regexp -line {^VG g 0 -1\.6$} $text] \
        [regexp -line {^setseed 77$} $text] [regexp -line {^repeat 10$} $text] \
        [regexp -line {^\.lib .*/sky130A/libs\.tech/combined/sky130\.lib\.spice tt_mm$} $text] \
        [regexp {@[A-Z]+@} $text]
} -result {6 6 12 1 1 1 1 1 1 1 0}

test mismatch-deck-bad {an unknown device, zero draws or no PDK_ROOT fails} -setup {
    set saved [array get env PDK_ROOT]
} -body {
    list [failure {lumtas::mismatch::deck nfet_01v8 {{1e-6 1e-6}} 1 1 1}] \
        [failure {lumtas::mismatch::deck nfet_g5v0d10v5 {{1e-6 1e-6}} 1 0 1}] \
        [apply {{} {unset -nocomplain ::env(PDK_ROOT); failure {lumtas::mismatch::deck nfet_g5v0d10v5 {{1e-6 1e-6}} 1 1 1}}}]
} -cleanup {
    array set env $saved
} -match glob -result {{unknown device 'nfet_01v8' (known: nfet_g5v0d10v5, pfet_g5v0d10v5)} {draws is '0': a positive integer} {PDK_ROOT is not set*}}

# --- Runs that fail ---

# Runs $script with PATH set to $path alone.
proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

test mismatch-run-no-output {a run that exits 0 without output fails when its log is read} -body {
    # A stand-in for ngspice that prints nothing and exits 0, alone on PATH.
    set bin [file join $scratch silent_bin]
    file mkdir $bin
    write_text [file join $bin ngspice] "#!/bin/sh\nexit 0\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set run [lumtas::mismatch::prepare $scratch silent nfet_g5v0d10v5 {{1e-6 1e-6} {1e-6 4e-6}} 1 2 5]
    set run [lindex [with_path $bin:$::env(PATH) {lumtas::mismatch::simulate [list $run] 1}] 0]
    failure {lumtas::mismatch::collect $run}
} -match glob -result {*silent/run.log: no 'mismatch end' (no 'mismatch begin' either): the run did not finish}

test mismatch-main-no-ngspice {lumtas mismatch without ngspice returns 1 and names the runs} -body {
    set empty [file join $scratch empty_bin]
    file mkdir $empty
    with_path $empty {
        lumtas::mismatch::main [list --jobs 2 --out [file join $scratch main_missing]]
    }
} -match glob -result 1 \
    -errorOutput "lumtas mismatch: run mismatch_nfet_g5v0d10v5: cannot start ngspice*\nrun mismatch_pfet_g5v0d10v5: cannot start ngspice*"

# --- Real runs: the command, repeatability, the second simulation, the log reader ---

# `lumtas mismatch` on a small grid (L 1 um, W 1 and 4 um; 2 pairs, 3 draws; seed 5), run once:
# its exit code. Its pfet log feeds the log reader's tests below.
set main_out [file join $scratch main]
proc main_run {} {
    global main_code main_out
    if {![info exists main_code]} {
        set saved [list $lumtas::mismatch::grid $lumtas::mismatch::pairs $lumtas::mismatch::draws]
        set lumtas::mismatch::grid {1e-6 {1e-6 4e-6}}
        set lumtas::mismatch::pairs 2
        set lumtas::mismatch::draws 3
        try {
            set main_code [lumtas::mismatch::main [list --jobs 2 --out $main_out --seed 5]]
        } finally {
            lassign $saved lumtas::mismatch::grid lumtas::mismatch::pairs lumtas::mismatch::draws
        }
    }
    return $main_code
}

test mismatch-main {lumtas mismatch on a small grid: both devices, fits with units, CPU a run, a table that reads back} -body {
    set code [main_run]
    set fits [lumtas::mismatch::load [file join $main_out mismatch.csv]]
    list $code [dict keys $fits] [dict keys [dict get $fits nfet_g5v0d10v5]] \
        [file exists [file join $main_out runs mismatch_pfet_g5v0d10v5 .spiceinit]] \
        [string match "*# command: lumtas mismatch --jobs 2 --out * --seed 5\n*# seed: 5;*# ngspice: ngspice-45*# CPU: nfet_g5v0d10v5 * s, pfet_g5v0d10v5 * s*" \
            [text_of [file join $main_out mismatch.csv]]]
} -match glob -result {0 {nfet_g5v0d10v5 pfet_g5v0d10v5} {all 1e-06} 1 1} \
    -output {*nfet_g5v0d10v5   all * mV um * % um*pfet_g5v0d10v5   all * mV um * % um*run mismatch_nfet_g5v0d10v5 * CPU * s, wall * s*run mismatch_pfet_g5v0d10v5 * CPU * s*}

# The pfet runs of one size, W 4 um L 2 um, one pair instance, made once and side by side: the
# direct run (200 draws, seed 2718), the same with 3 draws (seed 2718 again) and with 3 draws
# of seed 2719. Returns name -> dict run, parsed; an error is kept and raised by every test
# that asks.
proc real_runs {} {
    global real real_error
    if {[info exists real_error]} {
        error $real_error
    }
    if {[info exists real]} {
        return $real
    }
    if {[catch {
        set runs {}
        foreach {name draws seed} {direct 200 2718 direct_again 3 2718 direct_other 3 2719} {
            lappend runs [lumtas::mismatch::prepare $::scratch $name pfet_g5v0d10v5 {{2e-6 4e-6}} 1 $draws $seed]
        }
        set real {}
        foreach run [lumtas::mismatch::simulate $runs [lumtas::runner::jobs ""]] {
            set log [dict get $run log]
            dict set real [dict get $run name] [dict create run $run \
                parsed [lumtas::mismatch::parse_log [text_of $log] $log $run]]
        }
    } message]} {
        set real_error "the real runs failed: $message"
        unset -nocomplain real
        error $real_error
    }
    return $real
}

# One quantity of every pair of a run, size after size; the first COUNT pairs if given.
proc values {name key {count end}} {
    set out {}
    foreach size [dict get [real_runs] $name parsed pairs] {
        foreach p $size {
            lappend out [dict get $p $key]
        }
    }
    if {$count ne "end"} {
        set out [lrange $out 0 [expr {$count - 1}]]
    }
    return $out
}

test mismatch-repeat-same-seed {seed 2718 again gives the same numbers: 3 draws equal the direct run's first 3} -body {
    set a [values direct_again vth_a]
    list [llength $a] [expr {$a eq [values direct vth_a 3]}] \
        [expr {[values direct_again vth_b] eq [values direct vth_b 3]}] \
        [expr {[values direct_again dbeta] eq [values direct dbeta 3]}]
} -result {3 1 1 1}

test mismatch-repeat-other-seed {seed 2719 gives other numbers: every threshold differs} -body {
    set differ 0
    foreach x [concat [values direct_again vth_a] [values direct_again vth_b]] \
            y [concat [values direct_other vth_a] [values direct_other vth_b]] {
        if {$x != $y} {
            incr differ
        }
    }
    set differ
} -result 6

test mismatch-draws-differ {every instance draws its own threshold at every draw: no two of 400 are equal} -body {
    set all [concat [values direct vth_a] [values direct vth_b]]
    list [llength $all] [llength [lsort -unique -real $all]]
} -result {400 400}

# Independence over the direct run's 200 pairs: |r(vth_A, vth_B)| under 0.2 (3 sigma of r at
# 200 samples is 0.21), and sigma(dVT) = sqrt(2) sigma(vth_A) within 10 %.
test mismatch-independent {the two devices of a pair draw independently} -body {
    set a [values direct vth_a]
    set b [values direct vth_b]
    set r [lumtas::mismatch::correlation $a $b]
    set ratio [expr {[lumtas::mismatch::sigma_of [values direct dvt]] / [lumtas::mismatch::sigma_of $a] / sqrt(2)}]
    list [expr {abs($r) < 0.2 ? "ok" : "r = $r"}] [near $ratio 1 0.1]
} -result {ok ok}

test mismatch-second-simulation {fitted sigma(dVT) at pfet W 4 um L 2 um against a direct 200-pair run, within 10 %} -body {
    set fits [lumtas::mismatch::load $fixture]
    set fitted [dict get [lumtas::mismatch::sigma $fits pfet_g5v0d10v5 4e-6 2e-6] dvt]
    set run [dict get [real_runs] direct run]
    set row [lindex [dict get [lumtas::mismatch::collect $run] rows] 0]
    set direct [dict get $row sigma_dvt]
    set error [expr {$direct / $fitted - 1}]
    puts [format "    second simulation: direct %.4f mV (%d pairs), fit %.4f mV: %+.1f %%" \
        [expr {$direct * 1e3}] [dict get $row samples] [expr {$fitted * 1e3}] [expr {$error * 100}]]
    list [dict get $row samples] [expr {abs($error) <= 0.10 ? "ok" : "off by [expr {$error * 100}] %"}]
} -match glob -output {*second simulation: direct * mV (200 pairs), fit 6.0688 mV:*} -result {200 ok}

# The log reader on a real log, each case one edit of it.
# The pfet run of `lumtas mismatch` on the small grid: the run and its log's text.
proc small_log {} {
    if {[main_run] != 0} {
        error "lumtas mismatch on the small grid failed"
    }
    set dir [file join $::main_out runs mismatch_pfet_g5v0d10v5]
    set run [dict create name mismatch_pfet_g5v0d10v5 dir $dir device pfet_g5v0d10v5 \
        sizes {{1e-6 1e-6} {1e-6 4e-6}} pairs 2 draws 3 seed 5 log [file join $dir run.log]]
    list $run [text_of [dict get $run log]]
}

proc parse_edited {old new {count 1}} {
    lassign [small_log] run text
    set at [string first $old $text]
    if {$at < 0} {
        error "no '$old' in the log"
    }
    set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    failure {lumtas::mismatch::parse_log $text edited.log $run}
}

test mismatch-log-clean {the clean log reads: 2 sizes of 6 pairs, ngspice-45} -body {
    lassign [small_log] run text
    set parsed [lumtas::mismatch::parse_log $text clean.log $run]
    list [dict get $parsed version] [llength [dict get $parsed pairs]] \
        [llength [lindex [dict get $parsed pairs] 0]] [llength [lindex [dict get $parsed pairs] 1]]
} -result {ngspice-45 2 6 6}

test mismatch-log-garbled-value {a value that is not a number fails with its line} -body {
    lassign [small_log] run text
    regexp {msky130_fd_pr__pfet_g5v0d10v5\[gm\] = (\S+)} $text -> value
    parse_edited "\[gm\] = $value" {[gm] = 1.2.3}
} -match glob -result {edited.log:*: xs01p1a gm is not a number: '1.2.3'}

test mismatch-log-nan {a value nan fails} -body {
    lassign [small_log] run text
    regexp {msky130_fd_pr__pfet_g5v0d10v5\[vth\] = (\S+)} $text -> value
    parse_edited "\[vth\] = $value" {[vth] = nan}
} -match glob -result {edited.log:*: xs01p1a vth is not a number: 'nan'}

test mismatch-log-missing-value {a sample short of one value fails, naming it} -body {
    lassign [small_log] run text
    regexp {(@m\.xs02p2b\.msky130_fd_pr__pfet_g5v0d10v5\[id\] = \S+\n)} $text -> line
    parse_edited $line ""
} -match glob -result {edited.log:*: the sample ending here has no xs02p2b id (23 of 24 values)}

test mismatch-log-repeated-value {a value printed twice in a sample fails} -body {
    lassign [small_log] run text
    regexp {(@m\.xs01p1b\.msky130_fd_pr__pfet_g5v0d10v5\[vth\] = \S+\n)} $text -> line
    parse_edited $line $line$line
} -match glob -result {edited.log:*: xs01p1b vth repeated in sample 1}

test mismatch-log-unparsed {a line it does not understand fails; so does a warning} -body {
    list [parse_edited "\nsample\n" "\nsample\nsomething else\n"] \
        [parse_edited "\nsample\n" "\nsample\nWarning: singular matrix\n"] \
        [parse_edited "\] = " "\] = 0.5 V "]
} -match glob -result {{edited.log:*: unparsed line: 'something else'} {edited.log:*: ngspice says: Warning: singular matrix} {edited.log:*: unparsed line: '@m.xs01p1a*'}}

test mismatch-log-no-end {a log cut before its end fails} -body {
    parse_edited "mismatch end" ""
} -result {edited.log: no 'mismatch end' (3 samples): the run did not finish}

test mismatch-log-short {a log with one sample fewer than the draws fails} -body {
    lassign [small_log] run text
    set first [string first "\nsample\n" $text]
    set second [string first "\nsample\n" $text [expr {$first + 1}]]
    set text [string replace $text $first [expr {$second - 1}] ""]
    failure {lumtas::mismatch::parse_log $text short.log $run}
} -result {short.log: 2 samples, 3 expected}

test mismatch-log-no-version {a log without ngspice's version fails} -body {
    parse_edited "** ngspice-45" "**"
} -result {edited.log: no ngspice version}

test mismatch-log-other-device {a log of another device or draw count fails} -body {
    lassign [small_log] run text
    dict set run device nfet_g5v0d10v5
    list [failure {lumtas::mismatch::parse_log $text other.log $run}] \
        [parse_edited "mismatch begin pfet_g5v0d10v5 3" "mismatch begin pfet_g5v0d10v5 4"]
} -match glob -result {{other.log:*: the log is of pfet_g5v0d10v5 with 3 draws, the run of nfet_g5v0d10v5 with 3} {edited.log:*: the log is of pfet_g5v0d10v5 with 4 draws, the run of pfet_g5v0d10v5 with 3}}

file delete -force $scratch
cleanupTests
