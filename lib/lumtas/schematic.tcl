# lumtas::schematic: xschem schematics and symbols of the steered-source cells from the sizes

package require Tcl 8.6
package require lumtas::files
package provide lumtas::schematic 0.1

namespace eval lumtas::schematic {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable version {xschem version=3.4.7 file_version=1.2}
    variable pfet sky130_fd_pr/pfet_g5v0d10v5.sym
    variable nfet sky130_fd_pr/nfet_g5v0d10v5.sym
    variable mim sky130_fd_pr/cap_mim_m3_1.sym
    variable inv1 gates/lt_inv_1.sym
    variable inv4 gates/lt_inv_4.sym
    variable nand2 gates/lt_nand2_1.sym
    variable nand2_4 gates/lt_nand2_4.sym
    # Ports of each cell in doc/source.md's order, with their direction (lt_src: every lt_src_N).
    variable ports {
        lt_bias  {VBP out VBPC out VDD inout VSS inout}
        lt_src   {D in CH in DM in X out VBP in VBPC in VDD inout VSS inout}
        lt_phase {PH in CH out DM out VDD inout VSS inout}
        lt_hold  {X inout HOLD in VDD inout VSS inout}
        lt_cnode {XC inout VSS inout}
        lt_array {S0 out S1 out S2 out S3 out S4 out S5 out S6 out S7 out S8 out S9 out S10 out
                  S11 out SB out VBP in VDD inout}
        lt_cpair {X1 inout X2 inout VSS inout}
        lt_side  {X inout XC inout X2 inout HOLD in PH1 in PB in CH1 out DM1 out CH2 in DM2 in
                  D0 in D6 in D9 in VBP out VBPC out VDD inout VSS inout}
    }
    # Keys of the sizes file: lengths in m, unit counts, nets.
    variable lengths {unit_W unit_L cascode_W cascode_L switch_L select_L hold_W hold_L
                      hold_dummy_W vbpc_W vbpc_L nbias_W nbias_L mim_side decap_W decap_L}
    variable counts {bias_diode_units mim_units decap_units vbp_decap_units}
    # The sources lt_side draws: one of each size of a side, and the other side's D9
    variable drawn {B02 D0 D6 D9}
    # lt_nand2_1's devices on its input B, which the gates put on CH and DM
    variable nand2_schematic gates/lt_nand2_1.sch
    variable nand2_input {pfet MPB nfet MNB}
    # The phase generators: lt_phase_side for a side's twelve switched sources, lt_phase_b02
    # for I_B02's pair.
    variable phases {side b02}
    # Placement: grid pitch beyond a symbol's pins (room for the labels), in xschem units.
    variable margin_x 280
    variable margin_y 160
    variable port_pitch 40
}

proc lumtas::schematic::Fail {what text} {
    return -code error -errorcode [list LUMTAS SCHEMATIC $what] $text
}

# Sizes

# The dict `sizes` set by a sizes file.
proc lumtas::schematic::read_sizes {path} {
    try {
        return [lumtas::files::read_dict $path sizes "sizes file"]
    } trap {LUMTAS FILE DICT} message {
        Fail SIZES $message
    }
}

proc lumtas::schematic::Key {sizes key} {
    if {![dict exists $sizes $key]} {
        Fail KEY "sizes: no key $key"
    }
    dict get $sizes $key
}

# A length in m: a number between 10 nm and 1 mm (a value in um would fail here).
proc lumtas::schematic::Length {what value} {
    if {![string is double -strict $value] || !($value >= 1e-8 && $value <= 1e-3)} {
        Fail VALUE "sizes: $what is '$value', not a length in m (10 nm to 1 mm)"
    }
    return $value
}

proc lumtas::schematic::Count {what value} {
    if {![string is entier -strict $value] || $value < 1} {
        Fail VALUE "sizes: $what is '$value', not a count of 1 or more"
    }
    return $value
}

proc lumtas::schematic::Pairs {key value} {
    if {[catch {llength $value} n] || $n % 2 || !$n} {
        Fail VALUE "sizes: $key is '$value', not a list of name value pairs"
    }
    set pairs {}
    foreach {name item} $value {
        if {[dict exists $pairs $name]} {
            Fail VALUE "sizes: $key names $name twice"
        }
        dict set pairs $name $item
    }
    return $pairs
}

# The sizes the cells draw, each checked: lengths in m, counts, the units and switch width
# of each source, the switch bulk and the dump node.
proc lumtas::schematic::check {sizes} {
    variable lengths
    variable counts
    variable drawn
    variable phases
    set checked {}
    foreach key $lengths {
        dict set checked $key [Length $key [Key $sizes $key]]
    }
    foreach key $counts {
        dict set checked $key [Count $key [Key $sizes $key]]
    }
    set well [Key $sizes switch_well]
    if {$well ni {K VDD}} {
        Fail VALUE "sizes: switch_well is '$well', not K or VDD"
    }
    dict set checked switch_well $well
    set dump [Key $sizes dump]
    if {$dump ne "VSS"} {
        Fail VALUE "sizes: dump is '$dump'; the cells draw the dump switch's drain on VSS only"
    }
    set sources [Pairs sources [Key $sizes sources]]
    dict set checked sources $sources
    set pads {}
    dict for {units side} [Pairs k_pads [Key $sizes k_pads]] {
        Count "k_pads units" $units
        dict set pads $units [Length "k_pads $units" $side]
    }
    dict set checked k_pads $pads
    foreach name $drawn {
        if {![dict exists $sources $name]} {
            Fail KEY "sizes: sources has no $name"
        }
    }
    dict for {name units} $sources {
        Count "sources $name" $units
    }

    # lt_src_N's switch, select and gate: those of the sources with N units, one value each
    # (N = 1: B02's).
    foreach {key kind} {switches length selects length pullups length gates count} {
        set values [Pairs $key [Key $sizes $key]]
        set per {}
        dict for {name units} $sources {
            if {![dict exists $values $name]} {
                Fail KEY "sizes: $key has no value for source $name"
            }
            set value [dict get $values $name]
            if {$kind eq "length"} {
                Length "$key $name" $value
            } else {
                Count "$key $name" $value
            }
            if {$units == [dict get $sources B02]} {
                if {$name eq "B02"} {dict set per $units $value}
                continue
            }
            if {[dict exists $per $units] && $value != [dict get $per $units]} {
                Fail VALUE "sizes: $key gives sources of $units units two values ($value for $name, [dict get $per $units] before it)"
            }
            dict set per $units $value
        }
        dict set checked $key $values
        dict set checked per_$key $per
    }
    dict for {name value} [dict get $checked gates] {
        if {$value ni {1 4}} {
            Fail VALUE "sizes: gates $name is '$value'; the cells draw a switch's gate as one lt_nand2_1 or one lt_nand2_4 only"
        }
    }

    # Drivers of each phase generator, in lt_inv_4 units
    set phase [Pairs phase [Key $sizes phase]]
    foreach name $phases {
        if {![dict exists $phase $name]} {
            Fail KEY "sizes: phase has no generator $name"
        }
        set drivers [Pairs "phase $name" [dict get $phase $name]]
        foreach line {ch dm} {
            if {![dict exists $drivers $line]} {
                Fail KEY "sizes: phase $name has no $line"
            }
            Count "phase $name $line" [dict get $drivers $line]
        }
        dict set checked phase $name $drivers
    }
    return $checked
}

# Values in um as the gate schematics write them.
proc lumtas::schematic::Um {value} {
    format %.6g [expr {$value * 1e6}]
}

# W and L in m of each named MOS of a hand-drawn gate schematic: name -> {W L}
proc lumtas::schematic::gate_devices {path} {
    set devices {}
    set text [lumtas::files::read $path schematic]
    foreach {- attrs} [regexp -all -inline {\nC \{sky130_fd_pr/[np]fet_g5v0d10v5\.sym\} [^\{]*\{([^\}]*)\}} $text] {
        if {[regexp {(?:^|\s)name=(\S+)} $attrs -> name]
                && [regexp {\sW=(\S+)} $attrs -> W] && [regexp {\sL=(\S+)} $attrs -> L]} {
            dict set devices $name [list [expr {$W * 1e-6}] [expr {$L * 1e-6}]]
        }
    }
    return $devices
}

# Instances

proc lumtas::schematic::Mos {name kind W L mult conns} {
    variable pfet
    variable nfet
    set symbol [expr {$kind eq "pfet" ? $pfet : $nfet}]
    set attrs [join [list \
        name=$name W=[Um $W] L=[Um $L] nf=1 mult=$mult \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        {sa=0 sb=0 sd=0} \
        model=${kind}_g5v0d10v5 spiceprefix=X] \n]
    dict create name $name symbol $symbol attrs $attrs\n conns $conns
}

proc lumtas::schematic::Cell {name symbol conns} {
    dict create name $name symbol $symbol attrs name=$name conns $conns
}

# The cells as dicts: ports, text (a note on the drawing) and instances, each instance a dict
# of name, symbol (as xschem references it), attrs and conns (symbol pin -> net).
# design: the folder of the sizes file, under which lt_side finds the other cells.
proc lumtas::schematic::cells {sizes design} {
    variable root
    variable ports
    variable drawn
    variable nand2_schematic
    variable nand2_input
    variable mim
    variable inv1
    variable inv4
    variable nand2
    variable nand2_4
    set s [check $sizes]
    dict with s {}
    set cells {}

    dict set cells lt_bias [dict create ports [dict get $ports lt_bias] text \
        "lt_bias: VBP and VBPC of the steered sources.
mvbp: the VBP diode, $bias_diode_units unit fingers. mmirror: one unit finger into NB.
mndiode, msink: NMOS mirror, the sink draws VBPC down. mb1: diode from VDD to B.
mvbpc: the VBPC diode, one cascode unit on B. mdecap: VBPC held to VDD against the cascodes' kick.
mvbpdecap: VBP held to VDD against the steering edges' kick through S." instances [list \
        [Mos mvbp pfet $unit_W $unit_L $bias_diode_units {D VBP G VBP S VDD B VDD}] \
        [Mos mmirror pfet $unit_W $unit_L 1 {D NB G VBP S VDD B VDD}] \
        [Mos mndiode nfet $nbias_W $nbias_L 1 {D NB G NB S VSS B VSS}] \
        [Mos msink nfet $nbias_W $nbias_L 1 {D VBPC G NB S VSS B VSS}] \
        [Mos mb1 pfet $vbpc_W $vbpc_L 1 {D B G B S VDD B VDD}] \
        [Mos mvbpc pfet $cascode_W $cascode_L 1 {D VBPC G VBPC S B B VDD}] \
        [Mos mdecap pfet $decap_W $decap_L $decap_units {D VDD G VBPC S VDD B VDD}] \
        [Mos mvbpdecap pfet $decap_W $decap_L $vbp_decap_units {D VDD G VBP S VDD B VDD}]]]

    # Steered sources: fingers, cascode behind its select, the pair and a gate for each switch.
    # The select is an inverter of D whose pull-down passes VBPC, so the cascode's gate sits on
    # VBPC while D is high and on VDD while it is low, and D needs no complement. Both switches'
    # gates are NAND2 of D and the side's phase, so a source outside the code keeps both off and
    # still: a dump line shared by the whole side would pump the floating K of every source
    # outside the code and kick VBP through their fingers (doc/source.md).
    foreach units [lsort -integer -unique [dict values $sources]] {
        set width [dict get $per_switches $units]
        set gate_units [dict get $per_gates $units]
        set instances [list \
            [Mos munit pfet $unit_W $unit_L $units {D S G VBP S VDD B VDD}] \
            [Mos mcasc pfet $cascode_W $cascode_L $units {D K G CG S S B VDD}] \
            [Mos msel nfet [dict get $per_selects $units] $select_L 1 {D CG G D S VBPC B VSS}] \
            [Mos mselp pfet [dict get $per_pullups $units] $select_L 1 {D CG G D S VDD B VDD}] \
            [Mos mcharge pfet $width $switch_L 1 [list D X G GC S K B $switch_well]] \
            [Mos mdump pfet $width $switch_L 1 [list D VSS G GD S K B $switch_well]]]
        set gate [expr {$gate_units == 4 ? $nand2_4 : $nand2}]
        lappend instances [Cell xgc $gate {A D B CH Y GC VDD VDD VSS VSS}] \
            [Cell xgd $gate {A D B DM Y GD VDD VDD VSS VSS}]
        set pad ""
        if {[dict exists $k_pads $units]} {
            set side [dict get $k_pads $units]
            lappend instances [dict create name cpad symbol $mim conns {c0 K c1 VSS} attrs \
                "name=cpad model=cap_mim_m3_1 W=[Um $side] L=[Um $side] MF=1 spiceprefix=X"]
            set pad "\ncpad: MiM from K to VSS, which trims the charge K hands the node at DONE."
        }
        dict set cells lt_src_$units [dict create ports [dict get $ports lt_src] text \
            "lt_src_$units: steered source of $units units.
munit: $units unit fingers on S. mcasc: $units cascode units, S to K, gate CG.
msel, mselp: CG on VBPC while D is high, on VDD while D is low.
mcharge (gate GC) steers K to X, mdump (gate GD) to VSS; wells on $switch_well.
xgc, xgd (one [file rootname [file tail $gate]] each): GC = NAND(D, CH), GD = NAND(D, DM).$pad" \
            instances $instances]
    }

    # Phase generators: make before break from PH. CH is high while the charge switches may
    # conduct and DM while the dump switches may. Each half takes the other's line back before
    # it lets go, so a switch turns off only after the other has been told to conduct.
    dict for {name drivers} $phase {
        set ch [dict get $drivers ch]
        set dm [dict get $drivers dm]
        set instances {}
        foreach i {1 2 3 4 5} {
            lappend instances [Cell xi$i $inv1 {A PH Y PHN VDD VDD VSS VSS}]
        }
        foreach i {1 2} {
            lappend instances [Cell xib$i $inv4 {A PHN Y PHB VDD VDD VSS VSS}]
        }
        lappend instances [Cell xc2 $nand2 {A PHN B DM Y c2 VDD VDD VSS VSS}] \
            [Cell xc3 $inv4 {A c2 Y c3 VDD VDD VSS VSS}]
        for {set i 1} {$i <= $ch} {incr i} {
            lappend instances [Cell xc4_$i $inv4 {A c3 Y CH VDD VDD VSS VSS}]
        }
        lappend instances [Cell xd2 $nand2 {A PHB B CH Y d2 VDD VDD VSS VSS}] \
            [Cell xd3 $inv4 {A d2 Y d3 VDD VDD VSS VSS}]
        for {set i 1} {$i <= $dm} {incr i} {
            lappend instances [Cell xd4_$i $inv4 {A d3 Y DM VDD VDD VSS VSS}]
        }
        dict set cells lt_phase_$name [dict create ports [dict get $ports lt_phase] text \
            "lt_phase_$name: make-before-break phase generator for the sources' gates.
CH = PH OR NOT DM (xc4, $ch lt_inv_4), DM = NOT (PH AND CH) (xd4, $dm lt_inv_4).
Each is the other's condition, so CH falls only after DM has risen and DM falls only after CH has." instances $instances]
    }

    dict set cells lt_hold [dict create ports [dict get $ports lt_hold] text \
        "lt_hold: the hold switch on the node X.
mdummy, both ends on X, takes back the charge mhold leaves on X at release; xinv drives it." instances [list \
        [Mos mhold nfet $hold_W $hold_L 1 {D X G HOLD S VSS B VSS}] \
        [Mos mdummy nfet $hold_dummy_W $hold_L 1 {D X G HOLDB S X B VSS}] \
        [Cell xinv $inv4 {A HOLD Y HOLDB VDD VDD VSS VSS}]]]

    set cap [dict create name cmim symbol $mim conns {c0 XC c1 VSS} attrs \
        "name=cmim model=cap_mim_m3_1 W=[Um $mim_side] L=[Um $mim_side] MF=$mim_units spiceprefix=X"]
    dict set cells lt_cnode [dict create ports [dict get $ports lt_cnode] text \
        "lt_cnode: the node's capacitor, $mim_units MiM units.
c0, the top plate (first on the device line), on XC; c1, the bottom plate, on VSS." \
        instances [list $cap]]

    # One side's array: each source's fingers on its own drain net (D_j on S_j, B02 on SB), and
    # the ring of dummies, every terminal on VDD.
    set total_side [tcl::mathop::+ {*}[dict values $sources]]
    set grid [expr {int(round(sqrt($total_side)))}]
    if {$grid * $grid != $total_side} {
        Fail VALUE "sizes: a side's $total_side units do not fill a square grid"
    }
    set dummies [expr {($grid + 2) * ($grid + 2) - $total_side}]
    set fingers {}
    dict for {name units} $sources {
        set net [expr {$name eq "B02" ? "SB" : "S[string range $name 1 end]"}]
        lappend fingers [Mos m[string tolower $name] pfet $unit_W $unit_L $units [list D $net G VBP S VDD B VDD]]
    }
    lappend fingers [Mos mdummy pfet $unit_W $unit_L $dummies {D VDD G VDD S VDD B VDD}]
    dict set cells lt_array [dict create ports [dict get $ports lt_array] text \
        "lt_array: one side's $total_side unit fingers in common centroid, in a ring of dummies.
md0 ... md11, mb02: each source's fingers, gate VBP, drain S0 ... S11, SB.
mdummy: the $dummies fingers of the ring, every terminal on VDD." instances $fingers]

    # The node capacitor pair. Its dummy units have both plates on VSS, which LVS drops, so
    # they are left out here.
    set pair {}
    foreach {name node} {c1 X1 c2 X2} {
        lappend pair [dict create name $name symbol $mim conns [list c0 $node c1 VSS] attrs \
            "name=$name model=cap_mim_m3_1 W=[Um $mim_side] L=[Um $mim_side] MF=$mim_units spiceprefix=X"]
    }
    dict set cells lt_cpair [dict create ports [dict get $ports lt_cpair] text \
        "lt_cpair: both nodes' capacitors in one cross-quad, $mim_units MiM units a node.
c1 on X1, c2 on X2: top plate c0 on the node, bottom plate c1 on VSS.
The layout's dummy units, both plates on VSS, are not drawn here." instances $pair]

    # The block's fingers that lt_side does not hold: both sides' units less those of the
    # sources drawn (xt9 among them). Their cascodes sit outside the code with their gates on
    # VDD, so they load neither VBP nor VBPC.
    set side [tcl::mathop::+ {*}[dict values $sources]]
    set held [dict get $sources D9]
    foreach name $drawn {
        incr held [dict get $sources $name]
    }
    set load [expr {2 * $side - $held}]
    if {$load < 1} {
        Fail VALUE "sizes: sources leave lt_side no load ($side units a side, $held drawn)"
    }

    # The side's sources that are not drawn still load CH1 and DM1 with their NAND2 inputs
    set inputs 0
    set others {}
    dict for {name units} $sources {
        if {$name ni $drawn} {
            incr inputs [dict get $gates $name]
            lappend others $name
        }
    }
    set nand [gate_devices [file join $root xschem $nand2_schematic]]
    foreach {kind device} $nand2_input {
        if {![dict exists $nand $device]} {
            Fail SYMBOL "$nand2_schematic: no $kind $device on input B"
        }
        lassign [dict get $nand $device] ${kind}_W ${kind}_L
    }

    set bias {VBP VBP VBPC VBPC VDD VDD VSS VSS}
    set instances [list \
        [Cell xbias $design/lt_bias.sym $bias] \
        [Cell xph1 $design/lt_phase_side.sym {PH PH1 CH CH1 DM DM1 VDD VDD VSS VSS}] \
        [Cell xphb $design/lt_phase_b02.sym {PH PB CH CHB DM DMB VDD VDD VSS VSS}] \
        [Cell xb02 $design/lt_src_[dict get $sources B02].sym [list D VDD CH CHB DM DMB X X {*}$bias]]]
    set driven {}
    foreach name $drawn {
        if {$name eq "B02"} continue
        set j [string range $name 1 end]
        lappend driven xs$j
        lappend instances [Cell xs$j $design/lt_src_[dict get $sources $name].sym [list D $name CH CH1 DM DM1 X X {*}$bias]]
    }
    lappend instances \
        [Cell xt9 $design/lt_src_[dict get $sources D9].sym [list D D9 CH CH2 DM DM2 X X2 {*}$bias]] \
        [Cell xhold $design/lt_hold.sym {X X HOLD HOLD VDD VDD VSS VSS}] \
        [Cell xcap $design/lt_cnode.sym {XC XC VSS VSS}] \
        [Mos mload pfet $unit_W $unit_L $load {D VDD G VBP S VDD B VDD}]
    foreach {name line} {c CH1 d DM1} {
        lappend instances \
            [Mos ml${name}p pfet $pfet_W $pfet_L $inputs [list D VDD G $line S VDD B VDD]] \
            [Mos ml${name}n nfet $nfet_W $nfet_L $inputs [list D VSS G $line S VSS B VSS]]
    }
    dict set cells lt_side [dict create ports [dict get $ports lt_side] text \
        "lt_side: one source of each size on the real bias, with the side's generators and the block's VBP load.
xph1 drives [join $driven {, }] from PH1; xphb drives I_B02 (xb02, D on VDD) from PB.
xt9: the other side's D9 on the ports CH2 and DM2, to X2. xhold on X, xcap on XC.
mload: the block's $load unit fingers outside the sources drawn, all on VDD but their gates.
mlcp, mlcn on CH1 and mldp, mldn on DM1: the inputs of the $inputs lt_nand2_1 of [join $others {, }]." \
        instances $instances]
    return $cells
}

# Symbols

# The pins of a symbol file, in its order: name -> {x y}, the centre of each B 5 box.
proc lumtas::schematic::pins {path} {
    set pins {}
    foreach line [split [lumtas::files::read $path symbol] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attrs]} continue
        if {![regexp {(?:^|\s)name=(\S+)} $attrs -> name]} {
            Fail SYMBOL "$path: a pin without a name: $line"
        }
        if {[dict exists $pins $name]} {
            Fail SYMBOL "$path: pin $name twice"
        }
        dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {![dict size $pins]} {
        Fail SYMBOL "$path: no pins (B 5 boxes)"
    }
    return $pins
}

# The file of a symbol as xschem references it (sky130_fd_pr/pfet_g5v0d10v5.sym), from the
# first folder of the library that holds it.
proc lumtas::schematic::find_symbol {symbol library} {
    foreach dir $library {
        set path [file join $dir $symbol]
        if {[file isfile $path]} {
            return $path
        }
    }
    set note [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? "" : " (PDK_ROOT is not set: no kit symbols)"}]
    Fail SYMBOL "symbol $symbol is in none of [join $library {, }]$note"
}

proc lumtas::schematic::Header {command} {
    variable version
    return "v {$version * Generated by `$command` (lib/lumtas/schematic.tcl); do not edit.\n}"
}

proc lumtas::schematic::N {value} {
    set text [format %.4f $value]
    regsub {\.?0+$} $text {} text
    expr {$text eq "-0" ? "0" : $text}
}

# The symbol of a cell: inputs on the left, outputs and inouts on the right, VDD on top and
# VSS below; pins (B 5 boxes) in port order, which sets the netlist's port order.
proc lumtas::schematic::symbol_text {ports command} {
    set left {}
    set right {}
    foreach {name dir} $ports {
        if {$name in {VDD VSS}} continue
        lappend [expr {$dir eq "in" ? "left" : "right"}] $name
    }
    set n [expr {max([llength $left], [llength $right], 1)}]
    set top [expr {-20 * ($n - 1)}]
    set hh [expr {20 * ($n - 1) + 40}]
    set hw 100
    set at {}
    foreach side {left right} x [list [expr {-$hw - 20}] [expr {$hw + 20}]] {
        set y $top
        foreach name [set $side] {
            dict set at $name [list $x $y]
            incr y 40
        }
    }
    dict set at VDD [list 0 [expr {-$hh - 20}]]
    dict set at VSS [list 0 [expr {$hh + 20}]]
    set lines [list [Header $command] "G {}" "K \{type=subcircuit" \
        {format="@name @pinlist @symname"} {template="name=x1"} "\}" "V {}" "S {}" "E {}"]
    lappend lines "L 4 -$hw -$hh $hw -$hh {}" "L 4 $hw -$hh $hw $hh {}" \
        "L 4 $hw $hh -$hw $hh {}" "L 4 -$hw $hh -$hw -$hh {}"
    set texts {}
    set boxes {}
    foreach {name dir} $ports {
        lassign [dict get $at $name] x y
        lappend boxes "B 5 [N [expr {$x - 2.5}]] [N [expr {$y - 2.5}]] [N [expr {$x + 2.5}]] [N [expr {$y + 2.5}]] {name=$name dir=$dir}"
        if {$name eq "VDD"} {
            lappend lines "L 4 0 [expr {$y}] 0 -$hh {}"
            lappend texts "T {$name} 0 [expr {-$hh + 3}] 0 0 0.2 0.2 {hcenter=true}"
        } elseif {$name eq "VSS"} {
            lappend lines "L 4 0 $hh 0 [expr {$y}] {}"
            lappend texts "T {$name} 0 [expr {$hh - 15}] 0 0 0.2 0.2 {hcenter=true}"
        } elseif {$x < 0} {
            lappend lines "L 4 $x $y -$hw $y {}"
            lappend texts "T {$name} [expr {-$hw + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            lappend lines "L 4 $hw $y $x $y {}"
            lappend texts "T {$name} [expr {$hw - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
    }
    lappend texts "T {@symname} [expr {$hw + 5}] [expr {$hh + 5}] 0 0 0.25 0.25 {}" \
        "T {@name} [expr {$hw + 5}] [expr {-$hh - 20}] 0 0 0.25 0.25 {}"
    return [join [concat $lines $boxes $texts] \n]\n
}

# Schematics

# The schematic of a cell: its instances on a grid, a lab_pin (its own pin at 0 0) on each
# instance pin where the symbol file puts it, and the ports ipin/opin/iopin in a column at
# the left, numbered in port order.
proc lumtas::schematic::schematic_text {cell desc library command} {
    variable margin_x
    variable margin_y
    variable port_pitch
    set instances [dict get $desc instances]
    # Each instance's pins, its nets checked against them.
    set placed {}
    set width 0
    set height 0
    foreach instance $instances {
        set symbol [dict get $instance symbol]
        set path [find_symbol $symbol $library]
        set pins [pins $path]
        set conns [dict get $instance conns]
        dict for {pin net} $conns {
            if {![dict exists $pins $pin]} {
                Fail SYMBOL "$cell: symbol $symbol ($path) has no pin $pin for instance [dict get $instance name] (pins: [dict keys $pins])"
            }
        }
        dict for {pin xy} $pins {
            if {![dict exists $conns $pin]} {
                Fail SYMBOL "$cell: pin $pin of symbol $symbol ($path) has no net in instance [dict get $instance name]"
            }
        }
        set xs [lmap xy [dict values $pins] {lindex $xy 0}]
        set ys [lmap xy [dict values $pins] {lindex $xy 1}]
        set width [expr {max($width, [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
        set height [expr {max($height, [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys])}]
        lappend placed [dict replace $instance pins $pins]
    }
    set dx [expr {40 * int(ceil(($width + $margin_x) / 40.0))}]
    set dy [expr {40 * int(ceil(($height + $margin_y) / 40.0))}]
    set columns [expr {int(ceil(sqrt([llength $placed])))}]

    set text [string trim [dict get $desc text]]
    set lines [list [Header $command] "G {}" "K {}" "V {}" "S {}" "E {}"]
    set nlines [llength [split $text \n]]
    lappend lines "T {$text} [expr {-$dx}] [expr {-$dy / 2 - 30 * $nlines - 40}] 0 0 0.4 0.4 {}"
    set labels {}
    set label 0
    set i 0
    foreach instance $placed {
        set x [expr {($i % $columns) * $dx}]
        set y [expr {($i / $columns) * $dy}]
        incr i
        lappend lines "C {[dict get $instance symbol]} $x $y 0 0 {[dict get $instance attrs]}"
        dict for {pin xy} [dict get $instance pins] {
            lassign $xy px py
            set flip [expr {$px > 0 ? 1 : 0}]
            lappend labels "C {lab_pin.sym} [N [expr {$x + $px}]] [N [expr {$y + $py}]] 0 $flip {name=l[incr label] sig_type=std_logic lab=[dict get $instance conns $pin]}"
        }
    }
    set number 0
    set kinds {in ipin.sym out opin.sym inout iopin.sym}
    foreach {port dir} [dict get $desc ports] {
        set y [expr {$number * $port_pitch}]
        incr number
        lappend labels "C {[dict get $kinds $dir]} [expr {-$dx}] $y 0 0 {name=p$number lab=$port sim_pinnumber=$number}"
    }
    return [join [concat $lines $labels] \n]\n
}

# Writing

# The library of symbols: the given folders, then the repo's designs/ and xschem/ and the
# kit's xschem folder (PDK_ROOT).
proc lumtas::schematic::library {{first {}}} {
    variable root
    set library [concat $first [list [file join $root xschem] [file join $root designs]]]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        lappend library [file join $::env(PDK_ROOT) sky130A libs.tech xschem]
    }
    return $library
}

# Writes the .sym and .sch of every cell of a sizes file into OUT (default: the sizes file's
# folder). Options: -out DIR, -library {DIR...} (folders searched first for symbols). The
# cells' symbols are written first, then the schematics, which read them; nothing is written
# unless the sizes pass their checks. Returns the paths written.
proc lumtas::schematic::write {path args} {
    variable root
    variable ports
    set out [file dirname [file normalize $path]]
    set first {}
    foreach {option value} $args {
        switch -- $option {
            -out {set out [file normalize $value]}
            -library {set first $value}
            default {error "unknown option $option: -out or -library"}
        }
    }
    if {[llength $args] % 2} {
        error "options: -out DIR -library {DIR...}"
    }
    set sizes [read_sizes $path]
    set design [file tail $out]
    set cells [cells $sizes $design]
    # The generated cells are found as DESIGN/CELL.sym in OUT's parent, before any other copy.
    set library [library [concat [list [file dirname $out]] $first]]
    set shown [string map [list $root/ ""] [file normalize $path]]
    set command "lumtas schematic $shown"
    file mkdir $out
    set written {}
    dict for {cell desc} $cells {
        set file [file join $out $cell.sym]
        lumtas::files::write $file [symbol_text [dict get $desc ports] $command]
        lappend written $file
    }
    set texts {}
    dict for {cell desc} $cells {
        dict set texts $cell [schematic_text $cell $desc $library $command]
    }
    dict for {cell text} $texts {
        set file [file join $out $cell.sch]
        lumtas::files::write $file $text
        lappend written $file
    }
    return $written
}

proc lumtas::schematic::main {argv} {
    variable root
    if {[llength $argv] != 1} {
        error "usage: lumtas schematic SIZES"
    }
    foreach file [write [lindex $argv 0]] {
        puts "wrote [string map [list $root/ ""] $file]"
    }
    return 0
}
