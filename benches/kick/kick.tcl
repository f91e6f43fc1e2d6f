# VBP kick of series switches against steering, on the sized devices (a study, outside signoff)

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lumtas::files
package require lumtas::runner
package require lumtas::meas
source [file join [file dirname [file dirname [file normalize [info script]]]] size checks.tcl]

namespace eval lumtas::kick {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable vdd 3.3
    variable t_edge 20e-9
    variable t_late 50e-9
    variable t_early 250e-9
    variable t_mid 1e-6
    variable side_units 256
}

proc lumtas::kick::Ns {value} {
    format %.6gn [expr {$value * 1e9}]
}

# Diffusions as the kit's xschem symbols draw them for one finger, 0.29 um beyond the gate.
proc lumtas::kick::Mos {name d g s b model W L {m 1}} {
    set w [lumtas::sizecheck::Um $W]
    set area [format %.6g [expr {$w * 0.29}]]
    set perimeter [format %.6g [expr {2 * ($w + 0.29)}]]
    set squares [format %.6g [expr {0.29 / $w}]]
    format "%s %s %s %s %s %s L=%s W=%s nf=1 ad=%s as=%s pd=%s ps=%s nrd=%s nrs=%s mult=%d m=%d" \
        $name $d $g $s $b $model [lumtas::sizecheck::Um $L] $w $area $area $perimeter $perimeter $squares $squares $m $m
}

proc lumtas::kick::fill {name map} {
    variable here
    set text [string map $map [lumtas::files::read [file join $here $name]]]
    if {[regexp {@[A-Z_0-9]+@} $text token]} {
        error "$name: $token has no value"
    }
    return $text
}

# The source of the code on each side: its own switch width from the sizes, by its unit count.
proc lumtas::kick::source_of {sizes code} {
    foreach {name units} [dict get $sizes sources] {
        if {$units == $code} {
            return [list $name [dict get [dict get $sizes switches] $name]]
        }
    }
    error "no source of $code units in the sizes"
}

# One deck: mode series or steer, code 16 or 64 a side, t_stop in s, bulk of the switches (vdd or
# their own source node K).
proc lumtas::kick::deck {sizes mode code t_stop switch_bulk reltol} {
    variable pfet
    variable nfet
    variable vdd
    variable t_edge
    variable t_late
    variable t_early
    variable t_mid
    variable side_units
    foreach key {unit_W unit_L cascode_W cascode_L switch_L bias_diode_units vbpc_W vbpc_L
            nbias_W nbias_L ibias t_d} {
        set $key [dict get $sizes $key]
    }
    lassign [source_of $sizes $code] source w_switch

    # gate drive
    set drive {}
    switch -- $mode {
        series {
            lappend drive "VGS gs 0 dc 0 PULSE($vdd 0 {t_edge} {t_rise} {t_rise} 1 2)"
        }
        steer {
            # Make before break: the charge gate falls over the 100 ps before the dump gate
            # starts to rise.
            lappend drive "VGC gc 0 dc 0 PULSE($vdd 0 {t_edge-t_rise} {t_rise} {t_rise} 1 2)"
            lappend drive "VGD gd 0 dc $vdd PULSE(0 $vdd {t_edge} {t_rise} {t_rise} 1 2)"
        }
        default {
            error "mode '$mode' is neither series nor steer"
        }
    }

    # bias cell
    set bias [list \
        [Mos XD vbp vbp vdd vdd $pfet $unit_W $unit_L $bias_diode_units] \
        [Mos XF nbias vbp vdd vdd $pfet $unit_W $unit_L] \
        [Mos XND nbias nbias 0 0 $nfet $nbias_W $nbias_L] \
        [Mos XNS vbpc nbias 0 0 $nfet $nbias_W $nbias_L] \
        [Mos XB1 b b vdd vdd $pfet $vbpc_W $vbpc_L] \
        [Mos XB2 vbpc vbpc b vdd $pfet $cascode_W $cascode_L]]

    # idle fingers and cascodes
    set idle {}
    set count [expr {2 * ($side_units - $code)}]
    for {set i 1} {$i <= $count} {incr i} {
        lappend idle [Mos [format XU%03d $i] vdd vbp vdd vdd $pfet $unit_W $unit_L]
    }
    foreach side {1 2} {
        lappend idle [Mos XCI$side vdd vbpc vdd vdd $pfet $cascode_W $cascode_L [expr {$side_units - $code}]]
    }

    # code sources, cascodes and switches
    set lines {}
    foreach side {1 2} {
        lappend lines "* side $side, $source"
        for {set i 1} {$i <= $code} {incr i} {
            lappend lines [Mos [format XS%d_%02d $side $i] s$side vbp vdd vdd $pfet $unit_W $unit_L]
        }
        lappend lines [Mos XC$side k$side vbpc s$side vdd $pfet $cascode_W $cascode_L $code]
        set bulk [expr {$switch_bulk eq "vdd" ? "vdd" : "k$side"}]
        if {$mode eq "series"} {
            lappend lines [Mos XW$side x$side gs k$side $bulk $pfet $w_switch $switch_L]
        } else {
            lappend lines [Mos XH$side x$side gc k$side $bulk $pfet $w_switch $switch_L]
            lappend lines [Mos XP$side 0 gd k$side $bulk $pfet $w_switch $switch_L]
        }
        lappend lines "VX$side x$side 0 0"
    }

    set t_window [expr {$t_edge + $t_d}]
    set t_later [expr {$t_window + $t_late}]
    set text [fill kick.sp [list \
        @MODELS@ [lumtas::sizecheck::models] \
        @PFET@ $pfet \
        @RELTOL@ $reltol \
        @IBIAS@ [format %g $ibias] \
        @DRIVE@ [join $drive \n] \
        @BIAS@ [join $bias \n] \
        @IDLE@ [join $idle \n] \
        @SOURCES@ [join $lines \n] \
        @T_EDGE@ [Ns $t_edge] \
        @T_BEFORE@ [Ns [expr {$t_edge - 0.5e-9}]] \
        @T_D@ [Ns $t_window] \
        @T_EARLY@ [Ns [expr {$t_edge + $t_early}]] \
        @T_MID@ [Ns [expr {$t_edge + $t_mid}]] \
        @T_STOP@ [Ns $t_stop]]]
    set windows [dict create \
        window [list $t_window [expr {$t_window + 1e-9}]] \
        late [list $t_later [expr {$t_later + 1e-9}]] \
        end [list [expr {$t_stop - 10e-9}] $t_stop]]
    list $text [regexp -all -line {^X} $text] $windows
}

# Mean of one column of wrdata rows over [from, to], trapezoids with the ends interpolated.
proc lumtas::kick::mean {rows column from to} {
    set sum 0.0
    set last {}
    foreach row $rows {
        set t [lindex $row 0]
        set y [lindex $row $column]
        if {$last ne {}} {
            lassign $last t0 y0
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a && $t > $t0} {
                set ya [expr {$y0 + ($y - $y0) * ($a - $t0) / ($t - $t0)}]
                set yb [expr {$y0 + ($y - $y0) * ($b - $t0) / ($t - $t0)}]
                set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
            }
        }
        set last [list $t $y]
    }
    if {$last eq {} || [lindex $last 0] < $to - 1e-15} {
        error "the waveform ends before [format %g $to] s"
    }
    expr {$sum / ($to - $from)}
}

proc lumtas::kick::readings {dir windows} {
    set path [file join $dir run.log]
    set text [lumtas::files::read $path]
    set values {}
    foreach name {vbp_settled vbpc_settled s_settled k_settled i_settled i2_settled
            gm_diode c_vbp vbp_before vbp_min vbp_max vbp_td vbp_early vbp_mid vbp_end
            vbpc_before vbpc_min vbpc_max k_before k_max k_min k_end} {
        dict set values $name [lumtas::meas::value $text $path $name]
    }
    set rows {}
    foreach line [split [lumtas::files::read [file join $dir currents.txt]] \n] {
        if {[llength $line] == 3} {
            lappend rows $line
        }
    }
    dict set values points [llength $rows]
    dict for {name span} $windows {
        dict set values i_$name [mean $rows 1 {*}$span]
        dict set values i2_$name [mean $rows 2 {*}$span]
    }
    return $values
}

proc lumtas::kick::main {argv} {
    variable root
    set options [dict create -code {16 64} -mode {series steer} -stop 4e-6 -bulk vdd -reltol 1e-4 -jobs 2 \
        -sizes [file join $root designs tda_g16 sizes.tcl] -out [file join $root build kick]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option '$key'; known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    dict with options {}
    set sizes [lumtas::files::read_dict ${-sizes} sizes "sizes file"]

    set runs {}
    set counts {}
    set spans {}
    set units {}
    foreach mode ${-mode} {
        foreach code ${-code} {
            set name $mode$code
            if {${-bulk} ne "vdd"} {
                append name _bulk${-bulk}
            }
            if {${-reltol} != 1e-4} {
                append name _reltol${-reltol}
            }
            set dir [file join ${-out} $name]
            file delete -force $dir
            file mkdir $dir
            lassign [deck $sizes $mode $code ${-stop} ${-bulk} ${-reltol}] text devices windows
            lumtas::files::write [file join $dir kick.sp] $text
            dict set counts $name $devices
            dict set spans $name $windows
            dict set units $name [expr {2 * $code}]
            lappend runs [dict create name $name dir $dir deck kick.sp]
        }
    }

    set results [lumtas::runner::outcomes $runs ${-jobs}]
    set failed 0
    puts [format "%-22s %7s %7s %8s %8s %8s %7s %8s %9s %9s %9s %7s" run devices cpu_s \
        VBP_pk_mV VBP_td_mV VBPC_pk_mV Q_fC I_uA window_% late_% end_% K_pk_V]
    dict for {name outcome} $results {
        if {[dict exists $outcome error]} {
            puts "$name: [dict get $outcome error]"
            incr failed
            continue
        }
        if {[catch {readings [dict get $outcome dir] [dict get $spans $name]} r]} {
            puts "$name: $r"
            incr failed
            continue
        }
        set f [figures $r [dict get $units $name]]
        dict with f {}
        puts [format "%-22s %7d %7.1f %8.3f %8.3f %8.2f %7.3f %8.2f %9.4f %9.4f %9.4f %7.3f" \
            $name [dict get $counts $name] [dict get $outcome cpu] $vbp_peak $vbp_td \
            $vbpc_peak $charge $current $window $late $end [dict get $r k_max]]
        puts [format "    VBP %.5f V, C %.2f pF, diode gm %.2f uS, tau %s; at the end %.4f mV; K %.3f V settled, %.3f V before, %.3f V lowest; side 2 window %.4f %%; %d points" \
            [dict get $r vbp_settled] [expr {1e12 * [dict get $r c_vbp]}] \
            [expr {1e6 * [dict get $r gm_diode]}] $tau $vbp_last [dict get $r k_settled] \
            [dict get $r k_before] [dict get $r k_min] $window2 [dict get $r points]]
    }
    if {$failed} {
        exit 1
    }
}

# Figures of one run: VBP and VBPC excursions from their level before the edge (mV, the larger of
# the dip and the rise), the kick charge a switched unit (fC), I_hi against its settled value (%).
# The time constant is read from VBP's recovery between t_early and t_mid after the edge.
proc lumtas::kick::figures {r units} {
    variable t_early
    variable t_mid
    dict with r {}
    set peak [list apply {{low high before} {
        set low [expr {$low - $before}]
        set high [expr {$high - $before}]
        expr {1e3 * (abs($low) >= abs($high) ? $low : $high)}
    }}]
    set error [list apply {{value settled} {expr {100.0 * ($value / $settled - 1)}}}]
    set f [dict create \
        vbp_peak [{*}$peak $vbp_min $vbp_max $vbp_before] \
        vbp_td [expr {1e3 * ($vbp_td - $vbp_before)}] \
        vbp_last [expr {1e3 * ($vbp_end - $vbp_settled)}] \
        vbpc_peak [{*}$peak $vbpc_min $vbpc_max $vbpc_before] \
        current [expr {1e6 * $i_settled}] \
        window [{*}$error $i_window $i_settled] \
        late [{*}$error $i_late $i_settled] \
        end [{*}$error $i_end $i_settled] \
        window2 [{*}$error $i2_window $i2_settled]]
    dict set f charge [expr {1e15 * $c_vbp * abs([dict get $f vbp_peak]) * 1e-3 / $units}]
    set early [expr {$vbp_early - $vbp_settled}]
    set mid [expr {$vbp_mid - $vbp_settled}]
    if {$early * $mid > 0 && abs($early) > abs($mid)} {
        dict set f tau [format "%.0f ns" [expr {1e9 * ($t_mid - $t_early) / log($early / $mid)}]]
    } else {
        dict set f tau "not read"
    }
    return $f
}

lumtas::kick::main $argv
