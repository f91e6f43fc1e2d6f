# runner.tcl: ngspice runs side by side, one folder and one thread a run.
#
#   lumtas::runner::jobs OPTION         -> runs at once: OPTION (--jobs), else LUMTAS_JOBS, else
#                                          the core count from nproc; a positive whole number
#   lumtas::runner::ngspice_version     -> ngspice's version line
#   lumtas::runner::outcomes RUNS JOBS  -> dict name -> {dir log cpu wall}, or {dir log error}
#                                          for a run that failed
#   lumtas::runner::run_all RUNS JOBS   -> dict name -> {dir log cpu wall}; an error naming every
#                                          failed run, in the runs' order, if any failed
#
# RUNS is a list of dicts {name dir deck ...}: the deck a plain file name, already written in the
# folder dir; other keys are the caller's and are left alone. Names differ. Each run is
# `ngspice -b DECK` in dir, its output (stdout and stderr) copied to dir/run.log, with
# OMP_NUM_THREADS=1 and a dir/.spiceinit that holds `set num_threads=1`: written when there is
# none; one that sets another thread count, or none, is an error. The runs start in their order,
# at most JOBS at once; the dicts come back in the runs' order, whichever ended first.
#
# Time of a run, in s. CPU: this process's children's time (cutime + cstime, fields 16 and 17 of
# /proc/self/stat, proc(5)), read just before and just after the blocking close that waits for
# the run's ngspice. That close reaps that one process (waitpid on its pid) and nothing else runs
# between the two reads, so runs that end together are each charged their own time, not each
# other's (tests/runner.test, runner-together). Read across a whole run instead, the same figure
# would take in every other run reaped meanwhile. Wall: from the start to the close.
#
# Each failure is an error naming its run: a missing folder or deck, a .spiceinit not of one
# thread, ngspice not starting (not on PATH), a non-zero exit, a kill, output that cannot be
# copied to run.log, a CPU time that cannot be read. What a run's output holds is the caller's
# to check: a run that exits 0 with nothing in run.log passes here.

package require Tcl 8.6
package require lumtas::files
package provide lumtas::runner 0.1

namespace eval lumtas::runner {
    # Runs in flight: pipe channel -> dict name dir log out (the log's channel) start (ms).
    variable flight {}
    # Runs ended since the waiting loop last woke: name outcome name outcome ...
    variable ended {}
    # Clock ticks a second (getconf CLK_TCK), read at the first run's end.
    variable ticks ""
}

# Raises a runner error with the code {LUMTAS RUNNER WHAT}.
proc lumtas::runner::Fail {what text} {
    return -code error -errorcode [list LUMTAS RUNNER $what] $text
}

proc lumtas::runner::Slurp {path} {
    return [lumtas::files::read $path]
}

# --- How many at once, which ngspice ---

# The number of runs at once: OPTION (--jobs), else LUMTAS_JOBS, else nproc.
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

# The ngspice version line, e.g. "ngspice-45 : Circuit level simulation program".
proc lumtas::runner::ngspice_version {} {
    if {[catch {exec ngspice --version 2>@1} text]} {
        Fail VERSION "ngspice --version failed: $text"
    }
    if {![regexp -line {ngspice-\S+.*$} $text line]} {
        Fail VERSION "ngspice --version printed no version: '$text'"
    }
    return [string trim [string trim $line] *]
}

# --- One run ---

# CPU seconds of this process's waited-for children (user and system), from /proc.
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
    # Fields 16 and 17 of proc(5), cutime and cstime, counted from field 3 (state).
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        Fail CPU "cannot read the children's CPU time from /proc/self/stat"
    }
    return [expr {double($user + $system) / $ticks}]
}

# The run's .spiceinit: written with one thread when there is none. One without a
# `set num_threads` line, or with one of another count, is an error.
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

# Starts one run: `ngspice -b DECK` in its folder, its output into a pipe that Readable copies
# to run.log.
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

# The event handler of a run's pipe: copies its output to run.log; at its end, closes the pipe,
# checks the exit status and adds the run's outcome to `ended`. Never raises: an error of its
# own (a log that cannot be written, /proc unreadable) becomes the run's error.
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
    # Several runs may end before the waiting loop wakes: it takes them all.
    lappend ended [dict get $entry name] $outcome
}

# --- All runs ---

# Runs each of RUNS, at most JOBS at once. Returns a dict name -> {dir log cpu wall} for a run
# that ended well, {dir log error} for one that did not (the error starts "run NAME: "), in the
# runs' order. Bad arguments (JOBS, a run without name, dir or deck, two runs of one name) are
# an error before anything runs.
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

# outcomes, when every run ended well; else an error of one line a failed run, in the runs'
# order.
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
