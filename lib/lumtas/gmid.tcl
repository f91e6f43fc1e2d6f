# lumtas gmid: the gm/ID sweeps and their tables

package require Tcl 8.6
package require lumtas::files
package require lumtas::runner
package require lumtas::gmid::table
package provide lumtas::gmid 0.1

namespace eval lumtas::gmid {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable template [file join $root benches gmid sweep.sp]
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable corners {tt ss ff sf fs}
    # sweep plan in magnitudes (um, V, C)
    variable plan {
        W          10
        lengths    {0.5 0.8 1 2 4}
        temps      {-40 27 125}
        vds        1.65
        vgs_stop   3.6
        vgs_step   0.01
        vds_start  0.025
        vds_stop   3.6
        vds_step   0.025
        vgsd_start 1
        vgsd_stop  3
        vgsd_step  0.5
    }
    # wrdata vectors after the scale, and their names here
    variable vectors {v(g) v(d) id gm gds vdsat cgg vth}
    variable names {vg vd id gm gds vdsat cgg vth}
}

# Decks

proc lumtas::gmid::Write {path text} {
    lumtas::files::write $path $text
}

proc lumtas::gmid::Polarity {device} {
    switch -glob -- $device {
        nfet_* {return 1}
        pfet_* {return -1}
    }
    Fail DEVICE "unknown device '$device': nfet_... or pfet_..."
}

proc lumtas::gmid::Models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        Fail MODELS "PDK_ROOT is not set: the models are \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        Fail MODELS "$path: no such file (PDK_ROOT=$env(PDK_ROOT))"
    }
    return $path
}

# Tokens are replaced outside comment lines only, so a deck's comments may name them.
proc lumtas::gmid::Fill {path map} {
    set lines {}
    foreach line [split [Slurp $path] \n] {
        if {[string index $line 0] ne "*"} {
            set line [string map $map $line]
            if {[regexp {@[A-Z0-9_]+@} $line token]} {
                Fail DECK "$path: token $token has no value"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc lumtas::gmid::deck {device corner models} {
    variable template
    variable plan
    set s [Polarity $device]
    dict with plan {}
    Fill $template [list @MODELS@ $models @CORNER@ $corner @DEVICE@ sky130_fd_pr__$device \
        @W@ $W @L0@ [lindex $lengths 0] @LENGTHS@ $lengths @TEMPS@ $temps \
        @VDS@ [expr {$s * $vds}] \
        @VGS_STOP@ [expr {$s * $vgs_stop}] @VGS_STEP@ [expr {$s * $vgs_step}] \
        @VDS_START@ [expr {$s * $vds_start}] @VDS_STOP@ [expr {$s * $vds_stop}] \
        @VDS_STEP@ [expr {$s * $vds_step}] \
        @VGSD_START@ [expr {$s * $vgsd_start}] @VGSD_STOP@ [expr {$s * $vgsd_stop}] \
        @VGSD_STEP@ [expr {$s * $vgsd_step}]]
}

# Direct operating point
proc lumtas::gmid::operating_point {device corner temp L W vgs vds dir} {
    variable root
    set s [Polarity $device]
    foreach {name value unit} [list temperature $temp C L $L m W $W m VGS $vgs V VDS $vds V] {
        Number $name $value $unit
    }

    # Deck and run
    set models [Models]
    file mkdir $dir
    Write [file join $dir op.sp] [Fill [file join $root benches gmid op.sp] [list \
        @MODELS@ $models @CORNER@ $corner @DEVICE@ sky130_fd_pr__$device @TEMP@ $temp \
        @L@ [format %.9g [expr {$L * 1e6}]] @W@ [format %.9g [expr {$W * 1e6}]] \
        @VGS@ [format %.9g [expr {$s * $vgs}]] @VDS@ [format %.9g [expr {$s * $vds}]]]]
    Write [file join $dir .spiceinit] "set num_threads=1\n"
    set log [file join $dir op.log]
    set saved [pwd]
    cd $dir
    try {
        exec ngspice -b op.sp >& op.log
    } trap {POSIX ENOENT} {} {
        Fail RUN "$dir: ngspice is not on PATH"
    } trap CHILDSTATUS {- options} {
        Fail RUN "$dir: ngspice exited with status [lindex [dict get $options -errorcode] 2]: see $log"
    } finally {
        cd $saved
    }

    # Printed values
    set text [Slurp $log]
    if {![regexp -line {^gmid op done$} $text]} {
        Fail OUTPUT "$log: the deck did not reach its end (no 'gmid op done')"
    }
    set point {}
    foreach name {id gm gds vdsat vth cgg} {
        set pattern [format {^@m\.xm1\.msky130_fd_pr__%s\[%s\] = (\S+)\s*$} $device $name]
        if {![regexp -line $pattern $text -> word]} {
            Fail OUTPUT "$log: no value of $name"
        }
        if {![Finite $word]} {
            Fail OUTPUT "$log: $name is '$word', not a number"
        }
        dict set point $name [expr {abs($word)}]
    }
    dict set point id_w [expr {[dict get $point id] / $W}]
    return $point
}

# Reading a run

proc lumtas::gmid::Count {a b step} {
    return [expr {int(round(($b - $a) / $step)) + 1}]
}

proc lumtas::gmid::Wrdata {run path device polarity} {
    variable vectors
    variable names
    if {![file isfile $path]} {
        Fail OUTPUT "run $run: [file tail $path]: missing (see [file join [file dirname $path] run.log])"
    }
    set model m.xm1.msky130_fd_pr__$device
    set expected [list v-sweep]
    foreach name $vectors {
        if {[string match v(*) $name]} {
            lappend expected $name
        } else {
            lappend expected @$model\[$name\]
        }
    }

    set rows {}
    set number 0
    foreach line [split [Slurp $path] \n] {
        incr number
        set where "run $run: [file tail $path]:$number"
        if {[string trim $line] eq ""} continue
        if {$number == 1} {
            if {[regexp -all -inline {\S+} $line] ne $expected} {
                Fail OUTPUT "$where: header is '[string trim $line]', expected '$expected'"
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $expected]} {
            Fail OUTPUT "$where: [llength $words] words, expected [llength $expected]: '[string trim $line]'"
        }
        set values {}
        foreach word [lrange $words 1 end] vector $vectors name $names {
            if {![Finite $word]} {
                Fail OUTPUT "$where: $vector is '$word', not a number"
            }
            lappend values $name $word
        }
        dict with values {
            if {!($id > 0) || !($gm > 0)} {
                Fail OUTPUT "$where: ID is $id A and gm $gm S: both must be positive"
            }
            lappend rows [dict create vgs [expr {$polarity * $vg + 0.0}] vds [expr {$polarity * $vd + 0.0}] \
                id $id gm $gm gds [expr {abs($gds)}] vdsat [expr {abs($vdsat)}] \
                cgg [expr {abs($cgg)}] vth [expr {abs($vth)}]]
        }
    }
    if {$number == 0 || ![llength $rows]} {
        Fail OUTPUT "run $run: [file tail $path]: no points"
    }
    return $rows
}

proc lumtas::gmid::read_run {run dir device} {
    variable plan
    dict with plan {}
    set polarity [Polarity $device]
    set log [file join $dir run.log]
    set text [Slurp $log]
    if {![regexp -line {^gmid sweep done$} $text]} {
        Fail OUTPUT "run $run: $log: the deck did not reach its end (no 'gmid sweep done')"
    }
    if {[regexp -line -nocase {^\s*error\M.*$} $text line]} {
        Fail OUTPUT "run $run: $log: [string trim $line]"
    }

    # Every planned file, count and voltage
    set w [expr {$W * 1e-6}]
    set nvgs [Count 0 $vgs_stop $vgs_step]
    set nvds [Count $vds_start $vds_stop $vds_step]
    set nvgsd [Count $vgsd_start $vgsd_stop $vgsd_step]
    set lines {}
    foreach t $temps {
        foreach l $lengths {
            foreach sweep {vgs vds} {
                set file [file join $dir ${sweep}_t${t}_l${l}.txt]
                set rows [Wrdata $run $file $device $polarity]
                set count [expr {$sweep eq "vgs" ? $nvgs : $nvds * $nvgsd}]
                if {[llength $rows] != $count} {
                    Fail OUTPUT "run $run: [file tail $file]: [llength $rows] points, the plan has $count"
                }
                set k 0
                foreach row $rows {
                    lassign [dict values $row] g d id gm gds vdsat cgg vth
                    if {$sweep eq "vgs"} {
                        set want_g [expr {$k * $vgs_step}]
                        set want_d $vds
                    } else {
                        set want_g [expr {$vgsd_start + ($k / $nvds) * $vgsd_step}]
                        set want_d [expr {$vds_start + ($k % $nvds) * $vds_step}]
                    }
                    if {abs($g - $want_g) > 1e-6 || abs($d - $want_d) > 1e-6} {
                        Fail OUTPUT "run $run: [file tail $file]: point [expr {$k + 1}] is at VGS $g V, VDS $d V; the plan's is VGS $want_g V, VDS $want_d V"
                    }
                    lappend lines [format %s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g \
                        $sweep $t $l $d $g [expr {$id / $w}] [expr {$gm / $id}] [expr {$gds / $id}] \
                        $vdsat [expr {$cgg / $w}] $vth]
                    incr k
                }
            }
        }
    }
    return $lines
}

# Writing a table

proc lumtas::gmid::Table {device corner models command lines} {
    variable plan
    variable columns
    dict with plan {}
    set head [list \
        "# gm/ID table: sky130_fd_pr__$device, corner $corner, W = $W um, nf = 1; magnitudes" \
        "# made by `$command` (lib/lumtas/gmid.tcl, deck benches/gmid/sweep.sp), models [Relative $models] $corner" \
        "# sweep vgs: VGS 0 to $vgs_stop V by $vgs_step V at VDS $vds V; sweep vds: VDS $vds_start to $vds_stop V by $vds_step V at VGS $vgsd_start to $vgsd_stop V by $vgsd_step V" \
        "# temperatures $temps C; lengths $lengths um; source and bulk tied" \
        [join [dict keys $columns] ,]]
    return [join [concat $head $lines] \n]\n
}

proc lumtas::gmid::Shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc lumtas::gmid::Relative {path} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set top [file normalize $env(PDK_ROOT)]
        if {[string first $top/ [file normalize $path]] == 0} {
            return "\$PDK_ROOT/[string range [file normalize $path] [string length $top/] end]"
        }
    }
    return $path
}

# Runs side by side

proc lumtas::gmid::run_all {runs jobs out models} {
    # Decks
    set unprepared {}
    set prepared {}
    foreach entry $runs {
        lassign $entry run device corner
        set dir [file join $out runs $run]
        if {[catch {
            file delete -force $dir
            file mkdir $dir
            Write [file join $dir sweep.sp] [deck $device $corner $models]
        } message]} {
            dict set unprepared $run [dict create dir $dir error "run $run: $message"]
        } else {
            lappend prepared [dict create name $run dir $dir deck sweep.sp]
        }
    }

    # Runs, then each one read
    set outcomes [lumtas::runner::outcomes $prepared $jobs]
    set results {}
    foreach entry $runs {
        lassign $entry run device
        if {[dict exists $unprepared $run]} {
            dict set results $run [dict get $unprepared $run]
            continue
        }
        set result [dict remove [dict get $outcomes $run] log]
        if {![dict exists $result error]} {
            if {[catch {read_run $run [dict get $result dir] $device} lines]} {
                dict set result error $lines
            } else {
                dict set result lines $lines
            }
        }
        dict set results $run $result
    }
    return $results
}

# Command

proc lumtas::gmid::main {argv} {
    variable root
    variable devices
    variable corners
    set usage "usage: lumtas gmid \[--jobs N\] \[--out DIR\]"
    set jobs ""
    set out [file join $root build gmid]
    set command [string trim "lumtas gmid $argv"]
    try {
        # Options
        while {[llength $argv]} {
            set argv [lassign $argv option]
            if {$option ni {--jobs --out} || ![llength $argv]} {
                Fail USAGE $usage
            }
            set argv [lassign $argv value]
            switch -- $option {
                --jobs {set jobs $value}
                --out {set out $value}
            }
        }
        set jobs [lumtas::runner::jobs $jobs]

        # Runs
        set models [Models]
        set version [lumtas::runner::ngspice_version]
        # Old tables go first, so a failed run never leaves a stale one behind.
        set runs {}
        foreach device $devices {
            foreach corner $corners {
                lappend runs [list ${device}_$corner $device $corner]
                file delete [file join $out ${device}_$corner.csv]
            }
        }
        file mkdir $out
        file delete [file join $out stamp.txt]
        set start [clock milliseconds]
        set results [run_all $runs $jobs $out $models]
        set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    } on error {message} {
        puts stderr "lumtas gmid: $message"
        return 1
    }

    # Tables and stamp
    set failed 0
    set cpu 0.0
    set stamp [list "# gm/ID tables: the stamp" \
        "command  $command" \
        "finished [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}]" \
        "ngspice  $version" \
        "models   [Relative $models]" \
        "jobs     $jobs" \
        [format "%-22s %8s %8s  %s" run cpu_s wall_s table]]
    foreach entry $runs {
        lassign $entry run device corner
        set result [dict get $results $run]
        if {[dict exists $result error]} {
            incr failed
            puts [format "%-22s FAILED: %s" $run [dict get $result error]]
            lappend stamp [format "%-22s FAILED" $run]
            continue
        }
        set table [file join $out $run.csv]
        if {[catch {Write $table [Table $device $corner $models $command [dict get $result lines]]} message]} {
            incr failed
            puts [format "%-22s FAILED: run %s: %s" $run $run $message]
            lappend stamp [format "%-22s FAILED" $run]
            continue
        }
        set cpu [expr {$cpu + [dict get $result cpu]}]
        puts [format "%-22s cpu %6.2f s   wall %6.2f s   %s" $run [dict get $result cpu] [dict get $result wall] [Shown $table]]
        lappend stamp [format "%-22s %8.2f %8.2f  %s" $run [dict get $result cpu] [dict get $result wall] [file tail $table]]
    }
    puts [format "%-22s cpu %6.2f s   wall %6.2f s   (%d runs, %d at once, %d failed)" total $cpu $wall [llength $runs] $jobs $failed]
    lappend stamp [format "%-22s %8.2f %8.2f  (wall of all runs, %d at once; %d failed)" total $cpu $wall $jobs $failed]
    if {[catch {Write [file join $out stamp.txt] [join $stamp \n]\n} message]} {
        puts stderr "lumtas gmid: $message"
        return 1
    }
    return [expr {$failed ? 1 : 0}]
}
