# lt_encoder, the gain encoder, from the gate library in one row (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require gates.tcl

namespace eval lumtas::layout {
    # Row order, left to right: instance, gate, inputs, output. A group takes its high bit on
    # the met1 track `high` and its low bit on the met2 track `low`.
    variable encoder_row {
        xnor0  lt_nor2_1  {B1 B0}  nor0
        xd0    lt_inv_1   {nor0}   D0
        xb1    lt_inv_1   {B1}     b1n
        xd1    lt_inv_1   {b1n}    D1
        xnand0 lt_nand2_1 {B1 B0}  nand0
        xd2    lt_inv_1   {nand0}  D2
        xnor1  lt_nor2_1  {B3 B2}  nor1
        xd3    lt_inv_1   {nor1}   D3
        xb3    lt_inv_1   {B3}     b3n
        xd4    lt_inv_1   {b3n}    D4
        xnand1 lt_nand2_1 {B3 B2}  nand1
        xd5    lt_inv_1   {nand1}  D5
        xnor2  lt_nor2_1  {B5 B4}  nor2
        xd6    lt_inv_1   {nor2}   D6
        xb5    lt_inv_1   {B5}     b5n
        xd7    lt_inv_1   {b5n}    D7
        xnand2 lt_nand2_1 {B5 B4}  nand2
        xd8    lt_inv_1   {nand2}  D8
        xnor3  lt_nor2_1  {B7 B6}  nor3
        xd9    lt_inv_1   {nor3}   D9
        xb7    lt_inv_1   {B7}     b7n
        xd10   lt_inv_1   {b7n}    D10
        xnand3 lt_nand2_1 {B7 B6}  nand3
        xd11   lt_inv_1   {nand3}  D11
    }

    # Routing tracks, um
    variable encoder_y [dict create \
        low    1.20 \
        local  1.80 \
        output 4.20 \
        high   5.40]

    variable encoder_ports {B0 B1 B2 B3 B4 B5 B6 B7 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 VDD VSS}
}

proc lumtas::layout::encoder_columns {gate} {
    if {$gate eq "lt_nor2_1"} {
        return 4
    }
    return [gate_columns $gate]
}

# Pin centres in the gate's own coordinates. lt_nor2_1's A reaches the met1 bar over its PMOS row.
proc lumtas::layout::encoder_gate_pins {gate} {
    if {$gate eq "lt_nor2_1"} {
        set y [t y_mid]
        return [list A [list [xg 0] 4.60] B [list [xg 1] $y] Y [list [xc 2] $y]]
    }
    return [gate_pins $gate]
}

# Instance -> x of its left edge; the row's width.
proc lumtas::layout::encoder_offsets {} {
    variable encoder_row
    set x 0.0
    set out [dict create]
    foreach {inst gate ins out_net} $encoder_row {
        dict set out $inst $x
        set x [expr {$x + [cell_width [encoder_columns $gate]]}]
    }
    return [list $out $x]
}

# Pin of an instance in lt_encoder's coordinates, as {x y}.
proc lumtas::layout::encoder_pin_at {offsets inst pin} {
    variable encoder_row
    foreach {name gate ins out_net} $encoder_row {
        if {$name eq $inst} break
    }
    if {$name ne $inst} {
        error "encoder_pin_at: no instance $inst"
    }
    lassign [dict get [encoder_gate_pins $gate] $pin] x y
    return [list [expr {[dict get $offsets $inst] + $x}] $y]
}

# lt_encoder: the gates abutted in one row, their wires and the ports. Inputs enter on met2
# from the bottom edge and outputs leave on met2 at the top edge.
proc lumtas::layout::lt_encoder {} {
    variable encoder_row
    variable encoder_y
    variable encoder_ports

    # Gates
    foreach gate {lt_inv_1 lt_nand2_1 lt_nor2_1} {
        $gate
    }
    new_cell lt_encoder
    lassign [encoder_offsets] offsets w
    foreach {inst gate ins out_net} $encoder_row {
        box 0 0 0 0
        getcell $gate child 0 0 parent [format %.3fum [dict get $offsets $inst]] 0
        identify $inst
    }
    select clear
    set h [t height]
    set r [t rail]
    rect metal1 0 0 $w $r
    rect metal1 0 [expr {$h - $r}] $w $h

    set y_low [dict get $encoder_y low]
    set y_local [dict get $encoder_y local]
    set y_output [dict get $encoder_y output]
    set y_high [dict get $encoder_y high]
    set vias {}
    set labels {}

    # Pins of each net: a driver's Y, then the inputs it feeds
    set drivers [dict create]
    set loads [dict create]
    foreach {inst gate ins out_net} $encoder_row {
        dict set drivers $out_net $inst
        foreach net $ins pin [lrange {A B} 0 [llength $ins]-1] {
            dict lappend loads $net $inst $pin
        }
    }

    # Local nets: down from the driver's Y and each input to the local track
    dict for {net pins} $loads {
        if {[string match B* $net]} continue
        lassign [encoder_pin_at $offsets [dict get $drivers $net] Y] x y
        m1_wire $x $y $x $y_local
        set xs [list $x]
        foreach {inst pin} $pins {
            lassign [encoder_pin_at $offsets $inst $pin] x y
            m1_wire $x $y $x $y_local
            lappend xs $x
        }
        m1_wire [tcl::mathfunc::min {*}$xs] $y_local [tcl::mathfunc::max {*}$xs] $y_local
    }

    # High bits: up from each pin to met1, fed on met2 from the bottom edge at the first pin
    foreach net {B1 B3 B5 B7} {
        set xs {}
        foreach {inst pin} [dict get $loads $net] {
            lassign [encoder_pin_at $offsets $inst $pin] x y
            m1_wire $x $y $x $y_high
            lappend xs $x
        }
        m1_wire [lindex $xs 0] $y_high [lindex $xs end] $y_high
        set x [lindex $xs 0]
        via1_pads $x $y_high h v
        m2_wire $x 0.13 $x $y_high
        lappend vias $x $y_high
        lappend labels $net metal2 $x 0.30
    }

    # Low bits: a via on each pin, which lt_nor2_1's own wires box in on met1, then met2 down
    # to the low track; the first pin's line carries on to the bottom edge
    foreach net {B0 B2 B4 B6} {
        set xs {}
        foreach {inst pin} [dict get $loads $net] {
            lassign [encoder_pin_at $offsets $inst $pin] x y
            via1_pads $x $y v v
            m2_wire $x $y $x $y_low
            lappend vias $x $y
            lappend xs $x
        }
        m2_wire [lindex $xs 0] $y_low [lindex $xs end] $y_low
        m2_wire [lindex $xs 0] 0.13 [lindex $xs 0] $y_low
        lappend labels $net metal2 [lindex $xs 0] 0.30
    }

    # Outputs: up from Y to a via above the row's pads, then met2 to the top edge
    foreach {inst gate ins out_net} $encoder_row {
        if {![string match D* $out_net]} continue
        lassign [encoder_pin_at $offsets $inst Y] x y
        m1_wire $x $y $x $y_output
        via1_pads $x $y_output v v
        m2_wire $x $y_output $x [expr {$h - 0.13}]
        lappend vias $x $y_output
        lappend labels $out_net metal2 $x [expr {$h - 0.30}]
    }

    foreach {x y} $vias {
        via1_cut $x $y
    }

    # Ports, in the schematic's order
    lappend labels VDD metal1 [expr {$w / 2}] [expr {$h - $r / 2}] VSS metal1 [expr {$w / 2}] [expr {$r / 2}]
    foreach {name layer x y} $labels {
        set where($name) [list $layer $x $y]
    }
    set index 0
    foreach name $encoder_ports {
        label_port $name {*}$where($name) [incr index]
    }
    return $w
}

# Draw lt_encoder, count Magic's DRC errors over its whole hierarchy, and write .mag and GDS.
proc lumtas::layout::write_encoder {outdir} {
    set w [lt_encoder]
    set n [drc_count lt_encoder]
    puts [format "%-12s width %.2f um  height %.2f um  drc %d" lt_encoder $w [t height] $n]
    save_cells $outdir lt_encoder {lt_inv_1 lt_nand2_1 lt_nor2_1 lt_encoder}
    return $n
}

if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    if {[lumtas::layout::write_encoder build]} {
        puts "layout: lt_encoder has Magic DRC errors; signoff's drc check will refuse it"
    }
    exit 0
}
