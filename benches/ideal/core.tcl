# Runs the ideal core bench and reads its figures

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lumtas::meas
package require lumtas::files

namespace eval lumtas::idealcore {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable template [file join $here core.sp]
    variable measures {t3 t4 v1_t2 tin01 tin02 i_hi c_node v_href}
    # plain decimal numbers only (no nan, no inf)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc lumtas::idealcore::read_file {path} {
    return [lumtas::files::read $path]
}

proc lumtas::idealcore::write_file {path text} {
    lumtas::files::write $path $text
}

# one-line .params with a plain value, in deck order
proc lumtas::idealcore::parameters {text} {
    set parameters {}
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*([^\s\{]\S*)\s*$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    return $parameters
}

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

# e.g. build/ideal/core_Cc=5e-14_hold_short=0
proc lumtas::idealcore::folder {top text changes} {
    set name core
    foreach parameter [dict keys [parameters $text]] {
        if {[dict exists $changes $parameter]} {
            append name _$parameter=[format %.12g [dict get $changes $parameter]]
        }
    }
    return [file join $top $name]
}

proc lumtas::idealcore::measure {text path name} {
    return [lumtas::meas::value $text $path $name]
}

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

proc lumtas::idealcore::simulate {dir} {
    global env
    set log [file join $dir run.log]
    file delete $log
    set saved [pwd]
    set had [info exists env(NGSPICE_MEAS_PRECISION)]
    if {$had} {
        set old $env(NGSPICE_MEAS_PRECISION)
    }
    # .meas prints 5 decimals unless told, which is 0.1 ps on a 30 ns time.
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
    # dt as simulated against dt as set
    if {abs([dict get $figures dt] - $asked) > 1e-15 + 1e-9 * $asked} {
        error [format "%s: dt is %.6g s in the run, %.6g s in the deck" $log [dict get $figures dt] $asked]
    }
    dict set figures dir $dir
    return $figures
}

# a number with an optional SPICE scale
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
