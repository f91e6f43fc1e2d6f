# Guard-ring check of the drawn GDS (tclsh, and magic for the flattening)

namespace eval lumtas::rings {
    variable script [file normalize [info script]]
    # Per kind: the tap layer and the guarded diffusion by their short names, then the types Magic
    # writes for them in a .mag (a contact's area is its own type, so it is listed with its layer).
    variable kinds {
        n {tap mvnsd diffusion mvpdiff
           tap_types {mvnsubdiff mvnsubdiffcont} guarded_types {mvpdiff mvpdiffc mvpmos}}
        p {tap mvpsd diffusion mvndiff
           tap_types {mvpsubdiff mvpsubdiffcont} guarded_types {mvndiff mvndiffc mvnmos}}
    }
}

# Rectangles of the given types in a flat .mag, as a dict type -> {x1 y1 x2 y2 ...}, and the
# file's unit in lambda. Magic writes whole lambda and adds "magscale 1 2" only when some edge
# needs the half grid, so the unit differs from one file to the next.
proc lumtas::rings::read_mag {path types} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![string match "magic\n*" $text]} {
        error "$path is no .mag file"
    }
    set rects [dict create]
    foreach type $types {
        dict set rects $type {}
    }
    set section ""
    set scale 1.0
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {double($numerator) / $denominator}]
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[string match "use *" $line]} {
            error "$path still holds subcells"
        }
        if {[dict exists $rects $section] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $section [list $x1 $y1 $x2 $y2]
        }
    }
    list $rects $scale
}

# Where the guarded rectangles meet the open space outside the taps. The plane is cut into bands
# at every tap edge in y. In each band the taps cover merged x spans, and the gaps between them
# are open runs. Runs in neighbouring bands that share an edge or a corner are joined, and the
# outside is every run reached from the margin around the whole. This is exact on the given
# coordinates, so a gap of one grid unit opens a ring, and so do taps that only touch at a corner.
# Returns the outside area of the guarded rectangles and the lowest such rectangle's corner.
proc lumtas::rings::outside {taps guarded} {
    set xs {}
    set ys {}
    foreach rect [concat $taps $guarded] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 1}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 1}]
    set cuts [list [expr {[tcl::mathfunc::min {*}$ys] - 1}] [expr {[tcl::mathfunc::max {*}$ys] + 1}]]
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        lappend cuts $y1 $y2
    }
    set cuts [lsort -integer -unique $cuts]
    set bands [expr {[llength $cuts] - 1}]

    # tap spans of each band
    for {set band 0} {$band < $bands} {incr band} {
        set spans($band) {}
    }
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        set last [lsearch -sorted -integer -exact $cuts $y2]
        for {set band [lsearch -sorted -integer -exact $cuts $y1]} {$band < $last} {incr band} {
            lappend spans($band) [list $x1 $x2]
        }
    }

    # open runs between them
    for {set band 0} {$band < $bands} {incr band} {
        set runs {}
        set x $left
        foreach span [lsort -integer -index 0 $spans($band)] {
            lassign $span a b
            if {$a > $x} {
                lappend runs [list $x $a]
            }
            set x [expr {max($x, $b)}]
        }
        if {$x < $right} {
            lappend runs [list $x $right]
        }
        set open($band) $runs
    }

    # flood from the margin
    set queue {}
    for {set band 0} {$band < $bands} {incr band} {
        foreach k [lsort -unique [list 0 [expr {[llength $open($band)] - 1}]]] {
            set reached($band,$k) 1
            lappend queue $band $k
        }
    }
    for {set next 0} {$next < [llength $queue]} {incr next 2} {
        set band [lindex $queue $next]
        lassign [lindex $open($band) [lindex $queue $next+1]] a b
        foreach other [list [expr {$band - 1}] [expr {$band + 1}]] {
            if {$other < 0 || $other >= $bands} {
                continue
            }
            set k 0
            foreach run $open($other) {
                lassign $run c d
                if {max($a, $c) <= min($b, $d) && ![info exists reached($other,$k)]} {
                    set reached($other,$k) 1
                    lappend queue $other $k
                }
                incr k
            }
        }
    }

    # guarded area the flood reached
    set area 0
    set first {}
    foreach rect $guarded {
        lassign $rect x1 y1 x2 y2
        set band [lsearch -sorted -integer -bisect $cuts $y1]
        set hit 0
        for {} {$band < $bands && [lindex $cuts $band] < $y2} {incr band} {
            set height [expr {min($y2, [lindex $cuts $band+1]) - max($y1, [lindex $cuts $band])}]
            set k 0
            foreach run $open($band) {
                lassign $run a b
                if {[info exists reached($band,$k)]} {
                    set width [expr {min($x2, $b) - max($x1, $a)}]
                    if {$width > 0 && $height > 0} {
                        incr area [expr {$width * $height}]
                        set hit 1
                    }
                }
                incr k
            }
        }
        if {$hit && ($first eq "" || $y1 < [lindex $first 1]
                     || ($y1 == [lindex $first 1] && $x1 < [lindex $first 0]))} {
            set first [list $x1 $y1]
        }
    }
    list $area $first
}

proc lumtas::rings::area {rects} {
    set sum 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr sum [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $sum
}

# Inside magic: the cell read from its GDS, flattened and saved as out.mag. Returns the answer
# "flat PATH LAMBDA_UM" or "error REASON".
proc lumtas::rings::flatten_gds {gds cell out types} {
    foreach type $types {
        if {[tech layers $type] eq ""} {
            return "error Magic's technology has no layer $type"
        }
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        return "error no cell $cell in $gds"
    }
    load $cell
    set flat rings_flat_$cell
    flatten $flat
    load $flat
    save $out
    if {![file exists $out.mag]} {
        return "error Magic wrote no $out.mag"
    }
    lassign [tech lambda] lambda internal
    return "flat $out.mag [expr {[cif scale out] * $internal / $lambda}]"
}

# One cell and kind, magic run and all. Returns {pass|fail message}.
proc lumtas::rings::check {cell kind options} {
    variable kinds
    variable script
    if {![dict exists $kinds $kind]} {
        return [list fail "unknown kind '$kind' (one of [join [dict keys $kinds] {, }])"]
    }
    set tap [dict get $kinds $kind tap]
    set diffusion [dict get $kinds $kind diffusion]
    set tap_types [dict get $kinds $kind tap_types]
    set guarded_types [dict get $kinds $kind guarded_types]
    set gds [file join [dict get $options gds] $cell.gds]
    if {![file isfile $gds]} {
        return [list fail "no layout $gds"]
    }
    set rcfile [dict get $options rcfile]
    if {$rcfile eq "" || ![file isfile $rcfile]} {
        return [list fail "no Magic startup file '$rcfile' (set -rcfile or PDK_ROOT)"]
    }

    # flatten in magic
    set work [dict get $options work]
    file mkdir $work
    set out [file normalize [file join $work $cell]]
    set log $out.log
    file delete -force $out.mag $log
    set ::env(LUMTAS_RINGS_JOB) [list [file normalize $gds] $cell $out [concat $tap_types $guarded_types]]
    set status [catch {
        exec {*}[dict get $options magic] -dnull -noconsole -rcfile $rcfile $script \
            </dev/null >$log 2>@1
    } result]
    unset ::env(LUMTAS_RINGS_JOB)
    set answer ""
    if {[file exists $log]} {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[string match "rings-magic: *" $line]} {
                set answer [string range $line 13 end]
            }
        }
        close $channel
    }
    if {$answer eq ""} {
        return [list fail "magic gave no answer ([string trim [lindex [split $result \n] 0]]), see $log"]
    }
    if {[regexp {^error (.*)$} $answer -> reason]} {
        return [list fail $reason]
    }
    if {$status} {
        return [list fail "magic failed after flattening ([string trim [lindex [split $result \n] 0]]), see $log"]
    }
    if {![regexp {^flat (.+) (\S+)$} $answer -> mag lambda] || ![string is double -strict $lambda] || $lambda <= 0} {
        return [list fail "magic answered '$answer', see $log"]
    }

    # rings
    if {[catch {read_mag $mag [concat $tap_types $guarded_types]} result]} {
        return [list fail $result]
    }
    lassign $result rects scale
    set unit [expr {$lambda * $scale}]
    set taps {}
    foreach type $tap_types {
        lappend taps {*}[dict get $rects $type]
    }
    set guarded {}
    foreach type $guarded_types {
        lappend guarded {*}[dict get $rects $type]
    }
    if {![llength $guarded]} {
        return [list fail "no $diffusion in the cell, so nothing is guarded"]
    }
    set total [expr {[area $guarded] * $unit * $unit}]
    lassign [outside $taps $guarded] bad first
    if {$bad == 0} {
        return [list pass [format "%.2f um2 of %s, all inside a closed %s ring" $total $diffusion $tap]]
    }
    set message [format "%.2f of %.2f um2 of %s outside every closed %s ring, the first at (%.3f, %.3f) um" \
        [expr {$bad * $unit * $unit}] $total $diffusion $tap \
        [expr {[lindex $first 0] * $unit}] [expr {[lindex $first 1] * $unit}]]
    if {![llength $taps]} {
        append message " (the cell has no $tap)"
    }
    list fail $message
}

# Command line: rings.tcl [-gds DIR] [-work DIR] [-magic CMD] [-rcfile FILE] CELL:KIND ...
proc lumtas::rings::main {arguments} {
    set options [dict create gds build/gds work build/rings magic magic rcfile ""]
    if {[info exists ::env(PDK_ROOT)]} {
        dict set options rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    }
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set key [string range $option 1 end]
        if {![dict exists $options $key] || $value eq ""} {
            puts "rings: bad option '$option $value'"
            return 1
        }
        dict set options $key $value
    }
    if {![llength $arguments]} {
        puts "rings: no cells listed (CELL:KIND ...)"
        return 1
    }
    set failed 0
    foreach item $arguments {
        if {![regexp {^([^:]+):(.*)$} $item -> cell kind]} {
            puts "$item FAIL: not CELL:KIND"
            incr failed
            continue
        }
        lassign [check $cell $kind $options] verdict message
        if {$verdict eq "pass"} {
            puts "$cell:$kind pass: $message"
        } else {
            puts "$cell:$kind FAIL: $message"
            incr failed
        }
    }
    expr {$failed > 0}
}

if {[namespace exists ::magic] && [info exists ::env(LUMTAS_RINGS_JOB)]} {
    if {[catch {lumtas::rings::flatten_gds {*}$::env(LUMTAS_RINGS_JOB)} answer]} {
        set answer "error magic: [lindex [split $answer \n] 0]"
    }
    puts "rings-magic: $answer"
    quit -noprompt
} elseif {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [lumtas::rings::main $::argv]
}
