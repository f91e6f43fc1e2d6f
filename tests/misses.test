# misses.test: cases that the design or its model does not meet yet, kept in as listed misses.
#
# Each case here is written as its issue or the specification asked for it, and fails today for
# the reason given beside it. `tests/all.tcl` leaves this file out; `make test` runs it after the
# suite, prints each miss and counts none of them as a failure. A miss that starts to pass is
# printed too, and then moves to its own test file.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib lumtas equations.tcl]
source [file join $root benches ideal core.tcl]

# "ok" when $value is within $fraction of $expected, else both figures and the difference.
proc within {value expected fraction} {
    set difference [expr {($value - $expected) / $expected}]
    if {abs($difference) <= $fraction} {
        return ok
    }
    return [format "%.6g against %.6g: %+.3f %%" $value $expected [expr {100.0 * $difference}]]
}

# Use case 2, second simulation, the TDA paper's Fig. 16: dt = 1.57 ns at its operating point.
# Miss: eq. 8 puts the linear limit at 1.539 ns (the paper prints 1575 ps), so at 1.57 ns X01
# reaches V_Href 31 ps before DONE, fires early, and the ideal core reads G = 16.09, 1.9 % under
# eq. 3's 16.39. The limit and t_MSUS at 1.57 ns agree within 1 % (equations.test).
test opoint-sim-1570ps-gain {dt = 1.57 ns: G_sim within 1 % of eq. 3's gain} -body {
    set run [lumtas::idealcore::run {dt 1.57e-9}]
    within [dict get $run G_sim] [lumtas::equations::gain 94e-6 19.6e-6 227.3e-6] 0.01
} -result ok

cleanupTests
