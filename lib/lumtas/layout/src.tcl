# Steered sources lt_src_N, drawn from the sizes (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require source.tcl

namespace eval lumtas::layout {
    # Tracks of the gate row, um: D on met2 over the A pins, CH and DM on met1 under the B pins,
    # GC and GD on met2 out to the pair. GC is at lt_nand2_4's output track.
    variable src_y [dict create d 6.10 ch 1.80 dm 1.00 gc [nand2_4_y_out] gd 1.50]
    # Met3 lines at the left, um: D up to the select pair, VDD up to the unit rows
    variable src_x [dict create d 1.40 vdd 2.20]
}

# The source of the sizes whose switch, select and gates a cell of N units takes (N = 1: B02).
proc lumtas::layout::source_name {units} {
    foreach {name n} [dict get [sizes] sources] {
        if {$n == $units} {
            return [expr {$units == 1 ? "B02" : $name}]
        }
    }
    error "no source of $units units"
}

proc lumtas::layout::source_size {key units} {
    dict get [dict get [sizes] $key] [source_name $units]
}

# Charge and dump switches, each m fingers: X K VSS K X ... with GC gates below, GD above.
proc lumtas::layout::switch_terms {m} {
    set terms {}
    set sides {}
    for {set k 0} {$k <= 2 * $m} {incr k} {
        lappend terms [lindex {X K VSS K} [expr {$k % 4}]]
    }
    for {set k 0} {$k < 2 * $m} {incr k} {
        lappend sides [lindex {b t t b} [expr {$k % 4}]]
    }
    list $terms $sides
}

# The switches' gates abutted from the origin on the row template: xgc (A = D, B = CH,
# Y = GC), then xgd (A = D, B = DM, Y = GD), each one lt_nand2_1 (n = 1) or one lt_nand2_4
# (n = 4). Returns the row's width and the x of each half's output.
proc lumtas::layout::src_gates {n} {
    variable src_y
    set gates {1 lt_nand2_1 4 lt_nand2_4}
    if {![dict exists $gates $n]} {
        error "src_gates: a switch's gate of $n units; one lt_nand2_1 or one lt_nand2_4 only"
    }
    set gate [dict get $gates $n]
    set w [cell_width [gate_columns $gate]]
    set pins [gate_pins $gate]
    set x 0.0
    set at [dict create]
    foreach half {c d} {
        box 0 0 0 0
        getcell $gate child 0 0 parent [format %.3fum $x] 0
        identify xg$half
        dict for {pin xy} $pins {
            dict set at $half$pin [list [expr {$x + [lindex $xy 0]}] [lindex $xy 1]]
        }
        set x [expr {$x + $w}]
    }
    select clear
    set r [t rail]
    set h [t height]
    rect metal1 0 0 $x $r
    rect metal1 0 [expr {$h - $r}] $x $h

    # D: both A pins up to met2
    set yd [dict get $src_y d]
    foreach half {c d} {
        lassign [dict get $at ${half}A] px py
        m1_wire $px $py $px $yd
        via1_at $px $yd
    }
    m2_wire 0.13 $yd [lindex [dict get $at dA] 0] $yd

    # CH and DM: the B pins down to their tracks. lt_nand2_4's stack strap lies across the way
    # down on met1, so its B pins go down on met2.
    foreach half {c d} track {ch dm} {
        set y [dict get $src_y $track]
        lassign [dict get $at ${half}B] px py
        if {$gate eq "lt_nand2_4"} {
            via1_at $px $py
            m2_wire $px $py $px $y
            via1_at $px $y
        } else {
            m1_wire $px $py $px $y
        }
        m1_wire 0.115 $y $px $y
    }

    # GC up and GD down from the outputs to met2. lt_nand2_4's Y pin sits on the GC track, so
    # GD leaves from the NMOS drain's li under the pin, below the stack strap.
    lassign [dict get $at cY] xgc py
    m1_wire $xgc $py $xgc [dict get $src_y gc]
    via1_at $xgc [dict get $src_y gc]
    lassign [dict get $at dY] xgd py
    set ygd [dict get $src_y gd]
    if {$gate eq "lt_nand2_4"} {
        mcon_at $xgd $ygd 0.115 0.145
    } else {
        m1_wire $xgd $py $xgd $ygd
    }
    via1_at $xgd $ygd
    dict create width $x gc $xgc gd $xgd
}

# lt_src_N: the switches' gates, the steering pair in its own well on K, the unit rows, the
# cascode and its select.
proc lumtas::layout::lt_src {units} {
    variable src_y
    variable src_x
    set cell lt_src_$units
    new_cell $cell
    set uw [size_um unit_W]
    set ul [size_um unit_L]
    set cw [size_um cascode_W]
    set cl [size_um cascode_L]
    set x_d [dict get $src_x d]
    set x_vdd [dict get $src_x vdd]

    # gates
    set gates [src_gates [source_size gates $units]]
    set dw [dict get $gates width]
    set dh [t height]

    # steering pair beside the gates, in a well of its own, so its gates never cross the fingers
    lassign [fingers [um [source_size switches $units]] 5.0] m ws
    lassign [switch_terms $m] terms sides
    # GD's line farther from X than GC's: GD moves when DM rises at DONE, while the node is
    # still taking charge
    set x_gd [expr {$dw + 0.8}]
    set x_gc [expr {$dw + 1.8}]
    set xs0 [expr {$dw + 3.6}]
    set ys0 1.6
    set gs [mos p $xs0 $ys0 $ws [size_um switch_L] $terms $sides]
    set kx [expr {[dict get $gs x2] + 0.8}]
    set kh [expr {max($ws, 1.2)}]
    set ky [expr {$ys0 + $ws / 2.0 - $kh / 2.0}]
    tap_column n $kx $ky [expr {$ky + $kh}]
    set k_top [expr {max($ys0 + $ws, $ky + $kh) + 0.6}]
    set k_left $xs0
    # a long pair needs a tap at each end to keep its diffusion within 15 um of one (LU.3)
    set kx_left [expr {$xs0 - 0.8}]
    set long [expr {[dict get $gs x2] - $xs0 > 14.0}]
    if {$long} {
        tap_column n $kx_left $ky [expr {$ky + $kh}]
        set k_left [expr {$kx_left - 0.2}]
    }
    rect nwell [expr {$k_left - 0.6}] [expr {min($ys0, $ky) - 0.6}] [expr {$kx + 0.6}] $k_top

    # unit rows and the cascode above, in the VDD well; the cascode's gate bar on top
    set per_row [expr {min($units, 16)}]
    set rows [expr {$units / $per_row}]
    set x0 3.0
    set y [expr {max($dh, $k_top + 0.8) + 2.0 + 1.6}]
    set unit_rows {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend unit_rows [prow $x0 $y $uw $ul [alternate VDD S $per_row] [repeat b $per_row]]
        set y [expr {$y + [row_pitch $uw]}]
    }
    set cascode [prow $x0 $y $cw $cl [alternate S K $units] [repeat t $units]]
    set ytop [expr {$y + $cw}]

    # select above the cascode's bar: msel passes VBPC to CG, mselp pulls CG up to VDD
    set sl [size_um select_L]
    set ysel [expr {$ytop + 1.5}]
    lassign [fingers [um [source_size selects $units]] 4.0] ns wsel
    set select [mos n $x0 $ysel $wsel $sl [alternate VBPC CG $ns] [repeat t $ns]]
    set pw [um [source_size pullups $units]]
    set xp [expr {[dict get $select x2] + 2.0}]
    set yp [expr {$ysel + $wsel - $pw}]
    set pullup [mos p $xp $yp $pw $sl {CG VDD} {t}]

    set xr [dict get $gs x2]
    foreach g [concat $unit_rows [list $cascode $pullup]] {
        set xr [expr {max($xr, [dict get $g x2])}]
    }
    set xtap [expr {max($xr, $kx) + 0.8}]
    set x_s [expr {$xtap + 1.2}]
    # K's line rises beside the pair rather than at the right edge, because K's wiring does
    # not grow with the source and its charge reaches the node at DONE
    set x_k [expr {$kx + 1.2}]
    set x_vss [expr {$xtap + 3.6}]
    set yu0 [dict get [lindex $unit_rows 0] y0]
    tap_column n $xtap [expr {$yu0 - 1.5}] [expr {$yp + $pw}]
    join_taps [concat $unit_rows [list $cascode]] $xtap
    rect nwell [expr {$x0 - 0.6}] [expr {$yu0 - 2.1}] [expr {$xtap + 0.6}] [expr {$ytop + 0.6}]
    rect nwell [expr {$xp - 0.6}] $ytop [expr {$xtap + 0.6}] [expr {$yp + $pw + 0.6}]
    # joined to the gates' well, which is on VDD too, where the pair's well is far enough away
    rect nwell [expr {$x0 - 0.6}] [expr {$dh - 0.5}] $dw [expr {$yu0 - 2.0}]

    # unit rows: VDD and S buses; VBP bars joined at the left
    set s_ys {}
    set bar_ys {}
    foreach g $unit_rows {
        lassign [bus_ys $g 2] yv ys
        bus $g VDD $yv $x_vdd $xtap
        via1_at $xtap $yv
        bus $g S $ys $x0 $x_s
        lappend s_ys $ys
        lassign [dict get $g bar_b] xa yc xb
        rect metal1 0.13 [expr {$yc - 0.165}] $xa [expr {$yc + 0.165}]
        lappend bar_ys $yc
    }
    if {[llength $bar_ys] > 1} {
        rect metal1 0.4 [expr {[lindex $bar_ys 0] - 0.165}] 0.7 [expr {[lindex $bar_ys end] + 0.165}]
    }

    # VDD of the rows down to the gates' rail, on met3 across the node's wire
    set yv0 [lindex [bus_ys [lindex $unit_rows 0] 2] 0]
    set yrail [expr {$dh - [t rail] / 2.0}]
    via2_at $x_vdd $yv0
    m3_wire $x_vdd $yrail $x_vdd $yv0
    via1_at $x_vdd $yrail h h
    via2_at $x_vdd $yrail

    # cascode: S and K buses
    lassign [bus_ys $cascode 2] ycs yck
    bus $cascode S $ycs $x0 $x_s
    bus $cascode K $yck $x0 [expr {max($x_k, [dict get $cascode x2])}]
    lappend s_ys $ycs
    right_line $x_s $s_ys

    # CG: the select's drains down to the cascode's bar
    lassign [dict get $cascode bar_t] ca ycg cb
    set cg_xs {}
    foreach g [list $select $pullup] {
        lassign [dict get $g strip] lo hi
        foreach {net x} [dict get $g terms] {
            if {$net eq "CG"} {
                rect metal1 [expr {$x - 0.115}] $ycg [expr {$x + 0.115}] $lo
                lappend cg_xs $x
            }
        }
    }
    rect metal1 [expr {min($ca, [lindex $cg_xs 0] - 0.115)}] [expr {$ycg - 0.165}] \
        [expr {max($cb, [lindex $cg_xs end] + 0.115)}] [expr {$ycg + 0.165}]

    # VBPC out to the left edge on met1; mselp's source to the tap column
    set yvbpc [lindex [bus_ys $select 1] 0]
    bus $select VBPC $yvbpc 0.7 [dict get $select x2]
    via1_at 0.7 $yvbpc
    m1_wire 0.115 $yvbpc 0.7 $yvbpc
    lassign [dict get $pullup terms] - - - xpv
    set ypm [expr {$yp + $pw / 2.0}]
    rect metal1 [expr {$xpv - 0.115}] [expr {$ypm - 0.115}] [expr {$xtap + 0.115}] [expr {$ypm + 0.115}]

    # D: up from the gate row on met3 to both select gates
    lassign [dict get $select bar_t] - ydb -
    lassign [dict get $pullup bar_t] - - xpb
    set yd [dict get $src_y d]
    via2_at $x_d $yd
    m3_wire $x_d $yd $x_d $ydb
    via2_at $x_d $ydb
    via1_at $x_d $ydb h h
    rect metal1 [expr {$x_d - 0.16}] [expr {$ydb - 0.165}] $xpb [expr {$ydb + 0.165}]

    # substrate tap over msel, on VSS from the right-hand line
    set ypt [expr {$ydb + 0.8}]
    tap_row p [dict get $select x1] [dict get $select x2] $ypt
    rect metal1 [dict get $select x1] [expr {$ypt - 0.145}] [expr {$x_vss + 0.16}] [expr {$ypt + 0.145}]
    via1_at $x_vss $ypt h h
    via2_at $x_vss $ypt

    # steering pair: K up to the cascode, VSS down to the gates' rail, X up and out to the left
    set y_node [expr {max($dh, $k_top) + 0.6}]
    if {$ws >= 1.5} {
        lassign [bus_ys $gs 3] ysx ysk ysv
        bus $gs X $ysx [expr {$xs0 - 0.3}] [dict get $gs x2]
        bus $gs K $ysk [expr {$long ? $kx_left : $xs0}] $x_k
        if {$long} {
            via1_at $kx_left $ysk
        }
        bus $gs VSS $ysv $xs0 $x_vss
        set xx [expr {$xs0 - 0.3}]
    } else {
        # one finger each: X, K and VSS in a line, so K leaves upwards
        set ysx [expr {$ys0 + $ws / 2.0}]
        set ysv $ysx
        lassign [dict get $gs terms] - tx - tk - tv
        via1_at $tx $ysx
        set xx [expr {$tx - 0.6}]
        m2_wire $xx $ysx $tx $ysx
        via1_at $tv $ysv
        m2_wire $tv $ysv $x_vss $ysv
        via1_at $tk $ysx v v
        set ysk [expr {$k_top + 0.3}]
        m2_wire $tk $ysx $tk $ysk
        m2_wire $tk $ysk $x_k $ysk
        if {$ysk > $ky + $kh} {
            rect metal1 [expr {$kx - 0.115}] [expr {$ky + $kh - 0.1}] [expr {$kx + 0.115}] [expr {$ysk + 0.1}]
        }
    }
    via1_at $kx $ysk
    right_line $x_k [list $yck $ysk]
    via2_at $x_vss $ysv
    m3_wire $x_vss [expr {[t rail] / 2.0}] $x_vss $ypt
    rect metal1 $dw 0 [expr {$x_vss + 0.16}] [t rail]
    via1_at $x_vss [expr {[t rail] / 2.0}] h h
    via2_at $x_vss [expr {[t rail] / 2.0}]
    via2_at $xx $ysx
    m3_wire $xx $ysx $xx $y_node
    via2_at $xx $y_node
    m2_wire 0.13 $y_node $xx $y_node

    # K's MiM beyond the VSS line: the bottom plate is that line's met3, the top plate reaches
    # K's line on met4
    if {[dict exists [dict get [sizes] k_pads] $units]} {
        set side [um [dict get [sizes] k_pads $units]]
        set yk [expr {($ysk + $yck) / 2.0}]
        set xm [expr {$x_vss + 1.0}]
        set ym [expr {$yk - $side / 2.0}]
        rect metal3 [expr {$x_vss - 0.15}] [expr {$ym - 0.5}] [expr {$xm + $side + 0.5}] [expr {$ym + $side + 0.5}]
        rect mimcap $xm $ym [expr {$xm + $side}] [expr {$ym + $side}]
        rect metal4 [expr {$xm + 0.1}] [expr {$ym + 0.1}] [expr {$xm + $side - 0.1}] [expr {$ym + $side - 0.1}]
        rect mimcc [expr {$xm + 0.6}] [expr {$ym + 0.6}] [expr {$xm + $side - 0.6}] [expr {$ym + $side - 0.6}]
        via3_at $x_k $yk
        rect metal4 [expr {$x_k - 0.2}] [expr {$yk - 0.15}] [expr {$xm + 0.5}] [expr {$yk + 0.15}]
    }

    # gates of the pair from the gate row
    lassign [dict get $gs bar_b] xa yb_gc xb
    lassign [dict get $gs bar_t] xa2 yb_gd xb2
    rect metal1 [expr {$x_gc - 0.16}] [expr {$yb_gc - 0.165}] $xa [expr {$yb_gc + 0.165}]
    rect metal1 [expr {$x_gd - 0.16}] [expr {$yb_gd - 0.165}] $xa2 [expr {$yb_gd + 0.165}]
    foreach net {gc gd} x [list $x_gc $x_gd] ybar [list $yb_gc $yb_gd] {
        set y [dict get $src_y $net]
        m2_wire [dict get $gates $net] $y $x $y
        via2_at $x $y
        m3_wire $x $y $x $ybar
        via2_at $x $ybar
        via1_at $x $ybar h h
    }

    # labels of the inner nets the benches probe
    label_at K metal2 [expr {$x0 + 0.2}] $yck
    label_at S metal2 [expr {$x0 + 0.2}] $ycs
    label_at GC metal2 [expr {$x_gc - 0.3}] [dict get $src_y gc]
    label_at GD metal2 [expr {$x_gd - 0.3}] [dict get $src_y gd]
    label_at CG metal1 [lindex $cg_xs 0] $ycg

    # ports
    port_at $cell D metal2 0.2 $yd 1
    port_at $cell CH metal1 0.2 [dict get $src_y ch] 2
    port_at $cell DM metal1 0.2 [dict get $src_y dm] 3
    port_at $cell X metal2 0.2 $y_node 4
    port_at $cell VBP metal1 0.2 [lindex $bar_ys 0] 5
    port_at $cell VBPC metal1 0.2 $yvbpc 6
    port_at $cell VDD metal1 0.2 $yrail 7
    port_at $cell VSS metal1 0.2 [expr {[t rail] / 2.0}] 8
    finish_cuts
}

proc lumtas::layout::lt_src_1 {} { lt_src 1 }
proc lumtas::layout::lt_src_4 {} { lt_src 4 }
proc lumtas::layout::lt_src_16 {} { lt_src 16 }
proc lumtas::layout::lt_src_64 {} { lt_src 64 }

if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    set lumtas_sizes [lumtas::layout::design_file sizes.tcl sizes]
    lumtas::layout::main lumtas::layout::write_cells {lt_src_1 lt_src_4 lt_src_16 lt_src_64}
}
