# lumtas merge: parallel fingers of an extracted netlist

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lumtas::merge

set pfet sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130_fd_pr__nfet_g5v0d10v5

proc deck {args} {
    return ".subckt t a b g VDD VSS\n[join $args \n]\n.ends t\n"
}

# The device lines of the merged text, or the message of a refusal.
proc merged {text} {
    try {
        lassign [lumtas::merge::text $text deck.spice] out
    } trap {LUMTAS MERGE} {message} {
        return $message
    }
    return [lsearch -all -inline -regexp [split $out \n] {^[XxMm]}]
}

proc refusal {text} {
    try {
        lumtas::merge::text $text deck.spice
    } trap {LUMTAS MERGE} {message} {
        return $message
    }
    return "not refused"
}

# Parallel pairs
test merge-pair {two parallel fingers become one with m=2 and the mean areas} -body {
    merged [deck \
        "X1 a g b VDD $pfet ad=0.3 pd=2 as=0.5 ps=3 w=2 l=0.5" \
        "X2 a g b VDD $pfet ad=0.1 pd=1 as=0 ps=0 w=2 l=0.5"]
} -result [list "X1 a g b VDD $pfet ad=0.2 pd=1.5 as=0.25 ps=1.5 w=2 l=0.5 mult=2 m=2"]

test merge-swapped {a finger written from source to drain brings its as and ps to the drain} -body {
    merged [deck \
        "X1 a g b VDD $pfet ad=0.3 pd=2 as=0.5 ps=3 w=2 l=0.5" \
        "X2 b g a VDD $pfet ad=0.1 pd=1 as=0 ps=0 w=2 l=0.5"]
} -result [list "X1 a g b VDD $pfet ad=0.15 pd=1 as=0.3 ps=2 w=2 l=0.5 mult=2 m=2"]

test merge-width-within {widths 0.9e-6 um apart are one size} -body {
    llength [merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2.0000009 l=0.5"]]
} -result 1

test merge-width-past {widths 1.1e-6 um apart stay apart, in both orders} -body {
    list [llength [merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2.0000011 l=0.5"]]] \
        [llength [merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2.0000011 l=0.5" \
        "X2 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]]]
} -result {2 2}

test merge-length {unequal lengths stay apart, in both orders} -body {
    list [llength [merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.6"]]] \
        [llength [merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.6" \
        "X2 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]]]
} -result {2 2}

test merge-gate {a finger on another gate stays apart} -body {
    merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 a VSS b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]
} -result [list "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
    "X2 a VSS b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]

test merge-bulk-model {another bulk or another model stays apart} -body {
    list [llength [merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 a g b a $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]]] \
        [llength [merged [deck \
        "X1 a g b VSS $nfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]]]
} -result {2 2}

test merge-third-net {a finger to a third net stays apart} -body {
    llength [merged [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 a g VDD VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]]
} -result 2

# Dummies: all terminals but the gate on VDD, with Magic's shared diffusion on the first
test merge-dummy {dummies on one net merge as the gate load they are} -body {
    merged [deck \
        "X1 VDD g VDD VDD $pfet ad=0.3855 pd=2.87 as=677.28003 ps=5.09406k w=2.57 l=0.5" \
        "X2 VDD g VDD VDD $pfet ad=0.3855 pd=2.87 as=0 ps=0 w=2.57 l=0.5" \
        "X3 VDD g VDD VDD $pfet ad=0.3855 pd=2.87 as=0 ps=0 w=2.57 l=0.5"]
} -result [list "X1 VDD g VDD VDD $pfet ad=0.3855 pd=2.87 as=225.76001 ps=1698.02 w=2.57 l=0.5 mult=3 m=3"]

# Numbers
test merge-suffix {scale suffixes are read, and written plainly} -body {
    lmap text {5.09406k 1meg 2m 3u 4n 5p 6f 1.5K 2e-3 .5 010 1e3k} {
        lumtas::merge::plain [lumtas::merge::number $text]
    }
} -result {5094.06 1000000 0.002 3e-06 4e-09 5e-12 6e-15 1500 0.002 0.5 10 1000000}

test merge-suffix-written {a single finger with ps=5.09406k is written as ps=5094.06} -body {
    merged [deck "X1 VDD g VDD VDD $pfet ad=0.3855 pd=2.87 as=677.28003 ps=5.09406k w=2.57 l=0.5"]
} -result [list "X1 VDD g VDD VDD $pfet ad=0.3855 pd=2.87 as=677.28003 ps=5094.06 w=2.57 l=0.5"]

test merge-not-numbers {a suffix the reader does not know is no number} -body {
    lmap text {1x 1e 1.2.3 k {} 5kk} {lumtas::merge::number $text}
} -result {{} {} {} {} {} {}}

# Lines kept as written
test merge-kept {capacitors, resistors, a MIM, comments and continuations stay as they are} -body {
    set lines [list \
        "* first finger" \
        "C1 a VSS 1.5f" \
        "Cw2 b g 3.942e-17" \
        "R1 a b 12.5" \
        "+ tc1=0" \
        "X9 a VSS sky130_fd_pr__cap_mim_m3_1 l=6.51 w=6.51"]
    lassign [lumtas::merge::text [deck {*}$lines \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"] deck.spice] out
    expr {[string first [join $lines \n] $out] >= 0}
} -result 1

test merge-continuation {a device's continuation line is read with it} -body {
    merged [deck "X1 a g b VDD $pfet ad=0.3 pd=2" "+ as=0.5 ps=3 w=2 l=0.5" \
        "X2 a g b VDD $pfet ad=0.1 pd=1 as=0 ps=0 w=2 l=0.5"]
} -result [list "X1 a g b VDD $pfet ad=0.2 pd=1.5 as=0.25 ps=1.5 w=2 l=0.5 mult=2 m=2"]

test merge-counts {the counts of MOS lines before and after} -body {
    lrange [lumtas::merge::text [deck \
        "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X2 b g a VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5" \
        "X3 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=3 l=0.5"] deck.spice] 1 2
} -result {3 2}

# Refusals
test merge-few-nets {a MOS line with three nets before its model is refused} -body {
    refusal [deck "X1 a g VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]
} -result "deck.spice:2: X1 has 3 nets before its model $pfet, a MOS needs 4 (d g s b)"

test merge-no-model {a line whose model is missing is refused} -body {
    refusal [deck "X1 a g b VDD ad=1 pd=1 as=1 ps=1 w=2 l=0.5"]
} -result "deck.spice:2: X1: model 'VDD' is no MOS, capacitor, resistor, diode or bipolar"

test merge-unparsed {a parameter without = is refused} -body {
    refusal [deck "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5 nf"]
} -result "deck.spice:2: X1: cannot parse parameter 'nf'"

test merge-not-number {a parameter that is no number is refused} -body {
    refusal [deck "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2um l=0.5"]
} -result "deck.spice:2: X1: parameter w=2um is not a number"

test merge-missing-parameter {a MOS without ad is refused} -body {
    refusal [deck "X1 a g b VDD $pfet pd=1 as=1 ps=1 w=2 l=0.5"]
} -result "deck.spice:2: X1 has no ad="

test merge-has-m {a device that already has m is refused} -body {
    refusal [deck "X1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5 M=64"]
} -result "deck.spice:2: X1 already has M=64; merging devices that carry m is not supported"

test merge-empty {an empty file is refused} -body {
    refusal " \n\n"
} -result "deck.spice: empty file"

test merge-no-subckt {a netlist without .subckt is refused} -body {
    refusal "* lt_side\nX1 a g b VDD $pfet ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n"
} -result "deck.spice: no .subckt"

test merge-missing-file {a missing input file is refused} -setup {
    set directory [makeDirectory merge_missing]
} -body {
    catch {lumtas::merge::netlist [file join $directory nothing.spice] \
        [file join $directory out.spice]} message
    list [string match *nothing.spice* $message] [string match "*no such netlist" $message] \
        [file exists [file join $directory out.spice]]
} -cleanup {
    removeDirectory merge_missing
} -result {1 1 0}

# A slice of lt_side as Magic extracted it
proc junctions {text} {
    set sums {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match *fet* [lindex $fields 5]]} {
            continue
        }
        set parameters {m 1}
        foreach field [lrange $fields 6 end] {
            lassign [split $field =] key value
            dict set parameters $key [lumtas::merge::number $value]
        }
        lassign $fields name drain gate source
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            dict set sums $net [expr {[expr {[dict exists $sums $net] ? [dict get $sums $net] : 0}]
                + [dict get $parameters m] * [dict get $parameters $area]}]
        }
    }
    return [lmap {net sum} [lsort -stride 2 -index 0 $sums] {list $net [format %.6f $sum]}]
}

test merge-slice {nine fingers of lt_side become five devices with the same area on every net} -setup {
    set directory [makeDirectory merge_slice]
    set out [file join $directory merged.spice]
} -body {
    set counts [lumtas::merge::netlist [file join $root tests cases merge_slice.spice] $out]
    set text [lumtas::files::read $out]
    list $counts [string match "* made by `lumtas merge` from *merge_slice.spice\n*" $text] \
        [regexp -all -line {^C} $text] [junctions $text]
} -cleanup {
    removeDirectory merge_slice
} -result {{9 5} 1 4 {{VDD 679.993180} {xt9_k 0.385500} {xt9_s 1.362000} {xt9_xmbb_c3 0.413000} {xt9_xmbb_xc3_n1 0.210000}}}

cleanupTests
