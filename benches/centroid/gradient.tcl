# Second simulation of the gradient bound: I_B02's finger and D6's fingers, widths on a gradient

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lumtas::files
package require lumtas::runner
package require lumtas::centroid
source [file join [file dirname [file dirname [file normalize [info script]]]] size checks.tcl]

namespace eval lumtas::centroid::bench {
    variable here [file dirname [file normalize [info script]]]
}

# The deck: the diode finger at nominal W fed IBIAS sets VBP, and each finger of B02 and D6 on
# side 1 has its W scaled by 1 + g_x x (x in um from the array's centre). Drains sit at VD.
proc lumtas::centroid::bench::deck {placement W L gx vdd vd ibias} {
    variable here
    set grid [dict get $placement side1]
    set size [llength $grid]
    set pitch_x [lindex [dict get $placement pitch] 0]
    set um_W [expr {$W * 1e6}]
    set lines {}
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set name [lindex $grid $row $column]
            if {$name ni {B02 D6}} continue
            lassign [lumtas::centroid::Position $row $column $size] x
            lappend lines [format "X%s_%d_%d d%s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=%.6g W=%.9g nf=1" \
                $name $row $column [string tolower $name] [expr {$L * 1e6}] \
                [expr {$um_W * (1.0 + $gx * $x * $pitch_x)}]]
        }
    }
    set map [list @MODELS@ [lumtas::sizecheck::models] @VDD@ $vdd @VD@ $vd @IBIAS@ $ibias @L@ [format %.6g [expr {$L * 1e6}]] \
        @W@ [format %.6g $um_W] @FINGERS@ [join $lines \n]]
    set text [string map $map [lumtas::files::read [file join $here gradient.sp]]]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "gradient.sp: $token has no value"
    }
    return $text
}

# {I_B02 I_D6} in A from a run's log; both must be printed once, positive, between the markers.
proc lumtas::centroid::bench::currents {text path} {
    upvar #0 lumtas::sizecheck::number number
    set state before
    set found {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        switch -regexp -matchvar match -- $line {
            {^gradient begin$} {
                set state inside
            }
            {^gradient end$} {
                if {$state ne "inside"} {
                    error "$path:$n: 'gradient end' without a beginning"
                }
                set state end
            }
            {^i\((vb02|vd6)\)\s*=\s*(\S+)$} {
                lassign $match - name word
                if {$state ne "inside" || [dict exists $found $name]} {
                    error "$path:$n: stray or repeated '$line'"
                }
                if {![regexp $number $word] || $word <= 0} {
                    error "$path:$n: '$word' is not a positive current"
                }
                dict set found $name [expr {double($word)}]
            }
        }
    }
    if {$state ne "end"} {
        error "$path: no 'gradient end': the run did not finish"
    }
    foreach name {vb02 vd6} {
        if {![dict exists $found $name]} {
            error "$path: no current i($name)"
        }
    }
    list [dict get $found vb02] [dict get $found vd6]
}

# Runs the deck in DIR; returns {I_B02 I_D6}.
proc lumtas::centroid::bench::run {dir text} {
    file delete -force $dir
    file mkdir $dir
    lumtas::files::write [file join $dir gradient.sp] $text
    lumtas::runner::run_all [list [dict create name gradient dir $dir deck gradient.sp]] 1
    set log [file join $dir run.log]
    currents [lumtas::files::read $log log] $log
}
