# Tests of lumtas schematic: the steered source's schematics, their netlists and the writer's checks

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lumtas::files
package require lumtas::schematic

set design [file join $root designs tda_g16]
set sizes_file [file join $design sizes.tcl]

# A scratch folder beside the system's temporary files.
close [file tempfile probe]
set scratch [file join [file dirname $probe] lumtas_schematic_[pid]]
file delete $probe
file delete -force $scratch
file mkdir $scratch

# The sizes, read here on their own (not by the writer's reader).
proc sizes {} {
    set reader [interp create]
    try {
        $reader eval [list source $::sizes_file]
        return [$reader eval {set sizes}]
    } finally {
        interp delete $reader
    }
}

# The rows of a table of doc/source.md whose header starts with the given cells, as lists of
# trimmed fields.
proc doc_rows {header} {
    set rows {}
    set inside 0
    foreach line [split [lumtas::files::read [file join $::root doc source.md]] \n] {
        set fields [lmap field [split [string trim [string trim $line] |] |] {string trim $field}]
        if {!$inside} {
            set inside [expr {[string match |* $line] && [lrange $fields 0 [llength $header]-1] eq $header}]
            continue
        }
        if {![string match |* $line]} break
        if {[string match ---* [lindex $fields 0]]} continue
        lappend rows $fields
    }
    return $rows
}

# The port order of each cell as doc/source.md's Cells table gives it; lt_src_N expanded.
proc doc_ports {} {
    set ports {}
    foreach row [doc_rows {cell ports}] {
        lassign $row cell list
        if {[regexp {^(\S+)_N \(N = ([0-9, ]+)\)$} $cell -> base counts]} {
            foreach n [split [string map {" " ""} $counts] ,] {
                dict set ports ${base}_$n $list
            }
        } else {
            dict set ports $cell $list
        }
    }
    return $ports
}

# The cells' netlists, made once by xschem/netlist.sh into the scratch folder. A missing tool
# (xschem, PDK_ROOT) makes every test that needs them fail.
proc netlists {} {
    global netlisted
    if {![info exists netlisted]} {
        set out [file join $::scratch cells]
        set netlisted [catch {
            exec bash [file join $::root xschem netlist.sh] $out {*}[dict keys [doc_ports]] 2>@1
        } message]
        if {$netlisted} {
            set netlisted [list error $message]
        } else {
            set netlisted [list ok $out]
        }
    }
    lassign $netlisted status value
    if {$status ne "ok"} {
        error "xschem/netlist.sh failed: $value"
    }
    return $value
}

# The first .subckt of a netlist: {ports {...} devices {name {nodes model params}}}, its
# continuation lines joined; params is the text after the model.
proc subckt {cell} {
    set lines {}
    foreach line [split [lumtas::files::read [file join [netlists] $cell.spice]] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set devices {}
    foreach line $lines {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return [dict create ports [string trim $ports] devices $devices]
        }
        if {![regexp {^[Xx]} $line]} continue
        # The device's nodes and model come before its first name=value.
        if {![regexp {^(\S+)\s+([^=]*?)\s*((?:\S+=.*)?)$} $line -> name words params]} {
            error "$cell: cannot read '$line'"
        }
        set nodes [lrange $words 0 end-1]
        set model [lindex $words end]
        dict set devices $name [list $nodes $model $params]
    }
    error "$cell: no .subckt $cell ... .ends"
}

# The value of NAME= in a device's parameters, or "" when it has none.
proc param {params name} {
    if {[regexp "(?:^|\\s)$name=(\\S+)" $params -> value]} {
        return $value
    }
    return ""
}

proc same {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b]
          && abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# What each cell's devices must be, from the sizes and doc/source.md: name -> {nodes model W L
# mult} for devices (W, L in um), name -> {nodes cell} for subcells.
proc expected {} {
    set s [sizes]
    foreach key {unit_W unit_L cascode_W cascode_L switch_L select_L hold_W hold_L hold_dummy_W vbpc_W
                 vbpc_L nbias_W nbias_L mim_side bias_diode_units mim_units decap_W decap_L decap_units
                 vbp_decap_units} {
        set $key [dict get $s $key]
    }
    set p sky130_fd_pr__pfet_g5v0d10v5
    set n sky130_fd_pr__nfet_g5v0d10v5
    set sources [dict get $s sources]
    set switches [dict get $s switches]
    set cells {}
    dict set cells lt_bias [dict create \
        Xmvbp    [list {VBP VBP VDD VDD} $p $unit_W $unit_L $bias_diode_units] \
        Xmmirror [list {NB VBP VDD VDD} $p $unit_W $unit_L 1] \
        Xmndiode [list {NB NB VSS VSS} $n $nbias_W $nbias_L 1] \
        Xmsink   [list {VBPC NB VSS VSS} $n $nbias_W $nbias_L 1] \
        Xmb1     [list {B B VDD VDD} $p $vbpc_W $vbpc_L 1] \
        Xmvbpc   [list {VBPC VBPC B VDD} $p $cascode_W $cascode_L 1] \
        Xmdecap  [list {VDD VBPC VDD VDD} $p $decap_W $decap_L $decap_units] \
        Xmvbpdecap [list {VDD VBP VDD VDD} $p $decap_W $decap_L $vbp_decap_units]]
    set per {}
    foreach {name count} $sources {
        # each value of the source with N units, B02's for N = 1
        if {$name ne "B02" && $count == [dict get $sources B02]} continue
        foreach key {switches selects pullups gates} {
            dict set per $count $key [dict get $s $key $name]
        }
    }
    dict for {units values} $per {
        dict with values {}
        set src [dict create \
            Xmunit   [list {S VBP VDD VDD} $p $unit_W $unit_L $units] \
            Xmcasc   [list {K CG S VDD} $p $cascode_W $cascode_L $units] \
            Xmsel    [list {CG D VBPC VSS} $n $selects $select_L 1] \
            Xmselp   [list {CG D VDD VDD} $p $pullups $select_L 1] \
            Xmcharge [list {X GC K K} $p $switches $switch_L 1] \
            Xmdump   [list {VSS GD K K} $p $switches $switch_L 1]]
        set gate [expr {$gates == 4 ? "lt_nand2_4" : "lt_nand2_1"}]
        dict set src xgc [list {D CH GC VDD VSS} $gate]
        dict set src xgd [list {D DM GD VDD VSS} $gate]
        if {[dict exists [dict get $s k_pads] $units]} {
            set pad [dict get $s k_pads $units]
            dict set src Xcpad [list {K VSS} sky130_fd_pr__cap_mim_m3_1 $pad $pad 1]
        }
        dict set cells lt_src_$units $src
    }
    dict set cells lt_hold [dict create \
        Xmhold  [list {X HOLD VSS VSS} $n $hold_W $hold_L 1] \
        Xmdummy [list {X HOLDB X VSS} $n $hold_dummy_W $hold_L 1] \
        xinv    [list {HOLD HOLDB VDD VSS} lt_inv_4]]
    dict set cells lt_cnode [dict create \
        Xcmim [list {XC VSS} sky130_fd_pr__cap_mim_m3_1 $mim_side $mim_side $mim_units]]
    set array {}
    set side 0
    foreach {name count} $sources {
        set net [expr {$name eq "B02" ? "SB" : "S[string range $name 1 end]"}]
        dict set array Xm[string tolower $name] [list [list $net VBP VDD VDD] $p $unit_W $unit_L $count]
        incr side $count
    }
    set grid [expr {int(round(sqrt($side)))}]
    dict set array Xmdummy [list {VDD VDD VDD VDD} $p $unit_W $unit_L [expr {($grid + 2) ** 2 - $side}]]
    dict set cells lt_array $array
    dict set cells lt_cpair [dict create \
        Xc1 [list {X1 VSS} sky130_fd_pr__cap_mim_m3_1 $mim_side $mim_side $mim_units] \
        Xc2 [list {X2 VSS} sky130_fd_pr__cap_mim_m3_1 $mim_side $mim_side $mim_units]]
    # The block's fingers outside the sources drawn, and the NAND2 inputs (W, L of
    # xschem/gates/lt_nand2_1.sch) of the side's sources left out on CH1 and DM1.
    set drawn {B02 D0 D6 D9}
    set side 0
    set held [dict get $sources D9]
    set inputs 0
    foreach {name count} $sources {
        incr side $count
        if {$name in $drawn} {
            incr held $count
        } else {
            incr inputs [dict get $s gates $name]
        }
    }
    set bias {VBP VBPC VDD VSS}
    set test [dict create \
        xbias [list $bias lt_bias] \
        xph1  [list {PH1 CH1 DM1 VDD VSS} lt_phase_side] \
        xphb  [list {PB CHB DMB VDD VSS} lt_phase_b02] \
        xb02  [list [list VDD CHB DMB X {*}$bias] lt_src_1] \
        xt9   [list [list D9 CH2 DM2 X2 {*}$bias] lt_src_64] \
        xhold [list {X HOLD VDD VSS} lt_hold] \
        xcap  [list {XC VSS} lt_cnode] \
        Xmload [list {VDD VBP VDD VDD} $p $unit_W $unit_L [expr {2 * $side - $held}]] \
        Xmlcp [list {VDD CH1 VDD VDD} $p 2.8e-6 0.5e-6 $inputs] \
        Xmlcn [list {VSS CH1 VSS VSS} $n 1.4e-6 0.5e-6 $inputs] \
        Xmldp [list {VDD DM1 VDD VDD} $p 2.8e-6 0.5e-6 $inputs] \
        Xmldn [list {VSS DM1 VSS VSS} $n 1.4e-6 0.5e-6 $inputs]]
    foreach name {D0 D6 D9} {
        dict set test xs[string range $name 1 end] [list [list $name CH1 DM1 X {*}$bias] lt_src_[dict get $sources $name]]
    }
    dict set cells lt_side $test
    # The generators from their table in doc/source.md: gate inputs A (B), output Y; an
    # instance NAME_1 ... NAME_ch (or _dm) repeats as the sizes' phase gives.
    foreach generator {side b02} {
        set drivers [dict get $s phase $generator]
        set gates {}
        foreach row [doc_rows {instance gate inputs output}] {
            lassign $row names gate inputs output
            if {[regexp {^(\S+)_1 \.\.\. \S+_(ch|dm)$} $names -> base line]} {
                set names {}
                for {set i 1} {$i <= [dict get $drivers $line]} {incr i} {
                    lappend names ${base}_$i
                }
            } else {
                set names [split [string map {" " ""} $names] ,]
            }
            foreach name $names {
                dict set gates $name [list [list {*}[split [string map {" " ""} $inputs] ,] $output VDD VSS] $gate]
            }
        }
        dict set cells lt_phase_$generator $gates
    }
    return $cells
}

# Differences between a cell's netlist and what it must be, one line each; {} when none.
proc differences {cell} {
    set want [dict get [expected] $cell]
    set have [dict get [subckt $cell] devices]
    set lines {}
    foreach name [lsort [dict keys $want]] {
        if {![dict exists $have $name]} {
            lappend lines "$name: missing"
        }
    }
    foreach name [lsort [dict keys $have]] {
        if {![dict exists $want $name]} {
            lappend lines "$name: not in the doc"
            continue
        }
        lassign [dict get $have $name] nodes model params
        set expect [dict get $want $name]
        if {$nodes ne [lindex $expect 0] || $model ne [lindex $expect 1]} {
            lappend lines "$name: $nodes $model, not [lrange $expect 0 1]"
        }
        if {[llength $expect] == 2} continue
        lassign $expect - - W L mult
        set checks [list W [expr {$W * 1e6}] L [expr {$L * 1e6}] m $mult]
        lappend checks {*}[expr {[string match *cap_mim* $model] ? "MF $mult" : "mult $mult"}]
        foreach {key value} $checks {
            if {![same [param $params $key] $value]} {
                lappend lines "$name: $key=[param $params $key], not $value"
            }
        }
    }
    return $lines
}

# A copy of the sizes with each KEY's line changed to VALUE, or taken out if VALUE is "-".
proc sizes_with {args} {
    set text [lumtas::files::read $::sizes_file]
    foreach {key value} $args {
        set line [expr {$value eq "-" ? "" : "dict set sizes $key [list $value]"}]
        if {![regsub -line "^dict set sizes $key .*$" $text $line text]} {
            error "no line for $key"
        }
    }
    set dir [file join $::scratch sizes[incr ::copies] tda_g16]
    file mkdir $dir
    lumtas::files::write [file join $dir sizes.tcl] $text
    return [file join $dir sizes.tcl]
}

# The writer's error on a sizes file (into a scratch folder), or "wrote" when it writes; and
# whether it left any file behind.
proc writes {path args} {
    set out [file join $::scratch out[incr ::outs] tda_g16]
    if {[catch {lumtas::schematic::write $path -out $out {*}$args} message]} {
        set left [llength [glob -nocomplain -directory $out *.sch]]
        return [list $message schematics $left]
    }
    return wrote
}

# A library folder holding SYMBOL (as xschem references it) without the pin PIN.
proc without_pin {symbol pin} {
    set source [lumtas::schematic::find_symbol $symbol [lumtas::schematic::library]]
    set text [lumtas::files::read $source]
    if {![regsub -line "^B 5 \[^\n\]*\[ \x7b\]name=$pin \[^\n\]*\n" $text {} text]} {
        error "$source: no pin $pin"
    }
    set dir [file join $::scratch library[incr ::libraries]]
    file mkdir [file join $dir [file dirname $symbol]]
    lumtas::files::write [file join $dir $symbol] $text
    return $dir
}

# The committed schematics

test schematic-committed {designs/tda_g16/*.sch and *.sym equal a fresh run of the writer} -body {
    set out [file join $scratch fresh tda_g16]
    set written [lumtas::schematic::write $sizes_file -out $out]
    set fresh [lsort [lmap file $written {file tail $file}]]
    set committed [lsort [lmap file [glob -directory $design *.sch *.sym] {file tail $file}]]
    set changed {}
    foreach name $fresh {
        set path [file join $design $name]
        if {![file exists $path]
            || [lumtas::files::read $path] ne [lumtas::files::read [file join $out $name]]} {
            lappend changed $name
        }
    }
    list [expr {$fresh eq $committed ? "same files" : "fresh $fresh, committed $committed"}] $changed
} -result {{same files} {}}

test schematic-first-line {every written file's first line says who wrote it} -body {
    set lines {}
    foreach path [lsort [glob -directory $design *.sch *.sym]] {
        set first [lindex [split [lumtas::files::read $path] \n] 0]
        if {![string match "*Generated by `lumtas schematic designs/tda_g16/sizes.tcl`*do not edit*" $first]} {
            lappend lines "[file tail $path]: $first"
        }
    }
    join $lines \n
} -result {}

test schematic-cli {bin/lumtas schematic writes the 12 cells beside the sizes} -body {
    set copy [sizes_with]
    set output [exec tclsh [file join $root bin lumtas] schematic $copy]
    list [llength [regexp -all -inline -line {^wrote } $output]] \
        [llength [glob -directory [file dirname $copy] *.sch]] \
        [llength [glob -directory [file dirname $copy] *.sym]]
} -result {24 12 12}

# The netlists

test schematic-doc-cells {doc/source.md tables 13 cells, each netlisted} -body {
    dict keys [doc_ports]
} -result {lt_phase_side lt_phase_b02 lt_bias lt_src_1 lt_src_4 lt_src_16 lt_src_64 lt_hold lt_cnode lt_array lt_cpair lt_side}

test schematic-ports {each netlist's .subckt has the doc's port order} -body {
    set lines {}
    dict for {cell ports} [doc_ports] {
        set have [dict get [subckt $cell] ports]
        if {$have ne $ports} {
            lappend lines "$cell: $have, not $ports"
        }
    }
    join $lines \n
} -result {}

foreach cell {lt_phase_side lt_phase_b02 lt_bias lt_src_1 lt_src_4 lt_src_16 lt_src_64 lt_hold lt_cnode
              lt_array lt_cpair lt_side} {
    test schematic-devices-$cell "$cell's devices: nets, and W, L and mult equal to the sizes" -body {
        join [differences $cell] \n
    } -result {}
}

test schematic-load {lt_side's load is both sides' 512 units less the 146 drawn: 366} -body {
    lassign [dict get [subckt lt_side] devices Xmload] - - params
    param $params mult
} -result 366

test schematic-line-load {CH1 and DM1 each carry the 15 NAND2 inputs of D1 ... D5, D7, D8, D10, D11} -body {
    lmap name {Xmlcp Xmlcn Xmldp Xmldn} {
        lassign [dict get [subckt lt_side] devices $name] - - params
        param $params mult
    }
} -result {15 15 15 15}


test schematic-k-pad {the 16- and 64-unit sources have K's MiM, top plate on K, of the sizes' side; the others none} -body {
    set out {}
    foreach units {1 4 16 64} {
        if {[dict exists [subckt lt_src_$units] devices Xcpad]} {
            lassign [dict get [subckt lt_src_$units] devices Xcpad] conns - params
            lappend out $units $conns [param $params W]
        }
    }
    return $out
} -result {16 {K VSS} 1.87 64 {K VSS} 6.02}

test schematic-mim-top {the MiM's top plate (c0, first on the device line) is XC} -body {
    set symbol [lumtas::schematic::find_symbol sky130_fd_pr/cap_mim_m3_1.sym [lumtas::schematic::library]]
    list [dict keys [lumtas::schematic::pins $symbol]] \
        [lindex [dict get [subckt lt_cnode] devices Xcmim] 0]
} -result {{c0 c1} {XC VSS}}

# The writer's checks

test schematic-missing-key {a sizes file without a key: the writer names it and writes no schematic} -body {
    lmap key {unit_W cascode_L switch_L select_L hold_W nbias_L mim_side bias_diode_units mim_units
              switch_well sources switches selects pullups gates phase} {
        lassign [writes [sizes_with $key -]] message - left
        expr {[string match "*$key*" $message] && $left == 0 ? "ok" : "$key: $message ($left written)"}
    }
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

test schematic-garbled {a garbled value: the writer names its key} -body {
    lmap {key value} {unit_L 4e-06x cascode_W {} unit_W 2.17 mim_units 4.5 bias_diode_units 0
                      hold_L -5e-07 switch_well Q dump VDD} {
        lassign [writes [sizes_with $key $value]] message - left
        expr {[string match "*$key*" $message] && $left == 0 ? "ok" : "$key '$value': $message"}
    }
} -result {ok ok ok ok ok ok ok ok}

test schematic-garbled-source {a garbled source: the writer names it} -body {
    set switches [dict replace [dict get [sizes] switches] D6 9.92e-6q]
    lindex [writes [sizes_with switches $switches]] 0
} -match glob -result {*switches D6*}

test schematic-missing-source {a source lt_side draws, taken out of sources: the writer names it} -body {
    set sources [dict remove [dict get [sizes] sources] D9]
    lindex [writes [sizes_with sources $sources]] 0
} -match glob -result {*sources*D9*}

test schematic-switch-widths {sources of the same units with two switch widths} -body {
    set switches [dict replace [dict get [sizes] switches] D7 1e-5]
    lindex [writes [sizes_with switches $switches]] 0
} -match glob -result {*switches*16 units*}

test schematic-gate-units {sources of the same units with two gate sizes, in both orders} -body {
    list [lindex [writes [sizes_with gates [dict replace [dict get [sizes] gates] D10 5]]] 0] \
        [lindex [writes [sizes_with gates [dict replace [dict get [sizes] gates] D9 5]]] 0]
} -match glob -result {{*gates*64 units two values (5 for D10, 4 before it)*} {*gates*64 units two values (4 for D10, 5 before it)*}}

test schematic-gate-size {a gate of other than one or four units: the writer names the source} -body {
    set gates [dict get [sizes] gates]
    foreach name {D9 D10 D11} {
        dict set gates $name 2
    }
    lindex [writes [sizes_with gates $gates]] 0
} -match glob -result {*gates D9 is '2'*one lt_nand2_1 or one lt_nand2_4 only*}

test schematic-garbled-drive {garbled drive sizes: the writer names the key and the source} -body {
    list [lindex [writes [sizes_with selects [dict replace [dict get [sizes] selects] D3 1.5]]] 0] \
        [lindex [writes [sizes_with gates [dict replace [dict get [sizes] gates] D3 0]]] 0] \
        [lindex [writes [sizes_with pullups [dict remove [dict get [sizes] pullups] D11]]] 0] \
        [lindex [writes [sizes_with phase {side {ch 2}}]] 0] \
        [lindex [writes [sizes_with phase {side {ch 2 dm 2}}]] 0]
} -match glob -result {{*selects D3*not a length*} {*gates D3*not a count*} {*pullups has no value for source D11*} {*phase side has no dm*} {*phase has no generator b02*}}

test schematic-gate-pin-missing {lt_nand2_1.sym without its pin B: the writer names the pin} -body {
    writes $sizes_file -library [without_pin gates/lt_nand2_1.sym B]
} -match glob -result {*gates/lt_nand2_1.sym*no pin B*schematics 0}

test schematic-kit-pin-missing {the kit's pfet symbol without its body: the writer names the pin} -body {
    writes $sizes_file -library [without_pin sky130_fd_pr/pfet_g5v0d10v5.sym B]
} -match glob -result {*pfet_g5v0d10v5.sym*pin B*schematics 0}

test schematic-symbol-missing {a symbol found nowhere} -body {
    lumtas::schematic::find_symbol source/lt_none.sym [lumtas::schematic::library]
} -returnCodes error -match glob -result {symbol source/lt_none.sym is in none of *}

file delete -force $scratch
cleanupTests
