# Second simulations of the sizing: ratio mismatch and device capacitance on the node

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lumtas::files
package require lumtas::runner
package require lumtas::meas
package require lumtas::mismatch::stats

namespace eval lumtas::sizecheck {
    variable here [file dirname [file normalize [info script]]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc lumtas::sizecheck::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return $path
}

# Template text with every @NAME@ of map filled; a token left over is an error.
proc lumtas::sizecheck::fill {name map} {
    variable here
    set text [string map $map [lumtas::files::read [file join $here $name]]]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "$name: $token has no value"
    }
    return $text
}

# Runs one deck in its own folder; returns the log's text.
proc lumtas::sizecheck::run {dir deck text} {
    file delete -force $dir
    file mkdir $dir
    lumtas::files::write [file join $dir $deck] $text
    lumtas::runner::run_all [list [dict create name [file tail $dir] dir $dir deck $deck]] 1
    lumtas::files::read [file join $dir run.log] log
}

proc lumtas::sizecheck::Um {value} {
    format %.6g [expr {$value * 1e6}]
}

# The ratio deck: n_hi fingers against n_lo, each its own instance, gates at VDD - vsg, drains at
# VDD - vsd.
proc lumtas::sizecheck::ratio_deck {W L n_hi n_lo vdd vsg vsd seed samples} {
    set lines {}
    foreach {side node n} [list H dhi $n_hi L dlo $n_lo] {
        for {set i 1} {$i <= $n} {incr i} {
            lappend lines [format "X%s%d %s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=%s W=%s nf=1 mult=1 m=1" \
                $side $i $node [Um $L] [Um $W]]
        }
    }
    fill ratio.sp [list @MODELS@ [models] @VDD@ $vdd @VBP@ [format %.6g [expr {$vdd - $vsg}]] \
        @VD@ [format %.6g [expr {$vdd - $vsd}]] @FINGERS@ [join $lines \n] @SEED@ $seed @SAMPLES@ $samples]
}

# The ratios of a ratio run's log, one a sample. Every sample must carry both currents once.
proc lumtas::sizecheck::ratios {text path samples} {
    variable number
    set ratios {}
    set state before
    set current {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        switch -regexp -matchvar match -- $line {
            {^ratio begin (\d+)$} {
                if {$state ne "before" || [lindex $match 1] != $samples} {
                    error "$path:$n: unexpected '$line'"
                }
                set state loop
            }
            {^sample$} - {^ratio end$} {
                if {$state ne "loop"} {
                    error "$path:$n: '$line' outside the loop"
                }
                if {[dict size $current]} {
                    if {![dict exists $current vhi] || ![dict exists $current vlo]} {
                        error "$path:$n: a sample without both currents"
                    }
                    lappend ratios [expr {abs([dict get $current vhi] / [dict get $current vlo])}]
                    set current {}
                }
                if {$line eq "ratio end"} {
                    set state end
                }
            }
            {^i\((vhi|vlo)\)\s*=\s*(\S+)$} {
                lassign $match - name word
                if {$state ne "loop" || [dict exists $current $name]} {
                    error "$path:$n: stray or repeated '$line'"
                }
                if {![regexp $number $word]} {
                    error "$path:$n: '$word' is not a number"
                }
                dict set current $name [expr {double($word)}]
            }
        }
    }
    if {$state ne "end"} {
        error "$path: no 'ratio end': the run did not finish"
    }
    if {[llength $ratios] != $samples} {
        error "$path: [llength $ratios] samples, $samples expected"
    }
    return $ratios
}

# {mean sigma/mean} of a list (sample sigma).
proc lumtas::sizecheck::spread {values} {
    set mean [lumtas::mismatch::mean $values]
    list $mean [expr {[lumtas::mismatch::sigma_of $values] / $mean}]
}

# The node deck: the charge switch drains of a side (wells on K) and the hold switch on X, all off,
# and a current I charging X from 0 to vtop.
proc lumtas::sizecheck::node_deck {switches switch_L hold_W hold_L vdd vk current vtop} {
    set lines {}
    set extension 0.29
    foreach {name W} $switches {
        set w [Um $W]
        lappend lines [format "XS%s x vdd k k sky130_fd_pr__pfet_g5v0d10v5 L=%s W=%s nf=1 ad=%.6g pd=%.6g as=%.6g ps=%.6g" \
            $name [Um $switch_L] $w [expr {$w * $extension}] [expr {2 * ($w + $extension)}] \
            [expr {$w * $extension}] [expr {2 * ($w + $extension)}]]
    }
    set w [Um $hold_W]
    lappend lines [format "XHOLD x 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=%s W=%s nf=1 ad=%.6g pd=%.6g as=%.6g ps=%.6g" \
        [Um $hold_L] $w [expr {$w * $extension}] [expr {2 * ($w + $extension)}] \
        [expr {$w * $extension}] [expr {2 * ($w + $extension)}]]
    fill node.sp [list @MODELS@ [models] @VDD@ $vdd @VK@ $vk @I@ $current \
        @DEVICES@ [join $lines \n] @VTOP@ $vtop @TSTOP@ [format %.6g [expr {4e-12 * $vtop / $current}]]]
}

# Mean capacitance (F) on X from a node run's log: I t_top / vtop.
proc lumtas::sizecheck::node_capacitance {text path current vtop} {
    if {![regexp -line {^node done$} $text]} {
        error "$path: no 'node done': the run did not finish"
    }
    set t [lumtas::meas::value $text $path t_top]
    expr {$current * $t / $vtop}
}
