# core.tcl: runs the ideal core bench (benches/ideal/core.sp) and reads its figures.
#
# From the project's root:
#   tclsh benches/ideal/core.tcl [NAME VALUE ...]
# NAME is a .param of core.sp (C V_Href t_off I_B01 I_B02 I_B03 Cc dt td
# hold_short t0 tedge), VALUE a plain number in SI units (1e-12, not 1p).
# Each run gets its own folder, build/ideal/core[_NAME=VALUE...], named
# from the parameters changed, so the same parameters reuse the same
# folder. In it: core.sp (the template with the values set), .spiceinit
# (one thread) and run.log (ngspice's output).
#
# Figures, from the measures of run.log alone:
#
#   figure      unit  meaning
#   G_sim       1     (t4 - t3) / dt
#   limit_sim   s     dt + (V_Href - v1_t2) / (I_hi / C): the range read off
#                     one pair, as the tran bench reads range_pos_ns
#   t_msus_sim  s     t4 - (t0 + dt): the lagging node, from its input
#                     edge to its crossing of V_Href
#
# with dt = tin02 - tin01 (the input edges as simulated) and I_hi, C and
# V_Href as the deck printed them. A missing ngspice, a non-zero exit, a
# missing, repeated, failed or garbled measure, a dt that differs from the
# one asked for, or t4 not after t3 is an error: it never returns a guess.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lumtas::meas
package require lumtas::files

namespace eval lumtas::idealcore {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable template [file join $here core.sp]
    # The measures that core.sp prints, and that the figures need.
    variable measures {t3 t4 v1_t2 tin01 tin02 i_hi c_node v_href}
    # A number as ngspice's .meas prints it; nan and inf are not numbers.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc lumtas::idealcore::read_file {path} {
    return [lumtas::files::read $path]
}

proc lumtas::idealcore::write_file {path text} {
    lumtas::files::write $path $text
}

# The parameters that a deck's text sets to a value, in their order: a dict
# name -> value text. Those it derives ({...}) are not among them.
proc lumtas::idealcore::parameters {text} {
    set parameters {}
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*([^\s\{]\S*)\s*$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    return $parameters
}

# The deck's text with each parameter of $changes set to its value. A name
# that is not a one-line .param of the deck, or a value that is not a finite
# number, is an error.
proc lumtas::idealcore::deck {text changes} {
    variable number
    set known [parameters $text]
    dict for {name value} $changes {
        if {![dict exists $known $name]} {
            error "core.sp has no parameter '$name' (known: [join [dict keys $known] {, }])"
        }
        if {![regexp $number $value] || [scan $value %g figure] != 1 || !(abs($figure) < Inf)} {
            error "parameter $name is '$value', not a plain number in SI units"
        }
        if {$name eq "hold_short" && $figure != 0 && $figure != 1} {
            error "parameter hold_short is $value: 1 (shorted to VSS) or 0 (floating)"
        }
        set text [regsub -line "^\\.param\\s+$name\\s*=\\s*\\S+\\s*\$" $text ".param $name=[format %.12g $figure]"]
    }
    return $text
}

# The run folder of a set of changes under $top: core, then _NAME=VALUE for
# each change in the deck's order of parameters.
proc lumtas::idealcore::folder {top text changes} {
    set name core
    foreach parameter [dict keys [parameters $text]] {
        if {[dict exists $changes $parameter]} {
            append name _$parameter=[format %.12g [dict get $changes $parameter]]
        }
    }
    return [file join $top $name]
}

# One measure's value from the text of a log, in SI units; a failed, missing,
# repeated or garbled measure is an error (lumtas::meas reads the log's lines).
proc lumtas::idealcore::measure {text path name} {
    return [lumtas::meas::value $text $path $name]
}

# The figures of a log's text: a dict of G_sim, limit_sim, t_msus_sim (SI
# units) and the measures they came from.
proc lumtas::idealcore::figures {text path} {
    variable measures
    set m {}
    foreach name $measures {
        dict set m $name [measure $text $path $name]
    }
    dict with m {}
    set dt [expr {$tin02 - $tin01}]
    if {!($dt > 0)} {
        error "$path: IN02 rises at $tin02 s, not after IN01 at $tin01 s"
    }
    if {!($t4 > $t3)} {
        error "$path: X02 crosses V_Href at $t4 s, not after X01 at $t3 s"
    }
    foreach name {i_hi c_node v_href} {
        if {!([dict get $m $name] > 0)} {
            error "$path: measure $name is [dict get $m $name], not positive"
        }
    }
    set figures [dict create \
        G_sim [expr {($t4 - $t3) / $dt}] \
        limit_sim [expr {$dt + ($v_href - $v1_t2) / ($i_hi / $c_node)}] \
        t_msus_sim [expr {$t4 - $tin02}] \
        dt $dt]
    return [dict merge $figures $m]
}

# Runs ngspice on the deck in $dir, one thread; the log goes to $dir/run.log.
proc lumtas::idealcore::simulate {dir} {
    global env
    set log [file join $dir run.log]
    file delete $log
    set saved [pwd]
    set had [info exists env(NGSPICE_MEAS_PRECISION)]
    if {$had} {
        set old $env(NGSPICE_MEAS_PRECISION)
    }
    # .meas prints 5 decimals unless told: 0.1 ps on a 30 ns time.
    set env(NGSPICE_MEAS_PRECISION) 10
    cd $dir
    try {
        exec ngspice -b core.sp >& run.log
    } trap {POSIX ENOENT} {} {
        error "ngspice is not on PATH"
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        error "ngspice exited with status $status: see $log"
    } trap CHILDKILLED {- options} {
        error "ngspice was killed ([lindex [dict get $options -errorcode] 2]): see $log"
    } finally {
        cd $saved
        if {$had} {
            set env(NGSPICE_MEAS_PRECISION) $old
        } else {
            unset env(NGSPICE_MEAS_PRECISION)
        }
    }
    return $log
}

# Runs the bench with the parameters of $changes (a dict, SI units; dt > 0)
# in a folder under $top (build/ideal by default), and returns its figures
# (see figures) and the run folder as dir.
proc lumtas::idealcore::run {changes {top {}}} {
    variable template
    variable root
    if {$top eq {}} {
        set top [file join $root build ideal]
    }
    set text [read_file $template]
    set deck [deck $text $changes]
    set asked [spice_number [dict get [parameters $deck] dt]]
    if {!($asked > 0)} {
        error "dt is $asked s: IN01 must lead (dt > 0)"
    }
    set dir [folder $top $text $changes]
    file mkdir $dir
    write_file [file join $dir core.sp] $deck
    write_file [file join $dir .spiceinit] "set num_threads=1\n"
    set log [simulate $dir]
    set figures [figures [read_file $log] $log]
    # The deck ran what was asked: dt as simulated against dt as set.
    if {abs([dict get $figures dt] - $asked) > 1e-15 + 1e-9 * $asked} {
        error [format "%s: dt is %.6g s in the run, %.6g s in the deck" $log [dict get $figures dt] $asked]
    }
    dict set figures dir $dir
    return $figures
}

# A value as the template writes it: a number with an optional SPICE scale.
proc lumtas::idealcore::spice_number {word} {
    variable number
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkgt])?$} $word -> mantissa scale]
            || ![regexp $number $mantissa]} {
        error "'$word' is not a SPICE number"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne {}} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

proc lumtas::idealcore::main {argv} {
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh benches/ideal/core.tcl \[NAME VALUE ...\]"
        return 2
    }
    if {[catch {run $argv} figures]} {
        puts stderr "core: $figures"
        return 1
    }
    puts [format "G_sim       %.6g" [dict get $figures G_sim]]
    puts [format "limit_sim   %.6g ns" [expr {[dict get $figures limit_sim] / 1e-9}]]
    puts [format "t_msus_sim  %.6g ns" [expr {[dict get $figures t_msus_sim] / 1e-9}]]
    variable root
    set dir [dict get $figures dir]
    if {[string first $root/ $dir] == 0} {
        set dir [string range $dir [string length $root/] end]
    }
    puts "run folder  $dir"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [lumtas::idealcore::main $argv]
}
