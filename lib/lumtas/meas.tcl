# One measure of an ngspice log

package require Tcl 8.6
package provide lumtas::meas 0.1

namespace eval lumtas::meas {
    # plain decimal numbers only (no nan, no inf)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc lumtas::meas::Fail {what message} {
    return -code error -level 2 -errorcode [list LUMTAS MEAS $what] $message
}

proc lumtas::meas::value {text path name} {
    variable number
    set words {}
    foreach line [split $text \n] {
        # ngspice 45 reports a failed measure in either of the first two forms and prints no
        # value line for it.
        if {[regexp -nocase "^\\s*error: measure\\s+$name\\M" $line]
                || [regexp -nocase "^\\s*\\.meas\\w*\\s+\\w+\\s+$name\\s.*failed!" $line]
                || [regexp -nocase "^\\s*$name\\s*=\\s*failed\\M" $line]} {
            Fail FAILED "$path: measure $name failed: [string trim $line]"
        }
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S*)" $line -> word]} {
            lappend words $word
        }
    }
    if {[llength $words] == 0} {
        Fail MISSING "$path: measure $name is missing"
    }
    if {[llength $words] > 1} {
        Fail REPEATED "$path: measure $name is printed [llength $words] times"
    }
    set word [lindex $words 0]
    if {![regexp $number $word] || [scan $word %g value] != 1 || !(abs($value) < Inf)} {
        Fail NUMBER "$path: measure $name is not a number: '$word'"
    }
    return $value
}
