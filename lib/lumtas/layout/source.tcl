# Bias, hold and node capacitor of the core, and the device helpers the cells share (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require gates.tcl

namespace eval lumtas::layout {
    # Source/drain region between gates, and the end regions, um
    variable sd 0.30
    # Vias not cut yet: painting metal over a contact replaces it, so cuts go in last.
    variable cuts {}
    # Port stubs of each drawn cell: cell -> name -> {layer x y}
    variable ports [dict create]
    # Left-edge track pitch for the parent's met3 lines
    variable track 1.2
}

proc lumtas::layout::snap {value} {
    expr {round($value / 0.005) * 0.005}
}

proc lumtas::layout::um {value} {
    expr {round($value * 1e6 / 0.005) * 0.005}
}

# Terminal k's centre of a device whose diffusion starts at x0.
proc lumtas::layout::term_x {x0 l k} {
    variable sd
    expr {$x0 + 0.145 + $k * ($l + $sd)}
}

# A multi-finger MOS along x. kind p or n; terms is one net a terminal; sides gives, for each gate
# column, b or t: the side of the diffusion where its poly meets its bar. Every terminal gets a met1
# strip over the diffusion; each bar a met1 strip. Returns the geometry the caller routes from.
# Cut centres as row.tcl's cut_centres gives them, about a middle snapped to the grid.
proc lumtas::layout::centres {lo hi m {pitch 0.34}} {
    set out {}
    set mid [snap [expr {($lo + $hi) / 2.0}]]
    foreach c [cut_centres $lo $hi $m $pitch] {
        lappend out [expr {$c - ($lo + $hi) / 2.0 + $mid}]
    }
    return $out
}

proc lumtas::layout::mos {kind x0 y0 w l terms sides} {
    variable sd
    set nf [expr {[llength $terms] - 1}]
    if {[llength $sides] != $nf} {
        error "mos: [llength $sides] gate sides for $nf gates"
    }
    set diff [expr {$kind eq "p" ? "mvpdiff" : "mvndiff"}]
    set dc [expr {$kind eq "p" ? "mvpdc" : "mvndc"}]
    set x2 [expr {[term_x $x0 $l $nf] + 0.145}]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 $x2 $y1

    # gates and bars
    set hl [expr {$l / 2.0}]
    set bar_b [list [expr {$y0 - 0.80}] [expr {$y0 - 0.40}]]
    set bar_t [list [expr {$y1 + 0.40}] [expr {$y1 + 0.80}]]
    set columns [dict create b {} t {}]
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {[term_x $x0 $l $k] + 0.15 + $hl}]
        set side [lindex $sides $k]
        dict lappend columns $side $g
        if {$side eq "b"} {
            rect poly [expr {$g - $hl}] [lindex $bar_b 0] [expr {$g + $hl}] [expr {$y1 + 0.13}]
        } else {
            rect poly [expr {$g - $hl}] [expr {$y0 - 0.13}] [expr {$g + $hl}] [lindex $bar_t 1]
        }
    }
    set geometry [dict create x1 $x0 x2 $x2 y0 $y0 y1 $y1 terms {}]
    foreach side {b t} bar [list $bar_b $bar_t] {
        set gs [dict get $columns $side]
        if {![llength $gs]} {
            continue
        }
        lassign $bar lo hi
        set yc [expr {($lo + $hi) / 2.0}]
        set xa [expr {[lindex $gs 0] - $hl}]
        set xb [expr {[lindex $gs end] + $hl}]
        rect poly $xa $lo $xb $hi
        set ca [expr {[lindex $gs 0] - 0.165}]
        set cb [expr {[lindex $gs end] + 0.165}]
        rect locali $ca [expr {$yc - 0.165}] $cb [expr {$yc + 0.165}]
        rect metal1 $ca [expr {$yc - 0.165}] $cb [expr {$yc + 0.165}]
        foreach g $gs {
            defer polycont $g $yc
            defer mcon $g $yc
        }
        dict set geometry bar_$side [list $ca $yc $cb]
    }

    # terminals
    set ys [centres $y0 $y1 0.06]
    set lo [expr {[lindex $ys 0] - 0.165}]
    set hi [expr {[lindex $ys end] + 0.165}]
    set ms [centres $lo $hi 0.0 0.36]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [term_x $x0 $l $k]
        if {[lindex $terms $k] eq "-"} {
            continue
        }
        foreach y $ys {
            defer $dc $x $y
        }
        rect locali [expr {$x - 0.085}] $lo [expr {$x + 0.085}] $hi
        foreach y $ms {
            defer mcon $x $y
        }
        rect metal1 [expr {$x - 0.115}] [expr {$lo - 0.06}] [expr {$x + 0.115}] [expr {$hi + 0.06}]
        dict lappend geometry terms [lindex $terms $k] $x
    }
    dict set geometry strip [list [expr {$lo - 0.06}] [expr {$hi + 0.06}]]
    return $geometry
}

# via1 with its landing pads; the cut is painted by finish_cuts.
proc lumtas::layout::via1_at {x y {m1 v} {m2 h}} {
    variable cuts
    set x [snap $x]
    set y [snap $y]
    via1_pads $x $y $m1 $m2
    lappend cuts via1 $x $y
}

# via2 (met2 to met3) and via3 (met3 to met4) with pads.
proc lumtas::layout::via2_at {x y} {
    variable cuts
    set x [snap $x]
    set y [snap $y]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    lappend cuts via2 $x $y
}
proc lumtas::layout::via3_at {x y} {
    variable cuts
    set x [snap $x]
    set y [snap $y]
    rect metal3 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    rect metal4 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    lappend cuts via3 $x $y
}

# A 0.17 um contact, painted with the vias at the end.
proc lumtas::layout::defer {type x y} {
    variable cuts
    lappend cuts $type $x $y
}

proc lumtas::layout::finish_cuts {} {
    variable cuts
    foreach {type x y} $cuts {
        set x [snap $x]
        set y [snap $y]
        switch $type {
            via1 - via2 - via3 {}
            default { cut $type [snap $x] [snap $y]; continue }
        }
        switch $type {
            via1 { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
            via2 { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
            via3 { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
        }
    }
    set cuts {}
}

proc lumtas::layout::m3_wire {x1 y1 x2 y2} {
    set h 0.15
    rect metal3 [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Each terminal of a net on its met2 bus at y; the bus runs from x1 to x2.
proc lumtas::layout::bus {geometry net y x1 x2} {
    set any 0
    foreach {n x} [dict get $geometry terms] {
        if {$n eq $net} {
            via1_at $x $y
            set any 1
        }
    }
    if {!$any} {
        error "bus: no terminal of $net"
    }
    m2_wire $x1 $y $x2 $y
}

# Bus heights over a device's diffusion, n of them, centred.
proc lumtas::layout::bus_ys {geometry n} {
    set mid [expr {([dict get $geometry y0] + [dict get $geometry y1]) / 2.0}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [snap [expr {$mid + ($i - ($n - 1) / 2.0) * 0.5}]]
    }
    return $out
}

# Terminals of a net strapped to the device's bar on the given side (diodes).
proc lumtas::layout::to_bar {geometry net side} {
    lassign [dict get $geometry bar_$side] xa yc xb
    lassign [dict get $geometry strip] lo hi
    foreach {n x} [dict get $geometry terms] {
        if {$n eq $net} {
            rect metal1 [expr {min($xa, $x - 0.115)}] [expr {$yc - 0.165}] [expr {max($xb, $x + 0.115)}] [expr {$yc + 0.165}]
            if {$side eq "b"} {
                rect metal1 [expr {$x - 0.115}] [expr {$yc - 0.165}] [expr {$x + 0.115}] $lo
            } else {
                rect metal1 [expr {$x - 0.115}] $hi [expr {$x + 0.115}] [expr {$yc + 0.165}]
            }
        }
    }
}

# A well tap column (n: N-well tap, p: substrate tap) from y1 to y2 at x, with its met1 strip.
proc lumtas::layout::tap_column {kind x y1 y2} {
    set sd [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set sc [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    rect $sd [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    set ys [centres $y1 $y2 0.12]
    foreach y $ys {
        defer $sc $x $y
    }
    set lo [expr {[lindex $ys 0] - 0.165}]
    set hi [expr {[lindex $ys end] + 0.165}]
    rect locali [expr {$x - 0.085}] $lo [expr {$x + 0.085}] $hi
    foreach y [centres $lo $hi 0.0 0.36] {
        defer mcon $x $y
    }
    rect metal1 [expr {$x - 0.115}] [expr {$lo - 0.06}] [expr {$x + 0.115}] [expr {$hi + 0.06}]
    list [expr {$lo - 0.06}] [expr {$hi + 0.06}]
}

# A port: label on metal at (x, y), made a port in the given order, remembered for the parent.
proc lumtas::layout::port_at {cell name layer x y index} {
    variable ports
    label_port $name $layer $x $y $index
    dict set ports $cell $name [list $layer $x $y]
}

# A stub from a point out to the cell's left edge at x = 0, on met2, ending in the port.
proc lumtas::layout::left_port {cell name x y index} {
    m2_wire 0.13 $y $x $y
    port_at $cell $name metal2 0.2 $y $index
}

proc lumtas::layout::sizes {} {
    global lumtas_sizes
    return $lumtas_sizes
}

# A dict file of the design (sizes.tcl, placement.tcl), read as the tool reads it.
proc lumtas::layout::design_file {file name} {
    variable folder
    set root [file dirname [file dirname [file dirname $folder]]]
    source [file join $root lib lumtas files.tcl]
    lumtas::files::read_dict [file join $root designs tda_g16 $file] $name "$name file"
}
proc lumtas::layout::size_um {key} {
    um [dict get [sizes] $key]
}

# Fingers a device is drawn in, at most max_w um each.
proc lumtas::layout::fingers {w max_w} {
    set n [expr {int(ceil($w / $max_w - 1e-9))}]
    list $n [expr {round($w / $n / 0.005) * 0.005}]
}

# Alternating terminals a b a b ... of nf fingers.
proc lumtas::layout::alternate {a b nf} {
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [expr {$k % 2 ? $b : $a}]
    }
    return $out
}

proc lumtas::layout::repeat {value n} {
    lrepeat $n $value
}

# lt_hold: the hold NMOS, its dummy and the dummy's driver.
proc lumtas::layout::lt_hold {} {
    new_cell lt_hold
    set l [size_um hold_L]

    # dummy's driver
    box 0 0 0 0
    getcell lt_inv_4 child 0 0 parent 0 0
    identify xinv
    set pins [gate_pins lt_inv_4]
    lassign [dict get $pins A] ax ay
    lassign [dict get $pins Y] yx yy

    # hold switch
    lassign [fingers [size_um hold_W] 6.0] nf w
    set x0 6.0
    set y0 1.5
    set g [mos n $x0 $y0 $w $l [alternate VSS X $nf] [repeat b $nf]]
    lassign [bus_ys $g 2] yx_bus yvss
    set xt [expr {[dict get $g x2] + 0.55}]
    tap_column p $xt $y0 [expr {$y0 + $w}]

    # dummy, both ends on X
    lassign [fingers [size_um hold_dummy_W] 6.0] nd wd
    set yd [expr {$y0 + $w + 2.0}]
    set gd [mos n $x0 $yd $wd $l [repeat X [expr {$nd + 1}]] [repeat b $nd]]
    set ydx [lindex [bus_ys $gd 1] 0]
    tap_column p $xt $yd [expr {$yd + $wd}]
    set x_x [expr {$xt + 1.2}]

    # X: both buses, joined at the right
    bus $g X $yx_bus 0.13 $x_x
    bus $gd X $ydx $x0 $x_x
    right_line $x_x [list $yx_bus $ydx]

    # VSS: bus, taps and the driver's rail
    bus $g VSS $yvss 0.13 $xt
    via1_at $xt $yvss
    rect metal1 [expr {$xt - 0.115}] [expr {$y0 + $w - 0.6}] [expr {$xt + 0.115}] [expr {$yd + 0.6}]
    set xr 3.5
    set yr [expr {[t rail] / 2.0}]
    via1_at $xr $yr h h
    via2_at $xr $yr
    m3_wire $xr $yr $xr $yvss
    via2_at $xr $yvss

    # HOLD: driver input and the switch's bar
    lassign [dict get $g bar_b] xa yc xb
    set xh [expr {$x0 - 0.5}]
    via1_at $ax $ay v h
    m2_wire 0.13 $ay $xh $ay
    m2_wire $xh $ay $xh $yc
    rect metal1 [expr {$xh - 0.16}] [expr {$yc - 0.165}] $xa [expr {$yc + 0.165}]
    via1_at $xh $yc h v

    # HOLDB: driver output up to the dummy's bar, on met3 over the node's bus
    lassign [dict get $gd bar_b] xa2 yc2 xb2
    via1_at $yx $yy v h
    via2_at $yx $yy
    m3_wire $yx $yy $yx $yc2
    m3_wire $yx $yc2 $xh $yc2
    via2_at $xh $yc2
    via1_at $xh $yc2 h h
    rect metal1 [expr {$xh - 0.16}] [expr {$yc2 - 0.165}] $xa2 [expr {$yc2 + 0.165}]

    port_at lt_hold X metal2 0.2 $yx_bus 1
    port_at lt_hold HOLD metal2 0.2 $ay 2
    port_at lt_hold VDD metal1 0.2 [expr {[t height] - [t rail] / 2.0}] 3
    port_at lt_hold VSS metal2 0.2 $yvss 4
    finish_cuts
}

# Stack of PMOS rows: the rows' diffusion y, from y0 up, each w tall with its bar below.
proc lumtas::layout::row_pitch {w} {
    expr {$w + 2.0}
}

# A horizontal well tap under a row's gate bar, centred at y; its met1 is returned as x1 x2 y.
proc lumtas::layout::tap_row {kind x1 x2 y} {
    set sd [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set sc [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    rect $sd $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    set xs [centres $x1 $x2 0.12]
    foreach x $xs {
        defer $sc $x $y
    }
    set lo [expr {[lindex $xs 0] - 0.165}]
    set hi [expr {[lindex $xs end] + 0.165}]
    rect locali $lo [expr {$y - 0.085}] $hi [expr {$y + 0.085}]
    foreach x [centres $lo $hi 0.0 0.36] {
        defer mcon $x $y
    }
    rect metal1 [expr {$lo - 0.06}] [expr {$y - 0.145}] [expr {$hi + 0.06}] [expr {$y + 0.145}]
}

# A PMOS row with an N-well tap under its bar, so no diffusion is far from a tap (LU.3).
proc lumtas::layout::prow {x0 y0 w l terms sides} {
    set g [mos p $x0 $y0 $w $l $terms $sides]
    set yt [expr {$y0 - 1.35}]
    tap_row n $x0 [dict get $g x2] $yt
    dict set g tap_y $yt
    return $g
}

# Taps of the rows joined to the tap column at xtap.
proc lumtas::layout::join_taps {geometries xtap} {
    foreach g $geometries {
        if {[dict exists $g tap_y]} {
            set y [dict get $g tap_y]
            rect metal1 [dict get $g x1] [expr {$y - 0.145}] [expr {$xtap + 0.115}] [expr {$y + 0.145}]
        }
    }
}

# Right-hand met3 line for a net at x, joining bus ends at the given ys.
proc lumtas::layout::right_line {x ys} {
    foreach y $ys {
        via2_at $x $y
    }
    m3_wire $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# N-well over a box, with the enclosure the thick-oxide rules want.
proc lumtas::layout::well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}

# A closed ring of substrate taps on the centre lines x1, x2 and y1, y2, met1 all round
proc lumtas::layout::tap_ring {x1 y1 x2 y2} {
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect mvpsd [expr {$xa - 0.145}] [expr {$ya - 0.145}] [expr {$xb + 0.145}] [expr {$yb + 0.145}]
        rect locali [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect metal1 [expr {$xa - 0.145}] [expr {$ya - 0.145}] [expr {$xb + 0.145}] [expr {$yb + 0.145}]
    }
    foreach y [list $y1 $y2] {
        foreach x [centres [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] 0.12] {
            defer mvpsc $x $y
        }
        foreach x [centres $x1 $x2 0.0 0.36] {
            defer mcon $x $y
        }
    }
    foreach x [list $x1 $x2] {
        foreach y [centres [expr {$y1 + 0.34}] [expr {$y2 - 0.34}] 0.0] {
            defer mvpsc $x $y
        }
        foreach y [centres [expr {$y1 + 0.36}] [expr {$y2 - 0.36}] 0.0 0.36] {
            defer mcon $x $y
        }
    }
}

# Rows of n PMOS fingers with every terminal but the gate on VDD, at most per_row a row, from y
# up. Returns the rows and the y above the last.
proc lumtas::layout::off_rows {x0 y w l n per_row} {
    set rows {}
    while {$n > 0} {
        set nf [expr {min($n, $per_row)}]
        lappend rows [prow $x0 $y $w $l [repeat VDD [expr {$nf + 1}]] [repeat b $nf]]
        set n [expr {$n - $nf}]
        set y [expr {$y + [row_pitch $w]}]
    }
    list $rows $y
}

# Decap rows of lt_bias: VDD buses to the tap column, the gate bars joined on met1 at the left
# and taken on a met3 line at x down to the bus at y_net.
proc lumtas::layout::decap_rows {rows x0 xtap x y_net} {
    set bars {}
    foreach g $rows {
        set yv [lindex [bus_ys $g 1] 0]
        bus $g VDD $yv $x0 $xtap
        via1_at $xtap $yv
        lassign [dict get $g bar_b] xa yb xb
        rect metal1 0.4 [expr {$yb - 0.165}] $xa [expr {$yb + 0.165}]
        lappend bars $yb
    }
    rect metal1 0.4 [expr {[lindex $bars 0] - 0.165}] 0.7 [expr {[lindex $bars end] + 0.165}]
    via1_at $x [lindex $bars 0] h h
    via2_at $x [lindex $bars 0]
    m3_wire $x $y_net $x [lindex $bars 0]
    via2_at $x $y_net
}

# lt_bias: the VBP diode and its mirror finger, the VBPC stack, the NMOS diode and sink.
proc lumtas::layout::lt_bias {} {
    new_cell lt_bias
    set uw [size_um unit_W]
    set ul [size_um unit_L]
    set x0 3.0

    # NMOS diode and sink
    set nw [size_um nbias_W]
    set nl [size_um nbias_L]
    set yn 1.5
    set gn [mos n $x0 $yn $nw $nl {NB VSS VBPC} {b b}]
    to_bar $gn NB b
    lassign [bus_ys $gn 3] yn_nb yn_vss yn_c

    # PMOS rows in one well
    set ya [expr {$yn + $nw + 4.5}]
    set ga [prow $x0 $ya $uw $ul {NB VDD VBP VDD} {b b b}]
    to_bar $ga VBP b
    lassign [bus_ys $ga 3] ya_nb ya_vdd ya_vbp
    lassign [fingers [size_um vbpc_W] 5.0] nb1 wb1
    set yb [expr {$ya + [row_pitch $uw]}]
    set gb [prow $x0 $yb $wb1 [size_um vbpc_L] [alternate VDD B $nb1] [repeat b $nb1]]
    to_bar $gb B b
    lassign [bus_ys $gb 2] yb_vdd yb_b
    set yc [expr {$yb + [row_pitch $wb1]}]
    set gc [prow $x0 $yc [size_um cascode_W] [size_um cascode_L] {B VBPC} {b}]
    to_bar $gc VBPC b
    lassign [bus_ys $gc 2] yc_b yc_vbpc

    # decaps, PMOS on VDD: VBPC's rows, then VBP's above them
    set dw [size_um decap_W]
    set dl [size_um decap_L]
    set y [expr {$yc + [row_pitch [size_um cascode_W]]}]
    lassign [off_rows $x0 $y $dw $dl [dict get [sizes] decap_units] 10] decaps y
    lassign [off_rows $x0 $y $dw $dl [dict get [sizes] vbp_decap_units] 10] vbp_decaps
    set decaps_all [concat $decaps $vbp_decaps]

    set xr 0
    foreach g [concat [list $gn $ga $gb $gc] $decaps_all] {
        set xr [expr {max($xr, [dict get $g x2])}]
    }
    set xtap [expr {$xr + 0.8}]
    set ytop [dict get [lindex $decaps_all end] y1]
    tap_column n $xtap [expr {$ya - 1.5}] $ytop
    join_taps [concat [list $ga $gb $gc] $decaps_all] $xtap
    well $x0 [expr {$ya - 1.6}] $xtap $ytop

    # substrate ring around the NMOS diode and sink, on VSS through the bus's via at the right
    set xptap [expr {[dict get $gn x2] + 0.8}]
    tap_ring [expr {$x0 - 0.8}] [expr {$yn - 1.45}] $xptap [expr {$yn + $nw + 0.8}]

    # buses
    set x_nb [expr {$xtap + 1.2}]
    set x_b [expr {$xtap + 2.4}]
    set x_c [expr {$xtap + 3.6}]
    bus $gn NB $yn_nb $x0 $x_nb
    bus $gn VSS $yn_vss 0.13 $xptap
    via1_at $xptap $yn_vss
    bus $gn VBPC $yn_c 0.13 $x_c
    bus $ga NB $ya_nb $x0 $x_nb
    bus $ga VDD $ya_vdd 0.13 $xtap
    via1_at $xtap $ya_vdd
    bus $ga VBP $ya_vbp 0.13 [dict get $ga x2]
    bus $gb VDD $yb_vdd $x0 $xtap
    via1_at $xtap $yb_vdd
    bus $gb B $yb_b $x0 $x_b
    bus $gc B $yc_b $x0 $x_b
    bus $gc VBPC $yc_vbpc $x0 $x_c
    right_line $x_nb [list $yn_nb $ya_nb]
    right_line $x_b [list $yb_b $yc_b]
    right_line $x_c [list $yn_c $yc_vbpc]

    # decap rows: bars joined at the left and down on met3, VBPC's at x = 1.2 um, VBP's at 2.0
    decap_rows $decaps $x0 $xtap 1.2 $yn_c
    decap_rows $vbp_decaps $x0 $xtap 2.0 $ya_vbp

    port_at lt_bias VBP metal2 0.2 $ya_vbp 1
    port_at lt_bias VBPC metal2 0.2 $yn_c 2
    port_at lt_bias VDD metal2 0.2 $ya_vdd 3
    port_at lt_bias VSS metal2 0.2 $yn_vss 4
    finish_cuts
}

# A label on a net that is not a port.
proc lumtas::layout::label_at {name layer x y} {
    box [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] \
        [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
    label $name c $layer
}

# lt_cnode: the node's MiM units in a square, top plates (met4) on XC, bottom plate (met3) on VSS.
proc lumtas::layout::lt_cnode {} {
    new_cell lt_cnode
    set side [size_um mim_side]
    set n [dict get [sizes] mim_units]
    set cols [expr {int(ceil(sqrt($n)))}]
    set pitch [expr {$side + 1.5}]
    set x0 3.0
    set y0 1.0
    set rows [expr {int(ceil(double($n) / $cols))}]
    set x2 [expr {$x0 + $cols * $pitch - 1.5}]
    set y2 [expr {$y0 + $rows * $pitch - 1.5}]
    rect metal3 0.0 [expr {$y0 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + ($i % $cols) * $pitch}]
        set y [expr {$y0 + ($i / $cols) * $pitch}]
        rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
        rect metal4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $side - 0.1}] [expr {$y + $side - 0.1}]
        rect mimcc [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + $side - 0.6}] [expr {$y + $side - 0.6}]
    }
    set ym [expr {$y2 + 2.0}]
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$x0 + $c * $pitch + $side / 2.0}]
        rect metal4 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] [expr {$ym + 0.6}]
    }
    rect metal4 0.0 [expr {$ym - 0.6}] [expr {$x0 + ($cols - 1) * $pitch + $side / 2.0 + 1.0}] [expr {$ym + 0.6}]
    port_at lt_cnode XC metal4 0.3 $ym 1
    port_at lt_cnode VSS metal3 0.3 $y0 2
    finish_cuts
}

# Bounding box of a drawn cell, um.
proc lumtas::layout::bbox {cell} {
    load $cell
    select top cell
    set scale [expr {[cif scale out] * 1.0}]
    lmap v [box values] {expr {$v * $scale}}
}

proc lumtas::layout::check_cell {cell} {
    set n [drc_count $cell]
    puts [format "%-12s drc %d" $cell $n]
    return $n
}


# One line a cell: its size and Magic's DRC count. Returns the count.
proc lumtas::layout::report_cell {cell} {
    set n [drc_count $cell]
    lassign [bbox $cell] x1 y1 x2 y2
    puts [format "%-12s width %.2f um  height %.2f um  drc %d" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] $n]
    return $n
}

# Draw the gates and the given cells, report each cell, and write every cell drawn as .mag and
# the given ones as GDS. Returns the number of cells with DRC errors.
proc lumtas::layout::write_cells {outdir cells} {
    foreach gate {lt_inv_1 lt_inv_4 lt_nand2_1 lt_nand2_4} {
        $gate
    }
    set bad 0
    foreach cell $cells {
        $cell
        incr bad [expr {[report_cell $cell] > 0}]
    }
    file mkdir [file join $outdir mag] [file join $outdir gds]
    set here [pwd]
    cd [file join $outdir mag]
    foreach cell [cellname list allcells] {
        if {$cell eq "(UNNAMED)"} continue
        load $cell
        save $cell
    }
    cd $here
    foreach cell $cells {
        load $cell
        gds write [file join $outdir gds $cell.gds]
    }
    return $bad
}

if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    set lumtas_sizes [lumtas::layout::design_file sizes.tcl sizes]
    lumtas::layout::main lumtas::layout::write_cells {lt_hold lt_bias lt_cnode}
}
