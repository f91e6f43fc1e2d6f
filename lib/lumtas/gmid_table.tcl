# gm/ID tables: loading and lookups (part of lumtas::gmid)

package require Tcl 8.6
package require lumtas::files
package provide lumtas::gmid::table 0.1

namespace eval lumtas::gmid {
    # file column -> {key, factor to SI}
    variable columns {
        sweep         {sweep  {}}
        temp_C        {temp   1}
        L_um          {L      1e-6}
        vds_V         {vds    1}
        vgs_V         {vgs    1}
        id_w_A_per_m  {id_w   1}
        gm_id_per_V   {gm_id  1}
        gds_id_per_V  {gds_id 1}
        vdsat_V       {vdsat  1}
        cgg_w_F_per_m {cgg_w  1}
        vth_V         {vth    1}
    }
    # curve quantities, in column order
    variable quantities {vds vgs id_w gm_id gds_id vdsat cgg_w vth}
}

# Errors and numbers

proc lumtas::gmid::Fail {what text} {
    return -code error -errorcode [list LUMTAS GMID $what] $text
}

proc lumtas::gmid::Finite {word} {
    expr {[string is double -strict $word] && ![catch {expr {abs($word) < Inf}} finite] && $finite}
}

proc lumtas::gmid::Number {name value unit} {
    if {![Finite $value]} {
        Fail NUMBER "$name is '$value', not a finite number of $unit"
    }
    return [expr {double($value)}]
}

proc lumtas::gmid::Slurp {path} {
    try {
        return [lumtas::files::read $path]
    } trap {LUMTAS FILE MISSING} {message} {
        Fail FILE $message
    }
}

# Loading

proc lumtas::gmid::load {path} {
    variable columns
    variable quantities
    if {![file exists $path]} {
        Fail FILE "$path: no such table (made by `lumtas gmid`)"
    }
    if {[catch {Slurp $path} text]} {
        Fail FILE "$path: cannot be read: $text"
    }
    set header {}
    set number 0
    set points {}
    set last {}
    set temps {}
    set lengths {}

    # Header and rows
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            set numeric {}
            foreach column [dict keys $columns] {
                set at [lsearch -exact $header $column]
                if {$at < 0} {
                    Fail COLUMN "$path:$number: column '$column' is missing; the header is '$line'"
                }
                lassign [dict get $columns $column] name factor
                if {$factor eq ""} {
                    set sweep_at $at
                } else {
                    lappend numeric $at $name $factor $column
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            Fail ROW "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set sweep [lindex $fields $sweep_at]
        foreach {at name factor column} $numeric {
            set field [lindex $fields $at]
            if {![Finite $field]} {
                Fail ROW "$path:$number: $column is '$field', not a number"
            }
            set $name [expr {double($field) * $factor}]
        }
        if {$sweep ni {vgs vds}} {
            Fail ROW "$path:$number: sweep is '$sweep', not vgs or vds"
        }
        if {!($id_w > 0) || !($gm_id > 0) || !($L > 0)} {
            Fail ROW "$path:$number: id_w_A_per_m, gm_id_per_V and L_um must be positive"
        }
        set tkey [format %.9g $temp]
        set lkey [format %.9g $L]
        if {[lsearch -exact $temps $tkey] < 0} {lappend temps $tkey}
        if {[lsearch -exact $lengths $lkey] < 0} {lappend lengths $lkey}
        set key [list $sweep $tkey $lkey]
        if {$sweep eq "vds"} {
            lappend key [format %.9g $vgs]
        }
        set along $sweep
        if {[dict exists $last $key] && !([set $along] > [dict get $last $key])} {
            Fail ROW "$path:$number: $along [set $along] V does not rise from the row before ([dict get $last $key] V)"
        }
        dict set last $key [set $along]
        dict lappend points $key [list $vds $vgs $id_w $gm_id $gds_id $vdsat $cgg_w $vth]
    }
    if {$header eq ""} {
        Fail COLUMN "$path: no header line"
    }

    # Rows to curves
    set curves {vgs {} vds {}}
    dict for {key rows} $points {
        set curve {}
        foreach quantity $quantities {
            dict set curve $quantity {}
        }
        foreach row $rows {
            foreach quantity $quantities value $row {
                dict lappend curve $quantity $value
            }
        }
        dict set curves [lindex $key 0] [lrange $key 1 end] $curve
    }
    set temps [lsort -real $temps]
    set lengths [lsort -real $lengths]

    # A VGS sweep at every temperature and L
    foreach t $temps {
        foreach l $lengths {
            if {![dict exists $curves vgs [list $t $l]]} {
                Fail ROW "$path: no VGS sweep at $t C, L [Um $l] um"
            }
            if {[llength [dict get $curves vgs [list $t $l] vgs]] < 2} {
                Fail ROW "$path: the VGS sweep at $t C, L [Um $l] um has fewer than two points"
            }
        }
    }
    dict create path $path temps $temps lengths $lengths \
        vgs [dict get $curves vgs] vds [dict get $curves vds]
}

proc lumtas::gmid::Um {l} {
    return [format %.6g [expr {$l * 1e6}]]
}

# Lookups

proc lumtas::gmid::Member {table axis value what} {
    foreach member [dict get $table $axis] {
        if {abs($value - $member) <= 1e-6 * max(abs($member), $axis eq "lengths" ? 1e-6 : 1.0)} {
            return $member
        }
    }
    if {$axis eq "lengths"} {
        set list [lmap l [dict get $table lengths] {Um $l}]
        Fail AXIS "$what: L [Um $value] um is not in [dict get $table path]: its lengths are [join $list {, }] um (no interpolation between lengths)"
    }
    Fail AXIS "$what: temperature [format %.6g $value] C is not in [dict get $table path]: its temperatures are [join [dict get $table temps] {, }] C"
}

proc lumtas::gmid::Curve {table temp L what} {
    set temp [Number temperature $temp C]
    set L [Number L $L m]
    set t [Member $table temps $temp $what]
    set l [Member $table lengths $L $what]
    return [list [dict get $table vgs [list $t $l]] "[dict get $table path] at $t C, L [Um $l] um"]
}

# ID/W is interpolated on a log scale because it grows exponentially in weak inversion.
proc lumtas::gmid::Point {curve i f} {
    set point {}
    dict for {quantity values} $curve {
        set a [lindex $values $i]
        set b [lindex $values [expr {$i + 1}]]
        if {$quantity eq "id_w"} {
            dict set point $quantity [expr {exp(log($a) + $f * (log($b) - log($a)))}]
        } else {
            dict set point $quantity [expr {$a + $f * ($b - $a)}]
        }
    }
    dict set point gm_gds [expr {[dict get $point gm_id] / [dict get $point gds_id]}]
    return $point
}

proc lumtas::gmid::at_vgs {table temp L vgs} {
    lassign [Curve $table $temp $L at_vgs] curve where
    set vgs [Number VGS $vgs V]
    set axis [dict get $curve vgs]
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$vgs < $first || $vgs > $last} {
        Fail SPAN [format "at_vgs: VGS %.6g V is outside %s: its sweep runs from %.6g to %.6g V" \
            $vgs $where $first $last]
    }
    # Bisection for the interval
    set lo 0
    set hi [expr {[llength $axis] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $axis $mid] <= $vgs} {set lo $mid} else {set hi $mid}
    }
    set a [lindex $axis $lo]
    set b [lindex $axis $hi]
    set point [Point $curve $lo [expr {($vgs - $a) / ($b - $a)}]]
    dict set point vgs $vgs
    return $point
}

# gm/ID is looked up only above its last peak, because in weak inversion the kit's models give
# a gm/ID that falls and rises again, so one gm/ID can have several VGS. Branch returns the
# index of that peak.
proc lumtas::gmid::Branch {curve} {
    set g [dict get $curve gm_id]
    set p [expr {[llength $g] - 1}]
    while {$p > 0 && [lindex $g [expr {$p - 1}]] > [lindex $g $p]} {
        incr p -1
    }
    return $p
}

proc lumtas::gmid::at_gmid {table temp L gm_id} {
    lassign [Curve $table $temp $L at_gmid] curve where
    set gm_id [Number gm/ID $gm_id 1/V]
    set g [dict get $curve gm_id]
    set p [Branch $curve]
    set top [lindex $g $p]
    set bottom [lindex $g end]
    if {$gm_id > $top || $gm_id < $bottom} {
        Fail SPAN [format "at_gmid: gm/ID %.6g /V is outside %s: its branch above the last gm/ID peak (VGS %.6g to %.6g V) runs from %.6g down to %.6g /V" \
            $gm_id $where [lindex [dict get $curve vgs] $p] [lindex [dict get $curve vgs] end] $top $bottom]
    }
    # Bisection on the falling branch
    set lo $p
    set hi [expr {[llength $g] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $g $mid] >= $gm_id} {set lo $mid} else {set hi $mid}
    }
    if {$lo == $hi} {
        # one-point branch: the peak at the sweep's end
        set point [Point $curve [expr {$lo - 1}] 1.0]
    } else {
        set a [lindex $g $lo]
        set b [lindex $g $hi]
        set point [Point $curve $lo [expr {($a - $gm_id) / ($a - $b)}]]
    }
    dict set point gm_id $gm_id
    return $point
}
