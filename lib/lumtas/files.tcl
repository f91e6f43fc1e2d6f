# Whole-file reads and writes

package require Tcl 8.6
package provide lumtas::files 0.1

namespace eval lumtas::files {}

proc lumtas::files::read {path {what file}} {
    if {![file isfile $path]} {
        return -code error -errorcode {LUMTAS FILE MISSING} "$path: no such $what"
    }
    set channel [open $path r]
    try {
        return [::read $channel]
    } finally {
        close $channel
    }
}

proc lumtas::files::write {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}
