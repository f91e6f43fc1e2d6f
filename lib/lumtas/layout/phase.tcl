# lt_phase_NAME, the make-before-break phase generators, from the gate library (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require gates.tcl

namespace eval lumtas::layout {
    # Routing tracks, um. Each port leaves at the left edge on its own track.
    variable phase_y [dict create \
        local 1.80 \
        ph    3.80 \
        dm    4.60 \
        ch    5.40 \
        phb   6.10]

    variable phase_ports {PH CH DM VDD VSS}
}

# Row order, left to right: instance, gate, inputs, output; ch and dm lt_inv_4 drive CH and DM.
proc lumtas::layout::phase_row {ch dm} {
    set row {}
    foreach i {1 2 3 4 5} {
        lappend row xi$i lt_inv_1 {PH} PHN
    }
    foreach i {1 2} {
        lappend row xib$i lt_inv_4 {PHN} PHB
    }
    lappend row xc2 lt_nand2_1 {PHN DM} c2 xc3 lt_inv_4 {c2} c3
    for {set i 1} {$i <= $ch} {incr i} {
        lappend row xc4_$i lt_inv_4 {c3} CH
    }
    lappend row xd2 lt_nand2_1 {PHB CH} d2 xd3 lt_inv_4 {d2} d3
    for {set i 1} {$i <= $dm} {incr i} {
        lappend row xd4_$i lt_inv_4 {d3} DM
    }
    return $row
}

# Met1 stubs from pins ({x y} each) to the track at y and along it; returns the pins' x, sorted.
proc lumtas::layout::phase_join {pins y} {
    set xs {}
    foreach pin $pins {
        lassign $pin x yp
        m1_wire $x $yp $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    m1_wire [lindex $xs 0] $y [lindex $xs end] $y
    return $xs
}

# lt_phase_NAME: the gates abutted in one row, their wires and the ports, all signal ports at the
# left edge. Returns the width.
proc lumtas::layout::lt_phase {name} {
    global lumtas_sizes
    variable phase_y
    variable phase_ports
    variable ports

    set cell lt_phase_$name
    set drivers [dict get $lumtas_sizes phase $name]
    set row [phase_row [dict get $drivers ch] [dict get $drivers dm]]

    # Gates, and each net's output and input pins in the cell's coordinates
    foreach gate {lt_inv_1 lt_inv_4 lt_nand2_1} {
        $gate
    }
    new_cell $cell
    set outputs [dict create]
    set inputs [dict create]
    set x 0.0
    foreach {inst gate ins out} $row {
        box 0 0 0 0
        getcell $gate child 0 0 parent [format %.3fum $x] 0
        identify $inst
        set pins [gate_pins $gate]
        foreach net $ins pin [lrange {A B} 0 [llength $ins]-1] {
            lassign [dict get $pins $pin] px py
            dict lappend inputs $net [list [expr {$x + $px}] $py]
        }
        lassign [dict get $pins Y] px py
        dict lappend outputs $out [list [expr {$x + $px}] $py]
        set x [expr {$x + [cell_width [gate_columns $gate]]}]
    }
    select clear
    set w $x
    set h [t height]
    set r [t rail]
    rect metal1 0 0 $w $r
    rect metal1 0 [expr {$h - $r}] $w $h

    foreach track {local ph dm ch phb} {
        set y_$track [dict get $phase_y $track]
    }
    set vias {}

    # Local nets
    foreach net {PHN c2 c3 d2 d3} {
        phase_join [concat [dict get $outputs $net] [dict get $inputs $net]] $y_local
    }

    # PH: up from the first stage's inputs, out to the left edge on met1
    set xs [phase_join [dict get $inputs PH] $y_ph]
    m1_wire 0.115 $y_ph [lindex $xs 0] $y_ph

    # PHB: up from its drivers, met2 over the c half, down into xd2's A
    set xs [phase_join [dict get $outputs PHB] $y_phb]
    set x1 [lindex $xs end]
    lassign [lindex [dict get $inputs PHB] 0] x2 y2
    m1_wire $x2 $y2 $x2 $y_phb
    via1_pads $x1 $y_phb v h
    via1_pads $x2 $y_phb v h
    m2_wire $x1 $y_phb $x2 $y_phb
    lappend vias $x1 $y_phb $x2 $y_phb

    # CH: up from its drivers to met2 and out to the left edge. xd2's B is fed from below, as
    # its own Y strap covers it, along the local track from the last driver.
    set xs [phase_join [dict get $outputs CH] $y_ch]
    via1_pads [lindex $xs 0] $y_ch v h
    m2_wire 0.13 $y_ch [lindex $xs 0] $y_ch
    lappend vias [lindex $xs 0] $y_ch
    phase_join [list [lindex [dict get $outputs CH] end] [lindex [dict get $inputs CH] 0]] $y_local

    # DM: up from its drivers to met2 and out to the left edge. It drops onto xc2's B on met2,
    # because the local track is taken all the way from xc2 to DM's drivers.
    set xs [phase_join [dict get $outputs DM] $y_dm]
    via1_pads [lindex $xs 0] $y_dm v h
    m2_wire 0.13 $y_dm [lindex $xs 0] $y_dm
    lappend vias [lindex $xs 0] $y_dm
    lassign [lindex [dict get $inputs DM] 0] x2 y2
    via1_pads $x2 $y2 v v
    m2_wire $x2 $y2 $x2 $y_dm
    lappend vias $x2 $y2

    foreach {x y} $vias {
        via1_cut $x $y
    }

    # Ports, in the schematic's order, remembered for the parent
    set where [dict create \
        PH  [list metal1 0.2 $y_ph] \
        CH  [list metal2 0.2 $y_ch] \
        DM  [list metal2 0.2 $y_dm] \
        VDD [list metal1 0.2 [expr {$h - $r / 2}]] \
        VSS [list metal1 0.2 [expr {$r / 2}]]]
    set index 0
    foreach port $phase_ports {
        label_port $port {*}[dict get $where $port] [incr index]
        dict set ports $cell $port [dict get $where $port]
    }
    return $w
}

# Draw the named generators, count Magic's DRC errors over each hierarchy, and write .mag and GDS.
# Returns the number of cells with errors.
proc lumtas::layout::write_phase {outdir names} {
    set bad 0
    set cells {}
    foreach name $names {
        set cell lt_phase_$name
        set w [lt_phase $name]
        set n [drc_count $cell]
        puts [format "%-13s width %.2f um  height %.2f um  drc %d" $cell $w [t height] $n]
        incr bad [expr {$n > 0}]
        lappend cells $cell
    }

    # Every cell in one pass: Magic reports out-of-date timestamps if the gates are saved twice
    save_cells $outdir [lindex $cells 0] [concat {lt_inv_1 lt_inv_4 lt_nand2_1} $cells]
    foreach cell [lrange $cells 1 end] {
        load $cell
        gds write [file join $outdir gds $cell.gds]
    }
    return $bad
}

if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file dirname $lumtas::layout::folder]]]
    source [file join $root lib lumtas files.tcl]
    set sizes_file [file join $root designs tda_g16 sizes.tcl]
    set lumtas_sizes [lumtas::files::read_dict $sizes_file sizes "sizes file"]
    set bad [lumtas::layout::write_phase build [dict keys [dict get $lumtas_sizes phase]]]
    if {$bad} {
        puts "layout: $bad cell(s) with Magic DRC errors; signoff's drc check will refuse them"
    }
    exit 0
}
