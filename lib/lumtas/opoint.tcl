# lumtas::opoint: use case 2, the published operating point from the equation layer.
#
# `lumtas opoint SPEC` reads a specification of kind opoint and prints the gain, the input limit
# dt_IN,max, t_MSUS, t_MIN and f_MAX of "A 13.73 ns Input Time Range TDA Design Based on
# Adjustable Current Sources Using 40-nm CMOS Process" (below: the TDA paper), eqs. 3, 8 and
# 10 to 12. Beside the limit it prints the paper's own printed figure (section 3: 1575 ps at its
# operating point) as a compared figure: the tool uses it for nothing.

package require lumtas::spec
package require lumtas::equations
package provide lumtas::opoint 0.1

namespace eval lumtas::opoint {
    # The TDA paper, section 3: "the theoretical gain ... and linear input maximum range ... are
    # determined as 16.4 and 1575 ps". Printed beside the computed limit; never used.
    variable paper_limit 1575e-12
}

# The figures of an opoint specification, SI units.
proc lumtas::opoint::figures {spec} {
    set C [dict get $spec C]
    set v [dict get $spec V_Href]
    set toff [dict get $spec t_off]
    set i1 [dict get $spec I_B01]
    set i2 [dict get $spec I_B02]
    set i3 [dict get $spec I_B03]
    dict create \
        gain      [lumtas::equations::gain $i1 $i2 $i3] \
        dt_in_max [lumtas::equations::dt_in_max $v $C $i1 $i3 $toff] \
        t_msus    [lumtas::equations::t_msus $v $C $i1 $i2 $i3 $toff] \
        t_min     [lumtas::equations::t_min $v $C $i1 $i2 $i3 $toff] \
        f_max     [lumtas::equations::f_max $v $C $i1 $i2 $i3 $toff]
}

# The report's lines for a specification file.
proc lumtas::opoint::report {path} {
    variable paper_limit
    set spec [lumtas::spec::read $path]
    if {[dict get $spec kind] ne "opoint"} {
        error "$path: kind '[dict get $spec kind]': lumtas opoint reads a specification of kind opoint"
    }
    set f [figures $spec]
    set lines [list "Operating point of $path (the TDA paper, eqs. 3, 8, 10 to 12)" \
        [format "  %-26s %s" "gain G" [format %.4g [dict get $f gain]]] \
        [format "  %-26s %s   compared: the TDA paper prints %.0f ps (section 3); used for nothing" \
            "input limit dt_IN,max" [format "%.4g ns" [expr {[dict get $f dt_in_max] * 1e9}]] \
            [expr {$paper_limit * 1e12}]] \
        [format "  %-26s %.3g ns" "t_MSUS" [expr {[dict get $f t_msus] * 1e9}]] \
        [format "  %-26s %.3g ns" "t_MIN" [expr {[dict get $f t_min] * 1e9}]] \
        [format "  %-26s %.3g MHz" "f_MAX" [expr {[dict get $f f_max] * 1e-6}]]]
    return [join $lines \n]
}
