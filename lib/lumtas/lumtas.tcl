# lumtas: the command line of the tool. `lumtas help` lists the subcommands.

package require lumtas::opoint
package provide lumtas 0.1

namespace eval lumtas {
    variable commands {
        opoint {SPEC        print the gain, dt_IN,max, t_MSUS, t_MIN and f_MAX of an opoint specification}
        help   {            list the subcommands}
    }
}

proc lumtas::help {} {
    variable commands
    set lines [list "usage: lumtas COMMAND ARGS" "" "commands:"]
    dict for {name text} $commands {
        lappend lines [format "  %-7s %s" $name $text]
    }
    return [join $lines \n]
}

# Runs one subcommand; returns the exit code. Errors go to stderr as one line.
proc lumtas::main {argv} {
    set command [lindex $argv 0]
    set args [lrange $argv 1 end]
    if {[catch {
        switch -- $command {
            opoint {
                if {[llength $args] != 1} {
                    error "usage: lumtas opoint SPEC"
                }
                puts [lumtas::opoint::report [lindex $args 0]]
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
    return 0
}
