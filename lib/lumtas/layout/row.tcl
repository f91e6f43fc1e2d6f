# The row template of the thick-oxide gates and its drawing helpers (Magic Tcl).

namespace eval lumtas::layout {
    variable folder [file dirname [file normalize [info script]]]
    # Template, um. Rule numbers are the kit's (Magic's sky130A deck names them).
    variable T [dict create \
        height     7.20 \
        rail       0.48 \
        pitch      0.80 \
        gate_l     0.50 \
        cont       0.17 \
        x_margin   0.33 \
        n_top      2.20 \
        p_bot      3.60 \
        well_bot   3.00 \
        well_over  0.24 \
        y_lo       2.40 \
        y_mid      2.90 \
        y_hi       3.40 \
        site       0.48 \
        poly_over  0.13]
}

proc lumtas::layout::t {key} {
    variable T
    return [dict get $T $key]
}

# Paint one rectangle of a layer, corners in um.
proc lumtas::layout::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A square contact of the given type centred on (x, y).
proc lumtas::layout::cut {type x y} {
    set h [expr {[t cont] / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Centres of as many 0.17 um cuts as fit between lo and hi at the given pitch, with margin m
# (licon 0.34 um pitch, mcon 0.36 um: mcon.2 spaces them 0.19 um).
proc lumtas::layout::cut_centres {lo hi m {pitch 0.34}} {
    set span [expr {$hi - $lo - 2 * $m}]
    set n [expr {max(1, int(floor(($span - 0.17) / $pitch + 1e-9)) + 1)}]
    set mid [expr {($lo + $hi) / 2.0}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$mid + ($i - ($n - 1) / 2.0) * $pitch}]
    }
    return $out
}

# x of terminal k (diffusion between columns k-1 and k) and of gate column k.
proc lumtas::layout::xc {k} {
    return [expr {[t x_margin] + 0.145 + $k * [t pitch]}]
}
proc lumtas::layout::xg {k} {
    return [expr {[xc $k] + [t pitch] / 2.0}]
}

# Width of a cell with n gate columns, rounded up to the placement grid.
proc lumtas::layout::cell_width {ncol} {
    set w [expr {[xc $ncol] + 0.145 + [t x_margin]}]
    set s [t site]
    return [expr {ceil($w / $s - 1e-9) * $s}]
}

# Rails, taps and the N-well of a cell of width w.
proc lumtas::layout::frame {w} {
    set h [t height]
    set r [t rail]
    # VSS: met1 rail, substrate tap and local interconnect under it.
    rect metal1 0 0 $w $r
    rect mvpsd 0.20 [expr {$r / 2 - 0.145}] [expr {$w - 0.20}] [expr {$r / 2 + 0.145}]
    rect locali 0.20 [expr {$r / 2 - 0.165}] [expr {$w - 0.20}] [expr {$r / 2 + 0.165}]
    foreach x [cut_centres 0.20 [expr {$w - 0.20}] 0.12] {
        cut mvpsc $x [expr {$r / 2}]
    }
    foreach x [cut_centres 0.20 [expr {$w - 0.20}] 0.12 0.36] {
        cut mcon $x [expr {$r / 2}]
    }
    # VDD: met1 rail, N-well tap and local interconnect under it; the well reaches past the top.
    set yv [expr {$h - $r / 2}]
    rect nwell 0 [t well_bot] $w [expr {$h + [t well_over]}]
    rect metal1 0 [expr {$h - $r}] $w $h
    rect mvnsd [t x_margin] [expr {$yv - 0.145}] [expr {$w - [t x_margin]}] [expr {$yv + 0.145}]
    rect locali [t x_margin] [expr {$yv - 0.165}] [expr {$w - [t x_margin]}] [expr {$yv + 0.165}]
    foreach x [cut_centres [t x_margin] [expr {$w - [t x_margin]}] 0.12] {
        cut mvnsc $x $yv
    }
    foreach x [cut_centres [t x_margin] [expr {$w - [t x_margin]}] 0.12 0.36] {
        cut mcon $x $yv
    }
}

# Diffusion rows and gate columns. ncol columns; wn, wp the finger widths.
# nterm and pterm: one net a terminal (ncol + 1 each); "-" marks a terminal with no contact.
# Returns a dict: terminal contact spans, for the routing.
proc lumtas::layout::devices {ncol wn wp nterm pterm} {
    set x1 [expr {[xc 0] - 0.145}]
    set x2 [expr {[xc $ncol] + 0.145}]
    set nb [expr {[t n_top] - $wn}]
    set pt [expr {[t p_bot] + $wp}]
    rect mvndiff $x1 $nb $x2 [t n_top]
    rect mvpdiff $x1 [t p_bot] $x2 $pt
    set hl [expr {[t gate_l] / 2.0}]
    for {set k 0} {$k < $ncol} {incr k} {
        set g [xg $k]
        rect poly [expr {$g - $hl}] [expr {$nb - [t poly_over]}] [expr {$g + $hl}] [expr {$pt + [t poly_over]}]
    }
    set spans [dict create]
    foreach row {n p} terms [list $nterm $pterm] lo [list $nb [t p_bot]] hi [list [t n_top] $pt] type {mvndc mvpdc} {
        for {set k 0} {$k <= $ncol} {incr k} {
            set net [lindex $terms $k]
            if {$net eq "-"} continue
            set ys [cut_centres $lo $hi 0.06]
            foreach y $ys {
                cut $type [xc $k] $y
            }
            dict set spans $row$k [list [expr {[lindex $ys 0] - 0.165}] [expr {[lindex $ys end] + 0.165}]]
        }
    }
    return $spans
}

# A vertical local-interconnect strip at terminal k, over its contacts and out to y1..y2.
proc lumtas::layout::li_strip {spans key y1 y2} {
    lassign [dict get $spans $key] lo hi
    set k [string range $key 1 end]
    set x [xc $k]
    rect locali [expr {$x - 0.085}] [expr {min($lo, $y1)}] [expr {$x + 0.085}] [expr {max($hi, $y2)}]
}

# Terminal k of a row strapped to its rail.
proc lumtas::layout::to_rail {spans key} {
    set r [t rail]
    if {[string index $key 0] eq "n"} {
        li_strip $spans $key [expr {$r / 2}] [expr {$r / 2}]
    } else {
        set yv [expr {[t height] - $r / 2}]
        li_strip $spans $key $yv $yv
    }
}

# li to met1 at (x, y), with the met1 landing given as half-sizes (met1.5: 0.06 um one way).
proc lumtas::layout::mcon_at {x y {hx 0.115} {hy 0.2}} {
    cut mcon $x $y
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# A poly contact on gate column k at y_mid, with its li pad and a met1 pad.
proc lumtas::layout::gate_pin {k} {
    set g [xg $k]
    set y [t y_mid]
    cut polycont $g $y
    rect locali [expr {$g - 0.085}] [expr {$y - 0.165}] [expr {$g + 0.085}] [expr {$y + 0.165}]
    mcon_at $g $y
}

# A met1 wire of width 0.23 um between two points on one axis.
proc lumtas::layout::m1_wire {x1 y1 x2 y2} {
    set h 0.115
    rect metal1 [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# A poly bar joining gate columns k1..k2 at y_mid.
proc lumtas::layout::poly_bar {k1 k2} {
    set hl [expr {[t gate_l] / 2.0}]
    set y [t y_mid]
    rect poly [expr {[xg $k1] - $hl}] [expr {$y - 0.2}] [expr {[xg $k2] + $hl}] [expr {$y + 0.2}]
}

# A met2 wire of width 0.26 um between two points on one axis.
proc lumtas::layout::m2_wire {x1 y1 x2 y2} {
    set h 0.13
    rect metal2 [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Landing metal for a via1 at (x, y): 0.26 um square plus 0.03 um along the given axis (via.5a,
# met2.5). Painted before the cuts, because painting metal over a contact would replace it.
proc lumtas::layout::via1_pads {x y m1_axis m2_axis} {
    foreach layer {metal1 metal2} axis [list $m1_axis $m2_axis] {
        if {$axis eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        } else {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    }
}
proc lumtas::layout::via1_cut {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# lt_nand2_4's met1 track joining its PMOS drains, which lt_src takes as its GC track.
proc lumtas::layout::nand2_4_y_out {} {
    return 4.60
}

proc lumtas::layout::gate_columns {gate} {
    return [dict get {lt_inv_1 1 lt_inv_4 4 lt_nand2_1 2 lt_nand2_4 8} $gate]
}

# Pin centres of a library gate in its own coordinates.
proc lumtas::layout::gate_pins {gate} {
    set y [t y_mid]
    switch $gate {
        lt_inv_1   { return [list A [list [xg 0] $y] Y [list [xc 1] $y]] }
        lt_inv_4   { return [list A [list [xg 1] $y] Y [list [xc 2] [t y_hi]]] }
        lt_nand2_1 { return [list A [list [xg 0] $y] B [list [xg 1] $y] Y [list [xc 2] $y]] }
        lt_nand2_4 { return [list A [list [xg 0] $y] B [list [xg 4] $y] Y [list [xc 7] [nand2_4_y_out]]] }
    }
    error "gate_pins: unknown gate $gate"
}

# A label on the given metal at (x, y), made a port in the given order.
proc lumtas::layout::label_port {name layer x y index} {
    box [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] \
        [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

proc lumtas::layout::pin {name x y index} {
    label_port $name metal1 $x $y $index
}

# Rail pins at mid-width.
proc lumtas::layout::rail_pins {w vdd_index vss_index} {
    set r [t rail]
    pin VDD [expr {$w / 2}] [expr {[t height] - $r / 2}] $vdd_index
    pin VSS [expr {$w / 2}] [expr {$r / 2}] $vss_index
}

# Another generator of this folder, sourced for its procs alone: its main does not run.
proc lumtas::layout::require {name} {
    variable folder
    set quiet [info exists ::lumtas_no_main]
    set ::lumtas_no_main 1
    try {
        uplevel #0 [list source [file join $folder $name]]
    } finally {
        if {!$quiet} {
            unset ::lumtas_no_main
        }
    }
}

# A generator's main: write CELLS (or those of LUMTAS_CELLS) with WRITER into build/, then leave
# Magic.
proc lumtas::layout::main {writer cells} {
    if {[info exists ::env(LUMTAS_CELLS)]} {
        set cells $::env(LUMTAS_CELLS)
    }
    set bad [$writer build $cells]
    if {$bad} {
        puts "layout: $bad cell(s) with Magic DRC errors; signoff's drc check will refuse them"
    }
    exit 0
}

# Magic's full DRC count over a cell and everything under it, printing the reasons if any.
proc lumtas::layout::drc_count {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {$n > 0} {
        puts [drc listall why]
    }
    return $n
}

# The listed cells' .mag under OUTDIR/mag, and the top cell's GDS under OUTDIR/gds.
proc lumtas::layout::save_cells {outdir top cells} {
    file mkdir [file join $outdir mag] [file join $outdir gds]
    # save with a path would rename the cell: write from inside the folder.
    set here [pwd]
    cd [file join $outdir mag]
    foreach cell $cells {
        load $cell
        save $cell
    }
    cd $here
    load $top
    gds write [file join $outdir gds $top.gds]
}
