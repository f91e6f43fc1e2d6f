# Tests of lumtas size, its predictions and their second simulations

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lumtas::size
source [file join $root benches size checks.tcl]
source [file join $root benches ideal core.tcl]

set gmid [file join $root build gmid]
set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

# The tables of `make gmid`, loaded once; a test that needs them fails when they are missing.
proc tables {} {
    global gmid loaded
    if {![info exists loaded]} {
        set loaded [lumtas::size::tables $gmid]
    }
    return $loaded
}

# The specification tda_g16 with each KEY VALUE of args put in place of its own line.
proc spec {args} {
    set text [lumtas::files::read [file join $::root specs tda_g16.tcl]]
    foreach {key value} $args {
        if {![regsub -line "^$key\\s+\\S+\\s*$" $text "$key $value" text]} {
            error "no line for $key"
        }
    }
    set path [file join $::scratch spec[incr ::specs].tcl]
    lumtas::files::write $path $text
    lumtas::spec::read $path
}

# The error of a sizing: {code message}, or {} when it sizes.
proc fails {spec} {
    if {[catch {lumtas::size::size $spec [tables]} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] $message]
    }
    return {}
}

proc base {} {
    global base
    if {![info exists base]} {
        set base [lumtas::size::size [spec] [tables]]
    }
    return $base
}

proc near {value expected fraction} {
    if {abs($value - $expected) <= $fraction * abs($expected)} {
        return ok
    }
    format "%.6g against %.6g" $value $expected
}

# Worst of a set

test size-worst-max {the largest, in both orders} -body {
    list [lumtas::size::worst {a 1 b 2} max] [lumtas::size::worst {b 2 a 1} max]
} -result {{b 2} {b 2}}

test size-worst-min {the least, in both orders} -body {
    list [lumtas::size::worst {a 1 b 2} min] [lumtas::size::worst {b 2 a 1} min]
} -result {{a 1} {a 1}}

test size-worst-negative {negative margins: the least is the most negative} -body {
    list [lumtas::size::worst {x -0.01 y -0.02} min] [lumtas::size::worst {y -0.02 x -0.01} min]
} -result {{y -0.02} {y -0.02}}

test size-worst-tie {a tie keeps the first} -body {
    lumtas::size::worst {a 1 b 1} max
} -result {a 1}

test size-worst-empty {no values is an error} -body {
    lumtas::size::worst {} max
} -returnCodes error -result {worst of no values}

test size-worst-garbled {a value that is not a number is an error} -body {
    lumtas::size::worst {a 1 b x} max
} -returnCodes error -result {value of b is 'x', not a number}

# Predictions by hand

test size-sigma-device {in phase (rho -1): (0.002 + 2 x 0.01) / sqrt 2} -body {
    near [lumtas::predict::sigma_device 2 0.01 0.002 -1] [expr {0.022 / sqrt(2)}] 1e-9
} -result ok

test size-sigma-device-independent {rho 0: sqrt(0.002^2 + 0.02^2) / sqrt 2} -body {
    near [lumtas::predict::sigma_device 2 0.01 0.002 0] [expr {sqrt(0.002 ** 2 + 0.02 ** 2) / sqrt(2)}] 1e-9
} -result ok

test size-sigma-device-rho {a correlation outside -1 to 1 is an error} -body {
    lumtas::predict::sigma_device 2 0.01 0.002 -1.5
} -returnCodes error -result {rho is '-1.5': a correlation from -1 to 1}

test size-sigma-gain {16 units over one: 1 % a unit gives 1.0308 %} -body {
    near [lumtas::predict::sigma_gain 0.01 16 1] 0.0103078 1e-5
} -result ok

test size-offset-terms {X 60 ns, G 16, t_off 0.35 ns: -54.4, 60 and -5.6 ns a unit of error} -body {
    lmap value [dict values [lumtas::predict::offset_terms 60e-9 16 0.35e-9]] {format %.4g [expr {$value * 1e9}]}
} -result {-54.4 60 -5.6}

test size-offset-sigma {1 % of I_lo a side: sqrt 2 x 54.4 ns x 1 % / 16 = 48.08 ps} -body {
    near [lumtas::predict::offset_sigma 60e-9 16 0.35e-9 0.01 0 0] 48.083e-12 1e-4
} -result ok

test size-offset-negative {a negative sigma is an error} -body {
    lumtas::predict::offset_sigma 60e-9 16 0.35e-9 0.01 -0.001 0
} -returnCodes error -result {sigma of C is '-0.001': it must not be negative}

test size-supply-hand {code 16 at 5 uA: 2 x 17 x 5 + 20 + 110 = 300 uA} -body {
    near [lumtas::predict::supply 16 5e-6 20e-6 110e-6] 300e-6 1e-12
} -result ok

test size-supply-highest {500 uA: 2 x 37 x 5 + 130 = 500 holds code 36; 499.9 uA stops at 35} -body {
    list [lumtas::predict::highest_code 500e-6 5e-6 20e-6 110e-6] [lumtas::predict::highest_code 499.9e-6 5e-6 20e-6 110e-6]
} -result {36 35}

test size-junction-flat {grading 0: the zero-bias value at any bias} -body {
    near [lumtas::predict::junction_mean 1e-15 0 0.7 0 3] 1e-15 1e-12
} -result ok

test size-junction-mean {m 0.5, pb 1 V, 0 to 3 V: (2 - 1) / 1.5 of C0} -body {
    list [near [lumtas::predict::junction_mean 1.0 0.5 1.0 0 3] [expr {1.0 / 1.5}] 1e-12] \
        [near [lumtas::predict::junction_mean 1.0 0.5 1.0 3 0] [expr {1.0 / 1.5}] 1e-12]
} -result {ok ok}

test size-junction-forward {a forward bias is an error} -body {
    lumtas::predict::junction_mean 1.0 0.5 1.0 -0.1 1
} -returnCodes error -result {reverse bias -0.1 V: the junction would be forward biased}

test size-drain-hand {pfet W 1 um at zero bias: 0.2148 + 0.1574 + 0.1473 + 0.1942 = 0.7137 fF} -body {
    near [lumtas::predict::drain pfet 1e-6 0 0] 0.71372e-15 1e-4
} -result ok

test size-drain-nokit {a device without junction data is an error} -body {
    lumtas::predict::drain nokit 1e-6 0 0
} -returnCodes error -result {no junction data for 'nokit' (known: pfet, nfet)}

test size-mim-side {4 units of 2 fF/um2 at 10 um effective side make 0.8 pF: 9.85 um drawn} -body {
    near [lumtas::predict::mim_side 0.8e-12 4] 9.85e-6 1e-9
} -result ok

test size-array-cells {256 and 255 units take 16 x 16 with the ring; one unit 3 x 3} -body {
    list [lumtas::predict::array_cells 256] [lumtas::predict::array_cells 255] [lumtas::predict::array_cells 1]
} -result {{16 16 324} {16 16 324} {1 1 9}}

test size-array-area {18 x 4.8 um + 4 by 18 x 3.2 um + 4: 90.4 x 61.6 um} -body {
    near [lumtas::predict::array_area 256 4.8e-6 3.2e-6 4e-6 4e-6] [expr {90.4e-6 * 61.6e-6}] 1e-9
} -result ok

# Tables

test size-tables-missing {a table that is not there fails, naming it} -body {
    set dir [file join $scratch missing]
    file mkdir $dir
    foreach path [glob -directory $gmid *.csv] {
        if {[file tail $path] ne "pfet_g5v0d10v5_ss.csv"} {
            file copy -force $path $dir
        }
    }
    lumtas::size::tables $dir
} -returnCodes error -match glob -result {*pfet_g5v0d10v5_ss.csv: no such table (made by `make gmid`)}

test size-tables-mismatch-missing {without the mismatch fits it fails} -body {
    set dir [file join $scratch nofits]
    file mkdir $dir
    foreach path [glob -directory $gmid *_g5v0d10v5_*.csv] {
        file copy -force $path $dir
    }
    lumtas::size::tables $dir
} -returnCodes error -match glob -result {*mismatch.csv: no such table (made by `make gmid`)}

test size-tables-garbled {a garbled row of one table fails with its file and line} -body {
    set dir [file join $scratch garbled]
    file mkdir $dir
    foreach path [glob -directory $gmid *.csv] {
        file copy -force $path $dir
    }
    set path [file join $dir nfet_g5v0d10v5_ff.csv]
    set lines [split [lumtas::files::read $path] \n]
    set at [lsearch -regexp $lines {^vgs,}]
    lset lines [expr {$at + 40}] [string map {. O} [lindex $lines [expr {$at + 40}]]]
    lumtas::files::write $path [join $lines \n]
    lumtas::size::tables $dir
} -returnCodes error -match glob -result {*nfet_g5v0d10v5_ff.csv:*not a number*}

test size-at-current {the point at an ID/W read back at 1.5 V carries that VGS} -body {
    set table [dict get [tables] pfet ss]
    set id_w [dict get [lumtas::gmid::at_vgs $table 125 4e-6 1.5] id_w]
    format %.6f [dict get [lumtas::size::at_current [tables] pfet ss 125 4e-6 $id_w] vgs]
} -result 1.500000

test size-at-current-span {an ID/W outside the sweep is an error} -body {
    lumtas::size::at_current [tables] pfet tt 27 4e-6 1e6
} -returnCodes error -match glob -result {*outside the sweep*}

test size-margins-order {the worst point is the same with the points in either order} -body {
    set spec [spec]
    set points [lumtas::size::points $spec [tables]]
    set stack {L_s 4e-6 W_s 2e-6 w_c 2.57e-6 w_sw 0.72e-6 W_b1 12e-6}
    set one [lumtas::size::margins [tables] $points 3.0 5e-6 $stack]
    set two [lumtas::size::margins [tables] [lreverse $points] 3.0 5e-6 $stack]
    list [expr {$one eq $two}] [lindex [dict get $one A] 0] [lindex [dict get $one B] 0]
} -result {1 {fs 125 C} {sf -40 C}}

test size-temperature {a temperature the tables do not hold is an error} -body {
    fails [spec temp_min 0C]
} -result {{LUMTAS SIZE TABLE} {temp_min 0 C is not a temperature of the tables (-40, 27, 125 C): no interpolation between temperatures}}

# The sizing of tda_g16

test size-g16 {code 16 sizes with every rule met} -body {
    set r [base]
    set s [dict get $r sizes]
    list [format %.3g [dict get $s I_u]] [format %.3g [dict get $s unit_L]] [dict get $s V_Href_ratio] \
        [expr {[dict get $r predictions sigma_gain] <= 0.02}]
} -result {5e-06 4e-06 0.2 1}

test size-g16-file {bin/lumtas size rebuilds designs/tda_g16/sizes.tcl unchanged} -body {
    set text [lumtas::size::sizes_text [base] "lumtas size specs/tda_g16.tcl"]
    expr {$text eq [lumtas::files::read [file join $root designs tda_g16 sizes.tcl]]}
} -result 1

test size-g16-sources {a side: three sources of 1, 4, 16 and 64 units a group, and I_B02} -body {
    set sources [dict get [base] sizes sources]
    list [dict size $sources] [tcl::mathop::+ {*}[dict values $sources]] [dict get $sources D6] [dict get $sources B02]
} -result {13 256 16 1}

test size-g16-switches {each switch carries its source's current at one density} -body {
    set s [dict get [base] sizes]
    set w [dict get $s switch_W]
    set bad {}
    dict for {name units} [dict get $s sources] {
        set W [dict get $s switches $name]
        if {abs($W - max(0.42e-6, $units * $w)) > 0.05e-6} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test size-g16-window {both window rules hold at the chosen V_Href C / I_u} -body {
    set p [dict get [base] predictions]
    list [expr {[dict get $p range_code] >= 1e-9}] [expr {[dict get $p range_top] >= 0.2e-9}] \
        [expr {[dict get $p X_min] <= [dict get $p X_max]}]
} -result {1 1 1}

test size-g16-supply {supply per code by hand: 2 (code + 1) 5 uA + 20 uA bias + 110 uA} -body {
    set p [dict get [base] predictions]
    lmap code {4 16 64} {format %.1f [expr {[dict get $p supply $code] * 1e6}]}
} -result {180.0 300.0 780.0}

test size-g16-area {the area adds up: arrays, steering, MiM and 16000 um2 of other blocks} -body {
    set p [dict get [base] predictions]
    near [dict get $p area] [expr {[dict get $p arrays] + [dict get $p steering] + [dict get $p mim_area] + 16000e-12}] 1e-9
} -result ok

test size-g16-coupling {C_c budget of 1 % of C; with the held node shorted it costs (0.01 / 1.01)^2 of G} -body {
    set r [base]
    list [near [dict get $r sizes C_c_max] [expr {0.01 * [dict get $r sizes C]}] 1e-9] \
        [near [dict get $r predictions coupling_gain_err] [expr {(0.01 / 1.01) ** 2}] 1e-6]
} -result {ok ok}

test size-g16-area-hand {the arrays by hand: 2 x (18 (L + 0.645) + 15) x (18 (W + 2.3) + 3.3) um} -body {
    set s [dict get [base] sizes]
    set x [expr {18 * ([dict get $s unit_L] * 1e6 + 0.645) + 15}]
    set y [expr {18 * ([dict get $s unit_W] * 1e6 + 2.3) + 3.3}]
    near [dict get [base] predictions arrays] [expr {2 * $x * $y * 1e-12}] 1e-9
} -result ok

# The drive of the steered sources

# The drive of tda_g16's switches with the rules changed by KEY VALUE pairs, restored after.
proc drive_with {args} {
    set saved $lumtas::size::rules
    try {
        foreach {key value} $args {
            dict set lumtas::size::rules $key $value
        }
        set s [dict get [base] sizes]
        set points [lumtas::size::points [spec] [tables]]
        return [lumtas::size::drive [tables] $points [spec] [dict get $s switches] [dict get $s cascode_W]]
    } finally {
        set lumtas::size::rules $saved
    }
}

# A record's value and limit.
proc record {drive name} {
    foreach r [dict get $drive records] {
        if {[lindex $r 0] eq $name} {return [lrange $r 2 3]}
    }
    error "no record $name"
}

test size-drive-g16 {gates, selects and generator drivers of tda_g16} -body {
    set s [dict get [base] sizes]
    list [dict get $s gates D9] [dict get $s gates D6] [dict get $s gates D0] [dict get $s gates B02] \
        [dict get $s phase] [format %.2f [expr {[dict get $s selects D9] * 1e6}]] \
        [format %.2f [expr {[dict get $s selects D6] * 1e6}]] [dict get $s pullups D9]
} -result {4 1 1 1 {side {ch 2 dm 2} b02 {ch 1 dm 1}} 15.22 3.82 0.42e-6}

test size-drive-gate-hand {the 64-unit gate by hand: R_on W 9819 ohm um, 0.939 fF/um, 46.12 um, 4 x 2.8 um} -body {
    lassign [record [drive_with] gate] value limit
    list [near $value [expr {9819.0 / (4 * 2.8) * 0.939e-15 * 46.12}] 0.01] [format %.4g $limit]
} -result {ok 4.375e-11}

test size-drive-gate-past {a gate share just under what four units give needs five for the 64-unit sources} -body {
    lassign [record [drive_with] gate] value
    set share [expr {$value / [lumtas::size::rule t_off]}]
    list [dict get [drive_with gate_share [expr {$share * 0.999}]] gates D9] \
        [dict get [drive_with gate_share [expr {$share * 1.001}]] gates D9]
} -result {5 4}

test size-drive-select-past {the select meets its R_on C exactly, and a shorter share widens it} -body {
    set wide [dict get [drive_with gate_share 0.1] selects D9]
    set chosen [dict get [base] sizes selects D9]
    lassign [record [drive_with] select] value limit
    list [expr {$wide > $chosen}] [expr {$value <= $limit * (1 + 1e-9)}] \
        [expr {$value > $limit * 0.99}]
} -result {1 1 1}

test size-drive-phase-past {a line share just under what two lt_inv_4 give needs three} -body {
    lassign [record [drive_with] phase_side] value
    set share [expr {$value / [lumtas::size::rule t_off]}]
    list [dict get [drive_with line_share [expr {$share * 0.999}]] phase side] \
        [dict get [drive_with line_share [expr {$share * 1.001}]] phase side]
} -match glob -result {{ch 3 dm 3} {ch 2 dm 2}}

test size-drive-vgs-missing {a select VGS under the tables' sweeps is an error naming the table} -body {
    drive_with select_vgs 0.5
} -returnCodes error -match glob -result {*nfet_g5v0d10v5_*.csv: no VDS sweep at or under VGS 0.5 V*}

test size-k-pad {each pad's MiM, 2 fF/um2 over its side grown by 0.15 um, holds its k_pads value within one width step} -body {
    set step [lumtas::size::rule width_step]
    set out {}
    foreach {units c} [lumtas::size::rule k_pads] {
        set side [dict get [base] sizes k_pads $units]
        set held [expr {2e-3 * ($side + 0.15e-6) ** 2}]
        set less [expr {2e-3 * ($side - $step + 0.15e-6) ** 2}]
        lappend out $units [format %.2f [expr {$side * 1e6}]] [expr {$held >= $c && $less < $c}]
    }
    return $out
} -result {16 1.87 1 64 6.02 1}

test size-k-pad-past {a pad just past a step's capacitance takes the next step, just under it the same} -body {
    set saved $lumtas::size::rules
    try {
        set side [dict get [lumtas::size::k_pad_sides] 64]
        set c [expr {2e-3 * ($side + 0.15e-6) ** 2}]
        dict set lumtas::size::rules k_pads [list 64 [expr {$c * 1.0001}]]
        set wider [dict get [lumtas::size::k_pad_sides] 64]
        dict set lumtas::size::rules k_pads [list 64 [expr {$c * 0.9999}]]
        list [expr {$wider > $side}] [expr {[dict get [lumtas::size::k_pad_sides] 64] == $side}]
    } finally {
        set lumtas::size::rules $saved
    }
} -result {1 1}

test size-done-no-tap {t_done as long as t_off leaves the line no tap difference} -body {
    set saved $lumtas::size::rules
    try {
        dict set lumtas::size::rules done_time 0.35e-9
        fails [spec]
    } finally {
        set lumtas::size::rules $saved
    }
} -result {{LUMTAS SIZE RULE} {window in place: t_done 0.350 ns leaves the delay line no tap difference within t_off 0.350 ns}}

test size-done-tap {the tap difference is t_off less t_done, and the window in place is t_off} -body {
    set s [dict get [base] sizes]
    list [near [expr {[dict get $s tap_difference] + [dict get $s t_done]}] 0.35e-9 1e-9] \
        [near [dict get $s t_done] [lumtas::size::rule done_time] 1e-12]
} -result {ok ok}

# Specifications just past each limit

test size-rate-inside {5.67 MHz still sizes (the window closes near 5.69 MHz)} -body {
    fails [spec rate 5.67megHz]
} -result {}

# By hand at 5.72 MHz: 0.9 x 87.41 ns - 3.5 - 1 - 5 ns = 69.17 ns of the high half; the range rule at
# code 64 needs X >= 64 (0.2 + 0.4375 + 0.070) / (0.85 x 3.0/3.3) = 58.60 ns, so t_MSUS(16) at
# C +15 %, VDD 3.6 V would be 58.60 x 1.2545 - 15 x 0.2625 = 69.58 ns: 0.40 ns short.
test size-rate-past {5.72 MHz fails the window rule, saying by how much} -body {
    lassign [fails [spec rate 5.72megHz]] code message
    list $code [regexp {^window: range_top needs V_Href C / I_u >= 58\.60 ns, and the rate rule allows <= 58\.28 ns: t_MSUS\(16\) at the high corner would be 69\.58 ns against the 69\.17 ns left of the 87\.4 ns high half, short by 0\.40 ns$} $message]
} -result {{LUMTAS SIZE RULE} 1}

test size-range-inside {a range of 2.66 ns still sizes (the window closes near 2.68 ns)} -body {
    fails [spec range 2.66ns]
} -result {}

test size-range-past {2.80 ns fails the window rule through the code's range} -body {
    lassign [fails [spec range 2.80ns]] code message
    list $code [string match "window: range_code needs *short by *" $message]
} -result {{LUMTAS SIZE RULE} 1}

test size-code-64 {code 64 cannot hold 1 ns of range at the rate: the window rule fails} -body {
    lassign [fails [spec code 64]] code message
    list $code [string match "window: range_code needs *" $message]
} -result {{LUMTAS SIZE RULE} 1}

test size-supply-inside {376 uA keeps I_u = 5 uA (300 uA is 80 % of 375 uA)} -body {
    format %.4g [dict get [lumtas::size::size [spec supply 376uA] [tables]] sizes I_u]
} -result 5e-06

test size-supply-past {374 uA takes the next unit down, IBIAS / 3} -body {
    format %.4g [dict get [lumtas::size::size [spec supply 374uA] [tables]] sizes I_u]
} -result 3.333e-06

test size-supply-cannot {150 uA cannot be met by any unit current} -body {
    fails [spec supply 150uA]
} -result {{LUMTAS SIZE RULE} {supply: even I_u = 1 uA (the smallest unit) needs 156.0 uA at code 16, over 80 % of the 150 uA limit (120.0 uA) by 36.0 uA}}

test size-sigma-inside {a limit 2 % above the one the prediction needs still sizes} -body {
    set need [expr {[dict get [base] predictions sigma_gain] / [lumtas::size::rule sigma_share]}]
    fails [spec sigma_gain [format %.6g [expr {1.02 * $need}]]]
} -result {}

test size-sigma-past {a limit 2 % under it fails the sigma rule at every length} -body {
    set need [expr {[dict get [base] predictions sigma_gain] / [lumtas::size::rule sigma_share]}]
    lassign [fails [spec sigma_gain [format %.6g [expr {0.98 * $need}]]]] code message
    list $code [string match "sigma_gain and headroom: no unit length meets *L 4 um, W *" $message]
} -result {{LUMTAS SIZE RULE} 1}

test size-area-inside {100 um2 over the predicted area still sizes} -body {
    set area [expr {round([dict get [base] predictions area] * 1e12) + 100}]
    fails [spec area ${area}um2]
} -result {}

test size-area-past {100 um2 under it fails the area rule by about 100 um2} -body {
    set area [expr {round([dict get [base] predictions area] * 1e12) - 100}]
    lassign [fails [spec area ${area}um2]] code message
    list $code [regexp {^area: .* over the \d+ um2 limit by (99|100|101) um2$} $message]
} -result {{LUMTAS SIZE RULE} 1}

test size-kind {a specification of another kind is refused} -body {
    lumtas::size::size [lumtas::spec::read [file join $root specs opoint_paper.tcl]] [tables]
} -returnCodes error -result {kind 'opoint': lumtas size reads a specification of kind tda}

# Second simulations

test size-mc-ratio {40 draws of 16 sized fingers against one: sigma/mean within 0.7 to 1.4 of the prediction} -body {
    set s [dict get [base] sizes]
    set W [dict get $s unit_W]
    set L [dict get $s unit_L]
    set op [lumtas::size::at_current [tables] pfet tt 27 $L [expr {[dict get $s I_u] / $W}]]
    set dir [file join $scratch ratio]
    set deck [lumtas::sizecheck::ratio_deck $W $L 16 1 3.3 [dict get $op vgs] 1.0 2027 40]
    set ratios [lumtas::sizecheck::ratios [lumtas::sizecheck::run $dir ratio.sp $deck] $dir 40]
    lassign [lumtas::sizecheck::spread $ratios] mean spread
    set ::mc [list $mean $spread]
    set k [expr {$spread / [dict get [base] predictions sigma_gain]}]
    expr {$k >= 0.7 && $k <= 1.4 && abs($mean / 16 - 1) < 0.05 ? "ok" : "mean $mean, sigma/mean $spread, $k of the prediction"}
} -result ok

test size-node-capacitance {the device capacitance on X in ngspice: within 20 % of the prediction} -body {
    set s [dict get [base] sizes]
    set switches {}
    dict for {name W} [dict get $s switches] {
        lappend switches $name $W
    }
    set dir [file join $scratch node]
    set deck [lumtas::sizecheck::node_deck $switches [dict get $s switch_L] [dict get $s hold_W] \
        [dict get $s hold_L] 3.3 [dict get [base] predictions K_tt] 1e-6 [dict get $s V_Href]]
    set C [lumtas::sizecheck::node_capacitance [lumtas::sizecheck::run $dir node.sp $deck] $dir 1e-6 [dict get $s V_Href]]
    set ::node $C
    near $C [dict get [base] predictions C_par] 0.2
} -result ok

# The ideal core at the sized point, dt = 1 ns, with side 2's I_lo, C or I_hi 1 % high: each moves
# dt_out by its offset term times 0.01 (I_lo: -(X - G t_off), C: X, I_hi: -G t_off).
test size-offset-ideal {a 1 % error of I_lo, C or I_hi on one side moves dt_out as predicted, with its sign} -body {
    set s [dict get [base] sizes]
    set X [expr {[dict get $s V_Href] * [dict get $s C] / [dict get $s I_u]}]
    set point [list C [dict get $s C] V_Href [dict get $s V_Href] t_off [dict get $s t_off] \
        I_B01 0 I_B02 [dict get $s I_u] I_B03 [expr {16 * [dict get $s I_u]}] td [dict get $s t_d] dt 1e-9]
    set top [file join $scratch ideal]
    set run [lumtas::idealcore::run $point $top]
    set nominal [expr {[dict get $run t4] - [dict get $run t3]}]
    set terms [lumtas::predict::offset_terms $X 16 [dict get $s t_off]]
    set out {}
    foreach {param key} {lo2 lo c2 C hi2 hi} {
        set run [lumtas::idealcore::run [concat $point [list $param 1.01]] $top]
        set shift [expr {[dict get $run t4] - [dict get $run t3] - $nominal}]
        lappend out $key [near $shift [expr {0.01 * [dict get $terms $key]}] 0.03]
    }
    set out
} -result {lo ok C ok hi ok}

test size-ratios-garbled {a ratio log with a sample short of a current fails} -body {
    lumtas::sizecheck::ratios "ratio begin 2\nsample\ni(vhi) = 1e-5\ni(vlo) = 1e-6\nsample\ni(vhi) = 1e-5\nratio end" log 2
} -returnCodes error -result {log:7: a sample without both currents}

test size-ratios-short {a ratio log that stops early fails} -body {
    lumtas::sizecheck::ratios "ratio begin 2\nsample\ni(vhi) = 1e-5\ni(vlo) = 1e-6\n" log 2
} -returnCodes error -result {log: no 'ratio end': the run did not finish}

test size-node-failed {a node log whose measure failed is an error} -body {
    lumtas::sizecheck::node_capacitance "Error: measure  t_top  when(WHEN) : out of interval\nnode done" log 1e-6 0.66
} -returnCodes error -match glob -result {log: measure t_top failed*}

cleanupTests
