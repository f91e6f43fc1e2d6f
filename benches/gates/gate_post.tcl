# Figures of a gate bench from its ngspice log

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lumtas::meas
package require lumtas::files

namespace eval lumtas::gatepost {
    # logic and inputs, in the order of a vector's bits
    variable cells {
        lt_inv_1   {logic inv  inputs {a}}
        lt_inv_4   {logic inv  inputs {a}}
        lt_nand2_1 {logic nand inputs {a b}}
        lt_nand2_4 {logic nand inputs {a b}}
        lt_nor2_1  {logic nor  inputs {a b}}
    }
    # plain decimal numbers only (no nan, no inf)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc lumtas::gatepost::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell '$name' (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $name]
}

# bit strings, A first
proc lumtas::gatepost::vectors {cell} {
    set vectors {{}}
    foreach input [dict get $cell inputs] {
        set longer {}
        foreach vector $vectors {
            lappend longer ${vector}0 ${vector}1
        }
        set vectors $longer
    }
    return $vectors
}

proc lumtas::gatepost::expected {cell vector} {
    set bits [split $vector {}]
    switch -- [dict get $cell logic] {
        inv  {return [expr {![lindex $bits 0]}]}
        nand {return [expr {!([lindex $bits 0] && [lindex $bits 1])}]}
        nor  {return [expr {!([lindex $bits 0] || [lindex $bits 1])}]}
    }
    error "cell logic '[dict get $cell logic]' is not known"
}

proc lumtas::gatepost::measure_names {cell} {
    set names {}
    foreach vector [vectors $cell] {
        lappend names y_$vector idd_$vector
    }
    foreach input [dict get $cell inputs] {
        lappend names tplh_$input tphl_$input
    }
    return $names
}

# A failed delay measure means the gate did not switch. It becomes the word "failed", which
# signoff judges as a failing figure, instead of stopping the script.
proc lumtas::gatepost::measure {text path name} {
    try {
        return [lumtas::meas::value $text $path $name]
    } trap {LUMTAS MEAS FAILED} {} {
        return failed
    }
}

proc lumtas::gatepost::measures {text path cell} {
    set measures {}
    foreach name [measure_names $cell] {
        set value [measure $text $path $name]
        if {$value eq "failed"} {
            if {![string match tp* $name]} {
                error "$path: measure $name failed"
            }
            dict set measures $name $value
            continue
        }
        if {[string match tp* $name] && $value <= 0} {
            error "$path: measure $name is $value s, not a positive delay"
        }
        dict set measures $name $value
    }
    return $measures
}

proc lumtas::gatepost::read_log {path} {
    return [lumtas::files::read $path log]
}

proc lumtas::gatepost::supply {word} {
    variable number
    if {![regexp $number [string trim $word]] || [scan $word %g vdd] != 1 || !($vdd > 0 && $vdd < Inf)} {
        error "SIGNOFF_VDD is '$word', not a positive number of volts"
    }
    return $vdd
}

# Figures

# fraction of vdd
proc lumtas::gatepost::level_error {cell measures vdd} {
    set worst {}
    foreach vector [vectors $cell] {
        set rail [expr {[expected $cell $vector] * $vdd}]
        set error [expr {abs([dict get $measures y_$vector] - $rail) / $vdd}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc lumtas::gatepost::delay {cell measures} {
    set delays {}
    foreach input [dict get $cell inputs] {
        lappend delays [dict get $measures tplh_$input] [dict get $measures tphl_$input]
    }
    return [tcl::mathfunc::max {*}$delays]
}

proc lumtas::gatepost::supply_current {cell measures} {
    set currents {}
    foreach vector [vectors $cell] {
        lappend currents [expr {abs([dict get $measures idd_$vector])}]
    }
    return [tcl::mathfunc::max {*}$currents]
}

proc lumtas::gatepost::rise_fall_ratios {cell measures} {
    set ratios {}
    foreach input [dict get $cell inputs] {
        lappend ratios [expr {[dict get $measures tplh_$input] / [dict get $measures tphl_$input]}]
    }
    return $ratios
}

proc lumtas::gatepost::delay_failed {measures} {
    dict for {name value} $measures {
        if {$value eq "failed"} {
            return 1
        }
    }
    return 0
}

proc lumtas::gatepost::figures {cell measures vdd} {
    set level [expr {100.0 * [level_error $cell $measures $vdd]}]
    set current [expr {[supply_current $cell $measures] / 1e-9}]
    if {[delay_failed $measures]} {
        lassign {failed failed failed} delay high low
    } else {
        set delay [expr {[delay $cell $measures] / 1e-9}]
        set ratios [rise_fall_ratios $cell $measures]
        set high [tcl::mathfunc::max {*}$ratios]
        set low [tcl::mathfunc::min {*}$ratios]
    }
    dict create level_err_pct $level tpd_ns $delay idd_na $current rf_ratio_max $high rf_ratio_min $low
}

proc lumtas::gatepost::report {name path vdd_word} {
    set cell [cell $name]
    set vdd [supply $vdd_word]
    set measures [measures [read_log $path] $path $cell]
    set lines {}
    dict for {figure value} [figures $cell $measures $vdd] {
        if {$value eq "failed"} {
            lappend lines "$figure = failed"
        } else {
            lappend lines [format "%s = %.6g" $figure $value]
        }
    }
    return [join $lines \n]
}

proc lumtas::gatepost::main {argv} {
    global env
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/gates/gate_post.tcl CELL"
        return 2
    }
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        report [lindex $argv 0] [file join $env(SIGNOFF_DIR) run.log] $env(SIGNOFF_VDD)
    } text]} {
        puts stderr "gate_post: $text"
        return 1
    }
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [lumtas::gatepost::main $argv]
}
