# Guard-ring check

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root lib lumtas layout rings.tcl]
source $script

set scratch [file join $root build tests rings]
file delete -force $scratch
file mkdir $scratch

set rcfile ""
if {[info exists env(PDK_ROOT)]} {
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}
set options [dict create gds $scratch work [file join $scratch work] magic magic rcfile $rcfile]

# Small cells drawn in magic: an NMOS or PMOS of 2 x 1 um with its gate, inside rings 0.29 um
# wide whose outer edge is 0 to 4 um by 0 to 3 um. Every cell is written to the scratch folder.
set drawing {
    proc rect {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    proc ring {layer contact} {
        rect $layer 0 0 4 0.29
        rect $layer 0 2.71 4 3
        rect $layer 0 0 0.29 3
        rect $layer 3.71 0 4 3
        foreach x {0.5 1.0 1.5 2.0 2.5 3.0 3.5} {
            rect $contact [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] 0.23
        }
    }
    proc device {diffusion x y} {
        rect $diffusion $x $y [expr {$x + 2}] [expr {$y + 1}]
        rect poly [expr {$x + 0.75}] [expr {$y - 0.3}] [expr {$x + 1.25}] [expr {$y + 1.3}]
    }
    proc cell {name body} {
        load $name -silent
        box 0 0 0 0
        uplevel 1 $body
        gds write [file join $::scratch $name.gds]
    }

    cell closed {
        ring mvpsd mvpsc
        device mvndiff 1 1
    }
    # the top side in two pieces that only abut
    cell abutting {
        rect mvpsd 0 0 4 0.29
        rect mvpsd 0 2.71 2 3
        rect mvpsd 2 2.71 4 3
        rect mvpsd 0 0 0.29 3
        rect mvpsd 3.71 0 4 3
        device mvndiff 1 1
    }
    # one grid unit of Magic (0.005 um) missing from the top side
    cell gap {
        ring mvpsd mvpsc
        box 2um 2.71um 2.005um 3um
        erase mvpsd
        device mvndiff 1 1
    }
    cell corner_gap {
        ring mvpsd mvpsc
        box 3.71um 2.71um 4um 3um
        erase mvpsd
        device mvndiff 1 1
    }
    cell wrong_tap {
        ring mvnsd mvnsc
        device mvndiff 1 1
    }
    cell pmos_wrong_tap {
        rect nwell -0.6 -0.6 4.6 3.6
        ring mvpsd mvpsc
        device mvpdiff 1 1
    }
    cell bare {
        ring mvpsd mvpsc
    }
    cell second_device {
        ring mvpsd mvpsc
        device mvndiff 1 1
        device mvndiff 5 1
    }
    cell against_ring {
        ring mvpsd mvpsc
        rect mvndiff 0.29 1 2.29 2
        rect poly 1.0 0.7 1.5 2.3
    }
    cell pmos {
        rect nwell -0.6 -0.6 4.6 3.6
        ring mvnsd mvnsc
        device mvpdiff 1 1
    }
    quit -noprompt
}
set channel [open [file join $scratch draw.tcl] w]
puts $channel [list set ::scratch $scratch]
puts $channel $drawing
close $channel
set drawn [catch {
    exec magic -dnull -noconsole -rcfile $rcfile [file join $scratch draw.tcl] </dev/null \
        >[file join $scratch draw.log] 2>@1
} drawing_error]
testConstraint drawn [expr {!$drawn}]

proc verdict {cell kind} {
    check_with $cell $kind $::options
}
proc check_with {cell kind options} {
    lumtas::rings::check $cell $kind $options
}
proc fails_with {result text} {
    lassign $result verdict message
    if {$verdict eq "fail" && [string match *$text* $message]} {
        return fail
    }
    return $result
}

# The drawing itself
test rings-drawn {magic drew every case} -body {
    list $drawn [lsort [lmap path [glob -nocomplain -directory $scratch *.gds] {file tail $path}]]
} -result {0 {abutting.gds against_ring.gds bare.gds closed.gds corner_gap.gds gap.gds pmos.gds pmos_wrong_tap.gds second_device.gds wrong_tap.gds}}

# Rings
test rings-closed {a closed ring of P+ taps around an NMOS passes} -constraints drawn -body {
    verdict closed p
} -result {pass {2.00 um2 of mvndiff, all inside a closed mvpsd ring}}

test rings-abutting {a side drawn in two pieces that abut is closed; no half-grid edge} -constraints drawn -body {
    verdict abutting p
} -result {pass {2.00 um2 of mvndiff, all inside a closed mvpsd ring}}

test rings-gap {a gap of one grid unit (0.005 um) in the ring fails} -constraints drawn -body {
    verdict gap p
} -result {fail {2.00 of 2.00 um2 of mvndiff outside every closed mvpsd ring, the first at (1.000, 1.000) um}}

test rings-corner-gap {a ring whose sides touch only at a corner fails} -constraints drawn -body {
    fails_with [verdict corner_gap p] "outside every closed mvpsd ring"
} -result fail

test rings-wrong-tap {a ring of N+ taps around an NMOS fails} -constraints drawn -body {
    verdict wrong_tap p
} -result {fail {2.00 of 2.00 um2 of mvndiff outside every closed mvpsd ring, the first at (1.000, 1.000) um (the cell has no mvpsd)}}

test rings-pmos-wrong-tap {a ring of P+ taps around a PMOS fails as kind n} -constraints drawn -body {
    fails_with [verdict pmos_wrong_tap n] "outside every closed mvnsd ring"
} -result fail

test rings-no-device {a ring with no NMOS in it fails} -constraints drawn -body {
    verdict bare p
} -result {fail {no mvndiff in the cell, so nothing is guarded}}

test rings-second-device {a second NMOS outside the ring fails on its own area} -constraints drawn -body {
    verdict second_device p
} -result {fail {2.00 of 4.00 um2 of mvndiff outside every closed mvpsd ring, the first at (5.000, 1.000) um}}

test rings-against-ring {diffusion that abuts the ring's inner edge is inside} -constraints drawn -body {
    lindex [verdict against_ring p] 0
} -result pass

test rings-pmos {a closed ring of N+ taps around a PMOS passes as kind n} -constraints drawn -body {
    lindex [verdict pmos n] 0
} -result pass

test rings-pmos-as-p {a PMOS cell checked as kind p has nothing to guard} -constraints drawn -body {
    fails_with [verdict pmos p] "no mvndiff in the cell"
} -result fail

# Inputs that must fail
test rings-missing-layout {a cell with no GDS fails} -body {
    verdict nosuch p
} -result [list fail "no layout [file join $scratch nosuch.gds]"]

test rings-garbled-layout {a GDS that is not one fails} -constraints drawn -body {
    set channel [open [file join $scratch garbled.gds] w]
    puts $channel "not a stream file"
    close $channel
    fails_with [verdict garbled p] "no cell garbled in"
} -result fail

test rings-unknown-kind {a kind other than n or p fails} -constraints drawn -body {
    verdict closed q
} -result {fail {unknown kind 'q' (one of n, p)}}

test rings-unknown-layer {a layer Magic does not know fails} -constraints drawn -setup {
    set saved $lumtas::rings::kinds
    dict set lumtas::rings::kinds x {tap nolayer diffusion mvndiff
        tap_types {nolayer} guarded_types {mvndiff mvndiffc mvnmos}}
} -body {
    verdict closed x
} -cleanup {
    set lumtas::rings::kinds $saved
} -result {fail {Magic's technology has no layer nolayer}}

test rings-magic-crash {magic that exits without an answer fails} -constraints drawn -body {
    fails_with [check_with closed p [dict replace $options magic false]] "magic gave no answer"
} -result fail

test rings-no-rcfile {a missing Magic startup file fails} -constraints drawn -body {
    fails_with [check_with closed p [dict replace $options rcfile [file join $scratch none.magicrc]]] \
        "no Magic startup file"
} -result fail

# The command line
proc run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    list $status [string map {"\nchild process exited abnormally" ""} $output]
}

test rings-command-line {a line a cell; the exit status is 1 when any cell fails} -constraints drawn -body {
    run -gds $scratch -work [file join $scratch work] -rcfile $rcfile closed:p gap:p
} -result {1 {closed:p pass: 2.00 um2 of mvndiff, all inside a closed mvpsd ring
gap:p FAIL: 2.00 of 2.00 um2 of mvndiff outside every closed mvpsd ring, the first at (1.000, 1.000) um}}

test rings-command-line-pass {exit status 0 when every cell passes} -constraints drawn -body {
    lindex [run -gds $scratch -work [file join $scratch work] -rcfile $rcfile closed:p pmos:n] 0
} -result 0

test rings-no-cells {no cells listed fails} -body {
    run -gds $scratch
} -result {1 {rings: no cells listed (CELL:KIND ...)}}

test rings-not-cell-kind {an item without a kind fails} -body {
    run -gds $scratch closed
} -result {1 {closed FAIL: not CELL:KIND}}

# The outside region on given rectangles
test rings-outside-diagonal {taps that touch only at a corner leave the ring open} -body {
    set taps {{0 0 10 1} {0 1 1 10} {1 9 10 10} {9 1 10 5} {10 5 11 9}}
    lindex [lumtas::rings::outside $taps {{3 3 5 5}}] 0
} -result 4

test rings-outside-partial {only the part of a rectangle beyond the ring counts} -body {
    set taps {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 9}}
    lumtas::rings::outside $taps {{5 4 15 6}}
} -result {10 {5 4}}

# The real bias cell: built by `make layout`
test rings-lt-bias {lt_bias's NMOS mirror lies inside its P+ ring} -body {
    set gds [file join $root build gds lt_bias.gds]
    if {![file exists $gds]} {
        return "no $gds: run make layout first"
    }
    check_with lt_bias p [dict replace $options gds [file dirname $gds]]
} -result {pass {18.19 um2 of mvndiff, all inside a closed mvpsd ring}}

cleanupTests
