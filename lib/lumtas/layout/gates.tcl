# The thick-oxide gates on the row template (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]

namespace eval lumtas::layout {}

proc lumtas::layout::new_cell {name} {
    load $name -silent
    select top cell
    catch {delete}
    box 0 0 0 0
}

# lt_inv_1: one column; Y strapped from NMOS drain to PMOS drain in one li strip.
proc lumtas::layout::lt_inv_1 {} {
    new_cell lt_inv_1
    set w [cell_width 1]
    frame $w
    set s [devices 1 1.0 2.8 {VSS Y} {VDD Y}]
    to_rail $s n0
    to_rail $s p0
    li_strip $s n1 [t y_lo] [t y_hi]
    li_strip $s p1 [t y_lo] [t y_hi]
    gate_pin 0
    mcon_at [xc 1] [t y_mid]
    pin A [xg 0] [t y_mid] 1
    pin Y [xc 1] [t y_mid] 2
    rail_pins $w 3 4
    return $w
}

# lt_inv_4: four columns of the inverter's fingers; the gates joined by a poly bar.
proc lumtas::layout::lt_inv_4 {} {
    new_cell lt_inv_4
    set w [cell_width 4]
    frame $w
    set s [devices 4 1.0 2.8 {VSS Y VSS Y VSS} {VDD Y VDD Y VDD}]
    foreach k {0 2 4} {
        to_rail $s n$k
        to_rail $s p$k
    }
    foreach k {1 3} {
        li_strip $s n$k [t y_lo] [t y_hi]
        li_strip $s p$k [t y_lo] [t y_hi]
        mcon_at [xc $k] [t y_hi] 0.115 0.145
    }
    m1_wire [xc 1] [t y_hi] [xc 3] [t y_hi]
    poly_bar 0 3
    gate_pin 1
    pin A [xg 1] [t y_mid] 1
    pin Y [xc 2] [t y_hi] 2
    rail_pins $w 3 4
    return $w
}

# lt_nand2_1: series NMOS (A at VSS, B at Y), parallel PMOS.
proc lumtas::layout::lt_nand2_1 {} {
    new_cell lt_nand2_1
    set w [cell_width 2]
    frame $w
    set s [devices 2 1.4 2.8 {VSS - Y} {VDD Y VDD}]
    to_rail $s n0
    to_rail $s p0
    to_rail $s p2
    li_strip $s n2 [t y_lo] [t y_lo]
    li_strip $s p1 [t y_hi] [t y_hi]
    mcon_at [xc 2] [t y_lo] 0.115 0.145
    mcon_at [xc 1] [t y_hi] 0.115 0.145
    m1_wire [xc 2] [t y_lo] [xc 2] [t y_hi]
    m1_wire [xc 1] [t y_hi] [xc 2] [t y_hi]
    gate_pin 0
    gate_pin 1
    pin A [xg 0] [t y_mid] 1
    pin B [xg 1] [t y_mid] 2
    pin Y [xc 2] [t y_mid] 3
    rail_pins $w 4 5
    return $w
}

# lt_nand2_4: columns A A A A B B B B, each input one poly bar. The NMOS row runs
# N1 VSS N1 VSS N1 Y N1 Y N1, and a met1 strap at y_lo joins the five N1 terminals into one
# stack node, so that extraction can merge the fingers. None of the cell's met1 lies below
# y_lo, where lt_src runs its CH and DM tracks.
proc lumtas::layout::lt_nand2_4 {} {
    new_cell lt_nand2_4
    set w [cell_width 8]
    frame $w
    set s [devices 8 1.4 2.8 {N1 VSS N1 VSS N1 Y N1 Y N1} {VDD Y VDD Y VDD Y VDD Y VDD}]
    foreach k {1 3} {
        to_rail $s n$k
    }

    # stack node
    foreach k {0 2 4 6 8} {
        to_rail $s p$k
        li_strip $s n$k [t y_lo] [t y_lo]
        mcon_at [xc $k] [t y_lo] 0.115 0.145
    }
    m1_wire [xc 0] [t y_lo] [xc 8] [t y_lo]

    # Y: NMOS drains straight up in li, PMOS drains on met1
    set y_out [nand2_4_y_out]
    foreach k {1 3 5 7} {
        li_strip $s p$k $y_out $y_out
        mcon_at [xc $k] $y_out 0.115 0.145
    }
    foreach k {5 7} {
        li_strip $s n$k [lindex [dict get $s p$k] 0] [lindex [dict get $s p$k] 0]
    }
    m1_wire [xc 1] $y_out [xc 7] $y_out

    poly_bar 0 3
    poly_bar 4 7
    gate_pin 0
    gate_pin 4
    pin A [xg 0] [t y_mid] 1
    pin B [xg 4] [t y_mid] 2
    pin Y [xc 7] $y_out 3
    rail_pins $w 4 5
    return $w
}

# lt_nor2_1: columns A B B A; two series PMOS stacks, four parallel NMOS fingers.
# B's gates are joined by a poly bar; A's two pins by met1 over the PMOS row.
proc lumtas::layout::lt_nor2_1 {} {
    new_cell lt_nor2_1
    set w [cell_width 4]
    frame $w
    set s [devices 4 0.65 2.8 {VSS Y VSS Y VSS} {VDD - Y - VDD}]
    foreach k {0 2 4} {
        to_rail $s n$k
    }
    to_rail $s p0
    to_rail $s p4
    foreach k {1 3} {
        li_strip $s n$k [t y_lo] [t y_lo]
        mcon_at [xc $k] [t y_lo] 0.115 0.145
    }
    li_strip $s p2 [t y_hi] [t y_hi]
    mcon_at [xc 2] [t y_hi] 0.115 0.145
    m1_wire [xc 1] [t y_lo] [xc 3] [t y_lo]
    m1_wire [xc 2] [t y_lo] [xc 2] [t y_hi]
    poly_bar 1 2
    gate_pin 0
    gate_pin 1
    gate_pin 3
    set ya 4.60
    m1_wire [xg 0] [t y_mid] [xg 0] $ya
    m1_wire [xg 0] $ya [xg 3] $ya
    m1_wire [xg 3] $ya [xg 3] [t y_mid]
    pin A [xg 0] [t y_mid] 1
    pin B [xg 1] [t y_mid] 2
    pin Y [xc 2] [t y_mid] 3
    rail_pins $w 4 5
    return $w
}

# Draw every gate, count Magic's DRC errors, and write .mag and GDS under build/.
# Returns the number of cells with errors.
proc lumtas::layout::write_gates {outdir cells} {
    set bad 0
    foreach cell $cells {
        set w [$cell]
        set n [drc_count $cell]
        puts [format "%-12s width %.2f um  height %.2f um  drc %d" $cell $w [t height] $n]
        incr bad [expr {$n > 0}]
        save_cells $outdir $cell [list $cell]
    }
    return $bad
}

# Magic's own DRC count is printed as the cells are drawn, for the designer; the gate is
# `signoff run signoff/cells.toml`, whose drc check runs the kit's decks on the GDS.
if {[info exists ::argv0] && [file tail [info script]] eq "gates.tcl" && ![info exists ::lumtas_no_main]} {
    lumtas::layout::main lumtas::layout::write_gates {lt_inv_1 lt_inv_4 lt_nand2_1 lt_nand2_4 lt_nor2_1}
}
