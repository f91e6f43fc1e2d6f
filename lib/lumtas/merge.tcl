# lumtas::merge: parallel MOS fingers of a flat extracted netlist merged into devices with m

package require Tcl 8.6
package require lumtas::files
package provide lumtas::merge 0.1

namespace eval lumtas::merge {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    # Widths and lengths in um that differ by no more than this are one size.
    variable tolerance 1e-6
    variable junctions {ad as pd ps}
    variable required {w l ad as pd ps}
    # Models kept as they are written: the kit's capacitors, resistors, diodes and bipolars.
    variable kept {cap_|res_|diode_|npn|pnp}
}

proc lumtas::merge::Fail {where text} {
    return -code error -errorcode {LUMTAS MERGE} "$where: $text"
}

# A SPICE number with an optional scale suffix; "" if the text is none.
proc lumtas::merge::number {text} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        return ""
    }
    # scan, not expr: expr would read a leading zero (010) as octal.
    scan $mantissa %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc lumtas::merge::plain {value} {
    return [format %.12g $value]
}

# Logical lines: {number text device} with a device's "+" lines joined to it.
proc lumtas::merge::Lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set device [regexp {^[XxMm]} $line]
        if {[string match +* $line] && [llength $lines]} {
            lassign [lrange [lindex $lines end] 1 2] joined previous
            if {$previous} {
                lset lines end 1 "$joined [string range $line 1 end]"
            } else {
                lset lines end 1 "$joined\n$line"
            }
            continue
        }
        lappend lines [list $number $line $device]
    }
    return $lines
}

# One X or M line as a dict, or "" for a device of a kind that is kept as written.
proc lumtas::merge::device {line where} {
    variable kept
    variable required
    set fields [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $fields *=*]
    if {$first < 0} {
        set first [llength $fields]
    }
    set name [lindex $fields 0]
    set model [lindex $fields [expr {$first - 1}]]
    set nets [lrange $fields 1 [expr {$first - 2}]]
    if {$first < 2} {
        Fail $where "$name has no model"
    }
    if {![string match -nocase *fet* $model]} {
        if {[regexp -nocase $kept $model]} {
            return ""
        }
        Fail $where "$name: model '$model' is no MOS, capacitor, resistor, diode or bipolar"
    }
    if {[llength $nets] != 4} {
        Fail $where "$name has [llength $nets] nets before its model $model, a MOS needs 4 (d g s b)"
    }

    set parameters {}
    foreach field [lrange $fields $first end] {
        if {![regexp {^([^=]+)=(.+)$} $field -> key text]} {
            Fail $where "$name: cannot parse parameter '$field'"
        }
        set key [string tolower $key]
        if {$key in {m mult}} {
            Fail $where "$name already has $field; merging devices that carry m is not supported"
        }
        if {[dict exists $parameters $key]} {
            Fail $where "$name gives $key twice"
        }
        set value [number $text]
        if {$value eq ""} {
            Fail $where "$name: parameter $field is not a number"
        }
        dict set parameters $key $value
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            Fail $where "$name has no $key="
        }
    }
    return [dict create name $name nets $nets model $model parameters $parameters]
}

# The merged text and the device counts before and after.
proc lumtas::merge::text {text source} {
    variable tolerance
    variable junctions
    if {[string trim $text] eq ""} {
        Fail $source "empty file"
    }
    if {![regexp -nocase -line {^\s*\.subckt\s} $text]} {
        Fail $source "no .subckt"
    }

    # Group the fingers
    set out {}
    set groups {}
    set keys {}
    set scope 0
    set before 0
    foreach entry [Lines $text] {
        lassign $entry number line isDevice
        if {[regexp -nocase {^\s*\.(subckt|ends)\M} $line]} {
            incr scope
        }
        if {!$isDevice} {
            lappend out [list text $line]
            continue
        }
        set device [device $line "$source:$number"]
        if {$device eq ""} {
            lappend out [list text $line]
            continue
        }
        incr before
        lassign [string tolower [dict get $device nets]] drain gate sourceNet bulk
        set parameters [dict get $device parameters]
        set others [dict remove $parameters w l {*}$junctions]
        set key [list $scope [string tolower [dict get $device model]] $gate $bulk \
            {*}[lsort [list $drain $sourceNet]] [lsort -stride 2 -index 0 $others]]

        set found ""
        if {[dict exists $keys $key]} {
            foreach index [dict get $keys $key] {
                set head [dict get $groups $index parameters]
                if {abs([dict get $head w] - [dict get $parameters w]) <= $tolerance
                    && abs([dict get $head l] - [dict get $parameters l]) <= $tolerance} {
                    set found $index
                    break
                }
            }
        }
        if {$found eq ""} {
            set index [dict size $groups]
            dict set groups $index [dict merge $device [dict create count 1 \
                drain $drain sums [dict filter $parameters key {*}$junctions]]]
            dict lappend keys $key $index
            lappend out [list group $index]
            continue
        }

        # Fingers written the other way round bring their source side to the group's drain.
        if {$drain ne [dict get $groups $found drain]} {
            set parameters [dict replace $parameters \
                ad [dict get $parameters as] as [dict get $parameters ad] \
                pd [dict get $parameters ps] ps [dict get $parameters pd]]
        }
        set group [dict get $groups $found]
        dict incr group count
        foreach name $junctions {
            dict set group sums $name [expr {[dict get $group sums $name] + [dict get $parameters $name]}]
        }
        dict set groups $found $group
    }

    # Write one device a group
    set lines [list]
    foreach item $out {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        set count [dict get $group count]
        set fields [list [dict get $group name] {*}[dict get $group nets] [dict get $group model]]
        dict for {name number} [dict get $group parameters] {
            if {$name in $junctions} {
                set number [expr {[dict get $group sums $name] / $count}]
            }
            lappend fields $name=[plain $number]
        }
        # The kit's mismatch scales with its own mult, not with ngspice's m, so both are written,
        # as xschem writes them for the kit's symbols.
        if {$count > 1} {
            lappend fields mult=$count m=$count
        }
        lappend lines [join $fields " "]
    }
    return [list [join $lines \n] $before [dict size $groups]]
}

proc lumtas::merge::netlist {input output} {
    set text [lumtas::files::read $input "netlist"]
    lassign [text $text $input] merged before after
    set header "* made by `lumtas merge` from $input"
    file mkdir [file dirname $output]
    lumtas::files::write $output "$header\n[string trimright $merged \n]\n"
    return [list $before $after]
}

proc lumtas::merge::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: lumtas merge IN OUT"
    }
    lassign $argv input output
    lassign [netlist $input $output] before after
    puts "wrote $output: $after MOS devices from $before"
    return 0
}
