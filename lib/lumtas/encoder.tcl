# The gain encoder: code B7..B0 to the switch enables D11..D0

package require Tcl 8.6
package provide lumtas::encoder 0.1

namespace eval lumtas::encoder {
    # Two bits of a group -> its three enables as {D[3k] D[3k+1] D[3k+2]}
    variable thermometer {
        0 {0 0 0}
        1 {1 0 0}
        2 {1 1 0}
        3 {1 1 1}
    }
}

proc lumtas::encoder::Fail {what text} {
    return -code error -level 2 -errorcode [list LUMTAS ENCODER $what] $text
}

# A code as a whole number 0..255, from decimal (leading zeros stay decimal) or 0x hex.
proc lumtas::encoder::code {text} {
    if {[regexp {^-?[0-9]+$} $text]} {
        set digits [string trimleft [string trimleft $text -] 0]
        set base 10
    } elseif {[regexp {^0[xX]([0-9a-fA-F]+)$} $text -> digits]} {
        set digits [string trimleft $digits 0]
        set base 16
    } else {
        Fail CODE "code '$text': not a whole number (0 to 255, decimal or 0x hex)"
    }
    # Anything longer than three digits is out of range; this keeps huge numbers away from expr.
    if {[string length $digits] > 3} {
        Fail RANGE "code '$text': out of range 0 to 255"
    }
    set value 0
    if {$digits ne ""} {
        set value [scan $digits [expr {$base == 16 ? "%x" : "%d"}]]
    }
    if {[string index $text 0] eq "-" && $value > 0 || $value > 255} {
        Fail RANGE "code '$text': out of range 0 to 255"
    }
    return $value
}

# Enables of a code, as a list D0 .. D11 of 0 and 1.
proc lumtas::encoder::pattern {text} {
    variable thermometer
    set value [code $text]
    set enables {}
    for {set group 0} {$group < 4} {incr group} {
        lappend enables {*}[dict get $thermometer [expr {($value >> (2 * $group)) & 3}]]
    }
    return $enables
}

# Units of current that a pattern switches on: group k's three sources carry 4^k units each.
proc lumtas::encoder::units {enables} {
    if {[llength $enables] != 12} {
        Fail PATTERN "pattern '$enables': not 12 enables"
    }
    set total 0
    set index 0
    foreach bit $enables {
        if {$bit ni {0 1}} {
            Fail PATTERN "pattern '$enables': enable D$index is '$bit', not 0 or 1"
        }
        incr total [expr {$bit << (2 * ($index / 3))}]
        incr index
    }
    return $total
}

# A pattern written most significant first, D11 .. D0, as the schematic's ports read.
proc lumtas::encoder::word {enables} {
    return [join [lreverse $enables] ""]
}

proc lumtas::encoder::report {text} {
    set value [code $text]
    set enables [pattern $value]
    return [format "code %d  B7..B0 %s  D11..D0 %s  units %d" \
        $value [format %08b $value] [word $enables] [units $enables]]
}
