# lt_cpair: both nodes' MiM capacitors in one cross-quad, drawn from the sizes (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require source.tcl

namespace eval lumtas::layout {
    # Capm to capm between any two units, and the met3 margin beyond the outer units, um
    variable cpair_gap 2.0
    variable cpair_margin 0.3
    # Met4 top plate and MiM contact, inset from the capm edge, um
    variable cpair_plate 0.4
    variable cpair_contact 0.6
    # Width of a VSS shield in a gap between columns, of one above or below a row, and of a
    # node's bus; met4 spacing beside a plate, um. The shield between the rows fills its gap
    # but for that spacing.
    variable cpair_shield 0.4
    variable cpair_edge_shield 0.6
    variable cpair_bus 0.8
    variable cpair_space 0.4
}

proc lumtas::layout::m4_rect {x1 y1 x2 y2} {
    rect metal4 [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# A horizontal met4 VSS shield with via3s to the bottom plate along its length.
proc lumtas::layout::vss_shield {x1 y1 x2 y2} {
    m4_rect $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach x [centres [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] 0.3 2.0] {
        via3_at $x $y
    }
}

# Two rows of four live units, named by node (A on X1, B on X2), column and row: B00 A10 A20
# B30 below, A01 B11 B21 A31 above. Each half is a cross-quad, and half a turn about the centre
# swaps the nodes with all their wiring, so both see the same capacitance. Columns -1 and 4
# are dummies. A01 reaches the X1 bus below through the gap at its left, A31 through its link
# to A20, and the same turned half round for X2 above.
proc lumtas::layout::lt_cpair {} {
    variable cpair_gap
    variable cpair_margin
    variable cpair_plate
    variable cpair_contact
    variable cpair_shield
    variable cpair_edge_shield
    variable cpair_bus
    variable cpair_space
    if {[dict get [sizes] mim_units] != 4} {
        error "lt_cpair: the cross-quad holds 4 units a node, the sizes ask for [dict get [sizes] mim_units]"
    }
    new_cell lt_cpair
    set s [size_um mim_side]
    set g $cpair_gap
    set p $cpair_plate
    set pitch [expr {$s + $g}]
    set w $cpair_shield
    set sp $cpair_space
    set edge_shield $cpair_edge_shield
    set node_bus $cpair_bus
    set k $cpair_contact

    # capm corners: column c (-1 to 4), row r (0, 1); gap c lies right of column c
    set below [expr {$edge_shield + $sp + $node_bus + 0.2}]
    set ux {}
    set gx {}
    foreach c {-1 0 1 2 3 4} {
        dict set ux $c [expr {$cpair_margin + ($c + 1) * $pitch}]
        dict set gx $c [expr {[dict get $ux $c] + $s}]
    }
    set width [expr {2 * $cpair_margin + 6 * $s + 5 * $g}]
    set height [expr {2 * $below + 2 * $s + $g}]
    set y0 $below
    set y1 [expr {$below + $pitch}]
    set top [expr {$y1 + $s}]
    set gy [expr {$y0 + $s}]

    # bottom plate
    rect metal3 0 0 $width $height

    # units
    for {set r 0} {$r < 2} {incr r} {
        for {set c -1} {$c <= 4} {incr c} {
            set x [dict get $ux $c]
            set y [expr {$r ? $y1 : $y0}]
            rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
            m4_rect [expr {$x + $p}] [expr {$y + $p}] [expr {$x + $s - $p}] [expr {$y + $s - $p}]
            rect mimcc [expr {$x + $k}] [expr {$y + $k}] [expr {$x + $s - $k}] [expr {$y + $s - $k}]
        }
    }

    # dummies: a tab from each top plate out of the array to a via3 on the bottom plate
    foreach {c r} {-1 0 4 0 -1 1 4 1} {
        set xm [expr {[dict get $ux $c] + $s / 2.0}]
        if {$r == 0} {
            set yv [expr {$y0 - $edge_shield - $sp - $node_bus / 2.0}]
            m4_rect [expr {$xm - 0.6}] [expr {$yv - 0.4}] [expr {$xm + 0.6}] [expr {$y0 + $p + 0.1}]
        } else {
            set yv [expr {$top + $edge_shield + $sp + $node_bus / 2.0}]
            m4_rect [expr {$xm - 0.6}] [expr {$top - $p - 0.1}] [expr {$xm + 0.6}] [expr {$yv + 0.4}]
        }
        via3_at $xm $yv
    }

    # Diagonal links in the gaps after columns 0 (X2: B00 to B11) and 2 (X1: A20 to A31). A
    # shield beside each unit of the other node; the link passes between the two.
    set row_lo [expr {$gy + $sp}]
    set row_hi [expr {$gy + $g - $sp}]
    foreach c {0 2} {
        set xg [dict get $gx $c]
        m4_rect [expr {$xg - $p}] [expr {$y0 + $p}] [expr {$xg + $g - $w - $sp}] [expr {$y0 + $s - $p}]
        m4_rect [expr {$xg + $w + $sp}] [expr {$y1 + $p}] [expr {$xg + $g + $p}] [expr {$y1 + $s - $p}]
        m4_rect [expr {$xg + $w + $sp}] [expr {$y0 + $s - $p}] [expr {$xg + $g - $w - $sp}] [expr {$y1 + $p}]
        m4_rect $xg $row_lo [expr {$xg + $w}] [expr {$top + $edge_shield}]
        m4_rect [expr {$xg + $g - $w}] [expr {$y0 - $edge_shield}] [expr {$xg + $g}] $row_hi
    }

    # X1 from A01 down the left outer gap; X2 from B30 up the right one, each behind a shield
    set xl [dict get $gx -1]
    m4_rect $xl [expr {$y1 + $p}] [expr {$xl + $g + $p}] [expr {$y1 + $s - $p}]
    m4_rect $xl [expr {$y0 - $edge_shield - $sp - $node_bus}] [expr {$xl + $g - $w - $sp}] [expr {$y1 + $p}]
    m4_rect [expr {$xl + $g - $w}] [expr {$y0 - $edge_shield}] [expr {$xl + $g}] $row_hi
    set xr [dict get $gx 3]
    m4_rect [expr {$xr - $p}] [expr {$y0 + $p}] [expr {$xr + $g}] [expr {$y0 + $s - $p}]
    m4_rect [expr {$xr + $w + $sp}] [expr {$y0 + $s - $p}] [expr {$xr + $g}] [expr {$top + $edge_shield + $sp + $node_bus}]
    m4_rect $xr $row_lo [expr {$xr + $w}] [expr {$top + $edge_shield}]

    # shields between the rows, and above and below the units that face the other node's bus
    set xg0 [dict get $gx 0]
    set xg2 [dict get $gx 2]
    vss_shield [expr {$xl + $g - $w}] $row_lo [expr {$xg0 + $w}] $row_hi
    vss_shield [expr {$xg0 + $g - $w}] $row_lo [expr {$xg2 + $w}] $row_hi
    vss_shield [expr {$xg2 + $g - $w}] $row_lo [expr {$xr + $w}] $row_hi
    vss_shield [expr {$xl + $g - $w}] [expr {$y0 - $edge_shield}] [expr {$xg0 + $g}] $y0
    vss_shield [expr {$xg2 + $g - $w}] [expr {$y0 - $edge_shield}] [expr {$xr + $g}] $y0
    vss_shield $xl $top [expr {$xg0 + $w}] [expr {$top + $edge_shield}]
    vss_shield $xg2 $top [expr {$xr + $w}] [expr {$top + $edge_shield}]

    # buses: X1 under the lower row, X2 over the upper one, and the stubs of the units on them
    set bus1 [list [expr {$y0 - $edge_shield - $sp - $node_bus}] [expr {$y0 - $edge_shield - $sp}]]
    set bus2 [list [expr {$top + $edge_shield + $sp}] [expr {$top + $edge_shield + $sp + $node_bus}]]
    set x1_end [expr {[dict get $ux 2] + $s / 2.0 + 1.0}]
    set x2_end [expr {[dict get $ux 1] + $s / 2.0 - 1.0}]
    m4_rect $xl [lindex $bus1 0] $x1_end [lindex $bus1 1]
    m4_rect $x2_end [lindex $bus2 0] [expr {$xr + $g}] [lindex $bus2 1]
    foreach c {1 2} {
        set xm [expr {[dict get $ux $c] + $s / 2.0}]
        m4_rect [expr {$xm - 1.0}] [lindex $bus1 1] [expr {$xm + 1.0}] [expr {$y0 + $p + 0.1}]
        m4_rect [expr {$xm - 1.0}] [expr {$top - $p - 0.1}] [expr {$xm + 1.0}] [lindex $bus2 0]
    }

    set ym1 [expr {([lindex $bus1 0] + [lindex $bus1 1]) / 2.0}]
    set ym2 [expr {([lindex $bus2 0] + [lindex $bus2 1]) / 2.0}]
    port_at lt_cpair X1 metal4 [snap [expr {($xl + $x1_end) / 2.0}]] [snap $ym1] 1
    port_at lt_cpair X2 metal4 [snap [expr {($x2_end + $xr + $g) / 2.0}]] [snap $ym2] 2
    port_at lt_cpair VSS metal3 0.2 0.2 3
    finish_cuts
    list $width $height
}

if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    set lumtas_sizes [lumtas::layout::design_file sizes.tcl sizes]
    lassign [lumtas::layout::lt_cpair] width height
    set bad [lumtas::layout::check_cell lt_cpair]
    puts [format "%-12s width %.2f um  height %.2f um  area %.0f um2" lt_cpair $width $height [expr {$width * $height}]]
    lumtas::layout::save_cells build lt_cpair {lt_cpair}
    if {$bad} {
        puts "layout: lt_cpair has Magic DRC errors; signoff's drc check will refuse it"
    }
    exit 0
}
