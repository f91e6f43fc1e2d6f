# Pair mismatch: statistics and Pelgrom fits (part of lumtas::mismatch)

package require Tcl 8.6
package provide lumtas::mismatch::stats 0.1

namespace eval lumtas::mismatch {}

# Statistics

proc lumtas::mismatch::Finite {word} {
    expr {[string is double -strict $word] && ![catch {expr {abs($word) < Inf}} finite] && $finite}
}

proc lumtas::mismatch::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $values]}]
}

# sample sigma (n - 1)
proc lumtas::mismatch::sigma_of {values} {
    set n [llength $values]
    if {$n < 2} {
        error "sigma of $n value(s): at least 2 are needed"
    }
    set m [mean $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $m) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

proc lumtas::mismatch::correlation {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "correlation of lists of $n and [llength $ys] values"
    }
    if {$n < 2} {
        error "correlation of $n pair(s): at least 2 are needed"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    if {!($sxx > 0 && $syy > 0)} {
        error "correlation of a list without spread"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# Pairs and fits

# dbeta/beta = dID/ID + (gm/ID) dVT
proc lumtas::mismatch::pair {a b} {
    lassign $a vth_a id_a gm_a
    lassign $b vth_b id_b gm_b
    set id [expr {(abs($id_a) + abs($id_b)) / 2.0}]
    set gm [expr {(abs($gm_a) + abs($gm_b)) / 2.0}]
    if {!($id > 0 && $gm > 0)} {
        error "pair with id $id A and gm $gm S: both must be positive"
    }
    set dvt [expr {abs($vth_a) - abs($vth_b)}]
    set did [expr {abs($id_a) - abs($id_b)}]
    dict create dvt $dvt dbeta [expr {$did / $id + $gm / $id * $dvt}] id $id gm_id [expr {$gm / $id}] \
        vth_a $vth_a vth_b $vth_b
}

proc lumtas::mismatch::size_row {device L W pairs} {
    set dvt {}
    set dbeta {}
    set id {}
    set gm_id {}
    foreach p $pairs {
        lappend dvt [dict get $p dvt]
        lappend dbeta [dict get $p dbeta]
        lappend id [dict get $p id]
        lappend gm_id [dict get $p gm_id]
    }
    dict create kind size device $device L $L W $W samples [llength $pairs] \
        id [mean $id] gm_id [mean $gm_id] \
        sigma_dvt [sigma_of $dvt] sigma_dbeta [sigma_of $dbeta] rho [correlation $dvt $dbeta]
}

# A = sum(n sigma sqrt(W L)) / sum(n)
proc lumtas::mismatch::pelgrom {points} {
    set areas {}
    set sum 0.0
    set count 0
    foreach point $points {
        lassign $point area sigma n
        if {!($area > 0) || !($sigma > 0) || !([string is integer -strict $n] && $n > 0)} {
            error "Pelgrom point {$point}: area, sigma and count must be positive"
        }
        dict set areas $area 1
        set sum [expr {$sum + $n * $sigma * sqrt($area)}]
        incr count $n
    }
    if {[dict size $areas] < 2} {
        error "Pelgrom fit over [dict size $areas] size(s): at least 2 different W L are needed"
    }
    set A [expr {$sum / $count}]
    set dev 0.0
    foreach point $points {
        lassign $point area sigma
        set d [expr {abs($sigma * sqrt($area) / $A - 1)}]
        if {$d > $dev} {
            set dev $d
        }
    }
    dict create A $A dev $dev
}

proc lumtas::mismatch::fit_rows {rows} {
    set vt {}
    set beta {}
    set samples 0
    set rho 0.0
    foreach row $rows {
        set area [expr {[dict get $row W] * [dict get $row L]}]
        set n [dict get $row samples]
        lappend vt [list $area [dict get $row sigma_dvt] $n]
        lappend beta [list $area [dict get $row sigma_dbeta] $n]
        incr samples $n
        set rho [expr {$rho + $n * [dict get $row rho]}]
    }
    set a [pelgrom $vt]
    set b [pelgrom $beta]
    dict create A_VT [dict get $a A] A_beta [dict get $b A] rho [expr {$rho / $samples}] \
        samples $samples sizes [llength $rows] dev_dvt [dict get $a dev] dev_dbeta [dict get $b dev]
}

# device -> `all` or L -> fit
proc lumtas::mismatch::fit {rows} {
    set by {}
    foreach row $rows {
        if {[dict get $row kind] ne "size"} continue
        set device [dict get $row device]
        foreach group [list all [format %.6g [dict get $row L]]] {
            set list {}
            if {[dict exists $by $device $group]} {
                set list [dict get $by $device $group]
            }
            dict set by $device $group [linsert $list end $row]
        }
    }
    if {![dict size $by]} {
        error "no size rows to fit"
    }
    set fits {}
    dict for {device groups} $by {
        # `all` first, then L ascending
        set order [concat all [lsort -real [lsearch -all -inline -not [dict keys $groups] all]]]
        foreach group $order {
            if {[catch {fit_rows [dict get $groups $group]} f]} {
                error "$device, L [expr {$group eq "all" ? "all" : "$group m"}]: $f"
            }
            dict set fits $device $group $f
        }
    }
    return $fits
}

# Pair sigma from the fit over all L
proc lumtas::mismatch::sigma {fits device W L} {
    if {![dict exists $fits $device all]} {
        error "no mismatch fit for device '$device' (fitted: [join [dict keys $fits] {, }])"
    }
    foreach {name value} [list W $W L $L] {
        if {![Finite $value] || !($value > 0)} {
            error "$name is '$value' m: it must be a positive size"
        }
    }
    set f [dict get $fits $device all]
    set root_area [expr {sqrt($W * $L)}]
    dict create dvt [expr {[dict get $f A_VT] / $root_area}] \
        dbeta [expr {[dict get $f A_beta] / $root_area}] rho [dict get $f rho]
}
