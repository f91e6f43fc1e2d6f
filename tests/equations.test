# Equation layer, against hand calculations and the ideal core bench

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib lumtas equations.tcl]
source [file join $root benches ideal core.tcl]
namespace import lumtas::equations::*

# Use case 2, the operating point in section 3 of the TDA paper, in the order of the paper-form
# procs' arguments. I_hi = I_B01 + I_B03 = 321.3 uA.
set P {V_Href 0.7 C 1e-12 t_off 640e-12 I_B01 94e-6 I_B02 19.6e-6 I_B03 227.3e-6}
dict with P {}
set I_hi [expr {$I_B01 + $I_B03}]

# "ok" when $value is within $tolerance of $expected (absolute), else both figures.
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "[format %.6g $value], expected [format %.6g $expected] +- [format %.3g $tolerance]"
}

# "ok" when $value is within $fraction of $expected (relative), else both
# figures and the difference in %.
proc within {value expected fraction} {
    set difference [expr {($value - $expected) / $expected}]
    if {abs($difference) <= $fraction} {
        return ok
    }
    return [format "%.6g against %.6g: %+.3f %%" $value $expected [expr {100.0 * $difference}]]
}

# The message of an error, or a note that there was none.
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted: $message"
}

# --- Use case 2 by hand ---

test opoint-gain {gain at the paper's point: 16.39} -body {
    # (94 + 227.3) uA / 19.6 uA = 321.3/19.6 = 16.393
    near [gain $I_B01 $I_B02 $I_B03] 16.39 0.01
} -result ok

test opoint-limit {dt_in_max at the paper's point: 1.539 ns} -body {
    # 0.7 V x 1 pF / 321.3 uA - 0.64 ns = 0.7 pC/321.3 uA - 0.64 ns
    #   = 2.1786 ns - 0.64 ns = 1.5386 ns
    near [dt_in_max $V_Href $C $I_B01 $I_B03 $t_off] 1.539e-9 1e-12
} -result ok

test opoint-tmsus {t_msus at the paper's point: 25.86 ns} -body {
    # (0.7 pC - (321.3 - 19.6) uA x 0.64 ns)/19.6 uA
    #   = (0.7 pC - 301.7 uA x 0.64 ns)/19.6 uA = (0.7 - 0.1931) pC/19.6 uA = 25.86 ns
    near [t_msus $V_Href $C $I_B01 $I_B02 $I_B03 $t_off] 25.86e-9 0.01e-9
} -result ok

test opoint-tmin {t_min at the paper's point: 51.7 ns} -body {
    # 2 (0.7 pC - 301.7 uA x 0.64 ns)/19.6 uA = 2 x 25.86 ns = 51.73 ns
    near [t_min $V_Href $C $I_B01 $I_B02 $I_B03 $t_off] 51.7e-9 0.1e-9
} -result ok

test opoint-fmax {f_max at the paper's point: 19.33 MHz} -body {
    # 1/51.73 ns = 19.33 MHz
    near [f_max $V_Href $C $I_B01 $I_B02 $I_B03 $t_off] 19.33e6 0.01e6
} -result ok

test opoint-code16-no-ib01 {code 16 has I_B01 = 0: gain 16 from I_B03 alone} -body {
    # 16 units of 10 uA over 1 unit: 160/10 = 16
    near [gain 0 10e-6 160e-6] 16.0 1e-12
} -result ok

# --- The design's model ---

test model-gain-reduces {model_gain at C_c = 0 is eqs. 3 and 6} -body {
    near [model_gain $I_hi $I_B02 $C 0] [gain $I_B01 $I_B02 $I_B03] 1e-12
} -result ok

test model-limit-reduces {model_dt_in_max at C_c = 0 is eq. 8} -body {
    near [model_dt_in_max $V_Href $C 0 $I_hi $t_off] [dt_in_max $V_Href $C $I_B01 $I_B03 $t_off] 1e-21
} -result ok

test model-tmsus-reduces {model_t_msus at t_d = 0 is eq. 10} -body {
    near [model_t_msus $V_Href $C $I_hi $I_B02 $t_off 0] [t_msus $V_Href $C $I_B01 $I_B02 $I_B03 $t_off] 1e-21
} -result ok

test model-held-reduces {the held forms at C_c = 0 are eqs. 3, 6 and 8} -body {
    list [near [model_gain_held $I_hi $I_B02 $C 0] [gain $I_B01 $I_B02 $I_B03] 1e-12] \
        [near [model_dt_in_max_held $V_Href $C 0 $I_hi $t_off] [dt_in_max $V_Href $C $I_B01 $I_B03 $t_off] 1e-21]
} -result {ok ok}

test model-gain-dr4 {C_c = 50 fF, C = 0.5 pF, code 16: G = 14.55, -9.1 % (DR4)} -body {
    # 16 x 0.5 pF/(0.5 + 0.05) pF = 16 x 0.9091 = 14.545
    set G [model_gain 16e-6 1e-6 0.5e-12 50e-15]
    list [near $G 14.55 0.01] [near [expr {100.0 * ($G - 16) / 16}] -9.1 0.05]
} -result {ok ok}

test model-gain-held-dr4 {the same with the held node shorted (D3): G = 15.87, -0.83 %} -body {
    # 16 x 0.5 x (0.5 + 0.1)/(0.5 + 0.05)^2 = 16 x 0.3/0.3025 = 16 x 0.99174 = 15.868
    set G [model_gain_held 16e-6 1e-6 0.5e-12 50e-15]
    list [near $G 15.87 0.01] [near [expr {100.0 * ($G - 16) / 16}] -0.83 0.01]
} -result {ok ok}

test model-limit-cc {model_dt_in_max at C_c = 50 fF, C = 1 pF: 1.612 ns} -body {
    # (1 + 0.1)/(1 + 0.05) x 1.5386 ns = 1.0476 x 1.5386 ns = 1.6119 ns
    near [model_dt_in_max $V_Href $C 50e-15 $I_hi $t_off] 1.6119e-9 0.1e-12
} -result ok

test model-limit-held-cc {model_dt_in_max_held at C_c = 50 fF, C = 1 pF: 1.616 ns} -body {
    # (1 + 0.05)/1 x 1.5386 ns = 1.6156 ns
    near [model_dt_in_max_held $V_Href $C 50e-15 $I_hi $t_off] 1.6156e-9 0.1e-12
} -result ok

test model-tmsus-td {model_t_msus adds t_d: 1.5 ns + 25.86 ns} -body {
    near [model_t_msus $V_Href $C $I_hi $I_B02 $t_off 1.5e-9] 27.363e-9 0.001e-9
} -result ok

# --- Argument errors: each bad argument fails, naming it ---
#
# For each proc: its arguments at the paper's point, and each argument's rule
# (positive: 0 fails; nonnegative: 0 passes and -1e-18 fails; sum: I_B01 and
# I_B03, each may be 0 but not both).

set good {
    gain            {I_B01 94e-6 I_B02 19.6e-6 I_B03 227.3e-6}
    dt_in_max       {V_Href 0.7 C 1e-12 I_B01 94e-6 I_B03 227.3e-6 t_off 640e-12}
    t_msus          {V_Href 0.7 C 1e-12 I_B01 94e-6 I_B02 19.6e-6 I_B03 227.3e-6 t_off 640e-12}
    t_min           {V_Href 0.7 C 1e-12 I_B01 94e-6 I_B02 19.6e-6 I_B03 227.3e-6 t_off 640e-12}
    f_max           {V_Href 0.7 C 1e-12 I_B01 94e-6 I_B02 19.6e-6 I_B03 227.3e-6 t_off 640e-12}
    model_gain      {I_hi 321.3e-6 I_lo 19.6e-6 C 1e-12 C_c 50e-15}
    model_dt_in_max {V_Href 0.7 C 1e-12 C_c 50e-15 I_hi 321.3e-6 t_off 640e-12}
    model_t_msus    {V_Href 0.7 C 1e-12 I_hi 321.3e-6 I_lo 19.6e-6 t_off 640e-12 t_d 1e-9}
    model_gain_held {I_hi 321.3e-6 I_lo 19.6e-6 C 1e-12 C_c 50e-15}
    model_dt_in_max_held {V_Href 0.7 C 1e-12 C_c 50e-15 I_hi 321.3e-6 t_off 640e-12}
}
set rules {V_Href positive C positive t_off positive I_B02 positive I_hi positive
    I_lo positive C_c nonnegative t_d nonnegative I_B01 sum I_B03 sum}

# The proc called with one argument replaced.
proc call {name arguments argument value} {
    dict set arguments $argument $value
    lumtas::equations::$name {*}[dict values $arguments]
}

dict for {name arguments} $good {
    test args-$name-good "$name takes the paper's point" -body {
        expr {[lumtas::equations::$name {*}[dict values $arguments]] > 0}
    } -result 1
    foreach argument [dict keys $arguments] {
        set rule [dict get $rules $argument]
        test args-$name-$argument-text "$name: $argument not a number" -body {
            refusal {call $name $arguments $argument 1p}
        } -match glob -result "$argument is '1p', not a finite number*"
        test args-$name-$argument-nan "$name: $argument NaN" -body {
            refusal {call $name $arguments $argument NaN}
        } -match glob -result "$argument is 'NaN', not a finite number*"
        test args-$name-$argument-negative "$name: $argument negative" -body {
            refusal {call $name $arguments $argument -1e-18}
        } -match glob -result "$argument is -1e-18 *"
        switch -- $rule {
            positive {
                test args-$name-$argument-zero "$name: $argument zero" -body {
                    refusal {call $name $arguments $argument 0}
                } -match glob -result "$argument is 0 *: it must be positive"
            }
            nonnegative {
                test args-$name-$argument-zero "$name: $argument zero is taken" -body {
                    expr {[call $name $arguments $argument 0] > 0}
                } -result 1
            }
            sum {
                test args-$name-$argument-zero "$name: $argument zero is taken" -body {
                    expr {[call $name $arguments $argument 0] != 0}
                } -result 1
                if {$argument eq "I_B01"} {
                    test args-$name-ib01-ib03-zero "$name: I_B01 and I_B03 both zero" -body {
                        refusal {call $name [dict replace $arguments I_B01 0] I_B03 0}
                    } -match glob -result "I_B01 + I_B03 is 0 A*"
                }
            }
        }
    }
}

test args-fmax-no-period {f_max with V_Href C too small for t_off: no rate} -body {
    # (0.1 pC - 301.7 uA x 0.64 ns) < 0
    refusal {f_max 0.1 1e-12 94e-6 19.6e-6 227.3e-6 640e-12}
} -match glob -result "t_MIN is -* s: no input rate*"

# --- The figures of an ideal-core log (benches/ideal/core.tcl) ---

proc fixture {name} {
    lumtas::idealcore::read_file [file join $::here cases ideal $name.txt]
}

# The log's text with one measure's value replaced.
proc edited {text name value} {
    if {![regsub -line -nocase "^(\\s*$name\\s*=\\s*)\\S+" $text "\\1$value" text]} {
        error "no measure $name to edit"
    }
    return $text
}

proc log_figures {text} {
    lumtas::idealcore::figures $text log.txt
}

test log-clean {the figures of a real log at dt = 130 ps} -body {
    set f [log_figures [fixture core_130ps]]
    # (35.99286 - 33.86179) ns / 0.13 ns; 0.13 ns + (0.7 - 0.2474009) V / (321.3 uA / 1 pF);
    # 35.99286 ns - 10.13 ns
    list [near [dict get $f G_sim] 16.3929 0.0001] [near [dict get $f limit_sim] 1.53865e-9 0.01e-12] \
        [near [dict get $f t_msus_sim] 25.86286e-9 0.01e-12]
} -result {ok ok ok}

test log-missing-measure {a log without t4 fails} -body {
    refusal {log_figures [fixture core_no_t4]}
} -result "log.txt: measure t4 is missing"

test log-garbled-number {a log with a garbled t3 fails} -body {
    refusal {log_figures [fixture core_t3_garbled]}
} -result "log.txt: measure t3 is not a number: '3.38617884O9e-08'"

test log-failed-measure {a real log whose t3 and t4 failed fails on t3} -body {
    refusal {log_figures [fixture core_t3_t4_failed]}
} -match glob -result "log.txt: measure t3 failed: Error: measure  t3  when(WHEN) : out of interval"

test log-repeated-measure {a measure printed twice fails} -body {
    set text [fixture core_130ps]
    refusal {log_figures [string map [list "v_href   " "v_href   =  0.7\nv_href   "] $text]}
} -result "log.txt: measure v_href is printed 2 times"

test log-empty {an empty log fails on its first measure} -body {
    refusal {log_figures ""}
} -result "log.txt: measure t3 is missing"

test log-nan {a measure printed as nan fails} -body {
    refusal {log_figures [edited [fixture core_130ps] v1_t2 nan]}
} -result "log.txt: measure v1_t2 is not a number: 'nan'"

test log-t4-at-t3 {t4 equal to t3 fails} -body {
    refusal {log_figures [edited [fixture core_130ps] t4 3.3861788479e-08]}
} -match glob -result "log.txt: X02 crosses V_Href at * s, not after X01 at * s"

test log-t4-just-after-t3 {t4 1 fs after t3 is taken} -body {
    # G_sim = 1 fs / 130 ps
    near [dict get [log_figures [edited [fixture core_130ps] t4 3.3861789479e-08]] G_sim] [expr {1e-15 / 130e-12}] 1e-12
} -result ok

test log-dt-zero {IN02 rising with IN01 fails} -body {
    refusal {log_figures [edited [fixture core_130ps] tin02 1.0e-08]}
} -match glob -result "log.txt: IN02 rises at * s, not after IN01 at * s"

test log-dt-just-positive {IN02 1 fs after IN01 is taken} -body {
    dict exists [log_figures [edited [fixture core_130ps] tin02 1.0000001e-08]] G_sim
} -result 1

test log-current-zero {a deck that printed I_hi = 0 fails} -body {
    refusal {log_figures [edited [fixture core_130ps] i_hi 0.0]}
} -result "log.txt: measure i_hi is 0.0, not positive"

# --- The driver, with ngspice replaced or taken away ---

close [file tempfile probe]
set scratch [file join [file dirname $probe] lumtas_equations_[pid]]
file delete $probe
file mkdir $scratch

# Runs lumtas::idealcore::run in the scratch folder with PATH set to $path.
proc run_with_path {path changes} {
    global env
    set saved $env(PATH)
    set env(PATH) $path
    try {
        return [refusal {lumtas::idealcore::run $changes $::scratch}]
    } finally {
        set env(PATH) $saved
    }
}

# A folder holding an executable ngspice that runs $body (sh).
proc fake_ngspice {name body} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set path [file join $dir ngspice]
    lumtas::idealcore::write_file $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $dir
}

test run-no-ngspice {no ngspice on PATH fails} -body {
    file mkdir [file join $scratch empty]
    run_with_path [file join $scratch empty] {}
} -result "ngspice is not on PATH"

test run-ngspice-exit {ngspice exiting with status 1 fails} -body {
    run_with_path [fake_ngspice exit1 {echo "fatal error"; exit 1}] {}
} -match glob -result "ngspice exited with status 1: see *run.log"

test run-ngspice-no-measures {an ngspice that prints no measures fails} -body {
    run_with_path [fake_ngspice silent {echo "Circuit: nothing"}] {}
} -match glob -result "*run.log: measure t3 is missing"

test run-log-read {an ngspice that prints the 130 ps log gives its figures} -body {
    set log [file join $here cases ideal core_130ps.txt]
    set answer [run_with_path [fake_ngspice cat130 "'[auto_execok cat]' '$log'"] {dt 130e-12}]
    near [dict get [string range $answer [string length "accepted: "] end] G_sim] 16.3929 0.0001
} -result ok

test run-dt-other {a run whose dt is not the one asked for fails} -body {
    set log [file join $here cases ideal core_130ps.txt]
    run_with_path [fake_ngspice cat130 "'[auto_execok cat]' '$log'"] {dt 131e-12}
} -match glob -result "*run.log: dt is 1.3e-10 s in the run, 1.31e-10 s in the deck"

test run-unknown-parameter {a parameter the deck does not have fails} -body {
    refusal {lumtas::idealcore::run {I_hi 1e-3} $scratch}
} -match glob -result "core.sp has no parameter 'I_hi'*"

test run-spice-suffix {a value with a SPICE suffix fails: SI numbers only} -body {
    refusal {lumtas::idealcore::run {dt 130p} $scratch}
} -result "parameter dt is '130p', not a plain number in SI units"

test run-dt-zero {dt = 0 fails: IN01 must lead} -body {
    refusal {lumtas::idealcore::run {dt 0} $scratch}
} -result "dt is 0.0 s: IN01 must lead (dt > 0)"

test run-hold-short {hold_short other than 0 or 1 fails} -body {
    refusal {lumtas::idealcore::run {hold_short 0.5} $scratch}
} -result "parameter hold_short is 0.5: 1 (shorted to VSS) or 0 (floating)"

test run-folder {the run folder is named from the parameters changed, in the deck's order} -body {
    set text [lumtas::idealcore::read_file $lumtas::idealcore::template]
    list [file tail [lumtas::idealcore::folder top $text {}]] \
        [file tail [lumtas::idealcore::folder top $text {dt 1.57e-9 Cc 50e-15}]]
} -result {core core_Cc=5e-14_dt=1.57e-09}

# --- Second simulation: the ideal core against the equations ---
#
# Each run in its own folder under build/ideal, named from its parameters;
# each run once in this file. With ngspice missing these fail.

set sims {}
proc sim {changes} {
    global sims
    if {![dict exists $sims $changes]} {
        dict set sims $changes [lumtas::idealcore::run $changes]
    }
    dict get $sims $changes
}
proc simfig {changes name} {
    dict get [sim $changes] $name
}

set started [clock milliseconds]

# Fig. 15 of the paper: dt = 130 ps.
test opoint-sim-130ps-gain {dt = 130 ps: G_sim within 1 % of gain} -body {
    within [simfig {dt 130e-12} G_sim] [gain $I_B01 $I_B02 $I_B03] 0.01
} -result ok
test opoint-sim-130ps-limit {dt = 130 ps: limit_sim within 1 % of dt_in_max} -body {
    within [simfig {dt 130e-12} limit_sim] [dt_in_max $V_Href $C $I_B01 $I_B03 $t_off] 0.01
} -result ok
test opoint-sim-130ps-tmsus {dt = 130 ps: t_msus_sim within 1 % of t_msus} -body {
    within [simfig {dt 130e-12} t_msus_sim] [t_msus $V_Href $C $I_B01 $I_B02 $I_B03 $t_off] 0.01
} -result ok

# Inside the range, 39 ps short of dt_in_max: the gain holds.
test opoint-sim-1500ps-gain {dt = 1.50 ns: G_sim within 1 % of gain} -body {
    within [simfig {dt 1.5e-9} G_sim] [gain $I_B01 $I_B02 $I_B03] 0.01
} -result ok

# Fig. 16 of the paper: dt = 1.57 ns, 31 ps past dt_in_max = 1.539 ns (the
# paper prints 1575 ps). X01 reaches V_Href at t0 + V_Href C / I_hi =
# t0 + 2.179 ns, before t2 = t0 + 2.21 ns, so t3 comes early and the gain
# falls: G_sim = (dt + t_msus - V_Href C / I_hi) / dt
#   = (1.57 + 25.863 - 2.179) ns / 1.57 ns = 16.09, 1.9 % under 16.39.
# limit_sim and t_msus_sim do not depend on it.
test opoint-sim-1570ps-limit {dt = 1.57 ns: limit_sim within 1 % of dt_in_max} -body {
    within [simfig {dt 1.57e-9} limit_sim] [dt_in_max $V_Href $C $I_B01 $I_B03 $t_off] 0.01
} -result ok
test opoint-sim-1570ps-tmsus {dt = 1.57 ns: t_msus_sim within 1 % of t_msus} -body {
    within [simfig {dt 1.57e-9} t_msus_sim] [t_msus $V_Href $C $I_B01 $I_B02 $I_B03 $t_off] 0.01
} -result ok
test opoint-sim-1570ps-gain-past-range {dt = 1.57 ns: G_sim as past the range, more than 1 % under gain} -body {
    set dt 1.57e-9
    set G [simfig [list dt $dt] G_sim]
    set past [expr {($dt + [t_msus $V_Href $C $I_B01 $I_B02 $I_B03 $t_off] - $V_Href * $C / $I_hi) / $dt}]
    list [within $G $past 0.001] [expr {$G < 0.99 * [gain $I_B01 $I_B02 $I_B03]}]
} -result {ok 1}

# C_c = 50 fF at C = 1 pF, the paper's currents, dt = 130 ps.
test opoint-sim-cc-floating {C_c = 50 fF, held node floating: G_sim within 1 % of model_gain} -body {
    within [simfig {Cc 50e-15 hold_short 0} G_sim] [model_gain $I_hi $I_B02 $C 50e-15] 0.01
} -result ok
test opoint-sim-cc-held {C_c = 50 fF, held node shorted (D3): G_sim within 1 % of model_gain_held} -body {
    within [simfig {Cc 50e-15 hold_short 1} G_sim] [model_gain_held $I_hi $I_B02 $C 50e-15] 0.01
} -result ok

# t_d = 1.5 ns: both nodes lose it, the gain holds, t_msus grows by it.
test opoint-sim-td-gain {t_d = 1.5 ns: G_sim within 1 % of gain} -body {
    within [simfig {td 1.5e-9} G_sim] [gain $I_B01 $I_B02 $I_B03] 0.01
} -result ok
test opoint-sim-td-tmsus {t_d = 1.5 ns: t_msus_sim within 1 % of model_t_msus} -body {
    within [simfig {td 1.5e-9} t_msus_sim] [model_t_msus $V_Href $C $I_hi $I_B02 $t_off 1.5e-9] 0.01
} -result ok

test opoint-sim-repeat {the same parameters give the same folder and the same figures} -body {
    set first [sim {dt 130e-12}]
    set again [lumtas::idealcore::run {dt 130e-12}]
    list [string equal [dict get $first dir] [dict get $again dir]] \
        [expr {[dict get $first G_sim] == [dict get $again G_sim]}]
} -result {1 1}

# The figures of the runs, for the record (tcltest -verbose or the log).
if {[llength [dict keys $sims]]} {
    puts [format "ideal core: %d ngspice runs in %.1f s" [expr {[dict size $sims] + 1}] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    dict for {changes f} $sims {
        puts [format "  %-28s G_sim %8.5f   limit_sim %8.5f ns   t_msus_sim %8.5f ns" $changes \
            [dict get $f G_sim] [expr {[dict get $f limit_sim] * 1e9}] [expr {[dict get $f t_msus_sim] * 1e9}]]
    }
}

file delete -force $scratch
cleanupTests
