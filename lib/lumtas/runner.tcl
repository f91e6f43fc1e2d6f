# ngspice runs side by side, one folder and one thread a run

package require Tcl 8.6
package require lumtas::files
package provide lumtas::runner 0.1

namespace eval lumtas::runner {
    # pipe -> {name dir log out start}
    variable flight {}
    # runs ended since the wait last woke
    variable ended {}
    # CLK_TCK, read at the first run's end
    variable ticks ""
}

proc lumtas::runner::Fail {what text} {
    return -code error -errorcode [list LUMTAS RUNNER $what] $text
}

proc lumtas::runner::Slurp {path} {
    return [lumtas::files::read $path]
}

# Runs at once and ngspice version

# --jobs, else LUMTAS_JOBS, else nproc
proc lumtas::runner::jobs {option} {
    global env
    if {$option ne ""} {
        set value $option
        set from --jobs
    } elseif {[info exists env(LUMTAS_JOBS)] && $env(LUMTAS_JOBS) ne ""} {
        set value $env(LUMTAS_JOBS)
        set from LUMTAS_JOBS
    } else {
        if {[catch {exec nproc} value]} {
            Fail JOBS "nproc failed: $value; set LUMTAS_JOBS or --jobs"
        }
        set from nproc
    }
    if {![string is integer -strict $value] || $value < 1} {
        Fail JOBS "$from is '$value', not a positive whole number"
    }
    return $value
}

proc lumtas::runner::ngspice_version {} {
    if {[catch {exec ngspice --version 2>@1} text]} {
        Fail VERSION "ngspice --version failed: $text"
    }
    if {![regexp -line {ngspice-\S+.*$} $text line]} {
        Fail VERSION "ngspice --version printed no version: '$text'"
    }
    return [string trim [string trim $line] *]
}

# One run

# cutime + cstime of this process, in s
proc lumtas::runner::ChildrenCpu {} {
    variable ticks
    if {$ticks eq ""} {
        if {[catch {exec getconf CLK_TCK} tick] || ![string is integer -strict $tick] || $tick < 1} {
            Fail CPU "cannot read the clock tick (getconf CLK_TCK) to time the runs"
        }
        set ticks $tick
    }
    if {[catch {Slurp /proc/self/stat} text]} {
        Fail CPU "cannot read the children's CPU time: $text"
    }
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    # cutime and cstime are fields 16 and 17 of proc(5), counted here from field 3 because the
    # command name before it may hold spaces.
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        Fail CPU "cannot read the children's CPU time from /proc/self/stat"
    }
    return [expr {double($user + $system) / $ticks}]
}

# .spiceinit of one thread
proc lumtas::runner::OneThread {dir} {
    set path [file join $dir .spiceinit]
    if {![file exists $path]} {
        set channel [open $path w]
        try {
            puts $channel "set num_threads=1"
        } finally {
            close $channel
        }
        return
    }
    set lines [regexp -all -inline -line {^\s*set\s+num_threads\M.*$} [Slurp $path]]
    if {![llength $lines] || [llength [lsearch -all -not -regexp $lines {^\s*set\s+num_threads\s*=\s*1\s*$}]]} {
        Fail THREADS "$path does not hold 'set num_threads=1' alone: ngspice would not run on one thread"
    }
}

proc lumtas::runner::Start {run} {
    variable flight
    global env
    set dir [dict get $run dir]
    set deck [dict get $run deck]
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $deck]} {
        Fail DECK "deck '$deck' is not a plain file name"
    }
    if {![file isdirectory $dir]} {
        Fail DECK "$dir: no such folder"
    }
    if {![file isfile [file join $dir $deck]]} {
        Fail DECK "[file join $dir $deck]: no such deck"
    }
    OneThread $dir
    set log [file join $dir run.log]
    set out [open $log w]
    set saved [pwd]
    set omp [array get env OMP_NUM_THREADS]
    try {
        set env(OMP_NUM_THREADS) 1
        cd $dir
        set channel [open |[list ngspice -b $deck 2>@1] r]
    } trap {POSIX ENOENT} {} {
        close $out
        Fail START "cannot start ngspice: not on PATH"
    } on error {message} {
        close $out
        Fail START "cannot start ngspice: $message"
    } finally {
        cd $saved
        unset env(OMP_NUM_THREADS)
        array set env $omp
    }
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $out -translation binary
    dict set flight $channel [dict create name [dict get $run name] dir $dir log $log out $out \
        start [clock milliseconds]]
    fileevent $channel readable [list [namespace current]::Readable $channel]
}

# Readable must never raise, because an error in a file event handler goes to bgerror and the
# wait in outcomes would never end. Its own failures become the run's error.
proc lumtas::runner::Readable {channel} {
    variable flight
    variable ended
    set entry [dict get $flight $channel]
    set log [dict get $entry log]
    set out [dict get $entry out]
    set problems {}
    if {[catch {
        puts -nonewline $out [read $channel]
        eof $channel
    } over]} {
        lappend problems "cannot copy ngspice's output to $log: $over"
    } elseif {!$over} {
        return
    }
    dict unset flight $channel
    if {[catch {close $out} message]} {
        lappend problems "cannot write $log: $message"
    }
    # CPU time is read just before and after the blocking close, which reaps this one ngspice and
    # nothing else. Runs that end together are then each charged their own time. Read over the
    # whole run, the figure would take in every other run reaped meanwhile.
    fconfigure $channel -blocking 1
    if {[catch {ChildrenCpu} before]} {
        lappend problems $before
    }
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        lappend problems "ngspice exited with status [lindex [dict get $options -errorcode] 2]: see $log"
    } trap CHILDKILLED {- options} {
        lappend problems "ngspice was killed ([lindex [dict get $options -errorcode] 2]): see $log"
    } on error {message} {
        lappend problems "ngspice: $message: see $log"
    }
    set outcome [dict create dir [dict get $entry dir] log $log]
    if {![llength $problems] && [catch {expr {[ChildrenCpu] - $before}} cpu]} {
        lappend problems $cpu
    }
    if {[llength $problems]} {
        dict set outcome error "run [dict get $entry name]: [join $problems {; }]"
    } else {
        dict set outcome cpu $cpu
        dict set outcome wall [expr {([clock milliseconds] - [dict get $entry start]) / 1000.0}]
    }
    # Several runs may end before the wait wakes, so outcomes are queued.
    lappend ended [dict get $entry name] $outcome
}

# All runs

proc lumtas::runner::outcomes {runs jobs} {
    variable flight
    variable ended
    if {![string is integer -strict $jobs] || $jobs < 1} {
        Fail JOBS "jobs is '$jobs', not a positive whole number"
    }
    if {[dict size $flight]} {
        Fail BUSY "runs are in flight already: one set of runs at a time"
    }
    set names {}
    foreach run $runs {
        if {[catch {dict size $run}]} {
            Fail RUNS "run '$run' is not a dict"
        }
        foreach key {name dir deck} {
            if {![dict exists $run $key]} {
                Fail RUNS "run {$run} has no $key"
            }
        }
        if {[dict exists $names [dict get $run name]]} {
            Fail RUNS "two runs named [dict get $run name]"
        }
        dict set names [dict get $run name] 1
    }
    set results {}
    set queue $runs
    set ended {}
    while {[llength $queue] || [dict size $flight]} {
        while {[llength $queue] && [dict size $flight] < $jobs} {
            set queue [lassign $queue run]
            set name [dict get $run name]
            if {[catch {Start $run} message]} {
                dict set results $name [dict create dir [dict get $run dir] \
                    log [file join [dict get $run dir] run.log] error "run $name: $message"]
            }
        }
        while {![llength $ended] && [dict size $flight]} {
            vwait [namespace current]::ended
        }
        foreach {name outcome} $ended {
            dict set results $name $outcome
        }
        set ended {}
    }
    set ordered {}
    foreach run $runs {
        dict set ordered [dict get $run name] [dict get $results [dict get $run name]]
    }
    return $ordered
}

proc lumtas::runner::run_all {runs jobs} {
    set results [outcomes $runs $jobs]
    set failed {}
    dict for {name outcome} $results {
        if {[dict exists $outcome error]} {
            lappend failed [dict get $outcome error]
        }
    }
    if {[llength $failed]} {
        Fail RUN [join $failed \n]
    }
    return $results
}
