# ngspice runs side by side

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
source [file join $root lib lumtas runner.tcl]

set scratch [file join $root build test runner]
file delete -force $scratch
file mkdir $scratch
set ticks [exec getconf CLK_TCK]

# The error message and its code's first three words, of a script that must fail.
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The stand-in for ngspice sources its deck as bash. The deck sets how many empty loops to burn,
# what to print, a barrier to wait at, a file to mark its start and end in, and its exit status.
# Its last two lines are bash's `times`, its own and its children's CPU time to the ms, which the
# runner's CPU time of that run must match to 2 clock ticks. The barrier gives up after 3000
# polls and exits 9.
set bin [file join $scratch bin]
file mkdir $bin
spill [file join $bin ngspice] {#!/usr/bin/env bash
# A stand-in for ngspice: `ngspice -b DECK` sources DECK, bash, in the run's folder.
if [ "$1" = --version ]; then printf '%s\n' "${STAND_IN_VERSION-** ngspice-45 : stand-in}"; exit 0; fi
loops=0; status=0; say=""; barrier=""; together=0; mark=""; name=run; quiet=0; kill=0
. "./$2"
[ -n "$mark" ] && echo "start $name" >> "$mark"
for ((i = 0; i < loops; i++)); do :; done
if [ -n "$barrier" ]; then
  : > "$barrier/ready_$name"
  polls=0
  while :; do
    ready=("$barrier"/ready_*)
    [ ${#ready[@]} -ge "$together" ] && break
    polls=$((polls + 1))
    if [ $polls -ge 3000 ]; then echo "barrier: ${#ready[@]} of $together ready after $polls polls"; exit 9; fi
    sleep 0.01
  done
fi
[ -n "$mark" ] && echo "end $name" >> "$mark"
[ -n "$say" ] && printf '%s\n' "$say"
[ "$kill" = 1 ] && kill -KILL $$
[ "$quiet" = 1 ] || times
exit $status
}
file attributes [file join $bin ngspice] -permissions 0755

# An empty folder: a PATH without ngspice (nor nproc).
set empty [file join $scratch empty]
file mkdir $empty

# Runs $script with PATH set to $path.
proc with_path {path script} {
    set old $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $old
    }
}

# Runs $script with LUMTAS_JOBS set to $value ("-" for unset), restoring it after.
proc with_jobs {value script} {
    set saved [array get ::env LUMTAS_JOBS]
    unset -nocomplain ::env(LUMTAS_JOBS)
    if {$value ne "-"} {
        set ::env(LUMTAS_JOBS) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(LUMTAS_JOBS)
        array set ::env $saved
    }
}

# A run in a fresh folder $group/$name of the scratch folder, its deck deck.sp holding $deck
# (bash for the stand-in) after name=NAME.
proc run {group name deck} {
    set dir [file join $::scratch $group $name]
    file delete -force $dir
    file mkdir $dir
    spill [file join $dir deck.sp] "name=$name\n$deck\n"
    dict create name $name dir $dir deck deck.sp
}

# outcomes, or run_all, of $runs with the stand-in first on PATH.
proc stand_in {runs jobs {command outcomes}} {
    with_path $::bin:$::env(PATH) {
        lumtas::runner::$command $runs $jobs
    }
}

# The stand-in's own CPU time in s: the sum of the four figures of its `times` lines.
proc own_time {log} {
    set figures [regexp -all -inline -line {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [slurp $log]]
    if {[llength $figures] != 10} {
        error "$log: no two lines of times"
    }
    set sum 0.0
    foreach {- m1 s1 m2 s2} $figures {
        set sum [expr {$sum + 60 * $m1 + $s1 + 60 * $m2 + $s2}]
    }
    return $sum
}

# "ok" when a run's CPU time is its stand-in's own to 2 ticks, else both figures.
proc own_cpu {outcome} {
    set own [own_time [dict get $outcome log]]
    if {abs([dict get $outcome cpu] - $own) <= 2.0 / $::ticks} {
        return ok
    }
    return [format "cpu %.3f s, its own %.3f s" [dict get $outcome cpu] $own]
}

# The marks file's lines as a list of {start|end name}.
proc marks {path} {
    lmap line [split [string trim [slurp $path]] \n] {split $line}
}

# The most runs between their start and end marks at one time.
proc most_at_once {marks} {
    set now 0
    set most 0
    foreach mark $marks {
        incr now [expr {[lindex $mark 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    return $most
}

# --- jobs ---

test runner-jobs-order {--jobs before LUMTAS_JOBS before nproc, in either order of size} -body {
    with_jobs 2 {
        set a [list [lumtas::runner::jobs 3] [lumtas::runner::jobs 1] [lumtas::runner::jobs ""]]
    }
    with_jobs 5 {
        lappend a [lumtas::runner::jobs 3] [lumtas::runner::jobs ""]
    }
    with_jobs - {
        lappend a [expr {[lumtas::runner::jobs ""] == [exec nproc]}]
    }
    with_jobs "" {
        lappend a [expr {[lumtas::runner::jobs ""] == [exec nproc]}]
    }
} -result {3 1 2 3 5 1 1}

test runner-jobs-bad-option {--jobs 0, -1, x or 1.5 fails, naming --jobs; 1 is taken} -body {
    with_jobs 4 {
        set a [lumtas::runner::jobs 1]
        foreach bad {0 -1 x 1.5} {
            lappend a [failure {lumtas::runner::jobs $bad}]
        }
    }
    set a
} -result {1 {{LUMTAS RUNNER JOBS} {--jobs is '0', not a positive whole number}} {{LUMTAS RUNNER JOBS} {--jobs is '-1', not a positive whole number}} {{LUMTAS RUNNER JOBS} {--jobs is 'x', not a positive whole number}} {{LUMTAS RUNNER JOBS} {--jobs is '1.5', not a positive whole number}}}

test runner-jobs-bad-env {LUMTAS_JOBS 0, -1, x or two fails, naming LUMTAS_JOBS; 1 is taken} -body {
    set a [with_jobs 1 {lumtas::runner::jobs ""}]
    foreach bad {0 -1 x two} {
        lappend a [with_jobs $bad {lindex [failure {lumtas::runner::jobs ""}] 1}]
    }
    set a
} -result {1 {LUMTAS_JOBS is '0', not a positive whole number} {LUMTAS_JOBS is '-1', not a positive whole number} {LUMTAS_JOBS is 'x', not a positive whole number} {LUMTAS_JOBS is 'two', not a positive whole number}}

test runner-jobs-no-nproc {without --jobs and LUMTAS_JOBS, a PATH without nproc fails, naming nproc} -body {
    with_jobs - {
        with_path $empty {
            failure {lumtas::runner::jobs ""}
        }
    }
} -match glob -result {{LUMTAS RUNNER JOBS} {nproc failed: *; set LUMTAS_JOBS or --jobs}}

test runner-jobs-bad-nproc {an nproc that prints 0, -1 or x fails, naming nproc; 1 is taken} -body {
    set fake [file join $scratch fake_nproc]
    file mkdir $fake
    lmap count {1 0 -1 x} {
        spill [file join $fake nproc] "#!/bin/sh\necho '$count'\n"
        file attributes [file join $fake nproc] -permissions 0755
        with_jobs - {
            with_path $fake {
                catch {lumtas::runner::jobs ""} result
                set result
            }
        }
    }
} -result {1 {nproc is '0', not a positive whole number} {nproc is '-1', not a positive whole number} {nproc is 'x', not a positive whole number}}

# --- ngspice_version ---

test runner-version {the real ngspice's version line} -body {
    lumtas::runner::ngspice_version
} -match regexp -result {^ngspice-\d+ : Circuit level simulation program$}

test runner-version-bad {no ngspice on PATH, or one that prints no version, fails} -body {
    set a [list [lindex [with_path $empty {failure {lumtas::runner::ngspice_version}}] 0]]
    set ::env(STAND_IN_VERSION) "spice 3f5"
    try {
        lappend a [with_path $bin:$::env(PATH) {failure {lumtas::runner::ngspice_version}}]
    } finally {
        unset ::env(STAND_IN_VERSION)
    }
} -result {{LUMTAS RUNNER VERSION} {{LUMTAS RUNNER VERSION} {ngspice --version printed no version: 'spice 3f5'}}}

# --- Arguments ---

test runner-arguments {bad jobs, a run without its deck key, or two runs of one name fail before any run} -body {
    set a [run arguments a {say=ran}]
    set b [run arguments b {say=ran}]
    set out {}
    foreach jobs {0 x} {
        lappend out [lindex [failure {stand_in [list $a] $jobs}] 1]
    }
    lappend out [lindex [failure {stand_in [list $a [dict remove $b deck]] 1}] 1] \
        [lindex [failure {stand_in [list $a [dict replace $b name a]] 1}] 1] \
        [file exists [file join [dict get $a dir] run.log]]
} -match glob -result {{jobs is '0', not a positive whole number} {jobs is 'x', not a positive whole number} {run {*} has no deck} {two runs named a} 0}

test runner-missing-deck {a missing deck or folder, or a deck that is not a plain file name, fails naming the run} -body {
    set a [run deck a {say=ran}]
    set b [run deck b {say=ran}]
    file delete [file join [dict get $b dir] deck.sp]
    set c [dict replace $a name c dir [file join $scratch deck no_such_folder]]
    set d [dict replace $a name d deck >deck.sp]
    set r [stand_in [list $a $b $c $d] 2]
    list [dict exists $r a error] [dict get $r b error] [dict get $r c error] [dict get $r d error]
} -match glob -result {0 {run b: */deck/b/deck.sp: no such deck} {run c: */no_such_folder: no such folder} {run d: deck '>deck.sp' is not a plain file name}}

# --- One run ---

test runner-one-run {a run: ngspice -b DECK in its folder, stdout and stderr in run.log, OMP_NUM_THREADS 1, this process's folder and environment kept} -body {
    set a [run one a {echo "pwd $PWD"; echo "args $*"; echo "omp $OMP_NUM_THREADS"; echo "to stderr" >&2}]
    set here [pwd]
    set omp [array get env OMP_NUM_THREADS]
    set r [stand_in [list $a] 1 run_all]
    set log [slurp [dict get $r a log]]
    list [dict keys [dict get $r a]] [expr {[dict get $r a log] eq [file join [dict get $a dir] run.log]}] \
        [expr {"pwd [dict get $a dir]" in [split $log \n]}] [regexp -line {^args -b deck.sp$} $log] \
        [regexp -line {^omp 1$} $log] [regexp -line {^to stderr$} $log] \
        [expr {[pwd] eq $here}] [expr {[array get env OMP_NUM_THREADS] eq $omp}] \
        [own_cpu [dict get $r a]] [expr {[dict get $r a wall] >= 0}]
} -result {{dir log cpu wall} 1 1 1 1 1 1 1 ok 1}

test runner-spiceinit-written {a run without a .spiceinit gets one of one thread} -body {
    set a [run spiceinit a {}]
    stand_in [list $a] 1 run_all
    slurp [file join [dict get $a dir] .spiceinit]
} -result "set num_threads=1\n"

test runner-spiceinit-kept {a .spiceinit of one thread with other lines is kept as it is} -body {
    set a [run spiceinit_kept a {}]
    set text "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    spill [file join [dict get $a dir] .spiceinit] $text
    stand_in [list $a] 1 run_all
    expr {[slurp [file join [dict get $a dir] .spiceinit]] eq $text}
} -result 1

test runner-spiceinit-threads {a .spiceinit of 4 threads, of 1 then 4, or of none fails, naming the run; the run does not start} -body {
    set runs {}
    foreach name {four one_then_four none} text {"set num_threads=4\n" "set num_threads=1\nset num_threads=4\n" "set ngbehavior=hsa\n"} {
        set run [run spiceinit_bad $name {say=ran}]
        spill [file join [dict get $run dir] .spiceinit] $text
        lappend runs $run
    }
    set r [stand_in $runs 3]
    list {*}[lmap name {four one_then_four none} {dict get $r $name error}] \
        [llength [glob -nocomplain [file join $scratch spiceinit_bad * run.log]]]
} -match glob -result {{run four: */four/.spiceinit does not hold 'set num_threads=1' alone*} {run one_then_four: *does not hold*} {run none: *does not hold*} 0}

# --- Failures ---

test runner-no-ngspice {without ngspice on PATH every run fails to start, each named, in the runs' order} -body {
    set runs [list [run none b {}] [run none a {}]]
    list [with_path $empty {failure {lumtas::runner::run_all $runs 1}}] \
        [dict get [with_path $empty {lumtas::runner::outcomes $runs 2}] a error]
} -result {{{LUMTAS RUNNER RUN} {run b: cannot start ngspice: not on PATH
run a: cannot start ngspice: not on PATH}} {run a: cannot start ngspice: not on PATH}}

test runner-exit-status {a non-zero exit fails, naming every such run and its log; a run that passed is not named} -body {
    set runs [list [run exit fails_3 {status=3}] [run exit passes {}] [run exit fails_1 {status=1}]]
    failure {stand_in $runs 2 run_all}
} -match glob -result "{LUMTAS RUNNER RUN} {run fails_3: ngspice exited with status 3: see */exit/fails_3/run.log\nrun fails_1: ngspice exited with status 1: see */exit/fails_1/run.log}"

test runner-killed {a run killed by a signal fails, naming the run and the signal} -body {
    dict get [stand_in [list [run killed a {kill=1}]] 1] a error
} -match glob -result {run a: ngspice was killed (SIGKILL): see */killed/a/run.log}

test runner-no-output {a run that exits 0 and prints nothing passes here, with an empty run.log: its reader judges it} -body {
    set r [stand_in [list [run quiet a {quiet=1}]] 1 run_all]
    list [dict keys [dict get $r a]] [file size [dict get $r a log]] [expr {[dict get $r a cpu] >= 0}]
} -result {{dir log cpu wall} 0 1}

# --- Several runs ---

test runner-together {three runs of unequal CPU ending together: each charged its own CPU time} -body {
    set barrier [file join $scratch together barrier]
    file delete -force $barrier
    file mkdir $barrier
    set runs {}
    foreach name {mid long short} loops {80000 150000 40000} {
        lappend runs [run together $name "loops=$loops; barrier=$barrier; together=3"]
    }
    set r [stand_in $runs 3 run_all]
    list [dict keys $r] {*}[lmap name {mid long short} {own_cpu [dict get $r $name]}]
} -result {{mid long short} ok ok ok}

# Two runs of unequal length at once, listed in $order: the marks' order of ends, the results'
# keys, each one's CPU against its own, and long's CPU above short's.
proc unequal {group order} {
    set marks [file join $::scratch $group marks]
    file mkdir [file dirname $marks]
    file delete $marks
    set decks {long 150000 short 10000}
    set runs [lmap name $order {run $group $name "loops=[dict get $decks $name]; mark=$marks"}]
    set r [stand_in $runs 2 run_all]
    list [lmap mark [marks $marks] {if {[lindex $mark 0] eq "end"} {lindex $mark 1} else continue}] \
        [dict keys $r] [own_cpu [dict get $r long]] [own_cpu [dict get $r short]] \
        [expr {[dict get $r long cpu] > [dict get $r short cpu]}]
}

test runner-unequal-first-last {a long run listed first ends last} -body {
    unequal unequal_long_first {long short}
} -result {{short long} {long short} ok ok 1}

test runner-unequal-first-first {a short run listed first ends first} -body {
    unequal unequal_short_first {short long}
} -result {{short long} {short long} ok ok 1}

test runner-unequal-failures {two failing runs of unequal length are named in the runs' order, either way round} -body {
    lmap order {{long short} {short long}} {
        set runs [lmap name $order {
            run unequal_failures $name [dict get {long "loops=150000; status=5" short "status=4"} $name]
        }]
        regsub -all {: see [^\n]*} [lindex [failure {stand_in $runs 2 run_all}] 1] {} message
        set message
    }
} -result {{run long: ngspice exited with status 5
run short: ngspice exited with status 4} {run short: ngspice exited with status 4
run long: ngspice exited with status 5}}

test runner-jobs-limit {three runs at 2 at once: two are in flight together, never three} -body {
    # The barrier holds each run until two have reached it: it passes only when two run at once.
    set barrier [file join $scratch limit barrier]
    set marks [file join $scratch limit marks]
    file delete -force $barrier $marks
    file mkdir $barrier
    set runs [lmap name {a b c} {run limit $name "loops=20000; barrier=$barrier; together=2; mark=$marks"}]
    set r [stand_in $runs 2 run_all]
    list [dict keys $r] [most_at_once [marks $marks]] [llength [marks $marks]]
} -result {{a b c} 2 6}

test runner-jobs-one {three runs at 1 at once: each ends before the next starts, in the runs' order} -body {
    set marks [file join $scratch one_at_once marks]
    file mkdir [file dirname $marks]
    file delete $marks
    set runs [lmap name {c a b} {run one_at_once $name "loops=5000; mark=$marks"}]
    stand_in $runs 1 run_all
    marks $marks
} -result {{start c} {end c} {start a} {end a} {start b} {end b}}

file delete -force $scratch
cleanupTests
