# Tests of lumtas opoint and lumtas help, run as a user runs them (hand figures: README)

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set lumtas [file join $root bin lumtas]

# Runs bin/lumtas from the project's root; returns {exit-code stdout+stderr}.
proc lumtas {args} {
    set here [pwd]
    cd $::root
    set code [catch {exec tclsh $::lumtas {*}$args 2>@1} out options]
    cd $here
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status 1}
        regsub {\n?child process exited abnormally$} $out {} out
        return [list $status $out]
    }
    return [list 0 $out]
}

test opoint-cli-figures {lumtas opoint on the paper's point prints the hand-calculated figures} -body {
    lassign [lumtas opoint specs/opoint_paper.tcl] code out
    list $code \
        [regexp {gain G\s+16\.39\M} $out] \
        [regexp {dt_IN,max\s+1\.539 ns\M} $out] \
        [regexp {t_MSUS\s+25\.9 ns\M} $out] \
        [regexp {t_MIN\s+51\.7 ns\M} $out] \
        [regexp {f_MAX\s+19\.3 MHz\M} $out]
} -result {0 1 1 1 1 1}

test opoint-cli-compared {the paper's 1575 ps stands beside the computed limit, marked as compared} -body {
    lassign [lumtas opoint specs/opoint_paper.tcl] code out
    regexp -line {^.*dt_IN,max\s+1\.539 ns\s+compared: the TDA paper prints 1575 ps.*used for nothing$} $out
} -result 1

test opoint-cli-compared-other-units {the paper's point written with other suffixes is still the paper's} -body {
    lassign [lumtas opoint tests/cases/opoint/paper_other_units.tcl] code out
    list $code [regexp -line {^.*dt_IN,max\s+1\.539 ns\s+compared: the TDA paper prints 1575 ps} $out]
} -result {0 1}

test opoint-cli-not-compared {one value off the paper's point: no compared figure} -body {
    lassign [lumtas opoint tests/cases/opoint/ib02_20ua.tcl] code out
    list $code \
        [regexp {gain G\s+16\.06\M} $out] \
        [regexp -line {^  input limit dt_IN,max\s+1\.539 ns$} $out] \
        [string match "*compared*" $out] \
        [string match "*1575*" $out]
} -result {0 1 1 0 0}

test opoint-paper-point-each-key {each key moved by 1e-6 of its value leaves the paper's point} -setup {
    lappend auto_path [file join $root lib]
    package require lumtas::opoint
} -body {
    set paper [lumtas::spec::read [file join $root specs opoint_paper.tcl]]
    set verdicts [lumtas::opoint::is_paper_point $paper]
    foreach key {C V_Href t_off I_B01 I_B02 I_B03} {
        set moved $paper
        dict set moved $key [expr {[dict get $paper $key] * (1 + 1e-6)}]
        lappend verdicts $key [lumtas::opoint::is_paper_point $moved]
    }
    set verdicts
} -result {1 C 0 V_Href 0 t_off 0 I_B01 0 I_B02 0 I_B03 0}

test opoint-cli-wrong-kind {a specification of kind tda is refused} -body {
    lassign [lumtas opoint specs/tda_g16.tcl] code out
    list $code [string match "*kind opoint*" $out]
} -result {1 1}

test opoint-cli-missing-file {a missing specification fails, naming the file} -body {
    lassign [lumtas opoint specs/no_such_spec.tcl] code out
    list $code [string match "*specs/no_such_spec.tcl*" $out]
} -result {1 1}

test opoint-cli-usage {opoint without a specification fails with its usage} -body {
    lumtas opoint
} -result {1 {lumtas: usage: lumtas opoint SPEC}}

test help-lists-commands {lumtas help lists opoint and help} -body {
    lassign [lumtas help] code out
    list $code [regexp -line {^  opoint } $out] [regexp -line {^  help } $out]
} -result {0 1 1}

test unknown-command {an unknown subcommand fails} -body {
    lassign [lumtas frobnicate] code out
    list $code [string match "*unknown command 'frobnicate'*" $out]
} -result {1 1}

cleanupTests
