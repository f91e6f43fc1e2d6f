# equations.tcl: the TDA's timing equations, SI units in and out, no I/O.
#
# Two sets:
# - the TDA paper's, "A 13.73 ns Input Time Range TDA Design Based on
#   Adjustable Current Sources Using 40-nm CMOS Process", section 2.3
#   (eqs. 3, 6, 8, 10 to 12): gain, dt_in_max, t_msus, t_min, f_max;
# - the design's own model (LUMTAS architecture, sections 2 and 3, D3 and
#   D4): a hold time t_d after each input edge, I_B02 only from DONE on,
#   and a capacitance C_c between X01 and X02 besides each node's C to
#   ground: model_gain, model_dt_in_max, model_t_msus, and the same with
#   the lagging node shorted to VSS while it is held: model_gain_held,
#   model_dt_in_max_held.
#
# Names: I_hi = I_B01 + I_B03 (the code's sources, high phase), I_lo = I_B02
# (low phase, from DONE until the node fires). IN01 leads IN02 by dt.
#
# Each proc checks its arguments: a C, V_Href, t_off or I_B02 (I_lo, I_hi)
# that is not positive, or a C_c, t_d, I_B01 or I_B03 that is negative, or
# anything that is not a finite number, is an error naming the argument.
# I_B01 and I_B03 may each be zero (code 16 switches on group 2 only, so
# I_B01 = 0) but not both.
#
# The formulas hold inside their own range and say nothing outside it:
# dt_in_max < 0 means there is no range at all (the lagging node reaches
# V_Href inside its own high phase), and then eq. 10 no longer describes
# the lagging node either. The caller judges the figures.

namespace eval lumtas::equations {
    namespace export gain dt_in_max t_msus t_min f_max \
        model_gain model_dt_in_max model_t_msus model_gain_held model_dt_in_max_held
}

# One argument: a finite number, positive or not negative as $rule says.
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

# I_B01 and I_B03: each zero or positive, their sum positive. Returns the sum.
proc lumtas::equations::high_current {I_B01 I_B03} {
    check I_B01 $I_B01 nonnegative A
    check I_B03 $I_B03 nonnegative A
    if {!($I_B01 + $I_B03 > 0)} {
        error "I_B01 + I_B03 is 0 A: the high-phase current must be positive"
    }
    return [expr {double($I_B01) + $I_B03}]
}

# --- The TDA paper's equations ---

# Gain, eqs. 3 and 6: G = (I_B01 + I_B03) / I_B02. Unit: 1.
proc lumtas::equations::gain {I_B01 I_B02 I_B03} {
    set I_hi [high_current $I_B01 $I_B03]
    check I_B02 $I_B02 positive A
    return [expr {$I_hi / $I_B02}]
}

# Largest input time difference, eq. 8: the leading node charges from
# I_B01 + I_B03 for dt + t_off and must not pass V_Href by then:
#   dt_IN,max = V_Href C / (I_B01 + I_B03) - t_off. Unit: s.
proc lumtas::equations::dt_in_max {V_Href C I_B01 I_B03 t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    set I_hi [high_current $I_B01 $I_B03]
    check t_off $t_off positive s
    return [expr {double($V_Href) * $C / $I_hi - $t_off}]
}

# Shortest time the inputs must stay high, eq. 10: the lagging node charges
# from I_B01 + I_B03 for t_off, then from I_B02 until it reaches V_Href:
#   V_Href C = (I_B01 + I_B03) t_off + I_B02 (t_MSUS - t_off) (eq. 9), so
#   t_MSUS = (V_Href C - (I_B01 + I_B03 - I_B02) t_off) / I_B02. Unit: s.
proc lumtas::equations::t_msus {V_Href C I_B01 I_B02 I_B03 t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    set I_hi [high_current $I_B01 $I_B03]
    check I_B02 $I_B02 positive A
    check t_off $t_off positive s
    return [expr {(double($V_Href) * $C - ($I_hi - $I_B02) * $t_off) / $I_B02}]
}

# Shortest input period, eq. 11: t_MIN = 2 t_MSUS. Unit: s.
proc lumtas::equations::t_min {V_Href C I_B01 I_B02 I_B03 t_off} {
    return [expr {2.0 * [t_msus $V_Href $C $I_B01 $I_B02 $I_B03 $t_off]}]
}

# Highest input rate, eq. 12: f_MAX = 1 / t_MIN. Unit: Hz.
proc lumtas::equations::f_max {V_Href C I_B01 I_B02 I_B03 t_off} {
    set period [t_min $V_Href $C $I_B01 $I_B02 $I_B03 $t_off]
    if {!($period > 0)} {
        error "t_MIN is $period s: no input rate (V_Href C is too small for t_off)"
    }
    return [expr {1.0 / $period}]
}

# --- The design's model ---
#
# Node equations with C from each node to ground and C_c between them, Q1
# and Q2 the charge brought into X01 and X02:
#   Q1 = C V1 + C_c (V1 - V2),   Q2 = C V2 + C_c (V2 - V1),
# so, with D = C (C + 2 C_c),
#   V1 = ((C + C_c) Q1 + C_c Q2) / D,   V2 = (C_c Q1 + (C + C_c) Q2) / D,
#   V1 - V2 = (Q1 - Q2) / (C + 2 C_c),
# and a node that alone takes a current I rises at I (C + C_c) / D, while
# the other rises at I C_c / D; equal currents into both raise both at I/C.
# t_d does not enter the gain or the range: each node loses the same t_d
# after its own input edge.
#
# Two cases of the hold. In model_gain and model_dt_in_max the held node
# takes no current but floats, as in the ideal core of the design review
# (DR4). In the *_held procs it is shorted to VSS by its hold switch, as D3
# draws it: while the leading node charges, C_c is charged through the
# lagging node's switch.

# Gain with C_c, the held node floating (DR4's core). Unit: 1.
#   High phase: the leading node takes I_hi for dt + t_off, the lagging one
#   for t_off; the difference of charge, I_hi dt, lies on C + 2 C_c:
#     V1 - V2 = I_hi dt / (C + 2 C_c).
#   From DONE both take I_lo: the difference stays. At t3 X01 reaches
#   V_Href, fires and its current stops; X02 alone rises at
#     I_lo (C + C_c) / (C (C + 2 C_c)),
#   so t4 - t3 = I_hi dt C / (I_lo (C + C_c)) and
#     G = (I_hi / I_lo) C / (C + C_c).
#   At C_c = 0 it is eqs. 3 and 6.
proc lumtas::equations::model_gain {I_hi I_lo C C_c} {
    check I_hi $I_hi positive A
    check I_lo $I_lo positive A
    check C $C positive F
    check C_c $C_c nonnegative F
    return [expr {double($I_hi) / $I_lo * $C / ($C + $C_c)}]
}

# Largest input time difference with C_c, the held node floating. Unit: s.
#   The leading node reaches V_Href at t2, the end of its high phase, with
#   Q1 = I_hi (dt + t_off) and Q2 = I_hi t_off (each from its own release):
#     V_Href C (C + 2 C_c) = (C + C_c) I_hi (dt + t_off) + C_c I_hi t_off
#     (C + C_c) dt = V_Href C (C + 2 C_c) / I_hi - (C + 2 C_c) t_off
#     dt_IN,max = (C + 2 C_c) / (C + C_c) (V_Href C / I_hi - t_off).
#   At C_c = 0 it is eq. 8.
proc lumtas::equations::model_dt_in_max {V_Href C C_c I_hi t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    check C_c $C_c nonnegative F
    check I_hi $I_hi positive A
    check t_off $t_off positive s
    return [expr {(double($C) + 2.0 * $C_c) / ($C + $C_c) * ($V_Href * $C / $I_hi - $t_off)}]
}

# Gain with C_c, the held node shorted to VSS (D3). Unit: 1.
#   While X02 is held (dt), X01 alone charges on C + C_c:
#     V1 = I_hi dt / (C + C_c), V2 = 0.
#   From X02's release both take equal currents: V1 - V2 stays
#   I_hi dt / (C + C_c) to t3. After t3 X02 alone rises at
#   I_lo (C + C_c) / (C (C + 2 C_c)), so
#     G = (I_hi / I_lo) C (C + 2 C_c) / (C + C_c)^2
#       = (I_hi / I_lo) (1 - (C_c / (C + C_c))^2):
#   C_c enters only in the second order. At C_c = 0 it is eqs. 3 and 6.
proc lumtas::equations::model_gain_held {I_hi I_lo C C_c} {
    check I_hi $I_hi positive A
    check I_lo $I_lo positive A
    check C $C positive F
    check C_c $C_c nonnegative F
    return [expr {double($I_hi) / $I_lo * $C * ($C + 2.0 * $C_c) / (($C + $C_c) * ($C + $C_c))}]
}

# Largest input time difference with C_c, the held node shorted to VSS (D3).
# Unit: s.
#   At t2: V1 = I_hi dt / (C + C_c) + I_hi t_off / C = V_Href, so
#     dt_IN,max = (C + C_c) / C (V_Href C / I_hi - t_off).
#   At C_c = 0 it is eq. 8.
proc lumtas::equations::model_dt_in_max_held {V_Href C C_c I_hi t_off} {
    check V_Href $V_Href positive V
    check C $C positive F
    check C_c $C_c nonnegative F
    check I_hi $I_hi positive A
    check t_off $t_off positive s
    return [expr {(double($C) + $C_c) / $C * ($V_Href * $C / $I_hi - $t_off)}]
}

# Time from the lagging input's edge to its node crossing V_Href, at dt = 0.
# Unit: s.
#   The node is held for t_d, charges from I_hi for t_off, then from I_lo:
#     V_Href C = I_hi t_off + I_lo (t - t_d - t_off), so
#     t = t_d + (V_Href C - (I_hi - I_lo) t_off) / I_lo:
#   t_d + eq. 10. At dt = 0 both nodes move together and C_c carries no
#   current, so C_c does not enter. At t_d = 0 it is eq. 10.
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
