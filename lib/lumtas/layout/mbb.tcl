# lt_mbb, the make-before-break driver of one steering pair, from the gate library (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require gates.tcl

namespace eval lumtas::layout {
    # Row order, left to right: instance, gate, inputs, output.
    variable mbb_row {
        xi  lt_inv_1   {PH}       PHN
        xi2 lt_inv_1   {PH}       PHN
        xi3 lt_inv_1   {PH}       PHN
        xi4 lt_inv_1   {PH}       PHN
        xib lt_inv_4   {PHN}      PHB
        xib2 lt_inv_4  {PHN}      PHB
        xc2 lt_nand2_1 {PHN d4}   c2
        xc3 lt_nand2_1 {D c2}     c3
        xc4 lt_inv_1   {c3}       c4
        xc5 lt_inv_4   {c4}       GC
        xd2 lt_nand2_1 {PHB c4}   d2
        xd3 lt_nand2_1 {D d2}     d3
        xd4 lt_inv_4   {d3}       d4
        xd5 lt_inv_4   {d4}       GD
    }

    # Routing tracks, um
    variable mbb_y [dict create \
        low   0.95 \
        local 1.80 \
        gd    1.50 \
        ph    4.60 \
        gc    5.40 \
        d     6.10]

    # PH's pins and PHB's drivers, both joined on the ph track. PH enters four lt_inv_1 rather
    # than one lt_inv_4, whose output strap lies over its input and would block PH from above.
    variable mbb_ph {xi A xi2 A xi3 A xi4 A}
    variable mbb_phb {xib Y xib2 Y}

    # Nets on met1 alone: track, then the instance pins joined along it
    variable mbb_m1_nets {
        PHN local {xi Y xi2 Y xi3 Y xi4 Y xib A xib2 A xc2 A}
        c2  local {xc2 Y xc3 B}
        c3  local {xc3 Y xc4 A}
        c4  local {xc4 Y xc5 A xd2 B}
        d2  local {xd2 Y xd3 B}
        d3  local {xd3 Y xd4 A}
        d4  local {xd4 Y xd5 A}
        d4  low   {xd4 Y xc2 B}
    }
}

proc lumtas::layout::gate_columns {gate} {
    return [dict get {lt_inv_1 1 lt_inv_4 4 lt_nand2_1 2} $gate]
}

# Pin centres in the gate's own coordinates.
proc lumtas::layout::gate_pins {gate} {
    set y [t y_mid]
    switch $gate {
        lt_inv_1   { return [list A [list [xg 0] $y] Y [list [xc 1] $y]] }
        lt_inv_4   { return [list A [list [xg 1] $y] Y [list [xc 2] [t y_hi]]] }
        lt_nand2_1 { return [list A [list [xg 0] $y] B [list [xg 1] $y] Y [list [xc 2] $y]] }
    }
    error "gate_pins: unknown gate $gate"
}

# Gate, inputs and output of an instance.
proc lumtas::layout::mbb_gate {inst} {
    variable mbb_row
    foreach {name gate ins out_net} $mbb_row {
        if {$name eq $inst} {
            return [list $gate $ins $out_net]
        }
    }
    error "mbb_gate: no instance $inst"
}

# Instance -> x of its left edge.
proc lumtas::layout::mbb_offsets {} {
    variable mbb_row
    set x 0.0
    set out [dict create]
    foreach {inst gate ins out_net} $mbb_row {
        dict set out $inst $x
        set x [expr {$x + [cell_width [gate_columns $gate]]}]
    }
    return $out
}

# Width and height of the row, um; the N-well reaches past the top by the template's overhang.
proc lumtas::layout::mbb_size {} {
    variable mbb_row
    set w 0.0
    foreach {inst gate ins out_net} $mbb_row {
        set w [expr {$w + [cell_width [gate_columns $gate]]}]
    }
    return [list $w [t height]]
}

# Pin of an instance in lt_mbb's coordinates, as {x y}.
proc lumtas::layout::mbb_pin_at {inst pin} {
    set gate [lindex [mbb_gate $inst] 0]
    lassign [dict get [gate_pins $gate] $pin] x y
    return [list [expr {[dict get [mbb_offsets] $inst] + $x}] $y]
}

# Ports of lt_mbb: name -> {layer x y}, in its own coordinates. The signal ports' metal runs
# out to the cell's left (D, PH) or right (GC, GD) edge.
proc lumtas::layout::mbb_pins {} {
    variable mbb_y
    lassign [mbb_size] w h
    set r [t rail]
    return [dict create \
        D   [list metal1 0.20 [dict get $mbb_y d]] \
        PH  [list metal1 0.20 [dict get $mbb_y ph]] \
        GC  [list metal2 [expr {$w - 0.20}] [dict get $mbb_y gc]] \
        GD  [list metal2 [expr {$w - 0.20}] [dict get $mbb_y gd]] \
        VDD [list metal1 [expr {$w / 2}] [expr {$h - $r / 2}]] \
        VSS [list metal1 [expr {$w / 2}] [expr {$r / 2}]]]
}

# Met1 stubs from gate pins (instance, pin pairs) to the track at y; returns the pins' x.
proc lumtas::layout::mbb_stubs {pins y} {
    set xs {}
    foreach {inst pin} $pins {
        lassign [mbb_pin_at $inst $pin] x yp
        m1_wire $x $yp $x $y
        lappend xs $x
    }
    return $xs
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

# lt_mbb: the gates abutted in one row, their wires and the ports.
proc lumtas::layout::lt_mbb {} {
    variable mbb_row
    variable mbb_y
    variable mbb_m1_nets
    variable mbb_ph
    variable mbb_phb

    # Gates
    foreach gate {lt_inv_1 lt_inv_4 lt_nand2_1} {
        $gate
    }
    new_cell lt_mbb
    set offsets [mbb_offsets]
    foreach {inst gate ins out_net} $mbb_row {
        box 0 0 0 0
        getcell $gate child 0 0 parent [format %.3fum [dict get $offsets $inst]] 0
        identify $inst
    }
    select clear
    lassign [mbb_size] w h
    set r [t rail]
    rect metal1 0 0 $w $r
    rect metal1 0 [expr {$h - $r}] $w $h

    set vias {}

    # Local nets; a nand2's B pin is reached from below, because its own Y strap sits above it
    foreach {net track pins} $mbb_m1_nets {
        set y [dict get $mbb_y $track]
        set xs [mbb_stubs $pins $y]
        m1_wire [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }

    # PH: met1 from the left edge along the ph track into the first stage
    set yph [dict get $mbb_y ph]
    set xs [mbb_stubs $mbb_ph $yph]
    m1_wire 0.115 $yph [tcl::mathfunc::max {*}$xs] $yph

    # PHB: up from the drivers' Y straps to the ph track, then met2 over the c half into xd2
    set xs [mbb_stubs $mbb_phb $yph]
    m1_wire [tcl::mathfunc::min {*}$xs] $yph [tcl::mathfunc::max {*}$xs] $yph
    set x1 [tcl::mathfunc::max {*}$xs]
    lassign [mbb_pin_at xd2 A] x2 y2
    m1_wire $x2 $y2 $x2 $yph
    via1_pads $x1 $yph v h
    via1_pads $x2 $yph v h
    m2_wire $x1 $yph $x2 $yph
    lappend vias $x1 $yph $x2 $yph

    # GD: down from xd5's Y strap to met2 and out at the right edge
    set yd [dict get $mbb_y gd]
    lassign [mbb_pin_at xd5 Y] x1 y1
    set x1 [expr {$x1 + [t pitch]}]
    m1_wire $x1 $y1 $x1 $yd
    via1_pads $x1 $yd v h
    m2_wire $x1 $yd [expr {$w - 0.13}] $yd
    lappend vias $x1 $yd

    # GC: up from xc5's Y strap to met2, over the d half and out at the right edge
    set yc [dict get $mbb_y gc]
    lassign [mbb_pin_at xc5 Y] x1 y1
    m1_wire $x1 $y1 $x1 $yc
    via1_pads $x1 $yc v h
    m2_wire $x1 $yc [expr {$w - 0.13}] $yc
    lappend vias $x1 $yc

    # D: up from both nand2 A pins to met1 at the top, out at the left edge
    set ydd [dict get $mbb_y d]
    foreach inst {xc3 xd3} {
        lassign [mbb_pin_at $inst A] x y
        m1_wire $x $y $x $ydd
    }
    m1_wire 0.115 $ydd $x $ydd

    foreach {x y} $vias {
        via1_cut $x $y
    }

    # Ports
    set index 0
    foreach {name spec} [mbb_pins] {
        label_port $name {*}$spec [incr index]
    }
    return $w
}

# Draw lt_mbb, count Magic's DRC errors over its whole hierarchy, and write .mag and GDS.
proc lumtas::layout::write_mbb {outdir} {
    set w [lt_mbb]
    set n [drc_count lt_mbb]
    puts [format "%-12s width %.2f um  height %.2f um  drc %d" lt_mbb $w [t height] $n]
    save_cells $outdir lt_mbb {lt_inv_1 lt_inv_4 lt_nand2_1 lt_mbb}
    return $n
}

# Main only when magic was given this file, so a generator that sources it gets the procs alone.
if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    if {[lumtas::layout::write_mbb build]} {
        puts "layout: lt_mbb has Magic DRC errors; signoff's drc check will refuse it"
    }
    exit 0
}
