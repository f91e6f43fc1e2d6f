# mismatch.tcl: pair Monte Carlo of the thick-oxide devices and its Pelgrom fits.
#
#   lumtas mismatch [--jobs N] [--out DIR] [--seed N]    (lumtas::mismatch::main ARGV)
#
# For nfet_g5v0d10v5 and pfet_g5v0d10v5 at section tt_mm of the kit's combined library, 27 C:
# one ngspice run a device (benches/mismatch/pairs.sp), in its own folder DIR/runs/mismatch_DEVICE
# with one thread. The deck holds `pairs` pair instances of every size of the grid; a loop inside
# `.control` draws them `draws` times (mc_source, then op), after `setseed SEED`. The runs go side
# by side, up to N at once (lumtas::runner; N: --jobs, else LUMTAS_JOBS, else the core count
# from nproc).
#
# Per pair at |VDS| = 1.65 V and the device's |VGS| (strong inversion), from the BSIM4 instance:
#   dVT        = |vth_A| - |vth_B|                                       V
#   dbeta/beta = dID/ID + (gm/ID) dVT, dID = |id_A| - |id_B|,            1
#                ID and gm the means of the pair
# (|ID| = beta f(|VGS| - |VT|) gives dID/ID = dbeta/beta - (gm/ID) dVT). Per size, sigma of each
# over its pairs (sample sigma, n - 1), and rho, their correlation. Section tt_mm draws only a
# threshold shift (delvto) for these two devices; dbeta/beta is then the model's own response
# to that shift (its mobility depends on Vth), rho comes out at -1, and a pair's current error is
# dID/ID = -(gm/ID + sigma_dbeta/sigma_dvt) dVT, not a sum of two independent draws.
#
# Pelgrom: sigma(dVT) = A_VT / sqrt(W L), sigma(dbeta/beta) = A_beta / sqrt(W L). Each size's
# sigma has a variance of about sigma^2 / 2n, so least squares weighted by the inverse of that
# variance gives A = sum(n sigma sqrt(W L)) / sum(n): the sample-weighted mean of
# sigma sqrt(W L). Fitted per device over each L and over all L; `sigma` (for the sizing) uses
# the fit over all L. dev is the largest |sigma sqrt(W L) / A - 1| of the fit's sizes.
#
# Output DIR/mismatch.csv (DIR is build/gmid unless --out): a stamp (command, seed, ngspice
# version, CPU time), one row a size and one row a fit. Units: SI inside; the table in um,
# V um and um (A_beta 0.001 um is 0.1 % um); printed figures in mV um and % um. A run's CPU
# and wall time are lumtas::runner's (lib/lumtas/runner.tcl says how they are read).
#
# Draws: each instance of the kit's subcircuit draws its own AGAUSS when the deck is read, and
# mc_source reads it again. `setseed` in .control fixes the sequence: the same seed gives the
# same numbers, another seed other numbers (tests/mismatch.test). `.option seed` re-seeds at
# every mc_source (every draw the same), and `set rndseed` comes too late for the draws.
#
# Every failure is an error naming its run or file and line: ngspice missing or not starting, a
# non-zero exit, a missing output, a line of the log that is not understood, a missing or
# repeated value, a missing or garbled row or column of a table.

package require Tcl 8.6
package require lumtas::files
package require lumtas::runner
package provide lumtas::mismatch 0.1

namespace eval lumtas::mismatch {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable template [file join $root benches mismatch pairs.sp]

    # Devices: the kit's subcircuit, the polarity of VD and VG, and |VGS| in V. The pfet's
    # |VGS| gives 13 uA at W 4 um L 2 um, the unit finger's current (architecture, section 4).
    variable devices {
        nfet_g5v0d10v5 {subckt sky130_fd_pr__nfet_g5v0d10v5 sign 1  vgs 1.2}
        pfet_g5v0d10v5 {subckt sky130_fd_pr__pfet_g5v0d10v5 sign -1 vgs 1.6}
    }
    # |VDS| in V: saturation.
    variable vds 1.65
    # The sizes, m: L -> W. Three W a L, W L from about 0.5 to 20 um2 (W >= 0.42 um).
    variable grid {
        0.5e-6 {1e-6    6e-6 40e-6}
        0.8e-6 {0.63e-6 4e-6 25e-6}
        1e-6   {0.5e-6  4e-6 20e-6}
        2e-6   {0.42e-6 2e-6 10e-6}
        4e-6   {0.42e-6 1e-6 5e-6}
    }
    # Pair instances a size in the deck, and draws: pairs x draws samples a size.
    variable pairs 4
    variable draws 100
    variable seed 1301
    # Seeds: an integer 1 to 2^31 - 1.
    variable seed_max 2147483647

    # The table's columns, in order.
    variable columns {kind device L_um W_um samples id_A gm_id_perV sigma_dvt_V sigma_dbeta
        rho A_VT_Vum A_beta_um dev_dvt dev_dbeta}
    # A number as ngspice prints it, or as the table holds it; nan and inf are not numbers.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # ngspice's own lines in a run's log: understood, carrying nothing.
    variable chatter {
        {^\s*$}
        {^Note: Compatibility modes selected: }
        {^Note: Simulation executed from \.control section\s*$}
        {^Circuit: }
        {^option SCALE: Scale is set to }
        {^Doing analysis at TEMP = }
        {^Using (SPARSE|KLU) }
        {^\s*Reference value :}
        {^No\. of Data Rows : 1$}
        {^\*+$}
        {^\*\* Please }
        {^\*\* Creation Date}
    }
}

# --- Statistics ---

proc lumtas::mismatch::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation (n - 1).
proc lumtas::mismatch::sigma_of {values} {
    set n [llength $values]
    if {$n < 2} {
        error "sigma of $n value(s): at least 2 are needed"
    }
    set m [mean $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $m) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

# Pearson's correlation of two lists of equal length.
proc lumtas::mismatch::correlation {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "correlation of lists of $n and [llength $ys] values"
    }
    if {$n < 2} {
        error "correlation of $n pair(s): at least 2 are needed"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    if {!($sxx > 0 && $syy > 0)} {
        error "correlation of a list without spread"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# --- Pairs and fits ---

# One pair's figures from its two devices, each {vth id gm} as the instance gives them:
# dict dvt (V), dbeta (1), id (A, mean of the pair), gm_id (1/V), and vth_a, vth_b (V).
proc lumtas::mismatch::pair {a b} {
    lassign $a vth_a id_a gm_a
    lassign $b vth_b id_b gm_b
    set id [expr {(abs($id_a) + abs($id_b)) / 2.0}]
    set gm [expr {(abs($gm_a) + abs($gm_b)) / 2.0}]
    if {!($id > 0 && $gm > 0)} {
        error "pair with id $id A and gm $gm S: both must be positive"
    }
    set dvt [expr {abs($vth_a) - abs($vth_b)}]
    set did [expr {abs($id_a) - abs($id_b)}]
    dict create dvt $dvt dbeta [expr {$did / $id + $gm / $id * $dvt}] id $id gm_id [expr {$gm / $id}] \
        vth_a $vth_a vth_b $vth_b
}

# One size's row from its pairs (each a dict of `pair`): SI units; rho is the correlation of
# dVT and dbeta/beta over the pairs.
proc lumtas::mismatch::size_row {device L W pairs} {
    set dvt {}
    set dbeta {}
    set id {}
    set gm_id {}
    foreach p $pairs {
        lappend dvt [dict get $p dvt]
        lappend dbeta [dict get $p dbeta]
        lappend id [dict get $p id]
        lappend gm_id [dict get $p gm_id]
    }
    dict create kind size device $device L $L W $W samples [llength $pairs] \
        id [mean $id] gm_id [mean $gm_id] \
        sigma_dvt [sigma_of $dvt] sigma_dbeta [sigma_of $dbeta] rho [correlation $dvt $dbeta]
}

# Pelgrom fit of points {area sigma n} (area W L in m2): dict A (sigma's unit times m) and dev,
# the largest |sigma sqrt(area) / A - 1|. At least two different areas.
proc lumtas::mismatch::pelgrom {points} {
    set areas {}
    set sum 0.0
    set count 0
    foreach point $points {
        lassign $point area sigma n
        if {!($area > 0) || !($sigma > 0) || !([string is integer -strict $n] && $n > 0)} {
            error "Pelgrom point {$point}: area, sigma and count must be positive"
        }
        dict set areas $area 1
        set sum [expr {$sum + $n * $sigma * sqrt($area)}]
        incr count $n
    }
    if {[dict size $areas] < 2} {
        error "Pelgrom fit over [dict size $areas] size(s): at least 2 different W L are needed"
    }
    set A [expr {$sum / $count}]
    set dev 0.0
    foreach point $points {
        lassign $point area sigma
        set d [expr {abs($sigma * sqrt($area) / $A - 1)}]
        if {$d > $dev} {
            set dev $d
        }
    }
    dict create A $A dev $dev
}

# The fit of a device's size rows: dict A_VT (V m), A_beta (m), rho (the sample-weighted mean of
# the sizes' rho), samples, sizes, dev_dvt, dev_dbeta.
proc lumtas::mismatch::fit_rows {rows} {
    set vt {}
    set beta {}
    set samples 0
    set rho 0.0
    foreach row $rows {
        set area [expr {[dict get $row W] * [dict get $row L]}]
        set n [dict get $row samples]
        lappend vt [list $area [dict get $row sigma_dvt] $n]
        lappend beta [list $area [dict get $row sigma_dbeta] $n]
        incr samples $n
        set rho [expr {$rho + $n * [dict get $row rho]}]
    }
    set a [pelgrom $vt]
    set b [pelgrom $beta]
    dict create A_VT [dict get $a A] A_beta [dict get $b A] rho [expr {$rho / $samples}] \
        samples $samples sizes [llength $rows] dev_dvt [dict get $a dev] dev_dbeta [dict get $b dev]
}

# The fits of size rows: device -> group -> fit, group `all` or L in m (as %.6g).
proc lumtas::mismatch::fit {rows} {
    set by {}
    foreach row $rows {
        if {[dict get $row kind] ne "size"} continue
        set device [dict get $row device]
        foreach group [list all [format %.6g [dict get $row L]]] {
            set list {}
            if {[dict exists $by $device $group]} {
                set list [dict get $by $device $group]
            }
            dict set by $device $group [linsert $list end $row]
        }
    }
    if {![dict size $by]} {
        error "no size rows to fit"
    }
    set fits {}
    dict for {device groups} $by {
        # `all` first, then L in increasing order.
        set order [concat all [lsort -real [lsearch -all -inline -not [dict keys $groups] all]]]
        foreach group $order {
            if {[catch {fit_rows [dict get $groups $group]} f]} {
                error "$device, L [expr {$group eq "all" ? "all" : "$group m"}]: $f"
            }
            dict set fits $device $group $f
        }
    }
    return $fits
}

# sigma(dVT) (V) and sigma(dbeta/beta) (1) of a pair of W x L (m) from the fit over all L, and
# rho, the correlation of the two: dict dvt dbeta rho.
proc lumtas::mismatch::sigma {fits device W L} {
    if {![dict exists $fits $device all]} {
        error "no mismatch fit for device '$device' (fitted: [join [dict keys $fits] {, }])"
    }
    foreach {name value} [list W $W L $L] {
        if {![string is double -strict $value] || !($value > 0) || !($value < Inf)} {
            error "$name is '$value' m: it must be a positive size"
        }
    }
    set f [dict get $fits $device all]
    set root_area [expr {sqrt($W * $L)}]
    dict create dvt [expr {[dict get $f A_VT] / $root_area}] \
        dbeta [expr {[dict get $f A_beta] / $root_area}] rho [dict get $f rho]
}

# --- Decks and runs ---

proc lumtas::mismatch::read_file {path} {
    return [lumtas::files::read $path]
}

proc lumtas::mismatch::write_file {path text} {
    lumtas::files::write $path $text
}

# The grid as a list of sizes {L W}, m, in order of L then W.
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

# The instance of size index s (1-based), pair p, side A or B, as ngspice names it.
proc lumtas::mismatch::instance {s p side} {
    format xs%02dp%d%s $s $p [string tolower $side]
}

# The deck of a run: the template with the device, sizes {L W} (m), pairs, draws and seed.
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

# A run's folder under TOP with its deck and a .spiceinit of one thread: the run as a dict.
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

# Runs each run's deck with ngspice in its folder, up to JOBS at once (lumtas::runner::run_all:
# the output in run.log there, an error naming every run that failed). Returns the runs in their
# order, each with log, cpu (s) and wall (s) added.
proc lumtas::mismatch::simulate {runs jobs} {
    set results [lumtas::runner::run_all $runs $jobs]
    lmap run $runs {
        dict merge $run [dict get $results [dict get $run name]]
    }
}

# --- Logs ---

# A number of the log, or an error naming the log, its line and what it is.
proc lumtas::mismatch::Number {word path line what} {
    variable number
    if {![regexp $number $word] || [scan $word %g value] != 1 || !(abs($value) < Inf)} {
        error "$path:$line: $what is not a number: '$word'"
    }
    return $value
}

# The samples of a run's log TEXT (from PATH): a dict version (ngspice's) and pairs, a list a
# size (the run's sizes, in order) of that size's pairs, each a dict of `pair`. A line it does
# not understand, a value missing or repeated in a block, a block or a size short of its pairs,
# or a missing end is an error naming PATH and the line.
proc lumtas::mismatch::parse_log {text path run} {
    variable chatter
    set device [dict get $run device]
    set subckt [dict get [device $device] subckt]
    set sizes [dict get $run sizes]
    set npairs [dict get $run pairs]
    set draws [dict get $run draws]
    # The instances of a block (one draw), each with vth, id and gm.
    set expected {}
    for {set s 1} {$s <= [llength $sizes]} {incr s} {
        for {set p 1} {$p <= $npairs} {incr p} {
            foreach side {A B} {
                lappend expected [instance $s $p $side]
            }
        }
    }
    set per_block [expr {3 * [llength $expected]}]
    set known_names {}
    foreach name $expected {
        dict set known_names $name 1
    }
    set device_name m[string tolower $subckt]
    set version ""
    set state before
    set blocks 0
    set block {}
    set by_size [lrepeat [llength $sizes] {}]
    set number 0
    foreach line [split [string map {\r\n \n} $text] \n] {
        incr number
        # Value lines first: most lines of a log are values (scan: regexp is slow here).
        if {[string match @m.* $line]} {
            if {[scan $line {@m.%[^.].%[^\[][%[a-z]] = %s%n} name model quantity word used] != 5
                    || $used != [string length $line] || $model ne $device_name
                    || $quantity ni {vth id gm}} {
                error "$path:$number: unparsed line: '$line'"
            }
            if {$state ne "loop" || $blocks == 0} {
                error "$path:$number: a value outside a sample: '$line'"
            }
            if {![dict exists $known_names $name]} {
                error "$path:$number: unknown instance $name"
            }
            if {[dict exists $block $name $quantity]} {
                error "$path:$number: $name $quantity repeated in sample $blocks"
            }
            if {![string is double -strict $word] || [catch {expr {abs($word) < Inf}} finite] || !$finite} {
                error "$path:$number: $name $quantity is not a number: '$word'"
            }
            dict set block $name $quantity [expr {double($word)}]
            continue
        }
        if {$line eq "sample" || $line eq "mismatch end"} {
            if {$state ne "loop"} {
                error "$path:$number: '$line' outside the loop"
            }
            if {$blocks > 0} {
                set by_size [Block $block $expected $per_block $by_size $path $number]
            }
            if {$line eq "mismatch end"} {
                set state end
                continue
            }
            incr blocks
            set block {}
            continue
        }
        if {[regexp {^\*\* ngspice-(\S+)} $line -> v]} {
            set version ngspice-$v
            continue
        }
        if {[regexp -nocase {error|warning} $line]} {
            error "$path:$number: ngspice says: [string trim $line]"
        }
        if {[regexp {^mismatch begin (\S+) (\S+)$} $line -> name count]} {
            if {$state ne "before"} {
                error "$path:$number: a second 'mismatch begin'"
            }
            if {$name ne $device || $count ne $draws} {
                error "$path:$number: the log is of $name with $count draws, the run of $device with $draws"
            }
            set state loop
            continue
        }
        set known 0
        foreach re $chatter {
            if {[regexp $re $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$path:$number: unparsed line: '$line'"
        }
    }
    if {$state ne "end"} {
        error "$path: no 'mismatch end' ([expr {$state eq "before" ? "no 'mismatch begin' either" : "$blocks samples"}]): the run did not finish"
    }
    if {$blocks != $draws} {
        error "$path: $blocks samples, $draws expected"
    }
    if {$version eq ""} {
        error "$path: no ngspice version"
    }
    dict create version $version pairs $by_size
}

# Closes a block (one draw): every value present, then each pair added to its size.
proc lumtas::mismatch::Block {block expected per_block by_size path line} {
    set count 0
    dict for {name quantities} $block {
        incr count [dict size $quantities]
    }
    if {$count != $per_block} {
        foreach name $expected {
            foreach quantity {vth id gm} {
                if {![dict exists $block $name $quantity]} {
                    error "$path:$line: the sample ending here has no $name $quantity ($count of $per_block values)"
                }
            }
        }
    }
    foreach name $expected {
        if {![string match *a $name]} continue
        set partner [string replace $name end end b]
        scan $name xs%dp%d s p
        set a [list [dict get $block $name vth] [dict get $block $name id] [dict get $block $name gm]]
        set b [list [dict get $block $partner vth] [dict get $block $partner id] [dict get $block $partner gm]]
        if {[catch {pair $a $b} figures]} {
            error "$path:$line: $name and $partner: $figures"
        }
        lset by_size [expr {$s - 1}] [linsert [lindex $by_size [expr {$s - 1}]] end $figures]
    }
    return $by_size
}

# The size rows of a finished run (from its log).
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

# --- Table ---

# Writes the table: stamp lines (comments), the header, the size rows and the fit rows.
proc lumtas::mismatch::write_table {path rows fits stamp} {
    variable columns
    set lines {}
    foreach line $stamp {
        lappend lines "# $line"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        set values [dict create kind size device [dict get $row device] \
            L_um [format %.6g [expr {[dict get $row L] * 1e6}]] \
            W_um [format %.6g [expr {[dict get $row W] * 1e6}]] \
            samples [dict get $row samples] \
            id_A [format %.6g [dict get $row id]] \
            gm_id_perV [format %.6g [dict get $row gm_id]] \
            sigma_dvt_V [format %.6g [dict get $row sigma_dvt]] \
            sigma_dbeta [format %.6g [dict get $row sigma_dbeta]] \
            rho [format %.4f [dict get $row rho]]]
        lappend lines [Line $values]
    }
    dict for {device groups} $fits {
        dict for {group f} $groups {
            set L all
            if {$group ne "all"} {
                set L [format %.6g [expr {$group * 1e6}]]
            }
            set values [dict create kind fit device $device L_um $L \
                samples [dict get $f samples] \
                rho [format %.4f [dict get $f rho]] \
                A_VT_Vum [format %.6g [expr {[dict get $f A_VT] * 1e6}]] \
                A_beta_um [format %.6g [expr {[dict get $f A_beta] * 1e6}]] \
                dev_dvt [format %.4g [dict get $f dev_dvt]] \
                dev_dbeta [format %.4g [dict get $f dev_dbeta]]]
            lappend lines [Line $values]
        }
    }
    file mkdir [file dirname $path]
    write_file $path [join $lines \n]\n
}

proc lumtas::mismatch::Line {values} {
    variable columns
    set cells {}
    foreach column $columns {
        # Not expr's ?: which would turn "-1.0000" into -1.0.
        if {[dict exists $values $column]} {
            lappend cells [dict get $values $column]
        } else {
            lappend cells ""
        }
    }
    join $cells ,
}

# The rows of a table: a dict sizes (size rows, SI) and fits (fit rows: device -> group -> A_VT,
# A_beta in SI, with line). A missing file, a missing or unknown column, a row of the wrong
# length, an unknown kind or device, or a cell that is not what its column holds is an error
# `PATH:LINE: ...`.
proc lumtas::mismatch::read_table {path} {
    variable columns
    variable devices
    set text [read_file $path]
    set header ""
    set sizes {}
    set fits {}
    set number 0
    foreach line [split [string map {\r\n \n} $text] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line ,]
        if {$header eq ""} {
            set header $cells
            foreach column $columns {
                if {$column ni $header} {
                    error "$path:$number: no column '$column' in the header"
                }
            }
            foreach column $header {
                if {$column ni $columns} {
                    error "$path:$number: unknown column '$column' in the header"
                }
            }
            if {[llength $header] != [llength $columns]} {
                error "$path:$number: [llength $header] columns in the header, [llength $columns] expected"
            }
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "$path:$number: [llength $cells] cells, [llength $header] columns"
        }
        set row {}
        foreach column $header cell $cells {
            dict set row $column [string trim $cell]
        }
        set rho [Number [dict get $row rho] $path $number rho]
        if {$rho < -1 || $rho > 1} {
            error "$path:$number: rho is [dict get $row rho]: a correlation, -1 to 1"
        }
        set device [dict get $row device]
        if {![dict exists $devices $device]} {
            error "$path:$number: unknown device '$device'"
        }
        switch -- [dict get $row kind] {
            size {
                set r [dict create kind size device $device line $number]
                foreach {column key scale} {L_um L 1e-6 W_um W 1e-6 id_A id 1 gm_id_perV gm_id 1
                        sigma_dvt_V sigma_dvt 1 sigma_dbeta sigma_dbeta 1} {
                    dict set r $key [expr {[Positive $row $column $path $number] * $scale}]
                }
                dict set r samples [Count $row samples $path $number]
                dict set r rho $rho
                lappend sizes $r
            }
            fit {
                set L [dict get $row L_um]
                set group all
                if {$L ne "all"} {
                    set group [format %.6g [expr {[Positive $row L_um $path $number] * 1e-6}]]
                }
                if {[dict exists $fits $device $group]} {
                    error "$path:$number: a second fit row of $device, L $L"
                }
                dict set fits $device $group [dict create line $number rho $rho \
                    samples [Count $row samples $path $number] \
                    A_VT [expr {[Positive $row A_VT_Vum $path $number] * 1e-6}] \
                    A_beta [expr {[Positive $row A_beta_um $path $number] * 1e-6}]]
            }
            default {
                error "$path:$number: unknown kind '[dict get $row kind]' (size or fit)"
            }
        }
    }
    if {$header eq ""} {
        error "$path: no header"
    }
    if {![llength $sizes]} {
        error "$path: no size rows"
    }
    dict create sizes $sizes fits $fits
}

proc lumtas::mismatch::Positive {row column path line} {
    set word [dict get $row $column]
    set value [Number $word $path $line $column]
    if {!($value > 0)} {
        error "$path:$line: $column is $word: it must be positive"
    }
    return $value
}

proc lumtas::mismatch::Count {row column path line} {
    set word [dict get $row $column]
    if {![string is integer -strict $word] || $word < 2} {
        error "$path:$line: $column is '$word': a count of at least 2"
    }
    return $word
}

# The fits of a table file: fitted again from its size rows, and each fit row of the file
# checked against that fit (to its printed digits).
proc lumtas::mismatch::load {path} {
    set table [read_table $path]
    set fits [fit [dict get $table sizes]]
    dict for {device groups} [dict get $table fits] {
        dict for {group row} $groups {
            if {![dict exists $fits $device $group]} {
                error "$path:[dict get $row line]: a fit row of $device, L $group, with no size rows"
            }
            # The file prints 6 digits of A and 4 decimals of rho, and its size rows as many.
            foreach {key relative absolute} {A_VT 2e-5 0 A_beta 2e-5 0 samples 0 0 rho 0 1.5e-4} {
                set file_value [dict get $row $key]
                set fitted [dict get $fits $device $group $key]
                if {abs($file_value - $fitted) > $relative * abs($fitted) + $absolute} {
                    error "$path:[dict get $row line]: $key of $device, L $group is $file_value, its size rows give $fitted"
                }
            }
        }
    }
    return $fits
}

# --- Command ---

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

# Runs both devices, writes the table; returns dict rows, fits, runs, version, path.
proc lumtas::mismatch::measure {out jobs seed {argv {}}} {
    variable devices
    variable vds
    variable pairs
    variable draws
    set sizes [grid_sizes]
    set runs {}
    foreach device [dict keys $devices] {
        lappend runs [prepare $out mismatch_$device $device $sizes $pairs $draws $seed]
    }
    set start [clock milliseconds]
    set runs [simulate $runs $jobs]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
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

# lumtas mismatch [--jobs N] [--out DIR] [--seed N]: prints the fits; returns 0, or 1 on failure.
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

# The printed lines of a measure's result.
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
