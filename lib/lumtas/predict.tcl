# lumtas::predict: figures the benches will hold the sized core to

package require Tcl 8.6
package provide lumtas::predict 0.1

namespace eval lumtas::predict {
    # Junctions and overlap of the thick-oxide devices, from the kit's phv_model and nhv_model
    # cards at tt (cj in F/m2, cjsw and cjswg in F/m, cgdo in F/m).
    variable junction {
        pfet {cj 7.408e-4 mj 0.33956 pb 0.6587 cjsw 9.960545e-11 mjsw 0.24676 pbsw 1.0
              cjswg 1.47314e-10 mjswg 0.81 pbswg 3.0 cgdo 1.94171e-10}
        nfet {cj 8.31e-4 mj 0.295 pb 0.72468 cjsw 8.643094e-11 mjsw 0.037586 pbsw 0.29067
              cjswg 5.47776e-11 mjswg 0.78692 pbswg 0.54958 cgdo 2.754679e-10}
    }
    # Drain diffusion beyond the gate, m: the kit's xschem symbols default ad = 0.29 W.
    variable extension 0.29e-6
    # cap_mim_m3_1: C per area (F/m2), the model's size offset dw (m) and its mismatch
    # coefficient (sigma(C)/C sqrt(area), um).
    variable mim {ca 2e-3 dw 0.15e-6 mismatch 4.7e-3}
}

proc lumtas::predict::Positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || !($value < Inf)} {
        error "$name is '$value': it must be a positive number"
    }
    return $value
}

# Mismatch

# sigma(dI/I) of one device from its pair's sigma(dVT) and sigma(dbeta/beta) and their
# correlation rho: dI/I = dbeta/beta - (gm/ID) dVT, and a single device carries 1/sqrt(2).
proc lumtas::predict::sigma_device {gm_id dvt dbeta rho} {
    foreach {name value} [list gm/ID $gm_id sigma_dVT $dvt sigma_dbeta $dbeta] {
        Positive $name $value
    }
    if {![string is double -strict $rho] || $rho < -1 || $rho > 1} {
        error "rho is '$rho': a correlation from -1 to 1"
    }
    set g [expr {$gm_id * $dvt}]
    set pair [expr {sqrt($dbeta ** 2 + $g ** 2 - 2.0 * $rho * $g * $dbeta)}]
    return [expr {$pair / sqrt(2.0)}]
}

# sigma(G)/G of a ratio of n_hi unit fingers to n_lo unit fingers, each drawn on its own.
proc lumtas::predict::sigma_gain {sigma_unit n_hi n_lo} {
    Positive sigma_unit $sigma_unit
    Positive n_hi $n_hi
    Positive n_lo $n_lo
    return [expr {$sigma_unit * sqrt(1.0 / $n_hi + 1.0 / $n_lo)}]
}

# Offset at dt = 0. A side crosses V_Href at t_d + t_off + (V_Href C - I_hi t_off) / I_lo, so a
# relative error e of I_lo, C or I_hi moves it by -(X - G t_off) e, X e and -G t_off e, with
# X = V_Href C / I_lo. dt_out(0) is the difference of two sides; the input sees it over G.
proc lumtas::predict::offset_terms {X gain t_off} {
    Positive X $X
    Positive gain $gain
    Positive t_off $t_off
    dict create lo [expr {-($X - $gain * $t_off)}] C $X hi [expr {-$gain * $t_off}]
}

# sigma of the input-referred offset (s) from each side's sigma of I_lo, C and I_hi.
proc lumtas::predict::offset_sigma {X gain t_off sigma_lo sigma_c sigma_hi} {
    set terms [offset_terms $X $gain $t_off]
    set side 0.0
    foreach {key sigma} [list lo $sigma_lo C $sigma_c hi $sigma_hi] {
        if {![string is double -strict $sigma] || $sigma < 0} {
            error "sigma of $key is '$sigma': it must not be negative"
        }
        set side [expr {$side + ([dict get $terms $key] * $sigma) ** 2}]
    }
    return [expr {sqrt(2.0 * $side) / $gain}]
}

# Supply

# Mean supply current at a code: the code's units and I_B02 conduct all the time on both sides
# (steering), plus the bias cell and the allowances of the blocks not sized yet.
proc lumtas::predict::supply {code I_u bias others} {
    if {![string is integer -strict $code] || $code < 0} {
        error "code is '$code': a whole number"
    }
    Positive I_u $I_u
    expr {2.0 * ($code + 1) * $I_u + $bias + $others}
}

# The highest code whose supply stays at or under the limit (0 if none).
proc lumtas::predict::highest_code {limit I_u bias others {top 255}} {
    set best 0
    for {set code 1} {$code <= $top} {incr code} {
        if {[supply $code $I_u $bias $others] <= $limit} {
            set best $code
        }
    }
    return $best
}

# Parasitics

# Mean capacitance of a junction swept between reverse biases v1 and v2 (V): C0 over
# (1 + V/pb)^m, integrated over the sweep and divided by it.
proc lumtas::predict::junction_mean {c0 m pb v1 v2} {
    if {$v2 < $v1} {
        lassign [list $v1 $v2] v2 v1
    }
    if {$v1 < 0} {
        error "reverse bias $v1 V: the junction would be forward biased"
    }
    if {$v2 - $v1 < 1e-9} {
        return [expr {$c0 / (1.0 + $v1 / $pb) ** $m}]
    }
    set k [expr {1.0 - $m}]
    expr {$c0 * $pb / ($k * ($v2 - $v1)) * ((1.0 + $v2 / $pb) ** $k - (1.0 + $v1 / $pb) ** $k)}
}

# Capacitance one drain of width W (m) adds to a node swept between reverse biases v1 and v2:
# area and sidewall junctions, the gate-edge junction and the gate overlap.
proc lumtas::predict::drain {device W v1 v2} {
    variable junction
    variable extension
    if {![dict exists $junction $device]} {
        error "no junction data for '$device' (known: [join [dict keys $junction] {, }])"
    }
    Positive W $W
    set j [dict get $junction $device]
    set area [expr {$W * $extension}]
    set side [expr {$W + 2.0 * $extension}]
    expr {[junction_mean [expr {[dict get $j cj] * $area}] [dict get $j mj] [dict get $j pb] $v1 $v2]
        + [junction_mean [expr {[dict get $j cjsw] * $side}] [dict get $j mjsw] [dict get $j pbsw] $v1 $v2]
        + [junction_mean [expr {[dict get $j cjswg] * $W}] [dict get $j mjswg] [dict get $j pbswg] $v1 $v2]
        + [dict get $j cgdo] * $W}
}

# MiM

# Side (m) of each of n square cap_mim_m3_1 units that together make C.
proc lumtas::predict::mim_side {C n} {
    variable mim
    Positive C $C
    Positive n $n
    expr {sqrt($C / $n / [dict get $mim ca]) - [dict get $mim dw]}
}

# sigma(C)/C of a node made of n units of side a (m).
proc lumtas::predict::mim_sigma {a n} {
    variable mim
    set s [expr {($a + [dict get $mim dw]) * 1e6}]
    expr {[dict get $mim mismatch] / $s / sqrt($n)}
}

# Area

# Unit cells of an array of n live units in a near-square grid with a ring of dummies:
# {cols rows cells}.
proc lumtas::predict::array_cells {n} {
    if {![string is integer -strict $n] || $n < 1} {
        error "array of '$n' units"
    }
    set cols [expr {int(ceil(sqrt($n)))}]
    set rows [expr {int(ceil(double($n) / $cols))}]
    list $cols $rows [expr {($cols + 2) * ($rows + 2)}]
}

# Area (m2) of one side's array: cells of pitch px by py, the dummy ring, and what lies around
# them, mx in width and my in height.
proc lumtas::predict::array_area {n px py mx my} {
    lassign [array_cells $n] cols rows
    expr {(($cols + 2) * $px + $mx) * (($rows + 2) * $py + $my)}
}

# Area (m2) of the capacitor pair: 2 x 4 units of side a at pitch a + s, in a cross-quad with a
# ring of half-pitch dummies.
proc lumtas::predict::mim_area {a s} {
    set p [expr {$a + $s}]
    expr {15.0 * $p * $p}
}
