# Figures of the gate benches

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches gates gate_post.tcl]
source $script

# A scratch folder beside the system's temporary files.
close [file tempfile probe]
set scratch [file join [file dirname $probe] lumtas_gate_post_[pid]]
file delete $probe
file mkdir $scratch

# The clean logs are real ngspice runs, each fixture's header saying how it was made.
proc fixture {name} {
    set channel [open [file join $::here cases gates $name.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

# The log with each named measure's value replaced; a name not in it is an error.
proc edited {text changes} {
    dict for {name value} $changes {
        if {![regsub -line -nocase "^(\\s*$name\\s*=\\s*)\\S+" $text "\\1$value" text]} {
            error "no measure $name to edit"
        }
    }
    return $text
}

# The log without the line of one measure.
proc without {text name} {
    if {![regsub -line -nocase "^\\s*$name\\s*=.*\n" $text {} text]} {
        error "no measure $name to take out"
    }
    return $text
}

proc write_log {text} {
    set path [file join $::scratch run.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The printed figures of a log, as a dict.
proc figures {cell text {vdd 3.3}} {
    set figures {}
    foreach line [split [lumtas::gatepost::report $cell [write_log $text] $vdd] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

proc figure {name cell text} {
    dict get [figures $cell $text] $name
}

# The message with which gate_post refuses a log, or a note that it did not.
proc refusal {cell text {vdd 3.3}} {
    if {[catch {lumtas::gatepost::report $cell [write_log $text] $vdd} message]} {
        return $message
    }
    return "accepted: $message"
}

# Runs gate_post.tcl as signoff does, with only the SIGNOFF_* variables given.
# Returns {status CODE stdout TEXT stderr TEXT}.
proc run_script {settings args} {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $settings
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            array unset env SIGNOFF_*
            array set env $saved
            return -options $options $out
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    array unset env SIGNOFF_*
    array set env $saved
    set channel [open $errors r]
    set err [read -nonewline $channel]
    close $channel
    return [dict create status $status stdout $out stderr $err]
}

# A log in a SIGNOFF_DIR of its own.
proc signoff_dir {text} {
    set folder [file join $::scratch signoff_dir]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# --- Clean logs, one a cell (real runs on the stand-in cells) ---

test clean-inv-1 {lt_inv_1: the five figures of a clean run} -body {
    lumtas::gatepost::report lt_inv_1 [write_log [fixture lt_inv_1]] 3.3
} -result [join {
    {level_err_pct = 2.05284e-07}
    {tpd_ns = 0.139398}
    {idd_na = 0.00772424}
    {rf_ratio_max = 0.969476}
    {rf_ratio_min = 0.969476}
} \n]

test clean-inv-4 {lt_inv_4: the five figures of a clean run} -body {
    lumtas::gatepost::report lt_inv_4 [write_log [fixture lt_inv_4]] 3.3
} -result [join {
    {level_err_pct = 2.05284e-07}
    {tpd_ns = 0.092005}
    {idd_na = 0.0308971}
    {rf_ratio_max = 1.08091}
    {rf_ratio_min = 1.08091}
} \n]

test clean-nand2 {lt_nand2_1: the five figures of a clean run} -body {
    lumtas::gatepost::report lt_nand2_1 [write_log [fixture lt_nand2_1]] 3.3
} -result [join {
    {level_err_pct = 0.000393939}
    {tpd_ns = 0.173556}
    {idd_na = 6.32649}
    {rf_ratio_max = 0.910929}
    {rf_ratio_min = 0.899849}
} \n]

test clean-nor2 {lt_nor2_1: the five figures of a clean run} -body {
    lumtas::gatepost::report lt_nor2_1 [write_log [fixture lt_nor2_1]] 3.3
} -result [join {
    {level_err_pct = 0.0006421}
    {tpd_ns = 0.184263}
    {idd_na = 8.17394}
    {rf_ratio_max = 1.03806}
    {rf_ratio_min = 1.01853}
} \n]

test clean-script {the script, run as signoff runs it, prints the five figures} -body {
    set run [run_script [list SIGNOFF_DIR [signoff_dir [fixture lt_nor2_1]] SIGNOFF_VDD 3.3] lt_nor2_1]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result [list 0 [join {
    {level_err_pct = 0.0006421}
    {tpd_ns = 0.184263}
    {idd_na = 8.17394}
    {rf_ratio_max = 1.03806}
    {rf_ratio_min = 1.01853}
} \n] {}]

# --- Just past each limit of the specification ---

test level-low-past-10pct {y of a low vector 10.1 % of vdd above 0 V} -body {
    figure level_err_pct lt_nand2_1 [edited [fixture lt_nand2_1] {y_11 3.333000e-01}]
} -result 10.1

test level-high-past-10pct {y of a high vector 10.1 % of vdd below vdd} -body {
    figure level_err_pct lt_nand2_1 [edited [fixture lt_nand2_1] {y_01 2.966700e+00}]
} -result 10.1

test level-other-vdd {the level is a fraction of SIGNOFF_VDD, not of 3.3 V} -body {
    dict get [figures lt_inv_1 [edited [fixture lt_inv_1] {y_0 2.700000e+00 y_1 0.000000e+00}] 3.0] level_err_pct
} -result 10

test tpd-past-1ns {one delay of 1.001 ns} -body {
    figure tpd_ns lt_nand2_1 [edited [fixture lt_nand2_1] {tphl_b 1.001000e-09}]
} -result 1.001

test idd-past-100na {one vector's current of 100.1 nA} -body {
    figure idd_na lt_nor2_1 [edited [fixture lt_nor2_1] {idd_11 -1.001000e-07}]
} -result 100.1

# --- A worst, least or greatest picked in both orders ---

test tpd-first-greater {tplh_a above tphl_b} -body {
    figure tpd_ns lt_nand2_1 [edited [fixture lt_nand2_1] {tplh_a 9.000000e-10 tphl_b 8.000000e-10}]
} -result 0.9

test tpd-last-greater {tphl_b above tplh_a} -body {
    figure tpd_ns lt_nand2_1 [edited [fixture lt_nand2_1] {tplh_a 8.000000e-10 tphl_b 9.000000e-10}]
} -result 0.9

test level-worst-first {the worst level in the first vector} -body {
    figure level_err_pct lt_nand2_1 [edited [fixture lt_nand2_1] {y_00 3.000000e+00 y_11 1.000000e-01}]
} -result 9.09091

test level-worst-last {the worst level in the last vector} -body {
    figure level_err_pct lt_nand2_1 [edited [fixture lt_nand2_1] {y_00 3.200000e+00 y_11 3.000000e-01}]
} -result 9.09091

test level-above-rail {y above vdd counts as far as y below it} -body {
    figure level_err_pct lt_inv_1 [edited [fixture lt_inv_1] {y_0 3.630000e+00}]
} -result 10

test idd-worst-first {the largest current in the first vector} -body {
    figure idd_na lt_nor2_1 [edited [fixture lt_nor2_1] {idd_00 -9.000000e-08 idd_11 -5.000000e-08}]
} -result 90

test idd-worst-last {the largest current in the last vector} -body {
    figure idd_na lt_nor2_1 [edited [fixture lt_nor2_1] {idd_00 -5.000000e-08 idd_11 -9.000000e-08}]
} -result 90

test idd-either-sign {a current into the supply counts by its size} -body {
    figure idd_na lt_nor2_1 [edited [fixture lt_nor2_1] {idd_01 -5.000000e-08 idd_10 9.000000e-08}]
} -result 90

test rf-a-greater {input a has the greater tplh/tphl} -body {
    set figures [figures lt_nand2_1 [edited [fixture lt_nand2_1] {
        tplh_a 3.000000e-10 tphl_a 1.500000e-10 tplh_b 1.000000e-10 tphl_b 2.000000e-10}]]
    list [dict get $figures rf_ratio_max] [dict get $figures rf_ratio_min]
} -result {2 0.5}

test rf-b-greater {input b has the greater tplh/tphl} -body {
    set figures [figures lt_nand2_1 [edited [fixture lt_nand2_1] {
        tplh_a 1.000000e-10 tphl_a 2.000000e-10 tplh_b 3.000000e-10 tphl_b 1.500000e-10}]]
    list [dict get $figures rf_ratio_max] [dict get $figures rf_ratio_min]
} -result {2 0.5}

# --- Missing, failed or garbled inputs: each must stop it ---

test log-missing {no log} -body {
    lumtas::gatepost::report lt_inv_1 [file join $scratch no_such_dir run.log] 3.3
} -returnCodes error -match glob -result {*no_such_dir/run.log: no such log}

test measure-missing {a log without tplh_b} -body {
    refusal lt_nand2_1 [without [fixture lt_nand2_1] tplh_b]
} -match glob -result {*/run.log: measure tplh_b is missing}

test measure-missing-wrong-cell {an inverter's log read as a nand2's} -body {
    refusal lt_nand2_1 [fixture lt_inv_1]
} -match glob -result {*/run.log: measure y_00 is missing}

test measure-failed {a real run whose delay measures fail (Y never falls): the delay figures fail} -body {
    set figures [figures lt_nand2_1 [fixture lt_nand2_1_no_pulldown]]
    list [dict get $figures tpd_ns] [dict get $figures rf_ratio_max] [dict get $figures rf_ratio_min] \
        [expr {[dict get $figures level_err_pct] > 10}]
} -result {failed failed failed 1}

test measure-failed-word {a delay printed as "= failed": the delay figures fail} -body {
    set figures [figures lt_nor2_1 [edited [fixture lt_nor2_1] {tphl_b failed}]]
    list [dict get $figures tpd_ns] [dict get $figures rf_ratio_max] [dict get $figures rf_ratio_min]
} -result {failed failed failed}

test measure-failed-level {a level measure printed as "= failed" stops it} -body {
    refusal lt_nor2_1 [edited [fixture lt_nor2_1] {y_01 failed}]
} -match glob -result {*/run.log: measure y_01 failed}

test measure-failed-current {a current measure printed as "= failed" stops it} -body {
    refusal lt_inv_4 [edited [fixture lt_inv_4] {idd_1 failed}]
} -match glob -result {*/run.log: measure idd_1 failed}

test measure-repeated {a measure printed twice} -body {
    refusal lt_inv_1 "[fixture lt_inv_1]\ntphl_a              =  2.000000e-10\n"
} -match glob -result {*/run.log: measure tphl_a is printed 2 times}

test measure-garbled {a letter O in place of a zero} -body {
    refusal lt_nand2_1 [edited [fixture lt_nand2_1] {idd_10 -7.44O338e-12}]
} -match glob -result {*/run.log: measure idd_10 is not a number: '-7.44O338e-12'}

test measure-nan {nan is not a number} -body {
    refusal lt_nand2_1 [edited [fixture lt_nand2_1] {y_10 nan}]
} -match glob -result {*/run.log: measure y_10 is not a number: 'nan'}

test delay-zero {a delay of 0 s} -body {
    refusal lt_inv_1 [edited [fixture lt_inv_1] {tplh_a 0.000000e+00}]
} -match glob -result {*/run.log: measure tplh_a is 0.0 s, not a positive delay}

test delay-negative {a delay below 0 s} -body {
    refusal lt_nor2_1 [edited [fixture lt_nor2_1] {tphl_a -1.000000e-11}]
} -match glob -result {*/run.log: measure tphl_a is -1e-11 s, not a positive delay}

test cell-unknown {a cell that gate_post does not know} -body {
    refusal lt_nand3_1 [fixture lt_nand2_1]
} -match glob -result {unknown cell 'lt_nand3_1'*}

test vdd-zero {SIGNOFF_VDD of 0 V} -body {
    refusal lt_inv_1 [fixture lt_inv_1] 0
} -result {SIGNOFF_VDD is '0', not a positive number of volts}

test vdd-negative {SIGNOFF_VDD below 0 V} -body {
    refusal lt_inv_1 [fixture lt_inv_1] -3.3
} -result {SIGNOFF_VDD is '-3.3', not a positive number of volts}

test vdd-garbled {SIGNOFF_VDD that is no number} -body {
    refusal lt_inv_1 [fixture lt_inv_1] 3.3V
} -result {SIGNOFF_VDD is '3.3V', not a positive number of volts}

test vdd-empty {SIGNOFF_VDD empty} -body {
    refusal lt_inv_1 [fixture lt_inv_1] {}
} -result {SIGNOFF_VDD is '', not a positive number of volts}

# --- The script's exit status and messages ---

test script-vdd-missing {no SIGNOFF_VDD: exit 1, and a message} -body {
    set run [run_script [list SIGNOFF_DIR [signoff_dir [fixture lt_inv_1]]] lt_inv_1]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {gate_post: SIGNOFF_VDD is not set}}

test script-dir-missing {no SIGNOFF_DIR: exit 1, and a message} -body {
    set run [run_script {SIGNOFF_VDD 3.3} lt_inv_1]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {gate_post: SIGNOFF_DIR is not set}}

test script-log-missing {a SIGNOFF_DIR without run.log: exit 1, naming the file} -body {
    set folder [file join $scratch empty_dir]
    file mkdir $folder
    set run [run_script [list SIGNOFF_DIR $folder SIGNOFF_VDD 3.3] lt_inv_1]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {gate_post: *empty_dir/run.log: no such log}}

test script-delay-failed {failed delays: exit 0, the delay figures printed as failed} -body {
    set run [run_script [list SIGNOFF_DIR [signoff_dir [fixture lt_nand2_1_no_pulldown]] SIGNOFF_VDD 3.3] lt_nand2_1]
    list [dict get $run status] [regexp -line {^tpd_ns = failed$} [dict get $run stdout]] [dict get $run stderr]
} -result {0 1 {}}

test script-level-failed {a failed level measure: exit 1, naming the file and the measure} -body {
    set run [run_script [list SIGNOFF_DIR [signoff_dir [edited [fixture lt_inv_1] {y_0 failed}]] SIGNOFF_VDD 3.3] lt_inv_1]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {gate_post: *signoff_dir/run.log: measure y_0 failed}}

test script-usage {no cell: exit 2, and the usage} -body {
    set run [run_script {SIGNOFF_VDD 3.3} ]
    list [dict get $run status] [dict get $run stderr]
} -result {2 {usage: tclsh benches/gates/gate_post.tcl CELL}}

file delete -force $scratch
cleanupTests
