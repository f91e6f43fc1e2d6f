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

# The dict that a file of Tcl `dict set` lines builds in NAME, read in a safe interpreter.
proc lumtas::files::read_dict {path name {what file}} {
    set text [read $path $what]
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            return -code error -errorcode {LUMTAS FILE DICT} "$path: $message"
        }
        if {[catch {$reader eval [list set $name]} value]} {
            return -code error -errorcode {LUMTAS FILE DICT} "$path: sets no dict `$name`"
        }
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $value}]} {
        return -code error -errorcode {LUMTAS FILE DICT} "$path: `$name` is not a dict"
    }
    return $value
}
