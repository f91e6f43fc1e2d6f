# lumtas mismatch: fixed-seed pair Monte Carlo and its Pelgrom fits

package require Tcl 8.6
package require lumtas::files
package require lumtas::runner
package require lumtas::mismatch::stats
package require lumtas::mismatch::log
package require lumtas::mismatch::table
package provide lumtas::mismatch 0.1

namespace eval lumtas::mismatch {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable template [file join $root benches mismatch pairs.sp]

    # The pfet's |VGS| gives 13 uA at W 4 um L 2 um, the current of a unit finger.
    variable devices {
        nfet_g5v0d10v5 {subckt sky130_fd_pr__nfet_g5v0d10v5 sign 1  vgs 1.2}
        pfet_g5v0d10v5 {subckt sky130_fd_pr__pfet_g5v0d10v5 sign -1 vgs 1.6}
    }
    # |VDS| (V), saturated
    variable vds 1.65
    # L -> W (m), W L from about 0.5 to 20 um2
    variable grid {
        0.5e-6 {1e-6    6e-6 40e-6}
        0.8e-6 {0.63e-6 4e-6 25e-6}
        1e-6   {0.5e-6  4e-6 20e-6}
        2e-6   {0.42e-6 2e-6 10e-6}
        4e-6   {0.42e-6 1e-6 5e-6}
    }
    # pair instances a size, each drawn `draws` times
    variable pairs 4
    variable draws 100
    variable seed 1301
    variable seed_max 2147483647
}

# Decks and runs

proc lumtas::mismatch::read_file {path} {
    return [lumtas::files::read $path]
}

proc lumtas::mismatch::write_file {path text} {
    lumtas::files::write $path $text
}

proc lumtas::mismatch::grid_sizes {} {
    variable grid
    set sizes {}
    dict for {L widths} $grid {
        foreach W $widths {
            lappend sizes [list $L $W]
        }
    }
    return $sizes
}

proc lumtas::mismatch::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

# instance name, e.g. xs01p2a
proc lumtas::mismatch::instance {s p side} {
    format xs%02dp%d%s $s $p [string tolower $side]
}

proc lumtas::mismatch::deck {device sizes pairs draws seed} {
    variable template
    variable vds
    global env
    set d [device $device]
    set subckt [dict get $d subckt]
    foreach {name value} [list pairs $pairs draws $draws seed $seed] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$name is '$value': a positive integer"
        }
    }
    if {![llength $sizes] || [llength $sizes] > 99} {
        error "[llength $sizes] sizes: 1 to 99"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the models are \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "$models: no such file"
    }

    # Instances and their prints
    set lines {}
    set prints {}
    set s 0
    foreach size $sizes {
        incr s
        lassign $size L W
        if {!($L > 0 && $W > 0)} {
            error "size {$size}: L and W must be positive (m)"
        }
        set geometry [format "L=%.6g W=%.6g nf=1 mult=1 m=1" [expr {$L * 1e6}] [expr {$W * 1e6}]]
        for {set p 1} {$p <= $pairs} {incr p} {
            foreach side {A B} {
                set name [instance $s $p $side]
                lappend lines "[string toupper $name] d g 0 0 $subckt $geometry"
                set at "@m.$name.m$subckt"
                lappend prints "  print $at\[vth\] $at\[id\] $at\[gm\]"
            }
        }
    }

    # Template
    set sign [dict get $d sign]
    set map [list \
        @MODELS@ $models @DEVICE@ $device \
        @VD@ [format %.6g [expr {$sign * $vds}]] \
        @VG@ [format %.6g [expr {$sign * [dict get $d vgs]}]] \
        @PAIRS@ [join $lines \n] @PRINTS@ [join $prints \n] \
        @SEED@ $seed @DRAWS@ $draws]
    set text [read_file $template]
    foreach {placeholder -} $map {
        if {[string first $placeholder $text] < 0} {
            error "$template: no placeholder $placeholder"
        }
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text unknown]} {
        error "$template: unknown placeholder $unknown"
    }
    return $text
}

proc lumtas::mismatch::prepare {top name device sizes pairs draws seed} {
    set dir [file join $top runs $name]
    set text [deck $device $sizes $pairs $draws $seed]
    file mkdir $dir
    file delete [file join $dir run.log]
    write_file [file join $dir pairs.sp] $text
    write_file [file join $dir .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    dict create name $name dir $dir deck pairs.sp device $device sizes $sizes pairs $pairs \
        draws $draws seed $seed
}

proc lumtas::mismatch::simulate {runs jobs} {
    set results [lumtas::runner::run_all $runs $jobs]
    lmap run $runs {
        dict merge $run [dict get $results [dict get $run name]]
    }
}

proc lumtas::mismatch::collect {run} {
    set log [dict get $run log]
    set parsed [parse_log [read_file $log] $log $run]
    set rows {}
    foreach size [dict get $run sizes] pairs [dict get $parsed pairs] {
        lassign $size L W
        lappend rows [size_row [dict get $run device] $L $W $pairs]
    }
    dict create version [dict get $parsed version] rows $rows
}

# Command

proc lumtas::mismatch::options {argv} {
    variable root
    variable seed
    variable seed_max
    set options [dict create jobs "" out [file join $root build gmid] seed $seed]
    if {[llength $argv] % 2} {
        error "usage: lumtas mismatch \[--jobs N\] \[--out DIR\] \[--seed N\]"
    }
    foreach {name value} $argv {
        switch -- $name {
            --jobs {dict set options jobs $value}
            --out {dict set options out $value}
            --seed {
                if {![string is integer -strict $value] || $value < 1 || $value > $seed_max} {
                    error "--seed is '$value': an integer from 1 to $seed_max"
                }
                dict set options seed $value
            }
            default {
                error "unknown option '$name'; usage: lumtas mismatch \[--jobs N\] \[--out DIR\] \[--seed N\]"
            }
        }
    }
    dict set options jobs [lumtas::runner::jobs [dict get $options jobs]]
    return $options
}

proc lumtas::mismatch::measure {out jobs seed {argv {}}} {
    variable devices
    variable vds
    variable pairs
    variable draws
    # Runs
    set sizes [grid_sizes]
    set runs {}
    foreach device [dict keys $devices] {
        lappend runs [prepare $out mismatch_$device $device $sizes $pairs $draws $seed]
    }
    set start [clock milliseconds]
    set runs [simulate $runs $jobs]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    # Rows and fits
    set rows {}
    set versions {}
    set cpu {}
    foreach run $runs {
        if {[catch {collect $run} collected]} {
            error "run [dict get $run name]: $collected"
        }
        lappend rows {*}[dict get $collected rows]
        dict set versions [dict get $collected version] 1
        lappend cpu [format "%s %.1f s" [dict get $run device] [dict get $run cpu]]
    }
    set fits [fit $rows]

    # Stamp and table
    set bias {}
    dict for {device d} $devices {
        lappend bias [format "%s |VGS| %.3g V" $device [dict get $d vgs]]
    }
    set path [file join $out mismatch.csv]
    set stamp [list \
        "mismatch.csv: pair Monte Carlo of the SKY130A thick-oxide devices, with Pelgrom fits." \
        "Written by lumtas mismatch (lib/lumtas/mismatch.tcl, deck benches/mismatch/pairs.sp); do not edit." \
        "command: lumtas mismatch [join $argv { }]" \
        "models: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt_mm, 27 C" \
        [format "bias: |VDS| %.3g V; %s" $vds [join $bias {, }]] \
        "seed: $seed; samples a size: [expr {$pairs * $draws}] ($pairs pair instances x $draws draws)" \
        "ngspice: [join [dict keys $versions] {, }], one thread a run, $jobs run(s) at once" \
        [format "CPU: %s; wall %.1f s" [join $cpu {, }] $wall] \
        "units: L_um W_um um, id_A A, gm_id_perV 1/V, sigma_dvt_V V, sigma_dbeta 1 (fraction)," \
        "  rho 1 (correlation of dVT and dbeta/beta over the size's pairs; in a fit row, the mean)," \
        "  A_VT_Vum V um, A_beta_um um (0.001 um = 0.1 % um); dev: largest |sigma sqrt(W L)/A - 1|" \
        "fit: A = sum(n sigma sqrt(W L)) / sum(n) over the sizes (L_um all: every L); the sizing uses L_um all"]
    set follows {}
    dict for {device groups} $fits {
        if {[dict get $groups all rho] < -0.99} {
            lappend follows $device
        }
    }
    if {[llength $follows]} {
        lappend stamp "[join $follows { and }]: rho < -0.99, dbeta/beta follows dVT (the model draws no" \
            "  beta of its own): a pair's dID/ID = -(gm/ID + sigma_dbeta/sigma_dvt) dVT"
    }
    write_table $path $rows $fits $stamp
    dict create rows $rows fits $fits runs $runs versions [dict keys $versions] path $path wall $wall
}

proc lumtas::mismatch::main {argv} {
    variable root
    if {[catch {
        set o [options $argv]
        set result [measure [dict get $o out] [dict get $o jobs] [dict get $o seed] $argv]
    } message]} {
        puts stderr "lumtas mismatch: $message"
        return 1
    }
    puts [report $result [dict get $o seed] [dict get $o jobs]]
    return 0
}

proc lumtas::mismatch::report {result seed jobs} {
    variable root
    set path [dict get $result path]
    if {[string first $root/ $path] == 0} {
        set path [string range $path [string length $root/] end]
    }
    set lines [list [format "Pair mismatch, SKY130A tt_mm, 27 C, seed %d, %s (%d run(s) at once)" \
        $seed [join [dict get $result versions] {, }] $jobs]]
    lappend lines [format "  %-16s %-6s %12s %12s %7s %6s %9s %9s" device L A_VT A_beta rho sizes dev_dvt dev_dbeta]
    dict for {device groups} [dict get $result fits] {
        dict for {group f} $groups {
            set L all
            if {$group ne "all"} {
                set L [format "%g um" [expr {$group * 1e6}]]
            }
            lappend lines [format "  %-16s %-6s %7.2f mV um %7.3f %% um %7.3f %6d %7.1f %% %7.1f %%" \
                $device $L [expr {[dict get $f A_VT] * 1e9}] [expr {[dict get $f A_beta] * 1e8}] \
                [dict get $f rho] \
                [dict get $f sizes] [expr {[dict get $f dev_dvt] * 100}] [expr {[dict get $f dev_dbeta] * 100}]]
        }
    }
    foreach run [dict get $result runs] {
        lappend lines [format "  run %-26s CPU %6.1f s, wall %6.1f s" \
            [dict get $run name] [dict get $run cpu] [dict get $run wall]]
    }
    lappend lines [format "  all runs: wall %.1f s; the sizing uses the fits over all L" [dict get $result wall]]
    lappend lines "table: $path"
    join $lines \n
}
