# lumtas: the command line of the tool. `lumtas help` lists the subcommands.

package require lumtas::opoint
package require lumtas::gmid
package require lumtas::mismatch
package require lumtas::size
package require lumtas::schematic
package require lumtas::merge
package require lumtas::centroid
package require lumtas::encoder
package provide lumtas 0.1

namespace eval lumtas {
    # name -> {arguments what}
    variable commands {
        opoint   {SPEC
                  "print the gain, dt_IN,max, t_MSUS, t_MIN and f_MAX of an opoint specification"}
        gmid     {"[--jobs N] [--out DIR]"
                  "sweep both thick-oxide devices (tt ss ff sf fs, -40 27 125 C, five L); write the gm/ID tables"}
        mismatch {"[--jobs N] [--out DIR] [--seed N]"
                  "fixed-seed pair Monte Carlo at tt_mm; fit A_VT and A_beta into mismatch.csv"}
        size     {"SPEC [--tables DIR] [--out FILE]"
                  "size the core's sources, bias and hold; write designs/NAME/sizes.tcl"}
        schematic {SIZES
                  "write the xschem .sch and .sym of the steered-source cells beside SIZES"}
        merge    {"IN OUT"
                  "merge the parallel MOS fingers of the flat extracted netlist IN into OUT (m=N)"}
        centroid {SIZES
                  "place one side's source array in common centroid; write placement.tcl beside SIZES"}
        encoder  {CODE
                  "print the switch enables D11..D0 of a gain code (0 to 255) and their units"}
        help     {"" "list the subcommands"}
    }
}

proc lumtas::help {} {
    variable commands
    set lines [list "usage: lumtas COMMAND ARGS" "" "commands:"]
    dict for {name entry} $commands {
        lassign $entry arguments what
        lappend lines [format "  %-9s %-34s %s" $name $arguments $what]
    }
    return [join $lines \n]
}

# Runs one subcommand; returns the exit code. Errors go to stderr as one line.
proc lumtas::main {argv} {
    set command [lindex $argv 0]
    set args [lrange $argv 1 end]
    set status 0
    if {[catch {
        switch -- $command {
            opoint {
                if {[llength $args] != 1} {
                    error "usage: lumtas opoint SPEC"
                }
                puts [lumtas::opoint::report [lindex $args 0]]
            }
            gmid {
                set status [lumtas::gmid::main $args]
            }
            mismatch {
                set status [lumtas::mismatch::main $args]
            }
            size {
                set status [lumtas::size::main $args]
            }
            schematic {
                set status [lumtas::schematic::main $args]
            }
            merge {
                set status [lumtas::merge::main $args]
            }
            centroid {
                set status [lumtas::centroid::main $args]
            }
            encoder {
                if {[llength $args] != 1} {
                    error "usage: lumtas encoder CODE"
                }
                puts [lumtas::encoder::report [lindex $args 0]]
            }
            help - -h - --help {
                puts [help]
            }
            default {
                puts stderr [help]
                error "unknown command '$command'"
            }
        }
    } message]} {
        puts stderr "lumtas: $message"
        return 1
    }
    return $status
}
