# lt_mbb, the make-before-break driver of one steering pair, from the gate library (Magic Tcl).

# Sourcing gates.tcl must not run its own main.
set lumtas_mbb_quiet [info exists ::lumtas_no_main]
set ::lumtas_no_main 1
source [file join [file dirname [info script]] gates.tcl]
if {!$lumtas_mbb_quiet} {
    unset ::lumtas_no_main
}
unset lumtas_mbb_quiet

namespace eval lumtas::layout {
    # Row order, left to right: instance, gate, inputs, output.
    variable mbb_row {
        xi  lt_inv_1   {PH}       PHN
        xc1 lt_nor2_1  {PH GD}    c1
        xc2 lt_inv_1   {c1}       c2
        xc3 lt_nand2_1 {D c2}     c3
        xc4 lt_inv_1   {c3}       c4
        xc5 lt_inv_4   {c4}       GC
        xd1 lt_nor2_1  {PHN GC}   d1
        xd2 lt_inv_1   {d1}       d2
        xd3 lt_nand2_1 {D d2}     d3
        xd4 lt_inv_1   {d3}       d4
        xd5 lt_inv_4   {d4}       GD
    }

    # Routing tracks, um. PH runs at the height of lt_nor2_1's own A strap, which it joins.
    variable mbb_y [dict create \
        local 1.80 \
        phn   0.95 \
        gd    1.50 \
        ph    4.60 \
        gc    5.40 \
        d     6.10]
}

proc lumtas::layout::gate_columns {gate} {
    return [dict get {lt_inv_1 1 lt_inv_4 4 lt_nand2_1 2 lt_nor2_1 4} $gate]
}

# Pin centres in the gate's own coordinates.
proc lumtas::layout::gate_pins {gate} {
    set y [t y_mid]
    switch $gate {
        lt_inv_1   { return [list A [list [xg 0] $y] Y [list [xc 1] $y]] }
        lt_inv_4   { return [list A [list [xg 1] $y] Y [list [xc 2] [t y_hi]]] }
        lt_nand2_1 -
        lt_nor2_1  { return [list A [list [xg 0] $y] B [list [xg 1] $y] Y [list [xc 2] $y]] }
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

    # Gates
    foreach gate {lt_inv_1 lt_inv_4 lt_nand2_1 lt_nor2_1} {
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

    # Neighbour nets on met1 below the pins, each out of a gate's output into the next input
    set yl [dict get $mbb_y local]
    foreach {from to} {xc1 xc2 xc2 xc3 xc3 xc4 xc4 xc5 xd1 xd2 xd2 xd3 xd3 xd4 xd4 xd5} {
        lassign [mbb_pin_at $from Y] x1 y1
        set pin [lindex {A B} [lsearch [lindex [mbb_gate $to] 1] [lindex [mbb_gate $from] 2]]]
        lassign [mbb_pin_at $to $pin] x2 y2
        m1_wire $x1 $y1 $x1 $yl
        m1_wire $x1 $yl $x2 $yl
        m1_wire $x2 $yl $x2 $y2
    }

    # PH: xi's input up to xc1's A strap, and out to the left edge
    set yph [dict get $mbb_y ph]
    lassign [mbb_pin_at xi A] x y
    m1_wire $x $y $x $yph
    lassign [mbb_pin_at xc1 A] xa
    m1_wire 0.115 $yph $xa $yph

    # PHN: down from xi to met2, along, and up into xd1's first A pin
    set yn [dict get $mbb_y phn]
    lassign [mbb_pin_at xi Y] x1 y1
    lassign [mbb_pin_at xd1 A] x2 y2
    m1_wire $x1 $y1 $x1 $yn
    m1_wire $x2 $y2 $x2 $yn
    m2_wire $x1 $yn $x2 $yn
    via1_pads $x1 $yn v h
    via1_pads $x2 $yn v h
    lappend vias $x1 $yn $x2 $yn

    # GD: from xd5's Y wire down to met2, along to xc1's B pin and out at the right edge.
    # nor2's B pin is boxed in by its own A strap and Y wire, so it takes a via on the pin.
    set yd [dict get $mbb_y gd]
    lassign [mbb_pin_at xd5 Y] x1 y1
    set x1 [expr {$x1 + [t pitch]}]
    lassign [mbb_pin_at xc1 B] x2 y2
    m1_wire $x1 $y1 $x1 $yd
    via1_pads $x1 $yd v h
    via1_pads $x2 $y2 v v
    m2_wire $x2 $y2 $x2 $yd
    m2_wire $x2 $yd [expr {$w - 0.13}] $yd
    lappend vias $x1 $yd $x2 $y2

    # GC: up from xc5's Y wire to met2, along to xd1's B pin and out at the right edge
    set yc [dict get $mbb_y gc]
    lassign [mbb_pin_at xc5 Y] x1 y1
    lassign [mbb_pin_at xd1 B] x2 y2
    m1_wire $x1 $y1 $x1 $yc
    via1_pads $x1 $yc v h
    via1_pads $x2 $y2 v v
    m2_wire $x2 $y2 $x2 $yc
    m2_wire $x1 $yc [expr {$w - 0.13}] $yc
    lappend vias $x1 $yc $x2 $y2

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
        lassign $spec layer x y
        box [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] \
            [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
        label $name c $layer
        port make [incr index]
    }
    return $w
}

# Draw lt_mbb, count Magic's DRC errors over its whole hierarchy, and write .mag and GDS.
proc lumtas::layout::write_mbb {outdir} {
    file mkdir [file join $outdir mag] [file join $outdir gds]
    set w [lt_mbb]
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts [format "%-12s width %.2f um  height %.2f um  drc %d" lt_mbb $w [t height] $n]
    if {$n > 0} {
        puts [drc listall why]
    }
    set here [pwd]
    cd [file join $outdir mag]
    foreach cell {lt_inv_1 lt_inv_4 lt_nand2_1 lt_nor2_1 lt_mbb} {
        load $cell
        save $cell
    }
    cd $here
    load lt_mbb
    gds write [file join $outdir gds lt_mbb.gds]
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
