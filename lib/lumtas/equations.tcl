# TDA timing equations, SI units in and out

namespace eval lumtas::equations {
    namespace export gain dt_in_max t_msus t_min f_max \
        model_gain model_dt_in_max model_t_msus model_gain_held model_dt_in_max_held
}

# Arguments

proc lumtas::equations::check {name value rule unit} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$name is '$value', not a finite number of $unit"
    }
    switch -- $rule {
        positive {
            if {!($value > 0)} {
                error "$name is $value $unit: it must be positive"
            }
        }
        nonnegative {
            if {$value < 0} {
                error "$name is $value $unit: it must not be negative"
            }
        }
        default {
            error "unknown rule '$rule' for $name"
        }
    }
    return $value
}

# Either of I_B01 and I_B03 may be zero (code 16 has I_B01 = 0), but not both.
proc lumtas::equations::high_current {I_B01 I_B03} {
    check I_B01 $I_B01 nonnegative A
    check I_B03 $I_B03 nonnegative A
    if {!($I_B01 + $I_B03 > 0)} {
        error "I_B01 + I_B03 is 0 A: the high-phase current must be positive"
    }
    return [expr {double($I_B01) + $I_B03}]
}

# The TDA paper's equations

# eqs. 3 and 6
proc lumtas::equations::gain {I_B01 I_B02 I_B03} {
    set I_hi [high_current $I_B01 $I_B03]
    check I_B02 $I_B02 positive A
    return [expr {$I_hi / $I_B02}]
}

# eq. 8
proc lumtas::equations::dt_in_max {V_Href C I_B01 I_B03 t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    set I_hi [high_current $I_B01 $I_B03]
    check t_off $t_off positive s
    return [expr {double($V_Href) * $C / $I_hi - $t_off}]
}

# eq. 10
proc lumtas::equations::t_msus {V_Href C I_B01 I_B02 I_B03 t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    set I_hi [high_current $I_B01 $I_B03]
    check I_B02 $I_B02 positive A
    check t_off $t_off positive s
    return [expr {(double($V_Href) * $C - ($I_hi - $I_B02) * $t_off) / $I_B02}]
}

# eq. 11
proc lumtas::equations::t_min {V_Href C I_B01 I_B02 I_B03 t_off} {
    return [expr {2.0 * [t_msus $V_Href $C $I_B01 $I_B02 $I_B03 $t_off]}]
}

# eq. 12
proc lumtas::equations::f_max {V_Href C I_B01 I_B02 I_B03 t_off} {
    set period [t_min $V_Href $C $I_B01 $I_B02 $I_B03 $t_off]
    if {!($period > 0)} {
        error "t_MIN is $period s: no input rate (V_Href C is too small for t_off)"
    }
    return [expr {1.0 / $period}]
}

# The design's model

# held node floating
proc lumtas::equations::model_gain {I_hi I_lo C C_c} {
    check I_hi $I_hi positive A
    check I_lo $I_lo positive A
    check C $C positive F
    check C_c $C_c nonnegative F
    return [expr {double($I_hi) / $I_lo * $C / ($C + $C_c)}]
}

proc lumtas::equations::model_dt_in_max {V_Href C C_c I_hi t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    check C_c $C_c nonnegative F
    check I_hi $I_hi positive A
    check t_off $t_off positive s
    return [expr {(double($C) + 2.0 * $C_c) / ($C + $C_c) * ($V_Href * $C / $I_hi - $t_off)}]
}

# held node shorted to VSS
proc lumtas::equations::model_gain_held {I_hi I_lo C C_c} {
    check I_hi $I_hi positive A
    check I_lo $I_lo positive A
    check C $C positive F
    check C_c $C_c nonnegative F
    return [expr {double($I_hi) / $I_lo * $C * ($C + 2.0 * $C_c) / (($C + $C_c) * ($C + $C_c))}]
}

proc lumtas::equations::model_dt_in_max_held {V_Href C C_c I_hi t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    check C_c $C_c nonnegative F
    check I_hi $I_hi positive A
    check t_off $t_off positive s
    return [expr {(double($C) + $C_c) / $C * ($V_Href * $C / $I_hi - $t_off)}]
}

# C_c carries no current at dt = 0, so it does not enter.
proc lumtas::equations::model_t_msus {V_Href C I_hi I_lo t_off t_d} {
    check V_Href $V_Href positive V
    check C $C positive F
    check I_hi $I_hi positive A
    check I_lo $I_lo positive A
    check t_off $t_off positive s
    check t_d $t_d nonnegative s
    return [expr {$t_d + (double($V_Href) * $C - ($I_hi - $I_lo) * $t_off) / $I_lo}]
}

package provide lumtas::equations 0.1
