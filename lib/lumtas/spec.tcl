# Specification reader

package require Tcl 8.6
package provide lumtas::spec 0.1

namespace eval lumtas::spec {
    # kind -> key -> {unit min max}, limits in SI
    variable schema {
        opoint {
            C          {F        10e-15  100e-12}
            V_Href     {V        0.1     3.6}
            t_off      {s        1e-12   100e-9}
            I_B01      {A        1e-9    10e-3}
            I_B02      {A        1e-9    10e-3}
            I_B03      {A        1e-9    10e-3}
        }
        tda {
            code       {code     1       255}
            range      {s        10e-12  100e-9}
            rate       {Hz       1e3     1e9}
            supply     {A        1e-6    100e-3}
            sigma_gain {fraction 0       1}
            area       {um2      1e-12   1e-6}
            vdd_min    {V        3.0     3.6}
            vdd_max    {V        3.0     3.6}
            temp_min   {C        -40     125}
            temp_max   {C        -40     125}
            ibias      {A        1e-6    100e-6}
        }
    }
    # low high pairs
    variable ordered {vdd_min vdd_max temp_min temp_max}
    # suffix -> exponent, with meg tried before m
    variable scales {meg 6 f -15 p -12 n -9 u -6 m -3 k 3 g 9 t 12}
    # words of the line being read
    variable calls {}
}

proc lumtas::spec::read {path} {
    variable schema
    set entries [Entries $path [Text $path]]
    set kind [Kind $path $entries]
    set keys [dict get $schema $kind]
    set values [dict create kind $kind]
    set seen {}
    foreach entry $entries {
        lassign $entry line key text
        if {$key ne "kind" && ![dict exists $keys $key]} {
            Fail UNKNOWN $path $line $key \
                "unknown for kind $kind; its keys: kind [dict keys $keys]"
        }
        if {[dict exists $seen $key]} {
            Fail REPEATED $path $line $key "repeated, first on line [dict get $seen $key]"
        }
        dict set seen $key $line
        if {$key eq "kind"} continue
        try {
            dict set values $key [Value $text {*}[dict get $keys $key]]
        } trap {LUMTAS SPEC} {message options} {
            Fail [lindex [dict get $options -errorcode] 2] $path $line $key $message
        }
    }
    foreach key [dict keys $keys] {
        if {![dict exists $values $key]} {
            Fail MISSING $path {} $key missing
        }
    }
    Ordered $path $keys $values $seen
    return [Sorted $values $keys]
}

proc lumtas::spec::Sorted {values keys} {
    set sorted [dict create kind [dict get $values kind]]
    foreach key [dict keys $keys] {
        dict set sorted $key [dict get $values $key]
    }
    return $sorted
}

# Errors

proc lumtas::spec::Fail {what path line key text} {
    set place $path
    if {$line ne ""} {
        append place : $line
    }
    if {$key ne ""} {
        append place ": key '$key'"
    }
    return -code error -errorcode [list LUMTAS SPEC $what $path $line $key] "$place: $text"
}

# a value's error, placed by read
proc lumtas::spec::Bad {what text} {
    return -code error -errorcode [list LUMTAS SPEC $what] $text
}

# Lines and words

proc lumtas::spec::Text {path} {
    if {![file exists $path]} {
        Fail FILE $path {} {} "cannot be read: no such file"
    }
    if {![file isfile $path]} {
        Fail FILE $path {} {} "cannot be read: not a file"
    }
    if {[catch {open $path r} channel]} {
        Fail FILE $path {} {} "cannot be read: $channel"
    }
    try {
        return [string map {\r\n \n} [::read $channel]]
    } on error {message} {
        Fail FILE $path {} {} "cannot be read: $message"
    } finally {
        close $channel
    }
}

# {first line, text} of each logical line
proc lumtas::spec::Lines {path text} {
    set lines {}
    set buffer ""
    set number 0
    foreach physical [split $text \n] {
        incr number
        if {$buffer eq ""} {
            set trimmed [string trim $physical]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set first $number
            set buffer $physical
        } else {
            append buffer \n $physical
        }
        if {[info complete $buffer] && ![Continued $buffer]} {
            lappend lines [list $first $buffer]
            set buffer ""
        }
    }
    if {$buffer ne ""} {
        Fail SYNTAX $path $first [RawKey $buffer] \
            "unclosed brace, bracket or quote from line $first to the end of the file"
    }
    return $lines
}

proc lumtas::spec::Continued {text} {
    expr {[regexp {(\\+)$} $text -> slashes] && [string length $slashes] % 2 == 1}
}

# key as written, for a line whose words cannot be formed
proc lumtas::spec::RawKey {text} {
    regexp {^\s*([^\s;]*)} $text -> key
    return $key
}

# Words are formed by a safe interpreter with every command hidden but lumtas_words, so a
# `[exec ...]` in a specification fails as an unknown command and runs nothing.
proc lumtas::spec::Interp {} {
    set interp [interp create -safe]
    set commands [interp eval $interp {info commands}]
    interp eval $interp {namespace delete {*}[namespace children ::]}
    foreach command $commands {
        catch {interp hide $interp $command}
    }
    foreach alias [interp aliases $interp] {
        interp alias $interp $alias {}
    }
    interp alias $interp lumtas_words {} [namespace which Collect]
    return $interp
}

proc lumtas::spec::Collect {args} {
    variable calls
    lappend calls $args
    return
}

proc lumtas::spec::Formed {path text} {
    variable calls
    set formed {}
    set interp [Interp]
    try {
        foreach logical [Lines $path $text] {
            lassign $logical line text
            set calls {}
            set words {}
            if {[catch {interp eval $interp "lumtas_words $text"} error]} {
                set error "$error (a value is a plain word: no command, no variable)"
            } elseif {[llength $calls] != 1} {
                set error "more than one command on the line"
            } else {
                set words [lindex $calls 0]
            }
            lappend formed [list $line [RawKey $text] $words $error]
        }
    } finally {
        interp delete $interp
    }
    return $formed
}

# {line key value} entries
proc lumtas::spec::Entries {path text} {
    set formed [Formed $path $text]
    set entries {}
    set index 0
    foreach logical $formed {
        lassign $logical line raw words error
        incr index
        if {$error ne ""} {
            Fail SYNTAX $path $line $raw $error
        }
        set count [llength $words]
        if {$count == 2} {
            lappend entries [list $line {*}$words]
            continue
        }
        set key [expr {$count ? [lindex $words 0] : $raw}]
        if {$count == 1} {
            set next [lindex $formed $index]
            if {[Split $key $next]} {
                Fail SPLIT $path $line $key \
                    "value split across lines $line and [lindex $next 0]"
            }
            Fail ODD $path $line $key "no value (odd word count: 1 word)"
        }
        if {$count % 2} {
            Fail ODD $path $line $key \
                "odd word count: $count words; a line holds one key and its value"
        }
        Fail ODD $path $line $key "$count words; a line holds one key and its value"
    }
    return $entries
}

# a key alone on its line, followed by a line of one word that is not a key
proc lumtas::spec::Split {key next} {
    variable schema
    set known [list kind]
    dict for {kind keys} $schema {
        lappend known {*}[dict keys $keys]
    }
    lassign $next line raw words error
    expr {$key in $known && $next ne "" && $error eq ""
          && [llength $words] == 1 && [lindex $words 0] ni $known}
}

# Kind and order

proc lumtas::spec::Kind {path entries} {
    variable schema
    foreach entry $entries {
        lassign $entry line key kind
        if {$key ne "kind"} continue
        if {![dict exists $schema $kind]} {
            Fail KIND $path $line kind "unknown kind '$kind'; known kinds: [dict keys $schema]"
        }
        return $kind
    }
    Fail MISSING $path {} kind "missing (kind is one of: [dict keys $schema])"
}

proc lumtas::spec::Ordered {path keys values seen} {
    variable ordered
    foreach {low high} $ordered {
        if {![dict exists $keys $low] || ![dict exists $keys $high]} continue
        set a [dict get $values $low]
        set b [dict get $values $high]
        if {$a > $b} {
            set unit [lindex [dict get $keys $low] 0]
            Fail ORDER $path [dict get $seen $low] $low \
                "[Figure $a $unit] above $high [Figure $b $unit] (line [dict get $seen $high])"
        }
    }
}

# Values

proc lumtas::spec::Value {text unit min max} {
    set parts [Number $text]
    switch -- $unit {
        code     {set read [list [Code $text] {}]}
        fraction {set read [Fraction $parts]}
        um2 - C  {set read [Plain $parts $unit]}
        default  {set read [Scaled $parts $unit]}
    }
    lassign $read value hint
    if {$value < $min} {
        Bad RANGE "'$text' below its minimum [Figure $min $unit] (read as [Read $value $unit]$hint)"
    }
    if {$value > $max} {
        Bad RANGE "'$text' above its maximum [Figure $max $unit] (read as [Read $value $unit]$hint)"
    }
    return $value
}

# {text sign mantissa exponent rest}
proc lumtas::spec::Number {text} {
    if {![regexp {^([-+]?)([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?((?:[A-Za-z%][A-Za-z0-9]*)?)$} \
            $text -> sign mantissa exponent rest]} {
        Bad NUMBER "'[string map {\n \\n \t \\t} $text]' is not a number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    list $text $sign $mantissa $exponent $rest
}

proc lumtas::spec::Code {text} {
    if {![regexp {^([-+]?)0*([0-9]+)$} $text -> sign digits]} {
        Bad NUMBER "'$text' is not an integer (a code is written bare, e.g. 16)"
    }
    expr {"$sign$digits" + 0}
}

proc lumtas::spec::Fraction {parts} {
    lassign $parts text sign mantissa exponent rest
    if {$rest eq "%"} {
        incr exponent -2
    } elseif {$rest ne ""} {
        Bad UNIT "wrong unit '$rest' in '$text': a fraction is written bare (0.03) or in % (3%)"
    }
    list [Decimal $sign $mantissa $exponent] {}
}

# um2 or C, no scale suffix
proc lumtas::spec::Plain {parts unit} {
    lassign $parts text sign mantissa exponent rest
    if {$rest eq ""} {
        Bad UNIT "'$text' without its unit: write $text$unit"
    }
    if {![string equal -nocase $rest $unit]} {
        Bad UNIT "wrong unit '$rest' in '$text': this key is in $unit, e.g. 1$unit"
    }
    if {$unit eq "um2"} {
        incr exponent -12
    }
    list [Decimal $sign $mantissa $exponent] {}
}

# M reads as milli, as in SPICE, so the hint of a value with M says so.
proc lumtas::spec::Scaled {parts unit} {
    lassign $parts text sign mantissa exponent rest
    lassign [Scale $rest] suffix scale written
    if {$suffix eq "" && $written eq ""} {
        Bad UNIT "'$text' without its unit: add a scale suffix or the unit $unit ($text$unit)"
    }
    if {$written ne "" && ![string equal -nocase $written $unit]} {
        Bad UNIT "wrong unit '$written' in '$text': this key is in $unit"
    }
    set hint ""
    if {$suffix eq "M"} {
        set number [string range $text 0 end-[string length $rest]]
        set hint "; SPICE reads M as milli, write ${number}meg$written"
    }
    list [Decimal $sign $mantissa [expr {$exponent + $scale}]] $hint
}

proc lumtas::spec::Scale {rest} {
    variable scales
    foreach {suffix exponent} $scales {
        set length [string length $suffix]
        if {[string equal -nocase -length $length $suffix $rest]} {
            return [list [string range $rest 0 $length-1] $exponent [string range $rest $length end]]
        }
    }
    return [list {} 0 $rest]
}

# The value is read from its decimal form, not as mantissa times 10**exponent, to get the
# nearest double.
proc lumtas::spec::Decimal {sign mantissa exponent} {
    set value [expr {double("${sign}${mantissa}e$exponent")}]
    if {abs($value) == Inf} {
        Bad NUMBER "'${sign}${mantissa}e$exponent' is not a finite number"
    }
    return $value
}

# Printing

proc lumtas::spec::Read {value unit} {
    switch -- $unit {
        code     {return $value}
        fraction {return [format %g $value]}
        um2      {return "[format %g [expr {$value * 1e12}]] um2"}
        default  {return "[format %g $value] $unit"}
    }
}

# with an SI prefix, e.g. 10 ps
proc lumtas::spec::Figure {value unit} {
    if {$unit in {code fraction um2 C} || $value == 0} {
        return [Read $value $unit]
    }
    set step [expr {int(floor(log10(abs($value)) / 3.0 + 1e-9)) * 3}]
    set step [expr {max(-15, min(12, $step))}]
    set prefix [dict get {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 meg 9 G 12 T} $step]
    return "[format %.4g [expr {$value / 10.0 ** $step}]] $prefix$unit"
}
