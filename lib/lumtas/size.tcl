# lumtas::size: sources, bias and hold of the core from a specification and the tables

package require Tcl 8.6
package require lumtas::spec
package require lumtas::gmid
package require lumtas::mismatch
package require lumtas::files
package require lumtas::predict
package require lumtas::equations
package provide lumtas::size 0.1

namespace eval lumtas::size {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable corners {tt ss ff sf fs}
    variable devices {pfet pfet_g5v0d10v5 nfet nfet_g5v0d10v5}

    # Rules and allowances; lengths in m, times in s, currents in A, voltages in V.
    variable rules {
        supply_share    0.8
        unit_min        1e-6
        sigma_share     0.6667
        t_off           0.35e-9
        t_off_tolerance 0.25
        t_d             3.5e-9
        stage1          5e-9
        high_share      0.9
        c_tolerance     0.15
        top_code        64
        top_range       0.2e-9
        hold_share      0.2
        hold_dummy      0.365
        vbpc_decap      2e-12
        vbp_decap       3e-12
        decap_side      5e-6
        decap_cox       2.84e-3
        margin_source   0.1
        margin_cascode  0.1
        cascode_L       0.5e-6
        cascode_gm_id   10
        switch_L        0.5e-6
        switch_max      2e-6
        width_min       0.42e-6
        width_step      0.05e-6
        bias_L          1e-6
        nbias_L         2e-6
        nbias_gm_id     8
        hold_L          0.5e-6
        href_step       0.005
        href_min        0.5
        parasitic_max   0.3333
        share_target    0.25
        coupling_share  0.01
        mim_wiring      8.4e-15
        gate_share      0.125
        line_share      0.125
        select_L        0.5e-6
        select_vgs      2.0
        nand_p          2.8e-6
        nand_n          1.4e-6
        inv4_p          11.2e-6
        done_time       3.27e-10
        k_pads          {16 8e-15 64 7.5e-14}
    }
    # Blocks not sized yet, from the plan's first numbers (architecture section 4).
    variable allowance_supply {comparators 40e-6 ladder 10e-6 delay 20e-6 logic 40e-6}
    variable allowance_area {comparators 2000e-12 logic 5000e-12 delay 1500e-12 bias 1500e-12 routing 6000e-12}
    # Layout estimates. Steering: L + 0.8 um a finger. Arrays as drawn by layout/array.tcl: a unit
    # cell of L + 0.645 um by W + 2.3 um, with the VBP line, ring and collectors adding 15 um to
    # the width and the ring 3.3 um to the height. MiM units 2 um apart.
    variable layout {pitch_x 0.8e-6 array_x 0.645e-6 array_y 2.3e-6 array_margin_x 15e-6
                     array_margin_y 3.3e-6 mim_space 2e-6}
    # The plan's first area budgets (architecture section 4).
    variable budgets {arrays 10000e-12 mim 1000e-12}
}

proc lumtas::size::Fail {what text} {
    return -code error -errorcode [list LUMTAS SIZE $what] $text
}

proc lumtas::size::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Worst of a dict key -> value: the largest (max) or least (min), the first key on a tie.
proc lumtas::size::worst {values sense} {
    if {$sense ni {max min}} {
        error "sense '$sense': max or min"
    }
    if {![dict size $values]} {
        error "worst of no values"
    }
    set best ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "value of $key is '$value', not a number"
        }
        if {$best eq "" || ($sense eq "max" ? $value > $bestvalue : $value < $bestvalue)} {
            set best $key
            set bestvalue $value
        }
    }
    list $best $bestvalue
}

# Tables

# The gm/ID tables of both devices at every corner and the mismatch fits, from DIR.
proc lumtas::size::tables {dir} {
    variable corners
    variable devices
    set tables {}
    dict for {short device} $devices {
        foreach corner $corners {
            set path [file join $dir ${device}_$corner.csv]
            if {![file exists $path]} {
                Fail TABLE "$path: no such table (made by `make gmid`)"
            }
            dict set tables $short $corner [lumtas::gmid::load $path]
        }
    }
    set path [file join $dir mismatch.csv]
    if {![file exists $path]} {
        Fail TABLE "$path: no such table (made by `make gmid`)"
    }
    dict set tables fits [lumtas::mismatch::load $path]
    dict set tables dir $dir
    return $tables
}

# The key of a table's curves at temperature T (C) and length L (m).
proc lumtas::size::Key {table T L} {
    set temp ""
    foreach t [dict get $table temps] {
        if {abs($t - $T) < 1e-6} {set temp $t}
    }
    set length ""
    foreach l [dict get $table lengths] {
        if {abs($l - $L) < 1e-12} {set length $l}
    }
    if {$temp eq "" || $length eq ""} {
        Fail AXIS "[dict get $table path]: no curve at $T C, L [format %g [expr {$L * 1e6}]] um (temperatures [dict get $table temps] C, lengths [lmap l [dict get $table lengths] {format %g [expr {$l * 1e6}]}] um)"
    }
    list $temp $length
}

# The VGS sweep's point where ID/W is id_w (A/m): ln ID/W is linear between points, as
# lumtas::gmid::at_vgs interpolates it, so the point found carries that ID/W exactly.
proc lumtas::size::at_current {tables device corner T L id_w} {
    variable cache
    set key [list $device $corner $T $L $id_w]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set table [dict get $tables $device $corner]
    set curve [dict get $table vgs [Key $table $T $L]]
    set currents [dict get $curve id_w]
    set voltages [dict get $curve vgs]
    set first [lindex $currents 0]
    set last [lindex $currents end]
    if {!($id_w >= $first && $id_w <= $last)} {
        Fail SPAN [format "%s %s, %g C, L %g um: ID/W %.4g A/m is outside the sweep (%.4g to %.4g A/m)" \
            $device $corner $T [expr {$L * 1e6}] $id_w $first $last]
    }
    set i [lsearch -sorted -increasing -real -bisect $currents $id_w]
    if {$i >= [llength $currents] - 1} {
        set i [expr {[llength $currents] - 2}]
    }
    set a [lindex $currents $i]
    set b [lindex $currents $i+1]
    if {!($b > $a)} {
        Fail SPAN "$device $corner, $T C: ID/W does not rise along VGS near [lindex $voltages $i] V"
    }
    set f [expr {(log($id_w) - log($a)) / (log($b) - log($a))}]
    set vgs [expr {[lindex $voltages $i] + $f * ([lindex $voltages $i+1] - [lindex $voltages $i])}]
    set cache($key) [lumtas::gmid::at_vgs $table $T $L $vgs]
}

# On-resistance times width (ohm m) of the NMOS (or the given device) at L, its VGS the table's
# nearest at or under vgs, from the first point of the VDS sweep.
proc lumtas::size::on_resistance {tables corner T L vgs {device nfet}} {
    set table [dict get $tables $device $corner]
    lassign [Key $table $T $L] temp length
    set best ""
    dict for {key curve} [dict get $table vds] {
        lassign $key t l g
        if {$t ne $temp || $l ne $length || $g > $vgs + 1e-9} continue
        if {$best eq "" || $g > $bestg} {
            set best $curve
            set bestg $g
        }
    }
    if {$best eq ""} {
        Fail AXIS "[dict get $table path]: no VDS sweep at or under VGS $vgs V at $T C"
    }
    set vds [lindex [dict get $best vds] 0]
    set id_w [lindex [dict get $best id_w] 0]
    list [expr {$vds / $id_w}] $bestg
}

# The corner and temperature points of a specification: every corner at each table temperature
# from temp_min to temp_max, which the tables must hold.
proc lumtas::size::points {spec tables} {
    variable corners
    set temps [dict get $tables pfet tt temps]
    foreach end {temp_min temp_max} {
        set T [dict get $spec $end]
        if {![llength [lmap t $temps {if {abs($t - $T) < 1e-6} {set t} else continue}]]} {
            Fail TABLE "$end [format %g $T] C is not a temperature of the tables ([join $temps {, }] C): no interpolation between temperatures"
        }
    }
    set points {}
    foreach corner $corners {
        foreach T $temps {
            if {$T >= [dict get $spec temp_min] - 1e-6 && $T <= [dict get $spec temp_max] + 1e-6} {
                lappend points [list $corner $T]
            }
        }
    }
    return $points
}

# Rules

# Grid of widths, m: width_min plus whole steps.
proc lumtas::size::Snap {W {up 1}} {
    set w0 [rule width_min]
    set step [rule width_step]
    set n [expr {($W - $w0) / $step}]
    set n [expr {$up ? ceil($n - 1e-9) : floor($n + 1e-9)}]
    expr {$w0 + max(0, int($n)) * $step}
}

# I_u: IBIAS over the smallest whole m whose code supply stays within supply_share of the limit.
proc lumtas::size::unit_current {spec} {
    variable allowance_supply
    set others [tcl::mathop::+ {*}[dict values $allowance_supply]]
    set limit [expr {[rule supply_share] * [dict get $spec supply]}]
    set ibias [dict get $spec ibias]
    set code [dict get $spec code]
    for {set m 1} {$ibias / $m >= [rule unit_min] - 1e-15} {incr m} {
        set I_u [expr {$ibias / $m}]
        set total [lumtas::predict::supply $code $I_u [expr {$ibias + 2.0 * $I_u}] $others]
        if {$total <= $limit} {
            return [dict create I_u $I_u ratio $m supply $total limit $limit others $others]
        }
    }
    set I_u [rule unit_min]
    set total [lumtas::predict::supply $code $I_u [expr {$ibias + 2.0 * $I_u}] $others]
    Fail RULE [format "supply: even I_u = %.3g uA (the smallest unit) needs %.1f uA at code %d, over %.0f %% of the %.0f uA limit (%.1f uA) by %.1f uA" \
        [expr {$I_u * 1e6}] [expr {$total * 1e6}] $code [expr {100 * [rule supply_share]}] \
        [expr {[dict get $spec supply] * 1e6}] [expr {$limit * 1e6}] [expr {($total - $limit) * 1e6}]]
}

# The side of each MiM square on K (rule k_pads: units and capacitance). K's wiring and well do
# not grow with a source, and K's charge reaches the node at DONE, so the pads trim t_done at 16
# and 64 units to one value. The pads were set on the done bench, enough of them to hold K's dip
# at the steering edge within the kick row (runs/2026-12-22-source.md).
proc lumtas::size::k_pad_sides {} {
    set sides {}
    foreach {units c} [rule k_pads] {
        dict set sides $units [Snap [lumtas::predict::mim_side $c 1]]
    }
    return $sides
}

# Squares of decap_side that hold C at decap_cox, rounded up.
proc lumtas::size::decap_squares {C} {
    expr {int(ceil($C / ([rule decap_cox] * [rule decap_side] ** 2) - 1e-9))}
}

# The window in place (D5, DR20): the delay line's tap difference plus t_done, the charge the
# node takes after the dump line rises at DONE, as time at the code's current, which the source
# bench measures (done_time, at tt, code 16). The tap is trimmed by it, so the window stays t_off.
proc lumtas::size::in_place {} {
    set t_done [rule done_time]
    set tap [expr {[rule t_off] - $t_done}]
    if {$tap <= 0} {
        Fail RULE [format "window in place: t_done %.3f ns leaves the delay line no tap difference within t_off %.3f ns" \
            [expr {$t_done * 1e9}] [expr {[rule t_off] * 1e9}]]
    }
    dict create tap $tap t_done $t_done t_off [expr {$tap + $t_done}]
}

# V_Href C / I_u from both ends: the range rules at C low, V_Href low and t_off long, and the
# rate rule at C high, V_Href high and t_off short.
proc lumtas::size::window {spec} {
    set nominal [expr {([dict get $spec vdd_min] + [dict get $spec vdd_max]) / 2.0}]
    set low [expr {(1.0 - [rule c_tolerance]) * [dict get $spec vdd_min] / $nominal}]
    set high [expr {(1.0 + [rule c_tolerance]) * [dict get $spec vdd_max] / $nominal}]
    set t_off [dict get [in_place] t_off]
    set long [expr {$t_off * (1.0 + [rule t_off_tolerance])}]
    set short [expr {$t_off * (1.0 - [rule t_off_tolerance])}]
    set hold [expr {[rule hold_share] * $t_off}]
    set code [dict get $spec code]
    set range [dict get $spec range]
    set floor {}
    foreach {name n r} [list range_code $code $range range_top [rule top_code] [rule top_range]] {
        dict set floor $name [expr {$n * ($r + $long + $hold) / $low}]
    }
    lassign [worst $floor max] which X_min
    set half [expr {0.5 / [dict get $spec rate]}]
    set budget [expr {[rule high_share] * $half - [rule t_d] - $range - [rule stage1]}]
    set X_max [expr {($budget + ($code - 1) * $short) / $high}]
    if {$X_min > $X_max} {
        set need [expr {$X_min * $high - ($code - 1) * $short}]
        Fail RULE [format "window: %s needs V_Href C / I_u >= %.2f ns, and the rate rule allows <= %.2f ns: t_MSUS(%d) at the high corner would be %.2f ns against the %.2f ns left of the %.1f ns high half, short by %.2f ns" \
            $which [expr {$X_min * 1e9}] [expr {$X_max * 1e9}] $code [expr {$need * 1e9}] \
            [expr {$budget * 1e9}] [expr {$half * 1e9}] [expr {($need - $budget) * 1e9}]]
    }
    set X [expr {($X_min + $X_max) / 2.0}]
    dict create X $X X_min $X_min X_max $X_max which $which low $low high $high \
        nominal $nominal long $long short $short hold $hold budget $budget half $half \
        range_code [expr {$X * $low / $code - $long - $hold}] \
        range_top [expr {$X * $low / [rule top_code] - $long - $hold}] \
        t_msus [expr {$X * $high - ($code - 1) * $short}]
}

# The headroom of the stack at each point: source margin A = VSG(b1) - vdsat(source) and cascode
# margin B = VDD_min - K - VSG(b1) - vdsat(cascode), each less its own margin, and the plan's
# rule C = VDD_min - K - vdsat(source) - vdsat(cascode) - 0.2 V.
proc lumtas::size::margins {tables points vdd I_u stack} {
    dict with stack {}
    set A {}
    set B {}
    set C {}
    foreach point $points {
        lassign $point corner T
        set source [at_current $tables pfet $corner $T $L_s [expr {$I_u / $W_s}]]
        set cascode [at_current $tables pfet $corner $T [rule cascode_L] [expr {$I_u / $w_c}]]
        set switch [at_current $tables pfet $corner $T [rule switch_L] [expr {$I_u / $w_sw}]]
        set b1 [at_current $tables pfet $corner $T [rule bias_L] [expr {$I_u / $W_b1}]]
        set K [dict get $switch vgs]
        set vsg [dict get $b1 vgs]
        set key "$corner $T C"
        dict set A $key [expr {$vsg - [dict get $source vdsat] - [rule margin_source]}]
        dict set B $key [expr {$vdd - $K - $vsg - [dict get $cascode vdsat] - [rule margin_cascode]}]
        dict set C $key [expr {$vdd - $K - [dict get $source vdsat] - [dict get $cascode vdsat] \
            - [rule margin_source] - [rule margin_cascode]}]
    }
    dict create A [worst $A min] B [worst $B min] C [worst $C min]
}

# Margin A or B of a stack with the bias diode at grid step n.
proc lumtas::size::MarginAt {tables points vdd I_u stack which n} {
    dict set stack W_b1 [expr {[rule width_min] + $n * [rule width_step]}]
    lindex [dict get [margins $tables $points $vdd $I_u $stack] $which] 1
}

# The bias diode's bounds on the width grid: for A the widest step that keeps A >= 0, for B the
# narrowest that keeps B >= 0 ("" where none).
proc lumtas::size::Bound {tables points vdd I_u stack which} {
    set args [list $tables $points $vdd $I_u $stack $which]
    set lo 0
    set hi [expr {int(round((200e-6 - [rule width_min]) / [rule width_step]))}]
    if {$which eq "A"} {
        if {[MarginAt {*}$args $lo] < 0} {return ""}
        if {[MarginAt {*}$args $hi] >= 0} {return $hi}
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            if {[MarginAt {*}$args $mid] >= 0} {set lo $mid} else {set hi $mid}
        }
        return $lo
    }
    if {[MarginAt {*}$args $hi] < 0} {return ""}
    if {[MarginAt {*}$args $lo] >= 0} {return $lo}
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[MarginAt {*}$args $mid] >= 0} {set hi $mid} else {set lo $mid}
    }
    return $hi
}

# True when unit width step n leaves room for a bias diode at or above step need.
proc lumtas::size::Fits {tables points vdd I_u stack W_lo need n} {
    dict set stack W_s [expr {$W_lo + $n * [rule width_step]}]
    set room [Bound $tables $points $vdd $I_u $stack A]
    expr {$room ne "" && $room >= $need}
}

# The stack at unit length L_s and switch width w_sw a unit: the narrowest unit width that closes
# the headroom and the bias diode that balances A and B, or "".
proc lumtas::size::stack {tables points vdd I_u L_s w_c w_sw} {
    set areas [lmap size [lumtas::mismatch::grid_sizes] {expr {[lindex $size 0] * [lindex $size 1]}}]
    set W_lo [Snap [expr {max([rule width_min], [tcl::mathfunc::min {*}$areas] / $L_s)}]]
    set W_hi [Snap [expr {[tcl::mathfunc::max {*}$areas] / $L_s}] 0]
    set n_hi [expr {int(round(($W_hi - $W_lo) / [rule width_step]))}]
    set stack [dict create L_s $L_s W_s $W_hi w_c $w_c w_sw $w_sw W_b1 0]
    set need [Bound $tables $points $vdd $I_u $stack B]
    if {$need eq "" || ![Fits $tables $points $vdd $I_u $stack $W_lo $need $n_hi]} {
        return ""
    }

    # narrowest unit width
    set lo -1
    set hi $n_hi
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[Fits $tables $points $vdd $I_u $stack $W_lo $need $mid]} {set hi $mid} else {set lo $mid}
    }
    dict set stack W_s [expr {$W_lo + $hi * [rule width_step]}]
    set room [Bound $tables $points $vdd $I_u $stack A]

    # bias diode that balances A and B
    set lo $need
    set hi $room
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[MarginAt $tables $points $vdd $I_u $stack A $mid] > [MarginAt $tables $points $vdd $I_u $stack B $mid]} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set pick $lo
    set best ""
    foreach n [lsort -unique -integer [list $lo $hi]] {
        set low [expr {min([MarginAt $tables $points $vdd $I_u $stack A $n], [MarginAt $tables $points $vdd $I_u $stack B $n])}]
        if {$best eq "" || $low > $best} {
            set pick $n
            set best $low
        }
    }
    dict set stack W_b1 [expr {[rule width_min] + $pick * [rule width_step]}]
    dict merge $stack [dict create margins [margins $tables $points $vdd $I_u $stack]]
}

# Sources of a side: D0..D11 (group k = j / 3 carries 4^k units) and I_B02.
proc lumtas::size::sources {} {
    set sources {}
    for {set j 0} {$j < 12} {incr j} {
        dict set sources D$j [expr {4 ** ($j / 3)}]
    }
    dict set sources B02 1
    return $sources
}

# What a switch width sets on the node: V_Href from the charge switch's K - vdsat at its worst
# point, C, the hold switch, and the device parasitics on X (mean over 0 to V_Href, tt; the
# switch drains sit in wells on K).
proc lumtas::size::node {tables points spec window I_u w_sw} {
    set vdd_min [dict get $spec vdd_min]
    set vdd_max [dict get $spec vdd_max]
    set room {}
    set kmax {}
    foreach point $points {
        lassign $point corner T
        set p [at_current $tables pfet $corner $T [rule switch_L] [expr {$I_u / $w_sw}]]
        dict set room "$corner $T C" [expr {[dict get $p vgs] - [dict get $p vdsat]}]
        dict set kmax "$corner $T C" [dict get $p vgs]
    }
    lassign [worst $room min] room_where room_value
    lassign [worst $kmax max] k_where k_value
    set ratio [expr {floor($room_value / $vdd_max / [rule href_step] + 1e-9) * [rule href_step]}]
    set nominal [dict get $window nominal]
    set V_Href [expr {$ratio * $nominal}]
    set C [expr {[dict get $window X] * $I_u / $V_Href}]

    set ron {}
    foreach point $points {
        lassign $point corner T
        lassign [on_resistance $tables $corner $T [rule hold_L] $vdd_min] rw vgs_used
        dict set ron "$corner $T C" $rw
    }
    lassign [worst $ron max] ron_where ron_value
    set W_hold [Snap [expr {$ron_value * $C / ([rule hold_share] * [rule t_off])}]]

    set K [dict get [at_current $tables pfet tt 27 [rule switch_L] [expr {$I_u / $w_sw}]] vgs]
    set switches {}
    set par_switch 0.0
    dict for {name units} [sources] {
        set W [Snap [expr {max([rule width_min], $units * $w_sw)}]]
        dict set switches $name $W
        set par_switch [expr {$par_switch + [lumtas::predict::drain pfet $W [expr {$K - $V_Href}] $K]}]
    }
    set par_hold [lumtas::predict::drain nfet $W_hold 0 $V_Href]
    set C_par [expr {$par_switch + $par_hold}]
    dict create ratio $ratio V_Href $V_Href C $C room $room_value room_where $room_where \
        K_max $k_value K_max_where $k_where K_tt $K W_hold $W_hold ron $ron_value ron_where $ron_where \
        vgs_hold $vgs_used hold_tau [expr {$ron_value / $W_hold * $C}] switches $switches \
        par_switch $par_switch par_hold $par_hold C_par $C_par share [expr {$C_par / $C}]
}

# The budget of capacitance between X01 and X02 (DR4), and the gain error it leaves at the code
# with the held node shorted to VSS.
proc lumtas::size::coupling {C I_u code} {
    set C_c [expr {[rule coupling_share] * $C}]
    set held [lumtas::equations::model_gain_held [expr {$code * $I_u}] $I_u $C $C_c]
    dict create C_c_max $C_c gain_err [expr {1.0 - $held / $code}]
}

# Estimated areas (m2) of the arrays, the steering (cascodes and switch pairs) and the MiM.
proc lumtas::size::areas {L_s W_s w_c switches mim_side} {
    variable layout
    set px [expr {$L_s + [dict get $layout array_x]}]
    set py [expr {$W_s + [dict get $layout array_y]}]
    set sources [sources]
    set units [tcl::mathop::+ {*}[dict values $sources]]
    set arrays [expr {2.0 * [lumtas::predict::array_area $units $px $py \
        [dict get $layout array_margin_x] [dict get $layout array_margin_y]]}]
    set steering 0.0
    dict for {name n} $sources {
        set steering [expr {$steering + $n * $w_c * ([rule cascode_L] + [dict get $layout pitch_x]) \
            + 2.0 * [dict get $switches $name] * ([rule switch_L] + [dict get $layout pitch_x])}]
    }
    dict create arrays $arrays steering [expr {2.0 * $steering}] \
        mim [lumtas::predict::mim_area $mim_side [dict get $layout mim_space]]
}

# The design at unit length L_s: over the switch widths a unit, each with its narrowest unit
# finger, the least area of arrays and steering whose device share of C stays within
# share_target. Returns {design tried}: design "" when none closes.
proc lumtas::size::design {tables points spec window I_u L_s w_c} {
    set vdd_min [dict get $spec vdd_min]
    set steps [expr {int(round(([rule switch_max] - [rule width_min]) / [rule width_step]))}]
    set best ""
    set tried {}
    for {set k 0} {$k <= $steps} {incr k} {
        set w_sw [expr {[rule width_min] + $k * [rule width_step]}]
        set stack [stack $tables $points $vdd_min $I_u $L_s $w_c $w_sw]
        if {$stack eq ""} continue
        set node [node $tables $points $spec $window $I_u $w_sw]
        if {[dict get $node share] > [rule share_target]} {
            lappend tried [format "switch %.2f um a unit: device share of C %.1f %% over %.0f %%" \
                [expr {$w_sw * 1e6}] [expr {100 * [dict get $node share]}] [expr {100 * [rule share_target]}]]
            break
        }
        set side [lumtas::predict::mim_side [expr {[dict get $node C] - [dict get $node C_par] - 4 * [rule mim_wiring]}] 4]
        set area [areas $L_s [dict get $stack W_s] $w_c [dict get $node switches] $side]
        set cost [expr {[dict get $area arrays] + [dict get $area steering]}]
        if {$best eq "" || $cost < [dict get $best cost] - 1e-15} {
            set best [dict create stack $stack node $node cost $cost]
        }
    }
    if {$best eq ""} {
        lappend tried [format "L %g um: no unit width up to the fitted sizes closes the headroom with a switch up to %g um a unit" \
            [expr {$L_s * 1e6}] [expr {[rule switch_max] * 1e6}]]
    }
    list $best $tried
}

# The drive of the steered sources (D11): each switch's gate and each cascode's select an R_on C
# within gate_share of t_off at its worst point, and the phase generators' lines within line_share.
# A gate is lt_nand2_1 units in parallel, whose pull-up turns its switch off; a select's NMOS
# passes VBPC to the cascode's gate; a generator line is lt_inv_4 units into the NAND2 inputs
# of a side's gates. Returns the sizes and the rule records.
proc lumtas::size::drive {tables points spec switches cascode_W} {
    set vdd_min [dict get $spec vdd_min]
    set tau [expr {[rule gate_share] * [rule t_off]}]
    set L [rule switch_L]
    foreach device {pfet nfet} vgs [list $vdd_min [rule select_vgs]] {
        set ron {}
        foreach point $points {
            lassign $point corner T
            dict set ron "$corner $T C" [lindex [on_resistance $tables $corner $T $L $vgs $device] 0]
        }
        set worst_$device [worst $ron max]
    }
    lassign $worst_pfet p_where p_ron
    lassign $worst_nfet n_where n_ron

    # gate capacitance a metre of width, tt 27 C: switches and inputs at VDD_min, cascodes where
    # they sit, about 1.3 V
    set cg_p [dict get [lumtas::gmid::at_vgs [dict get $tables pfet tt] 27 $L $vdd_min] cgg_w]
    set cg_n [dict get [lumtas::gmid::at_vgs [dict get $tables nfet tt] 27 $L $vdd_min] cgg_w]
    set cg_c [dict get [lumtas::gmid::at_vgs [dict get $tables pfet tt] 27 [rule cascode_L] 1.3] cgg_w]
    set nand_in [expr {[rule nand_p] * $cg_p + [rule nand_n] * $cg_n}]

    set gates {}
    set selects {}
    set pullups {}
    set line 0.0
    set worst_gate 0.0
    set worst_select 0.0
    dict for {name units} [sources] {
        set C_sw [expr {$cg_p * [dict get $switches $name]}]
        set n [expr {max(1, int(ceil($p_ron * $C_sw / ([rule nand_p] * $tau) - 1e-9)))}]
        dict set gates $name $n
        set worst_gate [expr {max($worst_gate, $p_ron / ($n * [rule nand_p]) * $C_sw)}]
        if {$name ne "B02"} {
            set line [expr {$line + $n * $nand_in}]
        }
        set C_cg [expr {$cg_c * $units * $cascode_W}]
        set W [Snap [expr {max([rule width_min], $n_ron * $C_cg / $tau)}]]
        dict set selects $name $W
        dict set pullups $name [rule width_min]
        set worst_select [expr {max($worst_select, $n_ron / $W * $C_cg)}]
    }
    # each line also feeds the other half's NAND2 in its own generator
    set lines [dict create side [expr {$line + $nand_in}] \
        b02 [expr {[dict get $gates B02] * $nand_in + $nand_in}]]
    set phase {}
    set line_records {}
    set r_inv4 [expr {$p_ron / [rule inv4_p]}]
    set tau_line [expr {[rule line_share] * [rule t_off]}]
    dict for {name C} $lines {
        set n [expr {max(1, int(ceil($r_inv4 * $C / $tau_line - 1e-9)))}]
        dict set phase $name [list ch $n dm $n]
        lappend line_records [list phase_$name "R_on C of lt_phase_${name}'s lines ($n lt_inv_4 each)" \
            [expr {$r_inv4 / $n * $C}] $tau_line s "$p_where, VGS $vdd_min V"]
    }
    set records [list \
        [list gate "R_on C of a switch's gate (lt_nand2_1 units)" $worst_gate $tau s "$p_where, VGS $vdd_min V"] \
        [list select "R_on C of a cascode's select" $worst_select $tau s "$n_where, VGS [rule select_vgs] V"] \
        {*}$line_records]
    set row [expr {7.2e-6 * 0.96e-6}]
    set area 0.0
    dict for {name n} $gates {
        set area [expr {$area + 2 * 2 * $n * 3 * $row}]
    }
    dict for {name drivers} $phase {
        set columns [expr {4 + 2 * 4 + 2 + 4 + 2 + 4 + 4 * ([dict get $drivers ch] + [dict get $drivers dm])}]
        set area [expr {$area + 2 * $columns * 2 * $row}]
    }
    dict create gates $gates selects $selects pullups $pullups phase $phase records $records \
        line_side [dict get $lines side] area $area
}

# The whole sizing of a specification: a dict of sizes, rule records and predictions, or an
# error naming the rule that fails and by how much.
proc lumtas::size::size {spec tables} {
    variable allowance_supply
    variable allowance_area
    variable budgets
    if {[dict get $spec kind] ne "tda"} {
        Fail SPEC "kind '[dict get $spec kind]': lumtas size reads a specification of kind tda"
    }
    set code [dict get $spec code]
    set vdd_min [dict get $spec vdd_min]
    set vdd_max [dict get $spec vdd_max]
    set points [points $spec $tables]
    set records {}
    set pct {value {expr {round(100 * $value)}}}

    # unit current
    set unit [unit_current $spec]
    set I_u [dict get $unit I_u]
    lappend records [list supply "I_u = IBIAS / [dict get $unit ratio]" \
        [dict get $unit supply] [dict get $unit limit] A "code $code, bias cell and allowances"]

    # window
    set window [window $spec]
    set X [dict get $window X]
    lappend records [list window_low "V_Href C / I_u, range rules at codes $code and [rule top_code]" \
        $X [dict get $window X_min] s \
        "C -[apply $pct [rule c_tolerance]] %, VDD $vdd_min V, t_off +[apply $pct [rule t_off_tolerance]] %"]
    lappend records [list window_high "V_Href C / I_u, rate rule" [dict get $window X_max] $X s \
        "C +[apply $pct [rule c_tolerance]] %, VDD $vdd_max V, t_off -[apply $pct [rule t_off_tolerance]] %"]

    # cascode a unit
    set tt [dict get $tables pfet tt]
    if {[catch {Key $tt 27 [rule cascode_L]}]} {
        Fail TABLE "[dict get $tt path]: no curve at 27 C, L [expr {[rule cascode_L] * 1e6}] um"
    }
    set cascode [lumtas::gmid::at_gmid $tt 27 [rule cascode_L] [rule cascode_gm_id]]
    set w_c [Snap [expr {$I_u / [dict get $cascode id_w]}]]

    # unit length, stack and node
    set target [expr {[rule sigma_share] * [dict get $spec sigma_gain]}]
    set fits [dict get $tables fits]
    set tried {}
    set chosen ""
    foreach L_s [dict get $tt lengths] {
        lassign [design $tables $points $spec $window $I_u $L_s $w_c] best notes
        lappend tried {*}$notes
        if {$best eq ""} continue
        set stack [dict get $best stack]
        set W_s [dict get $stack W_s]
        set op [at_current $tables pfet tt 27 $L_s [expr {$I_u / $W_s}]]
        set s [lumtas::mismatch::sigma $fits pfet_g5v0d10v5 $W_s $L_s]
        set sigma_unit [lumtas::predict::sigma_device [dict get $op gm_id] [dict get $s dvt] [dict get $s dbeta] [dict get $s rho]]
        set sigma [lumtas::predict::sigma_gain $sigma_unit $code 1]
        if {$sigma > $target} {
            lappend tried [format "L %g um, W %.2f um: sigma(G)/G %.2f %%" [expr {$L_s * 1e6}] [expr {$W_s * 1e6}] [expr {100 * $sigma}]]
            continue
        }
        set chosen $best
        break
    }
    if {$chosen eq ""} {
        Fail RULE [format "sigma_gain and headroom: no unit length meets sigma(G)/G <= %.2f %% (%.0f %% of the %.2f %% limit) with the headroom closed: %s" \
            [expr {100 * $target}] [expr {100 * [rule sigma_share]}] [expr {100 * [dict get $spec sigma_gain]}] [join $tried {; }]]
    }
    set node [dict get $chosen node]
    set w_sw [dict get $stack w_sw]
    set drive [drive $tables $points $spec [dict get $node switches] $w_c]
    lappend records [list sigma_gain "sigma(G)/G at code $code, unit W [format %.2f [expr {$W_s * 1e6}]] um L [format %g [expr {$L_s * 1e6}]] um" \
        $sigma $target 1 "tt, 27 C, gm/ID [format %.2f [dict get $op gm_id]] /V, A_VT and A_beta in phase"]
    set m [dict get $stack margins]
    foreach {key name what} {
        A source_margin "VSG(b1) - vdsat(source) - 0.1 V"
        B cascode_margin "VDD_min - K - VSG(b1) - vdsat(cascode) - 0.1 V"
        C headroom "VDD_min - K - vdsat(source) - vdsat(cascode) - 0.2 V"
    } {
        lassign [dict get $m $key] where value
        lappend records [list $name $what $value 0 V $where]
    }

    lappend records {*}[dict get $drive records]

    # reference and node
    set ratio [dict get $node ratio]
    if {$ratio * $vdd_min < [rule href_min]} {
        Fail RULE [format "reference: K - vdsat of the charge switch is %.3f V at %s, so V_Href <= %.3f VDD, %.3f V at VDD_min, under the %.2f V floor by %.3f V" \
            [dict get $node room] [dict get $node room_where] $ratio [expr {$ratio * $vdd_min}] [rule href_min] [expr {[rule href_min] - $ratio * $vdd_min}]]
    }
    set V_Href [dict get $node V_Href]
    set C [dict get $node C]
    lappend records [list reference "V_Href at VDD_max, under K - vdsat(switch)" \
        [expr {$ratio * $vdd_max}] [dict get $node room] V [dict get $node room_where]]
    lappend records [list hold "R_on C of the hold switch" [dict get $node hold_tau] \
        [expr {[rule hold_share] * [rule t_off]}] s "[dict get $node ron_where], VGS [format %g [dict get $node vgs_hold]] V"]
    set share [dict get $node share]
    if {$share > [rule parasitic_max]} {
        Fail RULE [format "parasitics: switch and hold drains put %.1f fF on X, %.1f %% of C = %.1f fF, over %.1f %% by %.1f fF" \
            [expr {[dict get $node C_par] * 1e15}] [expr {100 * $share}] [expr {$C * 1e15}] [expr {100 * [rule parasitic_max]}] \
            [expr {([dict get $node C_par] - [rule parasitic_max] * $C) * 1e15}]]
    }
    lappend records [list parasitics "device share of C on X" $share [rule share_target] 1 "tt, mean over 0 to V_Href"]
    # The pair's bus, shields and plate fringe, measured on lt_cpair (doc/cpair.md), come off the MiM.
    set C_wiring [expr {4 * [rule mim_wiring]}]
    set C_mim [expr {$C - [dict get $node C_par] - $C_wiring}]
    set mim_side [expr {round([lumtas::predict::mim_side $C_mim 4] / 5e-9) * 5e-9}]
    set coupling [coupling $C $I_u $code]

    # bias cell
    set ntt [dict get $tables nfet tt]
    set nbias [lumtas::gmid::at_gmid $ntt 27 [rule nbias_L] [rule nbias_gm_id]]
    set W_nbias [Snap [expr {$I_u / [dict get $nbias id_w]}]]
    set ibias [dict get $spec ibias]
    set bias_current [expr {$ibias + 2.0 * $I_u}]

    # area
    set area_parts [areas $L_s $W_s $w_c [dict get $node switches] $mim_side]
    set others [tcl::mathop::+ {*}[dict values $allowance_area]]
    set area [expr {[tcl::mathop::+ {*}[dict values $area_parts]] + $others}]
    if {$area > [dict get $spec area]} {
        Fail RULE [format "area: arrays %.0f, steering %.0f, MiM %.0f and the other blocks' %.0f um2 make %.0f um2, over the %.0f um2 limit by %.0f um2" \
            [expr {[dict get $area_parts arrays] * 1e12}] [expr {[dict get $area_parts steering] * 1e12}] \
            [expr {[dict get $area_parts mim] * 1e12}] [expr {$others * 1e12}] \
            [expr {$area * 1e12}] [expr {[dict get $spec area] * 1e12}] [expr {($area - [dict get $spec area]) * 1e12}]]
    }
    lappend records [list area "arrays, steering, MiM and the other blocks" $area [dict get $spec area] m2 "layout estimates"]

    # predictions
    set allowances [tcl::mathop::+ {*}[dict values $allowance_supply]]
    set supply {}
    foreach c {1 4 8 16 21 31 33 48 64 255} {
        dict set supply $c [lumtas::predict::supply $c $I_u $bias_current $allowances]
    }
    set sigma_c [lumtas::predict::mim_sigma $mim_side 4]
    set sigma_hi [expr {$sigma_unit / sqrt($code)}]
    set offset [lumtas::predict::offset_sigma $X $code [dict get [in_place] t_off] $sigma_unit $sigma_c $sigma_hi]
    set offset_lo_only [lumtas::predict::offset_sigma $X $code [dict get [in_place] t_off] $sigma_unit 0 0]

    # The tables tie bulk to source, so the switch wells go on K: with them on VDD, K sits about
    # 0.33 V higher at tt and the cascode margin is gone (runs/2026-12-21-kick.md).
    set sizes [dict create \
        code $code I_u $I_u ibias $ibias bias_ratio [dict get $unit ratio] \
        t_off [rule t_off] t_d [rule t_d] V_Href_ratio $ratio V_Href $V_Href C $C C_mim $C_mim \
        mim_units 4 mim_side $mim_side C_c_max [dict get $coupling C_c_max] \
        unit_W $W_s unit_L $L_s \
        cascode_W $w_c cascode_L [rule cascode_L] \
        switch_W $w_sw switch_L [rule switch_L] switch_well K \
        bias_diode_units [dict get $unit ratio] \
        vbpc_W [dict get $stack W_b1] vbpc_L [rule bias_L] \
        nbias_W $W_nbias nbias_L [rule nbias_L] \
        decap_W [rule decap_side] decap_L [rule decap_side] \
        decap_units [decap_squares [rule vbpc_decap]] vbp_decap_units [decap_squares [rule vbp_decap]] \
        hold_W [dict get $node W_hold] hold_L [rule hold_L] \
        hold_dummy_W [Snap [expr {[rule hold_dummy] * [dict get $node W_hold]}]] \
        dump VSS sources [sources] switches [dict get $node switches] \
        select_L [rule select_L] selects [dict get $drive selects] pullups [dict get $drive pullups] \
        gates [dict get $drive gates] phase [dict get $drive phase] \
        t_done [dict get [in_place] t_done] tap_difference [dict get [in_place] tap] \
        k_pads [k_pad_sides]]
    set predictions [dict create \
        sigma_gain $sigma sigma_unit $sigma_unit gm_id [dict get $op gm_id] \
        offset $offset offset_lo_only $offset_lo_only sigma_c $sigma_c \
        coupling_gain_err [dict get $coupling gain_err] \
        supply $supply highest_code [lumtas::predict::highest_code [dict get $spec supply] $I_u $bias_current $allowances] \
        bias_current $bias_current allowances $allowances \
        C_par [dict get $node C_par] C_wiring $C_wiring par_switch [dict get $node par_switch] par_hold [dict get $node par_hold] share $share \
        arrays [dict get $area_parts arrays] steering [dict get $area_parts steering] mim_area [dict get $area_parts mim] \
        others $others area $area budget_arrays [dict get $budgets arrays] budget_mim [dict get $budgets mim] \
        K_max [dict get $node K_max] K_max_where [dict get $node K_max_where] K_tt [dict get $node K_tt] \
        range_code [dict get $window range_code] range_top [dict get $window range_top] \
        t_msus [dict get $window t_msus] X_min [dict get $window X_min] X_max [dict get $window X_max] \
        drive_area [dict get $drive area] t_done [dict get [in_place] t_done] tap [dict get [in_place] tap]]
    dict create sizes $sizes records $records predictions $predictions spec $spec
}

# Output

proc lumtas::size::Num {value} {
    format %.6g $value
}

# The text of sizes.tcl for a result, from the command that made it.
proc lumtas::size::sizes_text {result command} {
    set s [dict get $result sizes]
    set lines [list "# Generated by `$command` (lib/lumtas/size.tcl); do not edit." \
        "# SI units: A, V, F, s, m." "set sizes \[dict create\]" ""]
    set groups {
        "unit and window" {code I_u ibias bias_ratio t_off t_d V_Href_ratio V_Href C C_mim mim_units mim_side C_c_max}
        "unit finger" {unit_W unit_L}
        "cascode and steering pair, per unit; the select's length" {cascode_W cascode_L switch_W switch_L switch_well select_L}
        "bias cell" {bias_diode_units vbpc_W vbpc_L nbias_W nbias_L decap_W decap_L decap_units vbp_decap_units}
        "hold switch and dump node" {hold_W hold_L hold_dummy_W dump}
        "window in place: t_done and the delay line's tap difference" {t_done tap_difference}
    }
    dict for {label keys} $groups {
        lappend lines "# $label"
        foreach key $keys {
            set value [dict get $s $key]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [Num $value]
            }
            lappend lines "dict set sizes $key $value"
        }
        lappend lines ""
    }
    lappend lines "# each source of a side: its units, switch width, select NMOS and pull-up PMOS widths," \
        "# lt_nand2_1 units of each switch's gate; lt_inv_4 units of each phase generator's lines"
    foreach key {sources switches selects pullups gates phase} {
        set pairs {}
        dict for {name value} [dict get $s $key] {
            lappend pairs $name [expr {$key in {sources gates phase} ? $value : [Num $value]}]
        }
        lappend lines "dict set sizes $key {$pairs}"
    }
    set pairs {}
    dict for {units side} [dict get $s k_pads] {
        lappend pairs $units [Num $side]
    }
    lappend lines "" "# MiM on K: units of the sources that carry one, and its side (rule k_pads)" \
        "dict set sizes k_pads {$pairs}"
    return [join $lines \n]\n
}

proc lumtas::size::Fig {value unit} {
    switch -- $unit {
        s   {return [format "%.3f ns" [expr {$value * 1e9}]]}
        A   {return [format "%.1f uA" [expr {$value * 1e6}]]}
        V   {return [format "%.3f V" $value]}
        m2  {return [format "%.0f um2" [expr {$value * 1e12}]]}
        1   {return [format "%.2f %%" [expr {$value * 100}]]}
        default {return [format %g $value]}
    }
}

# The printed report of a result.
proc lumtas::size::report {result path} {
    set s [dict get $result sizes]
    set p [dict get $result predictions]
    set lines [list "Sizing of $path"]
    lappend lines "" "Rules (value against limit, at the point that set it):"
    foreach record [dict get $result records] {
        lassign $record name what value limit unit where
        lappend lines [format "  %-15s %-12s %-12s %s; %s" $name [Fig $value $unit] [Fig $limit $unit] $what $where]
    }
    set r [dict get $result records]
    set at {name {
        upvar r r
        foreach record $r {
            if {[lindex $record 0] eq $name} {return [lindex $record 5]}
        }
    }}
    set um {value {format %.2f [expr {$value * 1e6}]}}
    set rows [list \
        "I_u" [format "%.3g uA = IBIAS / %d" [expr {[dict get $s I_u] * 1e6}] [dict get $s bias_ratio]] \
            "supply rule at code [dict get $s code]" \
        "t_off, t_d" [format "%.2f ns, %.1f ns" [expr {[dict get $s t_off] * 1e9}] [expr {[dict get $s t_d] * 1e9}]] \
            "targets: the window, and settling to 0.2 % (step 4 measures it)" \
        "V_Href C / I_u" [format "%.2f ns" [expr {[dict get $s V_Href] * [dict get $s C] / [dict get $s I_u] * 1e9}]] \
            [format "window rules, middle of %.2f to %.2f ns" [expr {[dict get $p X_min] * 1e9}] [expr {[dict get $p X_max] * 1e9}]] \
        "V_Href" [format "%.3f VDD, %.3f V at %.2f V" [dict get $s V_Href_ratio] [dict get $s V_Href] [expr {[dict get $s V_Href] / [dict get $s V_Href_ratio]}]] \
            "reference rule at [apply $at reference]" \
        "C" [format "%.1f fF, MiM %.1f fF in 4 units of %.2f um" [expr {[dict get $s C] * 1e15}] [expr {[dict get $s C_mim] * 1e15}] [apply $um [dict get $s mim_side]]] \
            "V_Href C / I_u and V_Href; MiM is C less the device share and the capacitor wiring" \
        "unit finger" [format "W %s um, L %g um" [apply $um [dict get $s unit_W]] [expr {[dict get $s unit_L] * 1e6}]] \
            [format "L: sigma rule at tt 27 C (gm/ID %.2f /V); W: narrowest that closes the headroom (%s, %s)" [dict get $p gm_id] [apply $at source_margin] [apply $at cascode_margin]] \
        "cascode" [format "W %s um a unit (m = units), L %g um" [apply $um [dict get $s cascode_W]] [expr {[dict get $s cascode_L] * 1e6}]] \
            "gm/ID [lumtas::size::rule cascode_gm_id] /V at tt 27 C" \
        "steering pair" [format "W %s um a unit, L %g um, dump to %s, N-well on %s" [apply $um [dict get $s switch_W]] [expr {[dict get $s switch_L] * 1e6}] [dict get $s dump] [dict get $s switch_well]] \
            [format "least area with the device share of C within %.0f %%; K up to %.3f V (%s)" [expr {100 * [lumtas::size::rule share_target]}] [dict get $p K_max] [dict get $p K_max_where]] \
        "bias cell" [format "VBP diode of %d unit fingers; VBPC stack W %s um L %g um over a cascode unit; NMOS diode and sink W %s um L %g um; VBPC decap %d and VBP decap %d x W %s um L %s um; %.1f uA" [dict get $s bias_diode_units] [apply $um [dict get $s vbpc_W]] [expr {[dict get $s vbpc_L] * 1e6}] [apply $um [dict get $s nbias_W]] [expr {[dict get $s nbias_L] * 1e6}] [dict get $s decap_units] [dict get $s vbp_decap_units] [apply $um [dict get $s decap_W]] [apply $um [dict get $s decap_L]] [expr {[dict get $p bias_current] * 1e6}]] \
            "stack balances the source and cascode margins; NMOS at gm/ID [lumtas::size::rule nbias_gm_id] /V, tt 27 C" \
        "hold switch" [format "nfet_g5v0d10v5 W %s um, L %g um, dummy W %s um" [apply $um [dict get $s hold_W]] [expr {[dict get $s hold_L] * 1e6}] [apply $um [dict get $s hold_dummy_W]]] \
            "hold rule at [apply $at hold]; dummy [lumtas::size::rule hold_dummy] of W, as the source bench measured"]
    lappend lines "" "Sizes (value; the rule or table point that set it):"
    foreach {what value why} $rows {
        lappend lines [format "  %-15s %s; %s" $what $value $why]
    }
    set switches {}
    dict for {name units} [dict get $s sources] {
        lappend switches "$name $units/[format %.2f [expr {[dict get $s switches $name] * 1e6}]]"
    }
    lappend lines [format "  %-15s %s" "sources" "units/switch W (um): [join $switches {, }]"]
    lappend lines "" "Predictions:"
    lappend lines [format "  %-26s %.2f %% (one unit %.2f %%)" "sigma(G)/G" [expr {100 * [dict get $p sigma_gain]}] [expr {100 * [dict get $p sigma_unit]}]]
    lappend lines [format "  %-26s %.1f ps (I_B02 alone %.1f ps; C %.3f %% a node); comparators and delay lines not included" "offset, 1 sigma, input" [expr {[dict get $p offset] * 1e12}] [expr {[dict get $p offset_lo_only] * 1e12}] [expr {100 * [dict get $p sigma_c]}]]
    lappend lines [format "  %-26s %.2f fF (%.0f %% of C); gain error %.4f %% at code %d, held node shorted to VSS" "C_c budget" [expr {[dict get $s C_c_max] * 1e15}] [expr {100 * [lumtas::size::rule coupling_share]}] [expr {100 * [dict get $p coupling_gain_err]}] [dict get $s code]]
    set codes {}
    dict for {c value} [dict get $p supply] {
        lappend codes "$c: [format %.0f [expr {$value * 1e6}]]"
    }
    lappend lines [format "  %-26s %s uA; highest code within the limit %d" "supply per code" [join $codes {, }] [dict get $p highest_code]]
    lappend lines [format "  %-26s %.1f fF of %.1f fF (%.1f %%): switch drains %.1f fF, hold %.1f fF; capacitor wiring %.1f fF more; comparator and X routing not included" "parasitics on X" [expr {[dict get $p C_par] * 1e15}] [expr {[dict get $s C] * 1e15}] [expr {100 * [dict get $p share]}] [expr {[dict get $p par_switch] * 1e15}] [expr {[dict get $p par_hold] * 1e15}] [expr {[dict get $p C_wiring] * 1e15}]]
    lappend lines [format "  %-26s arrays %.0f (budget %.0f), steering %.0f, MiM %.0f (budget %.0f), other blocks %.0f: %.0f um2" "area" [expr {[dict get $p arrays] * 1e12}] [expr {[dict get $p budget_arrays] * 1e12}] [expr {[dict get $p steering] * 1e12}] [expr {[dict get $p mim_area] * 1e12}] [expr {[dict get $p budget_mim] * 1e12}] [expr {[dict get $p others] * 1e12}] [expr {[dict get $p area] * 1e12}]]
    lappend lines [format "  %-26s %.0f um2 of the logic's %.0f um2: two gates a source, four phase generators" "drive area" [expr {[dict get $p drive_area] * 1e12}] [expr {[dict get $lumtas::size::allowance_area logic] * 1e12}]]
    lappend lines [format "  %-26s t_off %.3f ns = tap difference %.3f ns + t_done %.3f ns (charge after the dump line rises at DONE, source bench, tt, code 16)" "window in place" [expr {([dict get $p tap] + [dict get $p t_done]) * 1e9}] [expr {[dict get $p tap] * 1e9}] [expr {[dict get $p t_done] * 1e9}]]
    lappend lines [format "  %-26s %.3f ns at code %d, %.3f ns at code %d (low corner); t_MSUS %.2f ns (high corner)" "range" [expr {[dict get $p range_code] * 1e9}] [dict get $s code] [expr {[dict get $p range_top] * 1e9}] [lumtas::size::rule top_code] [expr {[dict get $p t_msus] * 1e9}]]
    join $lines \n
}

# lumtas size SPEC [--tables DIR] [--out FILE]
proc lumtas::size::main {argv} {
    variable root
    set usage "usage: lumtas size SPEC \[--tables DIR\] \[--out FILE\]"
    if {![llength $argv] || [llength $argv] % 2 == 0} {
        error $usage
    }
    set argv [lassign $argv path]
    set dir [file join $root build gmid]
    set out [file join $root designs [file rootname [file tail $path]] sizes.tcl]
    foreach {option value} $argv {
        switch -- $option {
            --tables {set dir $value}
            --out {set out $value}
            default {error $usage}
        }
    }
    set spec [lumtas::spec::read $path]
    set result [size $spec [tables $dir]]
    set shown [string map [list $root/ ""] [file normalize $path]]
    file mkdir [file dirname $out]
    lumtas::files::write $out [sizes_text $result "lumtas size $shown"]
    puts [report $result $shown]
    puts "\nwrote [string map [list $root/ ""] [file normalize $out]]"
    return 0
}
