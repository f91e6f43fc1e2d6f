# One side's source array in common centroid, drawn from the placement (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require source.tcl

namespace eval lumtas::layout {
    # Space between diffusion islands of a row, um
    variable island_gap 0.4
    # Met2 track pitch in a row, and the first track above the diffusion's lower edge, um
    variable track_pitch 0.46
    variable track_first 0.25
    # Row's N+ tap below its diffusion, um
    variable tap_drop 0.75
    # Ring tap centre to the nearest diffusion or tap row end, um
    variable ring_gap 0.8
    # Collector lines right of the ring: first offset and pitch, um
    variable collector_first 2.0
    variable collector_pitch 0.8
}

proc lumtas::layout::placement {} {
    global lumtas_placement
    return $lumtas_placement
}

# Drain net of a source's fingers: D_j on S_j, B02 on SB.
proc lumtas::layout::drain_net {name} {
    expr {$name eq "B02" ? "SB" : "S[string range $name 1 end]"}
}

# Drain nets of one grid row, dummies left out, in the sizes' source order.
proc lumtas::layout::row_nets {row} {
    set nets {}
    foreach {name units} [dict get [sizes] sources] {
        if {$name in $row} {
            lappend nets [drain_net $name]
        }
    }
    return $nets
}

# Track heights above a row's diffusion edge: drain tracks below the VBP bar, then above it.
proc lumtas::layout::row_tracks {w count} {
    variable track_pitch
    variable track_first
    set vbp [expr {$w + 0.6}]
    set ys {}
    for {set y $track_first} {$y <= $vbp - $track_pitch + 1e-9 && [llength $ys] < $count} {
            set y [expr {$y + $track_pitch}]} {
        lappend ys [snap $y]
    }
    for {set y [expr {$vbp + $track_pitch}]} {[llength $ys] < $count} {set y [expr {$y + $track_pitch}]} {
        lappend ys [snap $y]
    }
    list $vbp $ys
}

# A tap row from x1 to x2 whose contacts keep clear of the ring columns at its ends.
proc lumtas::layout::ring_row {x1 x2 y} {
    tap_row n [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $y
    rect mvnsd $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# A single dummy finger, every terminal on VDD, gate strapped to its outer terminal.
proc lumtas::layout::dummy_single {x0 y0 w l outer tap_y} {
    set g [mos p $x0 $y0 $w $l {VDD VDD} {t}]
    lassign [dict get $g bar_t] xa yc xb
    lassign [dict get $g strip] lo hi
    set terms [dict get $g terms]
    set xo [lindex $terms [expr {$outer eq "left" ? 1 : 3}]]
    rect metal1 [expr {min($xa, $xo - 0.115)}] [expr {$yc - 0.165}] [expr {max($xb, $xo + 0.115)}] [expr {$yc + 0.165}]
    rect metal1 [expr {$xo - 0.115}] $hi [expr {$xo + 0.115}] [expr {$yc + 0.165}]
    foreach {net x} $terms {
        rect metal1 [expr {$x - 0.115}] [expr {$tap_y - 0.145}] [expr {$x + 0.115}] $lo
    }
    return $g
}

# A pair of fingers sharing their VDD terminal: left drain, VDD, right drain. A dummy pair has
# every terminal and its gates on VDD.
proc lumtas::layout::finger_pair {x0 y0 w l left right tap_y} {
    set dummy [expr {$left eq "VDD" && $right eq "VDD"}]
    set g [mos p $x0 $y0 $w $l [list $left VDD $right] {t t}]
    lassign [dict get $g bar_t] xa yc xb
    lassign [dict get $g strip] lo hi
    lassign [dict get $g terms] - xl - xm - xr
    rect metal1 [expr {$xm - 0.115}] [expr {$tap_y - 0.145}] [expr {$xm + 0.115}] $lo
    if {$dummy} {
        rect metal1 [expr {$xm - 0.115}] $hi [expr {$xm + 0.115}] [expr {$yc + 0.165}]
        foreach x [list $xl $xr] {
            rect metal1 [expr {$x - 0.115}] [expr {$tap_y - 0.145}] [expr {$x + 0.115}] $lo
        }
    }
    dict set g mid $xm
    dict set g drains [list $left $xl $right $xr]
    return $g
}

# lt_array: the placement's side 1 as rows of finger pairs between single dummies, a met2
# track a drain net in each row, collectors on met3 at the right and an N+ ring round it all.
proc lumtas::layout::lt_array {} {
    variable island_gap
    variable tap_drop
    variable ring_gap
    variable collector_first
    variable collector_pitch
    new_cell lt_array
    set w [size_um unit_W]
    set l [size_um unit_L]
    set grid [dict get [placement] side1]
    lassign [dict get [placement] pitch] pitch_x pitch_y
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    if {$cols % 2 || $cols < 4} {
        error "lt_array: $cols columns; the rows are drawn as two single dummies and pairs between them"
    }

    # geometry against the placement's pitch
    set single [expr {[term_x 0 $l 1] + 0.145}]
    set pair [expr {[term_x 0 $l 2] + 0.145}]
    set drawn_x [expr {($pair + $island_gap) / 2.0}]
    if {abs($drawn_x - $pitch_x) > 0.001} {
        error "lt_array: a pair of fingers is drawn on a $drawn_x um pitch, the placement assumes $pitch_x um"
    }
    set most 0
    foreach row $grid {
        set most [expr {max($most, [llength [row_nets $row]])}]
    }
    lassign [row_tracks $w $most] vbp_dy track_dy
    set need [snap [expr {[lindex $track_dy end] + 0.16 + 0.14 + $tap_drop + 0.145}]]
    if {$pitch_y < $need - 1e-9} {
        error "lt_array: rows need $most drain tracks and a $need um pitch, the placement assumes $pitch_y um"
    }

    # ring and row extents
    set x0 [expr {$ring_gap + 0.6}]
    set x_end [expr {$x0 + 2 * $single + ($cols / 2 - 1) * $pair + ($cols / 2) * $island_gap}]
    set x_ring_l [expr {$x0 - $ring_gap}]
    set x_ring_r [expr {$x_end + $ring_gap}]
    set y_base [expr {$ring_gap + $tap_drop + 0.6}]
    set y_ring_b [expr {$y_base - $tap_drop - $ring_gap}]
    set y_ring_t [expr {$y_base + $rows * $pitch_y - $tap_drop}]

    # rows, bottom up
    set collectors {}
    set vbp_ys {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $grid [expr {$rows - 1 - $r}]]
        set y0 [expr {$y_base + $r * $pitch_y}]
        set tap_y [expr {$y0 - $tap_drop}]
        ring_row $x_ring_l $x_ring_r $tap_y

        set units {}
        set x $x0
        lappend units [dummy_single $x $y0 $w $l left $tap_y]
        set x [expr {$x + $single + $island_gap}]
        set pairs {}
        for {set c 1} {$c < $cols - 1} {incr c 2} {
            set left [lindex $row $c]
            set right [lindex $row [expr {$c + 1}]]
            set nets [lmap name [list $left $right] {
                expr {$name eq "DUM" ? "VDD" : [drain_net $name]}
            }]
            lappend pairs [finger_pair $x $y0 $w $l {*}$nets $tap_y]
            set x [expr {$x + $pair + $island_gap}]
        }
        dummy_single $x $y0 $w $l right $tap_y

        # VBP track over the bars, to the line left of the ring
        set nets [row_nets $row]
        if {![llength $nets]} continue
        set y_vbp [expr {$y0 + $vbp_dy}]
        foreach g $pairs {
            if {[lindex [dict get $g drains] 0] ne "VDD" || [lindex [dict get $g drains] 2] ne "VDD"} {
                via1_at [dict get $g mid] $y_vbp
            }
        }
        m2_wire [expr {$x_ring_l - 1.2}] $y_vbp [dict get [lindex $pairs end] mid] $y_vbp
        lappend vbp_ys $y_vbp

        # drain tracks, each from its net's first finger to its collector
        foreach net $nets y_dy [lrange $track_dy 0 [llength $nets]-1] {
            set y [expr {$y0 + $y_dy}]
            set first {}
            foreach g $pairs {
                foreach {n xd} [dict get $g drains] {
                    if {$n ne $net} continue
                    rect metal1 [expr {$xd - 0.115}] [lindex [dict get $g strip] 1] [expr {$xd + 0.115}] \
                        [expr {$y0 + [lindex $track_dy end] + 0.16}]
                    via1_at $xd $y v h
                    if {$first eq ""} {set first $xd}
                }
            }
            set index [lsearch -exact [concat [lmap {name units} [dict get [sizes] sources] {drain_net $name}]] $net]
            set xc [expr {$x_ring_r + $collector_first + $index * $collector_pitch}]
            m2_wire $first $y $xc $y
            via2_at $xc $y
            dict lappend collectors $net $y
        }
    }

    # ring: the rows' taps joined at both ends, the top tap closing it
    ring_row $x_ring_l $x_ring_r $y_ring_b
    ring_row $x_ring_l $x_ring_r $y_ring_t
    foreach x [list $x_ring_l $x_ring_r] {
        tap_column n $x [expr {$y_ring_b + 0.6}] [expr {$y_ring_t - 0.6}]
        rect mvnsd [expr {$x - 0.145}] [expr {$y_ring_b - 0.145}] [expr {$x + 0.145}] [expr {$y_ring_t + 0.145}]
        rect metal1 [expr {$x - 0.145}] [expr {$y_ring_b - 0.145}] [expr {$x + 0.145}] [expr {$y_ring_t + 0.145}]
    }
    rect nwell [expr {$x_ring_l - 0.745}] [expr {$y_ring_b - 0.745}] [expr {$x_ring_r + 0.745}] [expr {$y_ring_t + 0.745}]

    # VBP line and collectors, with the ports at the top
    set x_vbp [expr {$x_ring_l - 1.2}]
    set y_top [expr {$y_ring_t + 1.6}]
    m2_wire $x_vbp [tcl::mathfunc::min {*}$vbp_ys] $x_vbp $y_top
    set index 0
    foreach {name units} [dict get [sizes] sources] {
        set net [drain_net $name]
        if {![dict exists $collectors $net]} {
            error "lt_array: source $name has no finger in the placement"
        }
        set xc [expr {$x_ring_r + $collector_first + $index * $collector_pitch}]
        m3_wire $xc [tcl::mathfunc::min {*}[dict get $collectors $net]] $xc $y_top
        port_at lt_array $net metal3 $xc $y_top [incr index]
    }
    port_at lt_array VBP metal2 $x_vbp $y_top [incr index]
    port_at lt_array VDD metal1 [expr {($x_ring_l + $x_ring_r) / 2.0}] $y_ring_t [incr index]
    finish_cuts
}

proc lumtas::layout::write_array {outdir} {
    lt_array
    set bad [expr {[check_cell lt_array] > 0}]
    lassign [bbox lt_array] x1 y1 x2 y2
    puts [format "lt_array     %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]
    save_cells $outdir lt_array {lt_array}
    return $bad
}

if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    set lumtas_sizes [lumtas::layout::design_file sizes.tcl sizes]
    set lumtas_placement [lumtas::layout::design_file placement.tcl placement]
    if {[lumtas::layout::write_array build]} {
        puts "layout: lt_array has Magic DRC errors; signoff's drc check will refuse it"
    }
    exit 0
}
