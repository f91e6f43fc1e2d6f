# lumtas::opoint: use case 2, the operating point from the equation layer

package require lumtas::spec
package require lumtas::equations
package provide lumtas::opoint 0.1

namespace eval lumtas::opoint {
    # the TDA paper's operating point (specs/opoint_paper.tcl)
    variable paper_point {
        C      1e-12
        V_Href 0.7
        t_off  640e-12
        I_B01  94e-6
        I_B02  19.6e-6
        I_B03  227.3e-6
    }

    # The paper prints this limit for its own point only, so it is shown beside the computed
    # limit there and nowhere else. Nothing is computed from it.
    variable paper_limit 1575e-12

    # The reader takes the double nearest each written value, so 640ps and 0.64ns match
    # alike. The tolerance only absorbs the last bit, and any real change falls outside it.
    variable tolerance 1e-9
}

# figures of an opoint specification, SI units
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

# true when every value of the specification is the paper's
proc lumtas::opoint::is_paper_point {spec} {
    variable paper_point
    variable tolerance
    dict for {key published} $paper_point {
        set value [dict get $spec $key]
        if {abs($value - $published) > $tolerance * abs($published)} {
            return 0
        }
    }
    return 1
}

# report lines for a specification file
proc lumtas::opoint::report {path} {
    variable paper_limit
    set spec [lumtas::spec::read $path]
    if {[dict get $spec kind] ne "opoint"} {
        error "$path: kind '[dict get $spec kind]': lumtas opoint reads a specification of kind opoint"
    }
    set f [figures $spec]

    set limit [format "  %-26s %s" "input limit dt_IN,max" \
        [format "%.4g ns" [expr {[dict get $f dt_in_max] * 1e9}]]]
    if {[is_paper_point $spec]} {
        append limit [format "   compared: the TDA paper prints %.0f ps (section 3); used for nothing" \
            [expr {$paper_limit * 1e12}]]
    }

    set lines [list "Operating point of $path (the TDA paper, eqs. 3, 8, 10 to 12)" \
        [format "  %-26s %s" "gain G" [format %.4g [dict get $f gain]]] \
        $limit \
        [format "  %-26s %.3g ns" "t_MSUS" [expr {[dict get $f t_msus] * 1e9}]] \
        [format "  %-26s %.3g ns" "t_MIN" [expr {[dict get $f t_min] * 1e9}]] \
        [format "  %-26s %.3g MHz" "f_MAX" [expr {[dict get $f f_max] * 1e-6}]]]
    return [join $lines \n]
}
