# lt_side, the test cell that stands for one side of the block, and its loads (Magic Tcl).

source [file join [file dirname [info script]] row.tcl]
lumtas::layout::require source.tcl
lumtas::layout::require src.tcl
lumtas::layout::require phase.tcl

namespace eval lumtas::layout {
    # The side's sources drawn beside I_B02, one of each size
    variable side_sources {D0 D6 D9}
    # The met3 lines, one a net, from the right-hand column outwards. X runs between VSS and
    # VDD, and the long lines that switch (CH1, DM1) or follow the code (D9) lie beyond the
    # extractor's 8 um halo from X and the bias lines. XC, the capacitor's stub alone, is next
    # to the left-hand column, where it crosses no line.
    variable side_lines {VSS X VDD VBP VBPC HOLD D0 D6 D9 X2 CHB DMB CH2 DM2 CH1 DM1 PB PH1 XC}
    variable side_ports {X XC X2 HOLD PH1 PB CH1 DM1 CH2 DM2 D0 D6 D9 VBP VBPC VDD VSS}
    # Nets whose right-hand stubs cross X and the bias lines on met1 under a met2 lid on VSS
    variable side_shielded {VBP VBPC CHB DMB CH1 DM1}
    # Lines a lid covers: those from X up to this one
    variable side_lid_last VBPC
    # Clearance between a column and the nearest line, and between parts of a column, um
    variable side_gap 1.5
    variable side_space 2.0
    # lt_nand2_1's finger widths and length (gates.tcl), um
    variable side_nand2 {p 2.8 n 1.4 l 0.5}
}

# Unit fingers of the block that lt_side's sources do not hold: both sides' units less those of
# I_B02, the side's sources drawn and the other side's D9 (xt9).
proc lumtas::layout::side_load {} {
    variable side_sources
    set sources [dict get [sizes] sources]
    set total 0
    foreach {name units} $sources {
        incr total $units
    }
    set held [expr {[dict get $sources B02] + [dict get $sources D9]}]
    foreach name $side_sources {
        incr held [dict get $sources $name]
    }
    expr {2 * $total - $held}
}

# NAND2 units that the side's sources left out put on each of CH1 and DM1
proc lumtas::layout::side_inputs {} {
    variable side_sources
    set count 0
    foreach {name units} [dict get [sizes] sources] {
        if {$name ne "B02" && $name ni $side_sources} {
            incr count [dict get [sizes] gates $name]
        }
    }
    return $count
}

# lt_load: those fingers, off, their gates on VBP and the rest on VDD.
proc lumtas::layout::lt_load {} {
    new_cell lt_load
    set uw [size_um unit_W]
    set ul [size_um unit_L]
    set x0 3.0
    lassign [off_rows $x0 2.5 $uw $ul [side_load] 16] rows
    set xr 0
    foreach g $rows {
        set xr [expr {max($xr, [dict get $g x2])}]
    }
    set xtap [expr {$xr + 0.8}]
    set y0 [dict get [lindex $rows 0] y0]
    set ytop [dict get [lindex $rows end] y1]
    tap_column n $xtap [expr {$y0 - 1.5}] $ytop
    join_taps $rows $xtap
    rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 2.1}] [expr {$xtap + 0.6}] [expr {$ytop + 0.6}]
    set bars {}
    set vdd_ys {}
    foreach g $rows {
        set yv [lindex [bus_ys $g 1] 0]
        bus $g VDD $yv $x0 $xtap
        via1_at $xtap $yv
        lappend vdd_ys $yv
        lassign [dict get $g bar_b] xa yc xb
        rect metal1 0.13 [expr {$yc - 0.165}] $xa [expr {$yc + 0.165}]
        lappend bars $yc
    }
    rect metal1 0.35 [expr {[lindex $bars 0] - 0.165}] 0.65 [expr {[lindex $bars end] + 0.165}]
    m2_wire 0.13 [lindex $vdd_ys 0] $x0 [lindex $vdd_ys 0]
    set yb [lindex $bars 0]
    via1_at 0.5 $yb v h
    m2_wire 0.13 $yb 0.5 $yb
    port_at lt_load VBP metal2 0.2 $yb 1
    port_at lt_load VDD metal2 0.2 [lindex $vdd_ys 0] 2
    finish_cuts
}

# lt_lineload: the NAND2 inputs of the sources left out, all gates on CH or DM. The NMOS rows
# sit in a ring of substrate taps and the PMOS rows above them in a well of their own; the
# lines join the rows' bars on met1 at the left, CH outside DM, and hop the ring on met2.
proc lumtas::layout::lt_lineload {} {
    variable side_nand2
    new_cell lt_lineload
    set nf [side_inputs]
    set l [dict get $side_nand2 l]
    set wn [dict get $side_nand2 n]
    set wp [dict get $side_nand2 p]
    set x0 3.0
    set x_ch 0.5
    set x_dm 1.5

    # NMOS rows, CH below DM
    set yn 1.5
    set gnc [mos n $x0 $yn $wn $l [repeat VSS [expr {$nf + 1}]] [repeat b $nf]]
    set ynd [expr {$yn + [row_pitch $wn]}]
    set gnd [mos n $x0 $ynd $wn $l [repeat VSS [expr {$nf + 1}]] [repeat b $nf]]
    set xptap [expr {[dict get $gnc x2] + 0.8}]
    set ring_top [expr {$ynd + $wn + 0.8}]
    tap_ring [expr {$x0 - 0.8}] [expr {$yn - 1.45}] $xptap $ring_top

    # PMOS rows, DM below CH
    set ypd [expr {$ring_top + 3.7}]
    set gpd [prow $x0 $ypd $wp $l [repeat VDD [expr {$nf + 1}]] [repeat b $nf]]
    set ypc [expr {$ypd + [row_pitch $wp]}]
    set gpc [prow $x0 $ypc $wp $l [repeat VDD [expr {$nf + 1}]] [repeat b $nf]]
    set xtap [expr {[dict get $gpc x2] + 0.8}]
    set ytop [dict get $gpc y1]
    tap_column n $xtap [expr {$ypd - 1.5}] $ytop
    join_taps [list $gpd $gpc] $xtap
    well $x0 [expr {$ypd - 1.6}] $xtap $ytop

    # supplies: VSS from the lower NMOS row's bus and VDD from the upper PMOS row's
    set y_vss [lindex [bus_ys $gnc 1] 0]
    bus $gnc VSS $y_vss 0.13 $xptap
    via1_at $xptap $y_vss
    set y [lindex [bus_ys $gnd 1] 0]
    bus $gnd VSS $y $x0 $xptap
    via1_at $xptap $y
    set y [lindex [bus_ys $gpd 1] 0]
    bus $gpd VDD $y $x0 $xtap
    via1_at $xtap $y
    set y_vdd [lindex [bus_ys $gpc 1] 0]
    bus $gpc VDD $y_vdd 0.13 $xtap
    via1_at $xtap $y_vdd

    # CH and DM: NMOS bars over the ring on met2, PMOS bars on met1
    set ends [dict create]
    foreach g [list $gnc $gnd] x [list $x_ch $x_dm] {
        lassign [dict get $g bar_b] xa yc
        set xh [expr {$x0 - 0.1}]
        rect metal1 [expr {$xh - 0.16}] [expr {$yc - 0.165}] $xa [expr {$yc + 0.165}]
        via1_at $xh $yc h h
        m2_wire $x $yc $xh $yc
        via1_at $x $yc v h
        dict lappend ends $x $yc
    }
    foreach g [list $gpc $gpd] x [list $x_ch $x_dm] {
        lassign [dict get $g bar_b] xa yc
        rect metal1 [expr {$x - 0.15}] [expr {$yc - 0.165}] $xa [expr {$yc + 0.165}]
        dict lappend ends $x $yc
    }
    dict for {x ys} $ends {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
        rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }

    port_at lt_lineload CH metal1 $x_ch [snap [expr {($y_vss + $ynd) / 2.0}]] 1
    port_at lt_lineload DM metal1 $x_dm [snap [expr {$ring_top + 0.75}]] 2
    port_at lt_lineload VDD metal2 0.2 $y_vdd 3
    port_at lt_lineload VSS metal2 0.2 $y_vss 4
    finish_cuts
}

# lt_side's parts, each column stacked from the top down: instance, cell, column and each port's
# net. The parts on the node X are the right-hand column, so that no stub of X crosses a phase
# line, and the phase and bias lines cross X under lids; the left column holds the rest,
# mirrored so that its ports face the lines. lt_bias and lt_hold stay on the right, whose stubs
# take ports as close as 0.5 um apart.
proc lumtas::layout::side_parts {} {
    variable side_sources
    set bias {VBP VBP VBPC VBPC VDD VDD VSS VSS}
    set sources [dict get [sizes] sources]
    set part [dict create \
        xcap [list lt_cnode {XC XC VSS VSS}] \
        xhold [list lt_hold {X X HOLD HOLD VDD VDD VSS VSS}] \
        xbias [list lt_bias $bias] \
        xload [list lt_load {VBP VBP VDD VDD}] \
        xlines [list lt_lineload {CH CH1 DM DM1 VDD VDD VSS VSS}] \
        xph1 [list lt_phase_side {PH PH1 CH CH1 DM DM1 VDD VDD VSS VSS}] \
        xphb [list lt_phase_b02 {PH PB CH CHB DM DMB VDD VDD VSS VSS}] \
        xb02 [list lt_src_[dict get $sources B02] [list D VDD CH CHB DM DMB X X {*}$bias]] \
        xt9 [list lt_src_[dict get $sources D9] [list D D9 CH CH2 DM DM2 X X2 {*}$bias]]]
    set right {xhold xb02}
    foreach name $side_sources {
        set j [string range $name 1 end]
        dict set part xs$j [list lt_src_[dict get $sources $name] [list D $name CH CH1 DM DM1 X X {*}$bias]]
        lappend right xs$j
    }
    lappend right xbias
    set out {}
    foreach column {l r} instances [list {xcap xph1 xphb xlines xt9 xload} $right] {
        foreach inst $instances {
            lassign [dict get $part $inst] cell map
            lappend out $inst $cell $column $map
        }
    }
    return $out
}

# A right-hand part's port joined to its line at x: on met1 or met2, as the port lies.
proc lumtas::layout::right_stub {x layer local px py} {
    switch $layer {
        metal1 {
            if {$local > 0.5} {
                via1_at $px $py v h
                m2_wire $x $py $px $py
            } else {
                m1_wire $x $py $px $py
                via1_at $x $py h h
            }
            via2_at $x $py
        }
        metal2 {
            m2_wire $x $py $px $py
            via2_at $x $py
        }
        default {
            error "right_stub: no stub for a port on $layer"
        }
    }
}

# A met2 lid on VSS over a right-hand met1 stub where it crosses the lines from x1 to VSS's
# line at x_vss.
proc lumtas::layout::lid {x1 x_vss py} {
    rect metal2 [expr {$x1 - 0.45}] [expr {$py - 0.4}] [expr {$x_vss + 0.185}] [expr {$py + 0.4}]
    via2_at $x_vss $py
}

# A left-hand part's port joined to its line at x on met4, over the lines the right-hand stubs
# cross on met1 and met2. The port's vias step up to met3 at the port and to met4 at xj, beside
# the part, because Magic cannot stack via3 on via2.
proc lumtas::layout::left_stub {x xj layer px py} {
    via3_at $x $py
    if {$layer eq "metal4"} {
        rect metal4 $px [expr {$py - 0.15}] $x [expr {$py + 0.15}]
        return
    }
    rect metal4 $xj [expr {$py - 0.15}] $x [expr {$py + 0.15}]
    via3_at $xj $py
    m3_wire $px $py $xj $py
    if {$layer in {metal2 metal1}} {
        via2_at $px $py
    }
    if {$layer eq "metal1"} {
        via1_at $px $py h h
    }
}

# lt_side: the test cell. Two columns of parts with the met3 lines between them.
proc lumtas::layout::lt_side {} {
    variable ports
    variable track
    variable side_lines
    variable side_ports
    variable side_shielded
    variable side_lid_last
    variable side_gap
    variable side_space
    set parts [side_parts]
    set boxes [dict create]
    foreach {inst cell column map} $parts {
        if {![dict exists $boxes $cell]} {
            dict set boxes $cell [bbox $cell]
        }
    }

    new_cell lt_side
    set x_left 0.0
    set x_right [expr {2 * $side_gap + ([llength $side_lines] - 1) * $track}]
    set x_vss [expr {$x_right - $side_gap}]
    set last [lsearch $side_lines $side_lid_last]
    set tops [dict create l 0.0 r 0.0]
    set reach [dict create]
    set pads [dict create]
    foreach {inst cell column map} $parts {
        lassign [dict get $boxes $cell] bx1 by1 bx2 by2
        set oy [snap [expr {[dict get $tops $column] - $by2}]]
        box 0 0 0 0
        if {$column eq "l"} {
            set ox [snap [expr {$x_left + $bx1}]]
            getcell $cell h child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]
        } else {
            set ox [snap [expr {$x_right - $bx1}]]
            getcell $cell child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]
        }
        identify $inst
        foreach {pin net} $map {
            lassign [dict get $ports $cell $pin] layer px py
            set py [expr {$py + $oy}]
            set i [lsearch $side_lines $net]
            set x [expr {$x_vss - $i * $track}]
            if {$column eq "l"} {
                left_stub $x [expr {$x_left + 0.6}] $layer [expr {$ox - $px}] $py
            } else {
                right_stub $x $layer $px [expr {$ox + $px}] $py
                if {$net in $side_shielded && $layer eq "metal1"} {
                    lid [expr {$x_vss - min($i - 1, $last) * $track}] $x_vss $py
                    dict lappend pads VSS $py
                }
            }
            dict lappend reach $net $py
            dict lappend pads $net $py
        }
        dict set tops $column [expr {$oy + $by1 - $side_space}]
    }

    # the lines, each a micron past its last stub and labelled there; the ports in the
    # schematic's order
    set index 0
    set line_tops [dict create]
    foreach net $side_lines {
        set x [expr {$x_vss - [lsearch $side_lines $net] * $track}]
        set ys [dict get $reach $net]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        dict set line_tops $net $top
        m3_wire $x [tcl::mathfunc::min {*}$ys] $x $top
        # Pads less than a pad and a spacing apart would leave a notch on the line: fill it
        set ys [lsort -real [dict get $pads $net]]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
            if {$b - $a < 0.75} {
                rect metal3 [expr {$x - 0.21}] [expr {$a - 0.21}] [expr {$x + 0.21}] [expr {$b + 0.21}]
            }
        }
        if {$net ni $side_ports} {
            label_at $net metal3 $x $top
        }
    }
    foreach net $side_ports {
        set x [expr {$x_vss - [lsearch $side_lines $net] * $track}]
        port_at lt_side $net metal3 $x [dict get $line_tops $net] [incr index]
    }
    finish_cuts
}

# Draw every part quietly, then lt_load, lt_lineload and lt_side with their reports. The ring
# check reads lt_lineload's own GDS.
proc lumtas::layout::write_side {outdir} {
    foreach gate {lt_inv_1 lt_inv_4 lt_nand2_1 lt_nand2_4} {
        $gate
    }
    foreach name [dict keys [dict get [sizes] phase]] {
        lt_phase $name
    }
    foreach cell {lt_hold lt_bias lt_cnode lt_src_1 lt_src_4 lt_src_16 lt_src_64} {
        $cell
    }
    set bad 0
    foreach cell {lt_load lt_lineload lt_side} {
        $cell
        incr bad [expr {[report_cell $cell] > 0}]
    }
    save_cells $outdir lt_lineload {}
    save_cells $outdir lt_side [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    return $bad
}

if {[info exists ::argv] && [llength $::argv] && ![info exists ::lumtas_no_main]
        && [file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    set lumtas_sizes [lumtas::layout::design_file sizes.tcl sizes]
    set bad [lumtas::layout::write_side build]
    if {$bad} {
        puts "layout: $bad cell(s) with Magic DRC errors; signoff's drc check will refuse them"
    }
    exit 0
}
