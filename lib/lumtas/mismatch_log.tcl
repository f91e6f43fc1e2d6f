# Pair mismatch: the run log reader (part of lumtas::mismatch)

package require Tcl 8.6
package require lumtas::mismatch::stats
package provide lumtas::mismatch::log 0.1

namespace eval lumtas::mismatch {
    # ngspice lines that carry no values
    variable chatter {
        {^\s*$}
        {^Note: Compatibility modes selected: }
        {^Note: Simulation executed from \.control section\s*$}
        {^Circuit: }
        {^option SCALE: Scale is set to }
        {^Doing analysis at TEMP = }
        {^Using (SPARSE|KLU) }
        {^\s*Reference value :}
        {^No\. of Data Rows : 1$}
        {^\*+$}
        {^\*\* Please }
        {^\*\* Creation Date}
    }
}

proc lumtas::mismatch::parse_log {text path run} {
    variable chatter
    set device [dict get $run device]
    set subckt [dict get [device $device] subckt]
    set sizes [dict get $run sizes]
    set npairs [dict get $run pairs]
    set draws [dict get $run draws]

    # Instances of one draw
    set expected {}
    for {set s 1} {$s <= [llength $sizes]} {incr s} {
        for {set p 1} {$p <= $npairs} {incr p} {
            foreach side {A B} {
                lappend expected [instance $s $p $side]
            }
        }
    }
    set per_block [expr {3 * [llength $expected]}]
    set known_names {}
    foreach name $expected {
        dict set known_names $name 1
    }

    # Lines
    set device_name m[string tolower $subckt]
    set version ""
    set state before
    set blocks 0
    set block {}
    set by_size [lrepeat [llength $sizes] {}]
    set number 0
    foreach line [split [string map {\r\n \n} $text] \n] {
        incr number
        # Value lines are tested first and read with scan, because they are most of the log
        # and regexp is slow on them.
        if {[string match @m.* $line]} {
            if {[scan $line {@m.%[^.].%[^\[][%[a-z]] = %s%n} name model quantity word used] != 5
                    || $used != [string length $line] || $model ne $device_name
                    || $quantity ni {vth id gm}} {
                error "$path:$number: unparsed line: '$line'"
            }
            if {$state ne "loop" || $blocks == 0} {
                error "$path:$number: a value outside a sample: '$line'"
            }
            if {![dict exists $known_names $name]} {
                error "$path:$number: unknown instance $name"
            }
            if {[dict exists $block $name $quantity]} {
                error "$path:$number: $name $quantity repeated in sample $blocks"
            }
            if {![Finite $word]} {
                error "$path:$number: $name $quantity is not a number: '$word'"
            }
            dict set block $name $quantity [expr {double($word)}]
            continue
        }
        if {$line eq "sample" || $line eq "mismatch end"} {
            if {$state ne "loop"} {
                error "$path:$number: '$line' outside the loop"
            }
            if {$blocks > 0} {
                set by_size [Block $block $expected $per_block $by_size $path $number]
            }
            if {$line eq "mismatch end"} {
                set state end
                continue
            }
            incr blocks
            set block {}
            continue
        }
        if {[regexp {^\*\* ngspice-(\S+)} $line -> v]} {
            set version ngspice-$v
            continue
        }
        if {[regexp -nocase {error|warning} $line]} {
            error "$path:$number: ngspice says: [string trim $line]"
        }
        if {[regexp {^mismatch begin (\S+) (\S+)$} $line -> name count]} {
            if {$state ne "before"} {
                error "$path:$number: a second 'mismatch begin'"
            }
            if {$name ne $device || $count ne $draws} {
                error "$path:$number: the log is of $name with $count draws, the run of $device with $draws"
            }
            set state loop
            continue
        }
        set known 0
        foreach re $chatter {
            if {[regexp $re $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$path:$number: unparsed line: '$line'"
        }
    }
    if {$state ne "end"} {
        error "$path: no 'mismatch end' ([expr {$state eq "before" ? "no 'mismatch begin' either" : "$blocks samples"}]): the run did not finish"
    }
    if {$blocks != $draws} {
        error "$path: $blocks samples, $draws expected"
    }
    if {$version eq ""} {
        error "$path: no ngspice version"
    }
    dict create version $version pairs $by_size
}

# End of one draw
proc lumtas::mismatch::Block {block expected per_block by_size path line} {
    set count 0
    dict for {name quantities} $block {
        incr count [dict size $quantities]
    }
    if {$count != $per_block} {
        foreach name $expected {
            foreach quantity {vth id gm} {
                if {![dict exists $block $name $quantity]} {
                    error "$path:$line: the sample ending here has no $name $quantity ($count of $per_block values)"
                }
            }
        }
    }
    foreach name $expected {
        if {![string match *a $name]} continue
        set partner [string replace $name end end b]
        scan $name xs%dp%d s p
        set a [list [dict get $block $name vth] [dict get $block $name id] [dict get $block $name gm]]
        set b [list [dict get $block $partner vth] [dict get $block $partner id] [dict get $block $partner gm]]
        if {[catch {pair $a $b} figures]} {
            error "$path:$line: $name and $partner: $figures"
        }
        lset by_size [expr {$s - 1}] [linsert [lindex $by_size [expr {$s - 1}]] end $figures]
    }
    return $by_size
}
