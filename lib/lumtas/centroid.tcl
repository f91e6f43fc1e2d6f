# lumtas::centroid: common-centroid placement of one side's source array

package require Tcl 8.6
package require lumtas::files
package provide lumtas::centroid 0.1

namespace eval lumtas::centroid {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    # Units of each source that the block table below is drawn for.
    variable expected {D0 1 D1 1 D2 1 D3 4 D4 4 D5 4 D6 16 D7 16 D8 16 D9 64 D10 64 D11 64 B02 1}
    # Space around a unit finger, um: its length runs along x, its width along y.
    variable space_x 0.645
    variable space_y 2.3
    # Central 2 x 2 of side 1 by the signs of x and y. B02 takes the upper cell facing the
    # block's axis, so the two sides' B02 end up as close together as the arrays allow.
    variable central {B02 {1 1} D0 {-1 1} D1 {-1 -1} D2 {1 -1}}
    # Owner of the fourth cell of each 2 x 2 block of a quadrant: rows of blocks outward in y,
    # blocks outward in x. The centre block's fourth cell is the central quad.
    variable blocks {
        {centre D6 D6 D7}
        {D7     D8 D5 D8}
        {D7     D4 D3 D6}
        {D6     D8 D7 D8}
    }
    # Owners of the other three cells of every block.
    variable large {D9 D10 D11}
    # Farthest centroid from the centre, pitches, for a source of 4 units or more.
    variable limit 0.5
}

proc lumtas::centroid::Fail {what text} {
    return -code error -errorcode [list LUMTAS CENTROID $what] $text
}

proc lumtas::centroid::Rule {rule text} {
    return -code error -errorcode [list LUMTAS CENTROID RULE $rule] "$rule: $text"
}

# Inputs

# The dict a file builds in NAME; a file that builds none fails as this module's FILE.
proc lumtas::centroid::Load {path name what} {
    try {
        return [lumtas::files::read_dict $path $name $what]
    } trap {LUMTAS FILE DICT} message {
        Fail FILE $message
    }
}

proc lumtas::centroid::read_sizes {path} {
    Load $path sizes "sizes file"
}

proc lumtas::centroid::read {path} {
    set placement [Load $path placement "placement file"]
    foreach key {pitch side1 side2} {
        if {![dict exists $placement $key]} {
            Fail FILE "$path: the placement has no $key"
        }
    }
    return $placement
}

# The sources of a sizes dict or a UNITS argument, checked: name and unit count pairs, B02
# among them, and no source of 2 or 3 units (no placement rule covers those).
proc lumtas::centroid::Units {units} {
    if {[catch {llength $units} n] || $n % 2 || !$n} {
        Fail SIZES "sources is '$units', not a list of name and unit count pairs"
    }
    set checked {}
    foreach {name count} $units {
        if {[dict exists $checked $name]} {
            Fail SIZES "sources names $name twice"
        }
        if {$name in {DUM -}} {
            Fail SIZES "sources: '$name' stands for a dummy or a gap, never a source"
        }
        if {![string is entier -strict $count] || $count < 1} {
            Fail SIZES "sources: $name has '$count' units, not a count of 1 or more"
        }
        if {$count in {2 3}} {
            Fail SIZES "sources: $name has $count units, and a source has 1 unit or 4 and more"
        }
        dict set checked $name $count
    }
    if {![dict exists $checked B02]} {
        Fail SIZES "sources has no B02"
    }
    return $checked
}

proc lumtas::centroid::sources {sizes} {
    if {![dict exists $sizes sources]} {
        Fail SIZES "sizes: no key sources"
    }
    Units [dict get $sizes sources]
}

# Unit pitch {x y} in um of the drawn array: a finger's length runs along x, and a row holds W
# with its tap, gate bars and met2 tracks (layout/array.tcl refuses a pitch it cannot draw).
proc lumtas::centroid::pitch {sizes} {
    variable space_x
    variable space_y
    set pitch {}
    foreach key {unit_L unit_W} space [list $space_x $space_y] {
        if {![dict exists $sizes $key]} {
            Fail SIZES "sizes: no key $key"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || !($value >= 1e-8 && $value <= 1e-3)} {
            Fail SIZES "sizes: $key is '$value', not a length in m (10 nm to 1 mm)"
        }
        lappend pitch [format %.6g [expr {$value * 1e6 + $space}]]
    }
    return $pitch
}

# Grid

# Position {x y} in pitches from the centre of a SIZE x SIZE grid, rows counted from the top.
proc lumtas::centroid::Position {row column size} {
    set middle [expr {($size - 1) / 2.0}]
    list [expr {$column - $middle}] [expr {$middle - $row}]
}

# Owner of quadrant cell (i, j), counted outward from the centre. Blocks alternate like a
# chessboard, each turned half a turn from its neighbours, so that every owner of the block
# cells gets the same mean x^2 and y^2 over the quadrant.
proc lumtas::centroid::Owner {i j} {
    variable blocks
    variable large
    set turn [expr {($i / 2 + $j / 2) % 2}]
    set cell [expr {(($i % 2) ^ $turn) + 2 * (($j % 2) ^ $turn)}]
    if {$cell == 0} {
        return [lindex $blocks [expr {$j / 2}] [expr {$i / 2}]]
    }
    lindex $large [expr {$cell - 1}]
}

# Side 1's grid for the sizes' sources: 16 x 16 units inside a ring of dummies.
proc lumtas::centroid::place {units} {
    variable expected
    variable central
    set units [Units $units]
    if {[lsort -stride 2 $units] ne [lsort -stride 2 $expected]} {
        Fail SIZES "sources are '$units'; the placement is drawn for '$expected' only"
    }
    set size 18
    set grid {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            if {$row == 0 || $column == 0 || $row == $size - 1 || $column == $size - 1} {
                lappend line DUM
                continue
            }
            lassign [Position $row $column $size] x y
            set i [expr {int(abs($x))}]
            set j [expr {int(abs($y))}]
            if {$i == 0 && $j == 0} {
                set signs [list [expr {$x > 0 ? 1 : -1}] [expr {$y > 0 ? 1 : -1}]]
                dict for {name corner} $central {
                    if {$corner eq $signs} {
                        lappend line $name
                    }
                }
                continue
            }
            lappend line [Owner $i $j]
        }
        lappend grid $line
    }
    return $grid
}

proc lumtas::centroid::mirror {grid} {
    lmap line $grid {lreverse $line}
}

# Checker

# One side's grid against the rules; returns each source's centroid distance (pitches) for
# the sources of 4 units or more.
proc lumtas::centroid::Side {grid units side} {
    variable central
    variable limit
    set total [tcl::mathop::+ {*}[dict values $units]]
    set inner [expr {int(round(sqrt($total)))}]
    if {$inner * $inner != $total || $inner % 2} {
        Fail SIZES "the sources' $total units fill no even square array"
    }
    set size [expr {$inner + 2}]

    # Shape
    if {[catch {llength $grid} rows] || $rows != $size} {
        Rule shape "side $side is not a list of $size rows"
    }
    for {set row 0} {$row < $size} {incr row} {
        if {[catch {llength [lindex $grid $row]} count] || $count != $size} {
            Rule shape "side $side row $row is not a list of $size cells"
        }
    }

    # Names and ring
    set cells {}
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set name [lindex $grid $row $column]
            if {$name ni {DUM -} && ![dict exists $units $name]} {
                Rule unknown "side $side row $row column $column holds '$name', no source of the sizes"
            }
            if {$row == 0 || $column == 0 || $row == $size - 1 || $column == $size - 1} {
                if {$name eq "-"} {
                    Rule ring "side $side row $row column $column is open, a gap in the dummy ring"
                }
                if {$name ne "DUM"} {
                    Rule ring "side $side row $row column $column holds $name, not a dummy"
                }
                continue
            }
            if {$name ni {DUM -}} {
                dict lappend cells $name [list $row $column {*}[Position $row $column $size]]
            }
        }
    }

    # Unit counts (a dummy or a gap inside the ring leaves some source short)
    dict for {name count} $units {
        set held [expr {[dict exists $cells $name] ? [llength [dict get $cells $name]] : 0}]
        if {$held != $count} {
            Rule count "side $side holds $held units of $name, the sizes give $count"
        }
    }

    # One-unit sources and B02
    lassign [dict get $central B02] corner_x corner_y
    if {$side == 2} {
        set corner_x [expr {-$corner_x}]
    }
    dict for {name count} $units {
        if {$count != 1} continue
        lassign [lindex [dict get $cells $name] 0] row column x y
        if {abs($x) != 0.5 || abs($y) != 0.5} {
            Rule central "side $side: $name at row $row column $column is outside the central 2 x 2"
        }
    }
    if {[dict get $units B02] == 1} {
        lassign [lindex [dict get $cells B02] 0] row column x y
        if {$x != 0.5 * $corner_x || $y != 0.5 * $corner_y} {
            set middle [expr {$size / 2}]
            set want_row [expr {$corner_y > 0 ? $middle - 1 : $middle}]
            set want_column [expr {$corner_x > 0 ? $middle : $middle - 1}]
            Rule b02 "side $side: B02 at row $row column $column, the rule puts it at row $want_row column $want_column"
        }
    }

    # Centroids
    set distances {}
    dict for {name count} $units {
        if {$count < 4} continue
        set sum_x 0.0
        set sum_y 0.0
        foreach cell [dict get $cells $name] {
            lassign $cell row column x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        set distance [expr {hypot($sum_x / $count, $sum_y / $count)}]
        if {$distance > $limit} {
            Rule centroid [format "side %d: %s's centroid is %.4f pitch from the centre, over the %g pitch limit" \
                $side $name $distance $limit]
        }
        dict set distances $name $distance
    }
    return $distances
}

# Refuses a placement that breaks a rule (error code LUMTAS CENTROID RULE name); returns
# {side1 {source distance ...} side2 {...}} for the sources of 4 units or more.
proc lumtas::centroid::check {placement units} {
    set units [Units $units]
    if {[catch {dict size $placement}]} {
        Fail PLACEMENT "the placement is not a dict"
    }
    foreach key {side1 side2} {
        if {![dict exists $placement $key]} {
            Fail PLACEMENT "the placement has no $key"
        }
    }
    set result {}
    foreach side {1 2} {
        dict set result side$side [Side [dict get $placement side$side] $units $side]
    }

    # Side 2 against the mirror of side 1
    set one [dict get $placement side1]
    set two [dict get $placement side2]
    set size [llength $one]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set held [lindex $two $row $column]
            set want [lindex $one $row [expr {$size - 1 - $column}]]
            if {$held ne $want} {
                Rule mirror "side 2 row $row column $column holds $held, the mirror of side 1 puts $want there"
            }
        }
    }
    return $result
}

# Gradient

# Sources that a code turns on: base-4 digit k of the code turns on that many of the sources
# of 4^k units, lowest name first. Returns {group ...}, one list of names for each k.
proc lumtas::centroid::Groups {units} {
    set groups {}
    dict for {name count} $units {
        if {$name eq "B02"} continue
        set k [expr {int(round(log($count) / log(4)))}]
        if {4 ** $k != $count} {
            Fail GRADIENT "sources: $name has $count units, not a power of 4, so no code turns it on"
        }
        while {[llength $groups] <= $k} {
            lappend groups {}
        }
        lset groups $k [lsort -dictionary [concat [lindex $groups $k] [list $name]]]
    }
    return $groups
}

# {code {name ...}} for every code whose digits the groups can give.
proc lumtas::centroid::Codes {groups} {
    set top 0
    set k 0
    foreach group $groups {
        set top [expr {$top + min([llength $group], 3) * 4 ** $k}]
        incr k
    }
    set codes {}
    for {set code 1} {$code <= $top} {incr code} {
        set on {}
        set rest $code
        foreach group $groups {
            set digit [expr {$rest % 4}]
            set rest [expr {$rest / 4}]
            if {$digit > [llength $group]} {
                set on ""
                break
            }
            lappend on {*}[lrange $group 0 [expr {$digit - 1}]]
        }
        if {[llength $on]} {
            dict set codes $code $on
        }
    }
    if {![dict size $codes]} {
        Fail GRADIENT "sources: no code turns on any source"
    }
    return $codes
}

# {key value} of the largest |value| in a {key value ...} list; the first on a tie.
proc lumtas::centroid::worst {pairs} {
    set found {}
    foreach {key value} $pairs {
        if {![llength $found] || abs($value) > abs([lindex $found 1])} {
            set found [list $key $value]
        }
    }
    return $found
}

# Errors of a linear gradient of the unit current, G_X and G_Y in fraction per um, positions
# from each array's own centre with PITCH {x y} in um. For each side: each source's relative
# current error (sources), each code's error of I_code / (code I_B02 per unit) (codes; code
# 16 is D6, code 64 is D9) and the worst code; then the worst over both sides.
proc lumtas::centroid::gradient_error {placement units gx gy pitch} {
    set units [Units $units]
    foreach {what value} [list G_X $gx G_Y $gy] {
        if {![string is double -strict $value]} {
            Fail GRADIENT "$what is '$value', not a number"
        }
    }
    if {[catch {llength $pitch} n] || $n != 2
        || ![string is double -strict [lindex $pitch 0]] || ![string is double -strict [lindex $pitch 1]]
        || [lindex $pitch 0] <= 0 || [lindex $pitch 1] <= 0} {
        Fail GRADIENT "pitch is '$pitch', not {x y} in um"
    }
    lassign $pitch pitch_x pitch_y
    set codes [Codes [Groups $units]]
    set result {}
    set sides {}
    foreach side {1 2} {
        if {[catch {dict get $placement side$side} grid] || [catch {llength $grid} size]} {
            Fail GRADIENT "the placement has no side$side grid"
        }

        # Each source's mean error
        set sums {}
        set held {}
        for {set row 0} {$row < $size} {incr row} {
            if {[catch {llength [lindex $grid $row]} count] || $count != $size} {
                Fail GRADIENT "side $side row $row is not a list of $size cells"
            }
            for {set column 0} {$column < $size} {incr column} {
                set name [lindex $grid $row $column]
                if {$name in {DUM -}} continue
                if {![dict exists $units $name]} {
                    Fail GRADIENT "side $side row $row column $column holds '$name', no source of the sizes"
                }
                lassign [Position $row $column $size] x y
                dict incr held $name
                set term [expr {$gx * $x * $pitch_x + $gy * $y * $pitch_y}]
                dict set sums $name [expr {([dict exists $sums $name] ? [dict get $sums $name] : 0.0) + $term}]
            }
        }
        set errors {}
        dict for {name count} $units {
            set n [expr {[dict exists $held $name] ? [dict get $held $name] : 0}]
            if {$n != $count} {
                Fail GRADIENT "side $side holds $n units of $name, the sizes give $count"
            }
            dict set errors $name [expr {[dict get $sums $name] / $count}]
        }

        # Each code against B02
        set reference [expr {1.0 + [dict get $errors B02]}]
        set code_errors {}
        dict for {code on} $codes {
            set current 0.0
            foreach name $on {
                set current [expr {$current + [dict get $units $name] * (1.0 + [dict get $errors $name])}]
            }
            dict set code_errors $code [expr {$current / ($code * $reference) - 1.0}]
        }
        lassign [worst $code_errors] code error
        dict set result side$side [dict create sources $errors codes $code_errors \
            worst [dict create code $code error $error]]
        lappend sides $side [list $code $error]
    }

    # Worst over the sides
    set pairs {}
    foreach {side entry} $sides {
        lappend pairs $side [lindex $entry 1]
    }
    set side [lindex [worst $pairs] 0]
    lassign [dict get $sides $side] code error
    dict set result worst [dict create side $side code $code error $error]
    return $result
}

# Gradients of 1 %/100 um: {label g_x g_y}
proc lumtas::centroid::directions {} {
    set g 1e-4
    set d [expr {$g / sqrt(2.0)}]
    list [list x $g 0.0] [list y 0.0 $g] [list x+y $d $d] [list x-y $d [expr {-$d}]]
}

# Bounds of a placement for each direction: {label {side1 {16 e 64 e worst {code c error e}} side2 ...} ...}
proc lumtas::centroid::bounds {placement units} {
    set bounds {}
    foreach direction [directions] {
        lassign $direction label gx gy
        set result [gradient_error $placement $units $gx $gy [dict get $placement pitch]]
        set entry {}
        foreach side {side1 side2} {
            set codes [dict get $result $side codes]
            dict set entry $side [dict create 16 [dict get $codes 16] 64 [dict get $codes 64] \
                worst [dict get $result $side worst]]
        }
        dict set bounds $label $entry
    }
    return $bounds
}

proc lumtas::centroid::Ppm {value} {
    format %+.1f [expr {$value * 1e6}]
}

# Writing

proc lumtas::centroid::Rows {grid} {
    set lines {}
    foreach line $grid {
        lappend lines "    \{[join [lmap name $line {format %-3s $name}] " "]\}"
    }
    join $lines \n
}

proc lumtas::centroid::text {placement command} {
    set lines [list \
        "# Generated by `$command` (lib/lumtas/centroid.tcl); do not edit." \
        "# Rows from the top (+y), columns from the left (-x); DUM: shorted dummy." \
        "set placement \[dict create\]" \
        "" \
        "# unit pitch {x y}, um" \
        "dict set placement pitch [list [dict get $placement pitch]]" \
        "" \
        "# side 1" \
        "dict set placement side1 \{" [Rows [dict get $placement side1]] "\}" \
        "" \
        "# side 2, the mirror of side 1 about the block's axis" \
        "dict set placement side2 \{" [Rows [dict get $placement side2]] "\}"]
    return "[join $lines \n]\n"
}

# Places a side for the sizes file SIZES, checks what it would write and writes it as
# placement.tcl into OUT (default: the sizes file's folder). Returns {path placement}.
proc lumtas::centroid::write {path {out ""}} {
    variable root
    set sizes [read_sizes $path]
    set units [sources $sizes]
    set side1 [place $units]
    set placement [dict create pitch [pitch $sizes] side1 $side1 side2 [mirror $side1]]
    if {$out eq ""} {
        set out [file dirname [file normalize $path]]
    }
    set shown [string map [list $root/ ""] [file normalize $path]]
    set text [text $placement "lumtas centroid $shown"]

    # The text read back is what gets checked.
    set reader [interp create -safe]
    try {
        $reader eval $text
        set written [$reader eval {set placement}]
    } finally {
        interp delete $reader
    }
    check $written $units
    gradient_error $written $units 0.0 0.0 [dict get $written pitch]

    file mkdir $out
    set file [file join $out placement.tcl]
    lumtas::files::write $file $text
    return [list $file $written]
}

proc lumtas::centroid::main {argv} {
    variable root
    if {[llength $argv] != 1} {
        error "usage: lumtas centroid SIZES"
    }
    set path [lindex $argv 0]
    lassign [write $path] file placement
    set units [sources [read_sizes $path]]
    puts "side 1, rows from the top, unit pitch [join [dict get $placement pitch] { by }] um:"
    foreach line [dict get $placement side1] {
        puts "  [join [lmap name $line {format %-3s $name}] " "]"
    }
    puts ""
    puts "gradient 1 %/100 um: error of I_code / (code I_B02), ppm"
    puts [format "  %-5s %-5s %10s %10s %10s %s" along side "code 16" "code 64" worst "at code"]
    dict for {label entry} [bounds $placement $units] {
        dict for {side figures} $entry {
            puts [format "  %-5s %-5s %10s %10s %10s %s" $label [string range $side 4 end] \
                [Ppm [dict get $figures 16]] [Ppm [dict get $figures 64]] \
                [Ppm [dict get $figures worst error]] [dict get $figures worst code]]
        }
    }
    puts "wrote [string map [list $root/ ""] $file]"
    return 0
}
