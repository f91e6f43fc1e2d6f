# One measure of an ngspice log

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lumtas::meas

# The error code's last word and the message of a refused measure, or the value.
proc outcome {text name} {
    try {
        return [lumtas::meas::value $text log.txt $name]
    } trap {LUMTAS MEAS} {message options} {
        return [list [lindex [dict get $options -errorcode] 2] $message]
    }
}

set log {
Measurements for Transient Analysis

tphl_a              =  1.285385e-10 targ=  6.382795e-09 trig=  6.254256e-09
y_00                =  3.299990e+00 at=  1.900000e-08
idd_00              =  -7.4433e-12 from=  1.500000e-08 to=  1.900000e-08
}

test meas-value {a value line gives its number} -body {
    list [outcome $log tphl_a] [outcome $log y_00] [outcome $log idd_00]
} -result {1.285385e-10 3.29999 -7.4433e-12}

test meas-name-whole {a name is matched whole: y_0 is not y_00} -body {
    outcome $log y_0
} -result {MISSING {log.txt: measure y_0 is missing}}

test meas-failed-error {ngspice's "Error: measure" line fails the measure} -body {
    outcome "$log\nError: measure  tplh_b  trig(TARG) : out of interval\n" tplh_b
} -result {FAILED {log.txt: measure tplh_b failed: Error: measure  tplh_b  trig(TARG) : out of interval}}

test meas-failed-meas {a ".meas ... failed!" line fails the measure} -body {
    lindex [outcome "$log\n.meas tran tplh_b trig v(b) val=1.65 failed!\n" tplh_b] 0
} -result FAILED

test meas-failed-word {"NAME = failed" fails the measure} -body {
    lindex [outcome "$log\ntplh_b = failed\n" tplh_b] 0
} -result FAILED

test meas-failed-first {a failure line wins over a value line of the same name, in both orders} -body {
    list [lindex [outcome "tplh_b = 1e-10\ntplh_b = failed\n" tplh_b] 0] \
        [lindex [outcome "tplh_b = failed\ntplh_b = 1e-10\n" tplh_b] 0]
} -result {FAILED FAILED}

test meas-repeated {a measure printed twice is refused} -body {
    outcome "$log\ntphl_a = 2e-10\n" tphl_a
} -result {REPEATED {log.txt: measure tphl_a is printed 2 times}}

test meas-garbled {a letter O in place of a zero is refused} -body {
    outcome "tphl_a = 1.2O5e-10\n" tphl_a
} -result {NUMBER {log.txt: measure tphl_a is not a number: '1.2O5e-10'}}

test meas-nan-inf {nan and inf are not numbers} -body {
    list [lindex [outcome "x = nan\n" x] 0] [lindex [outcome "x = inf\n" x] 0] [lindex [outcome "x = \n" x] 0]
} -result {NUMBER NUMBER NUMBER}

test meas-empty-log {an empty log has no measure} -body {
    lindex [outcome "" tphl_a] 0
} -result MISSING

cleanupTests
