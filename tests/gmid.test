# gm/ID sweeps, tables and lookups

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
source [file join $root lib lumtas gmid.tcl]

# Fixtures cut from a run of `lumtas gmid` by tests/cases/gmid/cut.sh (VGS sweeps at -40 and
# 27 C, L 0.5 and 1 um, VGS up to 1.5 V).
set fixtures [file join $here cases gmid]
set nfet [file join $fixtures nfet_g5v0d10v5_tt.csv]
set pfet [file join $fixtures pfet_g5v0d10v5_tt.csv]
set scratch [file join $root build test gmid]
file delete -force $scratch
file mkdir $scratch

# "ok" when $value is within $fraction of $expected (relative), else both figures.
proc within {value expected fraction} {
    set difference [expr {($value - $expected) / $expected}]
    if {abs($difference) <= $fraction} {
        return ok
    }
    return [format "%.6g, expected %.6g (%+.3g %%)" $value $expected [expr {100 * $difference}]]
}

# The error message and its code's first three words, of a script that must fail.
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The nfet fixture written to the scratch folder as NAME after `string map $map` on its text.
proc variant {name map} {
    spill [file join $::scratch $name] [string map $map [slurp $::nfet]]
}

# The fixture's line number of the first line starting with $start.
proc line_of {start} {
    set number 0
    foreach line [split [slurp $::nfet] \n] {
        incr number
        if {[string first $start $line] == 0} {
            return $number
        }
    }
    error "no line starts with '$start'"
}

# One row of the nfet fixture as a dict of its columns (SI where the table holds SI).
proc row_of {start} {
    set fields [split [lindex [split [slurp $::nfet] \n] [expr {[line_of $start] - 1}]] ,]
    lassign $fields sweep temp L vds vgs id_w gm_id gds_id vdsat cgg_w vth
    dict create vds $vds vgs $vgs id_w $id_w gm_id $gm_id gds_id $gds_id vdsat $vdsat \
        cgg_w $cgg_w vth $vth
}

set T [lumtas::gmid::load $nfet]

# --- load ---

test gmid-load-axes {the fixture's axes and sweeps, SI inside} -body {
    list [dict get $T temps] [dict get $T lengths] \
        [llength [dict get $T vgs {27 1e-06} vgs]] \
        [llength [dict get $T vds {27 1e-06 1} vds]]
} -result {{-40 27} {5e-07 1e-06} 151 144}

test gmid-load-missing-file {a missing table fails, naming it} -body {
    failure {lumtas::gmid::load [file join $scratch no_such_table.csv]}
} -match glob -result {{LUMTAS GMID FILE} {*no_such_table.csv: no such table*}}

test gmid-load-garbled-field {a field that is not a number fails, naming file, line and column} -body {
    set start "vgs,27,1,1.65,0.9,"
    set row [row_of $start]
    set path [variant garbled.csv [list "$start[dict get $row id_w],[dict get $row gm_id]," "$start[dict get $row id_w],1.2.3,"]]
    failure {lumtas::gmid::load $path}
} -match glob -result [list {LUMTAS GMID ROW} "*garbled.csv:[line_of {vgs,27,1,1.65,0.9,}]: gm_id_per_V is '1.2.3', not a number"]

test gmid-load-nan {a field written as nan fails} -body {
    set start "vgs,-40,1,1.65,1,"
    set row [row_of $start]
    set path [variant nan.csv [list "$start[dict get $row id_w]," "${start}nan,"]]
    failure {lumtas::gmid::load $path}
} -match glob -result [list {LUMTAS GMID ROW} "*nan.csv:[line_of {vgs,-40,1,1.65,1,}]: id_w_A_per_m is 'nan', not a number"]

test gmid-load-short-row {a row with a field too few fails, naming its line} -body {
    set start "vgs,-40,0.5,1.65,0.5,"
    set path [variant short.csv [list $start "vgs,-40,0.5,0.5,"]]
    failure {lumtas::gmid::load $path}
} -match glob -result [list {LUMTAS GMID ROW} "*short.csv:[line_of {vgs,-40,0.5,1.65,0.5,}]: 10 fields, the header has 11"]

test gmid-load-missing-column {a header without vdsat_V fails, naming the column} -body {
    set path [variant no_vdsat.csv {vdsat_V cgg_F}]
    failure {lumtas::gmid::load $path}
} -match glob -result {{LUMTAS GMID COLUMN} {*no_vdsat.csv:*: column 'vdsat_V' is missing*}}

test gmid-load-bad-sweep {a sweep other than vgs or vds fails} -body {
    set path [variant sweep.csv [list "\nvds,27,1,0.025," "\nvgz,27,1,0.025,"]]
    failure {lumtas::gmid::load $path}
} -match glob -result {{LUMTAS GMID ROW} {*sweep.csv:*: sweep is 'vgz', not vgs or vds}}

test gmid-load-not-rising {two rows out of order fail} -body {
    set a "vgs,27,1,1.65,0.5,"
    set b "vgs,27,1,1.65,0.51,"
    set lines [split [slurp $nfet] \n]
    set i [expr {[line_of $a] - 1}]
    set lines [lreplace $lines $i [expr {$i + 1}] [lindex $lines [expr {$i + 1}]] [lindex $lines $i]]
    set path [spill [file join $scratch swapped.csv] [join $lines \n]]
    failure {lumtas::gmid::load $path}
} -match glob -result [list {LUMTAS GMID ROW} "*swapped.csv:[expr {[line_of {vgs,27,1,1.65,0.5,}] + 1}]: vgs 0.5 V does not rise*"]

test gmid-load-no-header {a table of comments alone fails} -body {
    set path [spill [file join $scratch empty.csv] "# nothing\n"]
    failure {lumtas::gmid::load $path}
} -match glob -result {{LUMTAS GMID COLUMN} {*empty.csv: no header line}}

test gmid-load-missing-curve {a temperature and L without their VGS sweep fail} -body {
    set lines [lsearch -all -inline -not -glob [split [slurp $nfet] \n] "vgs,-40,1,*"]
    set path [spill [file join $scratch hole.csv] [join $lines \n]]
    failure {lumtas::gmid::load $path}
} -match glob -result {{LUMTAS GMID ROW} {*hole.csv: no VGS sweep at -40 C, L 1 um}}

test gmid-load-id-not-positive {an ID/W of zero fails} -body {
    set start "vgs,27,1,1.65,0.3,"
    set row [row_of $start]
    set path [variant zero.csv [list "$start[dict get $row id_w]," "${start}0,"]]
    failure {lumtas::gmid::load $path}
} -match glob -result {{LUMTAS GMID ROW} {*zero.csv:*: id_w_A_per_m, gm_id_per_V and L_um must be positive}}

# --- at_vgs ---

test gmid-at-vgs-grid {on a grid point, at_vgs gives the table's row} -body {
    set p [lumtas::gmid::at_vgs $T 27 1e-6 0.9]
    set r [row_of "vgs,27,1,1.65,0.9,"]
    lmap q {id_w gm_id gds_id vdsat cgg_w vth} {within [dict get $p $q] [dict get $r $q] 1e-12}
} -result {ok ok ok ok ok ok}

test gmid-at-vgs-bracket {between two points, ID/W geometric and the rest linear, near either end} -body {
    set a [row_of "vgs,27,1,1.65,0.9,"]
    set b [row_of "vgs,27,1,1.65,0.91,"]
    set out {}
    foreach vgs {0.9025 0.9075} f {0.25 0.75} {
        set p [lumtas::gmid::at_vgs $T 27 1e-6 $vgs]
        lappend out [within [dict get $p id_w] [expr {[dict get $a id_w] ** (1 - $f) * [dict get $b id_w] ** $f}] 1e-9] \
            [within [dict get $p gm_id] [expr {[dict get $a gm_id] + $f * ([dict get $b gm_id] - [dict get $a gm_id])}] 1e-9]
    }
    set out
} -result {ok ok ok ok}

test gmid-at-vgs-ends {both ends of the sweep are in it} -body {
    list [dict get [lumtas::gmid::at_vgs $T 27 1e-6 0] vgs] [dict get [lumtas::gmid::at_vgs $T 27 1e-6 1.5] vgs]
} -result {0.0 1.5}

test gmid-at-vgs-below {a VGS just below the sweep fails, naming it and the span} -body {
    failure {lumtas::gmid::at_vgs $T 27 1e-6 -0.001}
} -match glob -result {{LUMTAS GMID SPAN} {at_vgs: VGS -0.001 V is outside *nfet_g5v0d10v5_tt.csv at 27 C, L 1 um: its sweep runs from 0 to 1.5 V}}

test gmid-at-vgs-above {a VGS just above the sweep fails} -body {
    failure {lumtas::gmid::at_vgs $T 27 1e-6 1.501}
} -match glob -result {{LUMTAS GMID SPAN} {at_vgs: VGS 1.501 V is outside *: its sweep runs from 0 to 1.5 V}}

test gmid-at-vgs-not-a-number {a VGS that is not a number fails} -body {
    failure {lumtas::gmid::at_vgs $T 27 1e-6 0.9V}
} -result {{LUMTAS GMID NUMBER} {VGS is '0.9V', not a finite number of V}}

# --- axes ---

test gmid-axis-temperature {a temperature in the table, or within a part in a million, is found} -body {
    list [dict get [lumtas::gmid::at_vgs $T -40 1e-6 0.9] vgs] [dict get [lumtas::gmid::at_vgs $T 27.00001 1e-6 0.9] vgs]
} -result {0.9 0.9}

test gmid-axis-temperature-missing {a temperature not in the table fails, listing its temperatures} -body {
    list [failure {lumtas::gmid::at_gmid $T 125 1e-6 12}] [lindex [failure {lumtas::gmid::at_vgs $T 27.001 1e-6 0.9}] 0]
} -match glob -result {{{LUMTAS GMID AXIS} {at_gmid: temperature 125 C is not in *: its temperatures are -40, 27 C}} {LUMTAS GMID AXIS}}

test gmid-axis-length {both lengths are found, each giving its own curve} -body {
    set a [lumtas::gmid::at_vgs $T 27 0.5e-6 0.9]
    set b [lumtas::gmid::at_vgs $T 27 1.0000001e-6 0.9]
    expr {[dict get $a id_w] > [dict get $b id_w]}
} -result 1

test gmid-axis-length-missing {an L not in the table fails: no interpolation between lengths} -body {
    list [failure {lumtas::gmid::at_gmid $T 27 0.8e-6 12}] [lindex [failure {lumtas::gmid::at_gmid $T 27 1.01e-6 12}] 0]
} -match glob -result {{{LUMTAS GMID AXIS} {at_gmid: L 0.8 um is not in *: its lengths are 0.5, 1 um (no interpolation between lengths)}} {LUMTAS GMID AXIS}}

# --- at_gmid ---

test gmid-at-gmid-grid {on a grid point's gm/ID, at_gmid gives that row's VGS and ID/W} -body {
    set r [row_of "vgs,27,1,1.65,1,"]
    set p [lumtas::gmid::at_gmid $T 27 1e-6 [dict get $r gm_id]]
    list [within [dict get $p vgs] 1.0 1e-9] [within [dict get $p id_w] [dict get $r id_w] 1e-9]
} -result {ok ok}

test gmid-at-gmid-falls {a higher gm/ID gives a lower VGS and ID/W} -body {
    set a [lumtas::gmid::at_gmid $T 27 1e-6 10]
    set b [lumtas::gmid::at_gmid $T 27 1e-6 15]
    list [expr {[dict get $b vgs] < [dict get $a vgs]}] [expr {[dict get $b id_w] < [dict get $a id_w]}] \
        [within [dict get $a gm_id] 10 1e-12] [within [dict get $b gm_id] 15 1e-12]
} -result {1 1 ok ok}

# The span of the branch at 27 C, L 1 um: its peak and its end (the cut's last VGS, 1.5 V).
set curve [dict get $T vgs {27 1e-06}]
set branch [lumtas::gmid::Branch $curve]
set top [lindex [dict get $curve gm_id] $branch]
set bottom [lindex [dict get $curve gm_id] end]

test gmid-at-gmid-span-ends {the peak and the end of the branch are in the span} -body {
    list [within [dict get [lumtas::gmid::at_gmid $T 27 1e-6 $top] vgs] [lindex [dict get $curve vgs] $branch] 1e-12] \
        [within [dict get [lumtas::gmid::at_gmid $T 27 1e-6 $bottom] vgs] 1.5 1e-12]
} -result {ok ok}

test gmid-at-gmid-above {a gm/ID just above the branch's peak fails, naming it and the span} -body {
    failure {lumtas::gmid::at_gmid $T 27 1e-6 [expr {$top * 1.000001}]}
} -match glob -result {{LUMTAS GMID SPAN} {at_gmid: gm/ID 18.* /V is outside *nfet_g5v0d10v5_tt.csv at 27 C, L 1 um: its branch above the last gm/ID peak (VGS 0.* to 1.5 V) runs from 18.* down to 2.* /V}}

test gmid-at-gmid-below {a gm/ID just below the branch's end fails} -body {
    lindex [failure {lumtas::gmid::at_gmid $T 27 1e-6 [expr {$bottom * 0.999999}]}] 0
} -result {LUMTAS GMID SPAN}

test gmid-at-gmid-weak-inversion {in weak inversion the fixture's gm/ID falls and rises: the branch starts above} -body {
    # nfet tt, 27 C, L 1 um: gm/ID at VGS 0 is below the peak, and higher than at some VGS between.
    set g [dict get $curve gm_id]
    set least [lindex [lsort -real [lrange $g 0 $branch]] 0]
    list [expr {$branch > 0}] [expr {$least < [lindex $g 0]}] [expr {[lindex $g 0] < $top}] \
        [expr {[dict get [lumtas::gmid::at_gmid $T 27 1e-6 [lindex $g 0]] vgs] > [lindex [dict get $curve vgs] $branch]}]
} -result {1 1 1 1}

# A table of one VGS sweep with the given gm/ID at VGS 0, 0.1, ... V (27 C, L 1 um).
proc synthetic {name gm_ids} {
    set lines [list [join [dict keys $::lumtas::gmid::columns] ,]]
    set vgs 0.0
    foreach g $gm_ids {
        lappend lines [format "vgs,27,1,1.65,%.3g,%g,%g,0.05,0.1,1e-9,0.8" $vgs [expr {exp(10 * $vgs)}] $g]
        set vgs [expr {$vgs + 0.1}]
    }
    lumtas::gmid::load [spill [file join $::scratch $name] [join $lines \n]\n]
}

test gmid-branch-last-peak-lower {the branch starts at the last peak when the greatest gm/ID is before it} -body {
    set t [synthetic first_greater.csv {20 25 22 24 10 5}]
    list [format %.6f [dict get [lumtas::gmid::at_gmid $t 27 1e-6 23] vgs]] \
        [lindex [failure {lumtas::gmid::at_gmid $t 27 1e-6 24.5}] 1]
} -match glob -result {0.307143 {at_gmid: gm/ID 24.5 /V is outside *: its branch above the last gm/ID peak (VGS 0.3 to 0.5 V) runs from 24 down to 5 /V}}

test gmid-branch-last-peak-greater {the branch starts at the last peak when it is the greatest} -body {
    set t [synthetic last_greater.csv {20 24 22 25 10 5}]
    list [format %.6f [dict get [lumtas::gmid::at_gmid $t 27 1e-6 23] vgs]] \
        [format %.6f [dict get [lumtas::gmid::at_gmid $t 27 1e-6 24.5] vgs]]
} -result {0.313333 0.303333}

test gmid-branch-bracket {a gm/ID near either end of an interval picks that interval} -body {
    set t [synthetic bracket.csv {30 20 10 5}]
    lmap g {19 11 9} {format %.4f [dict get [lumtas::gmid::at_gmid $t 27 1e-6 $g] vgs]}
} -result {0.1100 0.1900 0.2200}

# --- second simulation ---

test gmid-sim-nfet {nfet tt, 27 C, L 1 um, W 10 um, gm/ID 12 /V: ID against a direct .op within 1 %} -body {
    set p [lumtas::gmid::at_gmid $T 27 1e-6 12]
    set op [lumtas::gmid::operating_point nfet_g5v0d10v5 tt 27 1e-6 10e-6 [dict get $p vgs] 1.65 [file join $scratch op_nfet]]
    list [within [dict get $p id_w] [dict get $op id_w] 0.01] \
        [within 12 [expr {[dict get $op gm] / [dict get $op id]}] 0.01]
} -result {ok ok}

test gmid-sim-pfet {pfet tt, 27 C, L 1 um, W 10 um, gm/ID 12 /V: magnitudes against a direct .op within 1 %} -body {
    set t [lumtas::gmid::load $pfet]
    set p [lumtas::gmid::at_gmid $t 27 1e-6 12]
    set op [lumtas::gmid::operating_point pfet_g5v0d10v5 tt 27 1e-6 10e-6 [dict get $p vgs] 1.65 [file join $scratch op_pfet]]
    list [within [dict get $p id_w] [dict get $op id_w] 0.01] \
        [within 12 [expr {[dict get $op gm] / [dict get $op id]}] 0.01]
} -result {ok ok}

# --- runs ---

# A small plan: one temperature and length, a few points a sweep.
set full_plan $lumtas::gmid::plan
set small_plan {
    W 10 lengths {1} temps {27} vds 1.65 vgs_stop 1.5 vgs_step 0.3
    vds_start 0.5 vds_stop 3.5 vds_step 1.5 vgsd_start 1 vgsd_stop 2 vgsd_step 1
}
set small_runs {{nfet_g5v0d10v5_tt nfet_g5v0d10v5 tt} {pfet_g5v0d10v5_tt pfet_g5v0d10v5 tt}}

test gmid-deck {the decks have no token left; the PMOS is swept negative} -body {
    set models [lumtas::gmid::Models]
    set n [lumtas::gmid::deck nfet_g5v0d10v5 tt $models]
    set p [lumtas::gmid::deck pfet_g5v0d10v5 ss $models]
    list [regexp -line {^[^*].*@[A-Z0-9_]+@} $n$p] [regexp -line {^\s*dc VG 0 3\.6 0\.01$} $n] \
        [regexp -line {^\s*dc VG 0 -3\.6 -0\.01$} $p] [regexp -line {^\.lib \S+sky130\.lib\.spice ss$} $p] \
        [regexp -line {^\s*foreach l 0\.5 0\.8 1 2 4$} $n] [regexp -line {^\s*foreach t -40 27 125$} $n]
} -result {0 1 1 1 1 1}

test gmid-run-real {two runs at once on a small plan: one thread each, every point read, a table that loads} -setup {
    set lumtas::gmid::plan $small_plan
} -body {
    set out [file join $scratch real]
    set results [lumtas::gmid::run_all $small_runs 2 $out [lumtas::gmid::Models]]
    set n [dict get $results nfet_g5v0d10v5_tt]
    set p [dict get $results pfet_g5v0d10v5_tt]
    set table [spill [file join $out nfet.csv] \
        [lumtas::gmid::Table nfet_g5v0d10v5 tt [lumtas::gmid::Models] test [dict get $n lines]]]
    set t [lumtas::gmid::load $table]
    # The point at VGS 0.9 V against the fixture's, cut from the full run.
    set full [row_of "vgs,27,1,1.65,0.9,"]
    list [dict exists $n error] [dict exists $p error] \
        [string trim [slurp [file join $out runs nfet_g5v0d10v5_tt .spiceinit]]] \
        [llength [dict get $n lines]] [llength [dict get $p lines]] \
        [expr {[dict get $n cpu] > 0}] \
        [within [dict get [lumtas::gmid::at_vgs $t 27 1e-6 0.9] id_w] [dict get $full id_w] 1e-5] \
        [lindex [split [lindex [dict get $p lines] 1] ,] 4]
} -cleanup {
    set lumtas::gmid::plan $full_plan
} -result {0 0 {set num_threads=1} 12 12 1 ok 0.3}

# A stand-in for ngspice in its own folder, first on PATH while a test runs: $body is its bash.
proc stand_in {name body} {
    set dir [file join $::scratch $name bin]
    file mkdir $dir
    set script [spill [file join $dir ngspice] "#!/usr/bin/env bash\n$body\n"]
    file attributes $script -permissions 0755
    return $dir
}

# Runs $script with $dir first on PATH.
proc with_path {dir script} {
    set old $::env(PATH)
    set ::env(PATH) $dir:$old
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $old
    }
}

# The results of the small plan's two runs with the stand-in $name.
proc stand_in_runs {name body} {
    set bin [stand_in $name $body]
    set lumtas::gmid::plan $::small_plan
    try {
        with_path $bin {
            lumtas::gmid::run_all $::small_runs 2 [file join $::scratch $name out] [lumtas::gmid::Models]
        }
    } finally {
        set lumtas::gmid::plan $::full_plan
    }
}

test gmid-run-exit-status {a run whose ngspice exits non-zero is an error naming the run} -body {
    set r [stand_in_runs exit3 {echo "gmid sweep done"; exit 3}]
    list [string match "run nfet_g5v0d10v5_tt: ngspice exited with status 3*" [dict get $r nfet_g5v0d10v5_tt error]] \
        [string match "run pfet_g5v0d10v5_tt: ngspice exited with status 3*" [dict get $r pfet_g5v0d10v5_tt error]]
} -result {1 1}

test gmid-run-no-output {a run that ends well but writes no table file is an error naming run and file} -body {
    set r [stand_in_runs silent {echo "gmid sweep done"}]
    dict get $r nfet_g5v0d10v5_tt error
} -match glob -result {run nfet_g5v0d10v5_tt: vgs_t27_l1.txt: missing (see *run.log)}

test gmid-run-unfinished {a run whose deck did not reach its end is an error} -body {
    set r [stand_in_runs unfinished {exit 0}]
    dict get $r nfet_g5v0d10v5_tt error
} -match glob -result {run nfet_g5v0d10v5_tt: *run.log: the deck did not reach its end (no 'gmid sweep done')}

test gmid-run-garbled {a garbled line of a run's output is an error naming run, file and line} -body {
    set header " v-sweep v(g) v(d)"
    foreach q {id gm gds vdsat cgg vth} {
        append header " @m.xm1.msky130_fd_pr__nfet_g5v0d10v5\[$q\]"
    }
    set r [stand_in_runs garbled [string map [list HEADER $header] {
        printf '%s\n' "HEADER" " 0 0 1.65 1e-12 2e-11 1e-13 0.04 1e-14 0.8" " 0.3 0.3 1.65 1e-1O 2e-9 1e-11 0.04 1e-14 0.8" > vgs_t27_l1.txt
        echo "gmid sweep done"}]]
    dict get $r nfet_g5v0d10v5_tt error
} -result {run nfet_g5v0d10v5_tt: vgs_t27_l1.txt:3: id is '1e-1O', not a number}

test gmid-run-nan {a nan in a run's output is an error naming run, file and line} -body {
    set header " v-sweep v(g) v(d)"
    foreach q {id gm gds vdsat cgg vth} {
        append header " @m.xm1.msky130_fd_pr__nfet_g5v0d10v5\[$q\]"
    }
    set r [stand_in_runs nan [string map [list HEADER $header] {
        printf '%s\n' "HEADER" " 0 0 1.65 1e-12 nan 1e-13 0.04 1e-14 0.8" > vgs_t27_l1.txt
        echo "gmid sweep done"}]]
    dict get $r nfet_g5v0d10v5_tt error
} -result {run nfet_g5v0d10v5_tt: vgs_t27_l1.txt:2: gm is 'nan', not a number}

test gmid-run-id-zero {a point with ID of zero in a run's output is an error naming run, file and line} -body {
    set header " v-sweep v(g) v(d)"
    foreach q {id gm gds vdsat cgg vth} {
        append header " @m.xm1.msky130_fd_pr__nfet_g5v0d10v5\[$q\]"
    }
    set r [stand_in_runs id_zero [string map [list HEADER $header] {
        printf '%s\n' "HEADER" " 0 0 1.65 0 2e-11 1e-13 0.04 1e-14 0.8" > vgs_t27_l1.txt
        echo "gmid sweep done"}]]
    dict get $r nfet_g5v0d10v5_tt error
} -result {run nfet_g5v0d10v5_tt: vgs_t27_l1.txt:2: ID is 0 A and gm 2e-11 S: both must be positive}

test gmid-run-error-line {an error line in a run's log is an error naming the run} -body {
    set r [stand_in_runs error_line {echo "Error: no such vector"; echo "gmid sweep done"}]
    dict get $r nfet_g5v0d10v5_tt error
} -match glob -result {run nfet_g5v0d10v5_tt: *run.log: Error: no such vector}

test gmid-run-short {a run's output with points missing is an error naming run and file} -body {
    set header " v-sweep v(g) v(d)"
    foreach q {id gm gds vdsat cgg vth} {
        append header " @m.xm1.msky130_fd_pr__nfet_g5v0d10v5\[$q\]"
    }
    set r [stand_in_runs short [string map [list HEADER $header] {
        printf '%s\n' "HEADER" " 0 0 1.65 1e-12 2e-11 1e-13 0.04 1e-14 0.8" > vgs_t27_l1.txt
        echo "gmid sweep done"}]]
    dict get $r nfet_g5v0d10v5_tt error
} -result {run nfet_g5v0d10v5_tt: vgs_t27_l1.txt: 1 points, the plan has 6}

test gmid-run-no-ngspice {without ngspice on PATH each run fails, naming itself} -body {
    # PATH holds an empty folder alone.
    set bin [stand_in none {exit 0}]
    file delete [file join $bin ngspice]
    set old $::env(PATH)
    set ::env(PATH) $bin
    set lumtas::gmid::plan $small_plan
    try {
        set r [lumtas::gmid::run_all $small_runs 1 [file join $scratch none out] [lumtas::gmid::Models]]
    } finally {
        set ::env(PATH) $old
        set lumtas::gmid::plan $full_plan
    }
    list [dict get $r nfet_g5v0d10v5_tt error] [dict get $r pfet_g5v0d10v5_tt error]
} -result {{run nfet_g5v0d10v5_tt: cannot start ngspice: not on PATH} {run pfet_g5v0d10v5_tt: cannot start ngspice: not on PATH}}

# --- main and its options ---

test gmid-main-failing-runs {lumtas gmid returns 1 when runs fail, prints each, writes no table} -body {
    set bin [stand_in main_fails {[ "$1" = --version ] && { echo "ngspice-45 : stand-in"; exit 0; }; exit 2}]
    set out [file join $scratch main_fails out]
    with_path $bin {
        set code [lumtas::gmid::main [list --jobs 2 --out $out]]
    }
    list $code [llength [glob -nocomplain -directory $out *.csv]] [file exists [file join $out stamp.txt]]
} -match glob -output {*nfet_g5v0d10v5_tt * FAILED: run nfet_g5v0d10v5_tt: ngspice exited with status 2*pfet_g5v0d10v5_fs * FAILED*total * (10 runs, 2 at once, 10 failed)*} -result {1 0 1}

test gmid-main-usage {an unknown option or a missing value fails with the usage} -body {
    list [lumtas::gmid::main {--frobnicate 2}] [lumtas::gmid::main {--jobs}]
} -errorOutput "lumtas gmid: usage: lumtas gmid \[--jobs N\] \[--out DIR\]\nlumtas gmid: usage: lumtas gmid \[--jobs N\] \[--out DIR\]\n" -result {1 1}

test gmid-main-jobs-zero {--jobs 0 fails} -body {
    lumtas::gmid::main {--jobs 0}
} -errorOutput "lumtas gmid: --jobs is '0', not a positive whole number\n" -result 1

test gmid-models-unset {without PDK_ROOT the models are an error} -setup {
    set old $env(PDK_ROOT)
} -body {
    unset env(PDK_ROOT)
    lindex [failure {lumtas::gmid::Models}] 0
} -cleanup {
    set env(PDK_ROOT) $old
} -result {LUMTAS GMID MODELS}

cleanupTests
