# meas.tcl: one measure of an ngspice log, as every LUMTAS bench script reads it.
#
#   lumtas::meas::value TEXT PATH NAME  ->  the value of NAME, SI units
#
# TEXT is the log's text, PATH its name for messages. ngspice 45 prints a measure as
# `NAME = 1.23e-10 ...`, and a failed one as `Error: measure  NAME ...` or
# `.meas tran NAME ... failed!` with no value line; `NAME = failed` is taken as failed too.
# Every other case is an error naming the log and the measure, with an error code:
#   {LUMTAS MEAS FAILED}   the measure failed (the message ends with the line that says so)
#   {LUMTAS MEAS MISSING}  no line holds it
#   {LUMTAS MEAS REPEATED} more than one line holds it
#   {LUMTAS MEAS NUMBER}   its value is not a finite number (nan and inf are not)
# A caller that takes a failed measure as a figure (a gate that did not switch) traps FAILED.

package require Tcl 8.6
package provide lumtas::meas 0.1

namespace eval lumtas::meas {
    # A number as ngspice's .meas prints it.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc lumtas::meas::Fail {what message} {
    return -code error -level 2 -errorcode [list LUMTAS MEAS $what] $message
}

proc lumtas::meas::value {text path name} {
    variable number
    set words {}
    foreach line [split $text \n] {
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
