# Specification reader

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib lumtas spec.tcl]

set specs [file join $root specs]
set fixtures [file join $here cases spec]

# A scratch folder beside the system's temporary files.
close [file tempfile probe]
set scratch [file join [file dirname $probe] lumtas_spec_[pid]]
file delete $probe
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The line number of KEY in the shipped specification NAME.
proc line_of {name key} {
    set number 0
    foreach line [split [slurp [file join $::specs $name.tcl]] \n] {
        incr number
        if {[regexp "^$key\\s" $line]} {
            return $number
        }
    }
    error "no key $key in $name"
}

# A scratch copy of a shipped specification (opoint: opoint_paper, tda: tda_g16) with the
# value of each key replaced. Each case then differs from a good file only in what it tests.
proc edited {name changes} {
    set name [dict get {opoint opoint_paper tda tda_g16} $name]
    set text [slurp [file join $::specs $name.tcl]]
    dict for {key value} $changes {
        if {![regsub -line "^($key\\s+)\\S+.*\$" $text "\\1$value" text]} {
            error "no key $key to edit in $name"
        }
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The value of KEY read from NAME with KEY written as TEXT.
proc value {name key text} {
    dict get [lumtas::spec::read [edited $name [list $key $text]]] $key
}

# How reading PATH fails: {WHAT LINE KEY MESSAGE}, the file's path written FILE in the message.
proc failure {path} {
    if {![catch {lumtas::spec::read $path} message options]} {
        return "no error: $message"
    }
    lassign [dict get $options -errorcode] lumtas spec what file line key
    if {$lumtas ne "LUMTAS" || $spec ne "SPEC" || $file ne $path} {
        return "wrong error code: [dict get $options -errorcode]"
    }
    return [list $what $line $key [string map [list $path FILE] $message]]
}

# How reading NAME fails with KEY written as TEXT.
proc edited_failure {name key text} {
    failure [edited $name [list $key $text]]
}

proc fixture {name} {
    file join $::fixtures $name.tcl
}

# --- 1. The shipped specifications ----------------------------------------------------------

test spec-1.1 {opoint_paper reads with its values in SI} -body {
    set spec [lumtas::spec::read [file join $specs opoint_paper.tcl]]
    list [dict get $spec kind] \
        [expr {[dict get $spec C] == 1e-12}] \
        [expr {[dict get $spec V_Href] == 0.7}] \
        [expr {[dict get $spec t_off] == 6.4e-10}] \
        [expr {[dict get $spec I_B01] == 9.4e-5}] \
        [expr {[dict get $spec I_B02] == 1.96e-5}] \
        [expr {[dict get $spec I_B03] == 2.273e-4}]
} -result {opoint 1 1 1 1 1 1}

test spec-1.2 {opoint_paper holds kind and its six keys, in schema order} -body {
    dict keys [lumtas::spec::read [file join $specs opoint_paper.tcl]]
} -result {kind C V_Href t_off I_B01 I_B02 I_B03}

test spec-1.3 {tda_g16 reads with its values in SI} -body {
    set spec [lumtas::spec::read [file join $specs tda_g16.tcl]]
    list [dict get $spec kind] [dict get $spec code] \
        [expr {[dict get $spec range] == 1e-9}] \
        [expr {[dict get $spec rate] == 5e6}] \
        [expr {[dict get $spec supply] == 5e-4}] \
        [expr {[dict get $spec sigma_gain] == 0.03}] \
        [expr {[dict get $spec area] == 4e-8}] \
        [expr {[dict get $spec vdd_min] == 3.0}] \
        [expr {[dict get $spec vdd_max] == 3.6}] \
        [expr {[dict get $spec temp_min] == -40}] \
        [expr {[dict get $spec temp_max] == 125}] \
        [expr {[dict get $spec ibias] == 1e-5}]
} -result {tda 16 1 1 1 1 1 1 1 1 1 1}

test spec-1.4 {tda_g16 holds kind and its eleven keys, in schema order} -body {
    dict keys [lumtas::spec::read [file join $specs tda_g16.tcl]]
} -result {kind code range rate supply sigma_gain area vdd_min vdd_max temp_min temp_max ibias}

test spec-1.5 {code is an integer, not a double} -body {
    set code [dict get [lumtas::spec::read [file join $specs tda_g16.tcl]] code]
    list $code [string is integer -strict $code] [string is double -strict $code]
} -result {16 1 1}

test spec-1.6 {a braced value, a trailing comment and a continued line read} -body {
    string equal [lumtas::spec::read [fixture continued_lines]] \
        [lumtas::spec::read [file join $specs opoint_paper.tcl]]
} -result 1

test spec-1.7 {a line after a continued line keeps its own number} -body {
    failure [fixture continued_then_bad]
} -result {UNIT 8 I_B02 {FILE:8: key 'I_B02': '19.6' without its unit: add a scale suffix or the unit A (19.6A)}}

# --- 2. Suffixes and units ------------------------------------------------------------------

# Each SPICE suffix, with and without the unit, in either case: {name key text SI value}.
set number 0
foreach {name key text expected} {
    opoint C      500f     5e-13
    opoint C      500fF    5e-13
    opoint C      500FF    5e-13
    opoint C      1p       1e-12
    opoint C      1pF      1e-12
    opoint C      1Pf      1e-12
    opoint t_off  640p     6.4e-10
    opoint t_off  640ps    6.4e-10
    opoint t_off  640PS    6.4e-10
    opoint t_off  0.64n    6.4e-10
    opoint t_off  0.64ns   6.4e-10
    opoint t_off  0.64N    6.4e-10
    opoint t_off  6.4e-10s 6.4e-10
    opoint t_off  6.4e2p   6.4e-10
    opoint I_B02  19.6u    1.96e-5
    opoint I_B02  19.6uA   1.96e-5
    opoint I_B02  19.6UA   1.96e-5
    opoint I_B02  0.0196m  1.96e-5
    opoint I_B02  0.0196mA 1.96e-5
    opoint I_B02  19600n   1.96e-5
    opoint I_B02  19600nA  1.96e-5
    opoint V_Href 700m     0.7
    opoint V_Href 700mV    0.7
    opoint V_Href 700MV    0.7
    opoint V_Href 0.7V     0.7
    opoint V_Href .7V      0.7
    opoint V_Href 0.7v     0.7
    tda    rate   5000k    5e6
    tda    rate   5000kHz  5e6
    tda    rate   5000KHZ  5e6
    tda    rate   5meg     5e6
    tda    rate   5megHz   5e6
    tda    rate   5MEG     5e6
    tda    rate   5MegHz   5e6
    tda    rate   5e6Hz    5e6
    tda    rate   1g       1e9
    tda    rate   1gHz     1e9
    tda    rate   1GHz     1e9
    tda    rate   0.001t   1e9
    tda    rate   0.001THz 1e9
    tda    range  1n       1e-9
    tda    range  +1ns     1e-9
} {
    test spec-2.[incr number] "$key $text reads as $expected" -body [list \
        expr "\[value $name $key $text\] == $expected"] -result 1
}

test spec-2.50 {5MHz reads as 5 mHz and fails, saying how it was read} -body {
    edited_failure tda rate 5MHz
} -result [list RANGE [line_of tda_g16 rate] rate "FILE:[line_of tda_g16 rate]: key 'rate': '5MHz' below its minimum 1 kHz (read as 0.005 Hz; SPICE reads M as milli, write 5megHz)"]

test spec-2.51 {5M reads as 5 milli and fails with the same hint} -body {
    lindex [edited_failure tda rate 5M] end
} -match glob -result "*read as 0.005 Hz; SPICE reads M as milli, write 5meg)"

test spec-2.52 {the unit alone, with no suffix, reads} -body {
    value tda supply 0.0005A
} -result 0.0005

test spec-2.53 {1F reads as 1 femto, as in SPICE, and fails the range of C} -body {
    lindex [edited_failure opoint C 1F] end
} -match glob -result "*'1F' below its minimum 10 fF (read as 1e-15 F)"

test spec-2.54 {sigma_gain as a percentage} -body {
    expr {[value tda sigma_gain 3%] == 0.03}
} -result 1

test spec-2.55 {sigma_gain as a bare fraction} -body {
    expr {[value tda sigma_gain 0.03] == 0.03}
} -result 1

test spec-2.56 {sigma_gain with any other unit fails} -body {
    lrange [edited_failure tda sigma_gain 3pct] 0 2
} -result [list UNIT [line_of tda_g16 sigma_gain] sigma_gain]

test spec-2.57 {area in um2 is held in m2} -body {
    expr {[value tda area 40000um2] == 4e-8}
} -result 1

test spec-2.58 {area unit in capitals} -body {
    expr {[value tda area 40000UM2] == 4e-8}
} -result 1

test spec-2.59 {area without its unit fails} -body {
    edited_failure tda area 40000
} -result [list UNIT [line_of tda_g16 area] area "FILE:[line_of tda_g16 area]: key 'area': '40000' without its unit: write 40000um2"]

test spec-2.60 {area in mm2 fails as a wrong unit} -body {
    lrange [edited_failure tda area 0.04mm2] 0 2
} -result [list UNIT [line_of tda_g16 area] area]

test spec-2.61 {area takes no SPICE suffix} -body {
    lrange [edited_failure tda area 40k] 0 2
} -result [list UNIT [line_of tda_g16 area] area]

test spec-2.62 {a temperature in C, either case} -body {
    list [value tda temp_min -40C] [value tda temp_max 125c]
} -result {-40.0 125.0}

test spec-2.63 {a temperature without its unit fails} -body {
    edited_failure tda temp_max 125
} -result [list UNIT [line_of tda_g16 temp_max] temp_max "FILE:[line_of tda_g16 temp_max]: key 'temp_max': '125' without its unit: write 125C"]

test spec-2.64 {a temperature in K fails as a wrong unit} -body {
    lrange [edited_failure tda temp_max 398K] 0 2
} -result [list UNIT [line_of tda_g16 temp_max] temp_max]

test spec-2.65 {a bare voltage fails as without its unit} -body {
    edited_failure opoint V_Href 0.7
} -result [list UNIT [line_of opoint_paper V_Href] V_Href "FILE:[line_of opoint_paper V_Href]: key 'V_Href': '0.7' without its unit: add a scale suffix or the unit V (0.7V)"]

test spec-2.66 {a bare exponent fails as without its unit} -body {
    lrange [edited_failure opoint t_off 6.4e-10] 0 2
} -result [list UNIT [line_of opoint_paper t_off] t_off]

test spec-2.67 {a time in F fails as a wrong unit} -body {
    edited_failure opoint t_off 640pF
} -result [list UNIT [line_of opoint_paper t_off] t_off "FILE:[line_of opoint_paper t_off]: key 't_off': wrong unit 'F' in '640pF': this key is in s"]

test spec-2.68 {a current in V fails as a wrong unit} -body {
    lrange [edited_failure opoint I_B01 94uV] 0 2
} -result [list UNIT [line_of opoint_paper I_B01] I_B01]

test spec-2.69 {a number with two points is not a number} -body {
    lrange [edited_failure opoint V_Href 0.7.1V] 0 2
} -result [list NUMBER [line_of opoint_paper V_Href] V_Href]

test spec-2.70 {a code with a suffix is not an integer} -body {
    lrange [edited_failure tda code 16u] 0 2
} -result [list NUMBER [line_of tda_g16 code] code]

test spec-2.71 {a code in hexadecimal is not an integer} -body {
    lrange [edited_failure tda code 0x10] 0 2
} -result [list NUMBER [line_of tda_g16 code] code]

test spec-2.72 {a code with a leading zero is decimal} -body {
    value tda code 016
} -result 16

# --- 3. Ranges: just past each limit fails, the limit itself reads --------------------------

# {name key text}: just outside the specification's range, each must fail.
set outside {
    opoint C      9.9fF
    opoint C      100.1pF
    opoint V_Href 99mV
    opoint V_Href 3.61V
    opoint t_off  0.99ps
    opoint t_off  100.1ns
    opoint I_B01  0.99nA
    opoint I_B01  10.01mA
    opoint I_B02  0.99nA
    opoint I_B02  10.01mA
    opoint I_B03  0.99nA
    opoint I_B03  10.01mA
    tda    code       0
    tda    code       256
    tda    code       -1
    tda    range      9.9ps
    tda    range      100.1ns
    tda    rate       999Hz
    tda    rate       1.001gHz
    tda    supply     0.99uA
    tda    supply     100.1mA
    tda    sigma_gain -0.01
    tda    sigma_gain 101%
    tda    area       0.99um2
    tda    area       1000001um2
    tda    vdd_min    2.99V
    tda    vdd_min    3.61V
    tda    vdd_max    2.99V
    tda    vdd_max    3.61V
    tda    temp_min   -41C
    tda    temp_min   126C
    tda    temp_max   -41C
    tda    temp_max   126C
    tda    ibias      0.99uA
    tda    ibias      100.1uA
}
set number 0
foreach {name key text} $outside {
    set file [dict get {opoint opoint_paper tda tda_g16} $name]
    set line [line_of $file $key]
    test spec-3.[incr number] "$key $text is out of range" -body [list \
        edited_failure $name $key $text] -match regexp -result [string cat \
        "^RANGE $line $key \\{FILE:$line: key '$key': '" [string map {. \\. + \\+} $text] \
        "' (below its minimum|above its maximum) .* \\(read as .*\\)\\}\$"]
}

test spec-3.50 {code 16.5 is not an integer} -body {
    edited_failure tda code 16.5
} -result [list NUMBER [line_of tda_g16 code] code "FILE:[line_of tda_g16 code]: key 'code': '16.5' is not an integer (a code is written bare, e.g. 16)"]

test spec-3.51 {V_Href 3.61V names the maximum and how it was read} -body {
    lindex [edited_failure opoint V_Href 3.61V] end
} -result "FILE:[line_of opoint_paper V_Href]: key 'V_Href': '3.61V' above its maximum 3.6 V (read as 3.61 V)"

test spec-3.52 {temp_min -41C names the minimum and how it was read} -body {
    lindex [edited_failure tda temp_min -41C] end
} -result "FILE:[line_of tda_g16 temp_min]: key 'temp_min': '-41C' below its minimum -40 C (read as -41 C)"

test spec-3.53 {code 256 names the maximum} -body {
    lindex [edited_failure tda code 256] end
} -result "FILE:[line_of tda_g16 code]: key 'code': '256' above its maximum 255 (read as 256)"

# {name key text}: at the specification's limits, each must read.
set inside {
    opoint C      10fF
    opoint C      100pF
    opoint V_Href 100mV
    opoint V_Href 3.6V
    opoint t_off  1ps
    opoint t_off  100ns
    opoint I_B01  1nA
    opoint I_B01  10mA
    opoint I_B02  1nA
    opoint I_B02  10mA
    opoint I_B03  1nA
    opoint I_B03  10mA
    tda    code       1
    tda    code       255
    tda    range      10ps
    tda    range      100ns
    tda    rate       1kHz
    tda    rate       1gHz
    tda    supply     1uA
    tda    supply     100mA
    tda    sigma_gain 0
    tda    sigma_gain 100%
    tda    area       1um2
    tda    area       1000000um2
    tda    vdd_min    3.0V
    tda    vdd_max    3.6V
    tda    temp_min   -40C
    tda    temp_max   125C
    tda    ibias      1uA
    tda    ibias      100uA
}
set number 100
foreach {name key text} $inside {
    test spec-3.[incr number] "$key $text is at its limit and reads" -body [list \
        catch [list value $name $key $text]] -result 0
}

test spec-3.150 {vdd_min equal to vdd_max reads (3.6 V each)} -body {
    set spec [lumtas::spec::read [edited tda {vdd_min 3.6V vdd_max 3.6V}]]
    list [dict get $spec vdd_min] [dict get $spec vdd_max]
} -result {3.6 3.6}

test spec-3.151 {temp_min equal to temp_max reads (125 C each)} -body {
    set spec [lumtas::spec::read [edited tda {temp_min 125C temp_max 125C}]]
    list [dict get $spec temp_min] [dict get $spec temp_max]
} -result {125.0 125.0}

# --- 4. Garbled files -----------------------------------------------------------------------

# Each fixture's header says what is wrong and on which line.

test spec-4.1 {DR9: code 16 on line 3 and a pasted code 64 on line 30 fail} -body {
    failure [fixture repeated_key]
} -result {REPEATED 30 code {FILE:30: key 'code': repeated, first on line 3}}

test spec-4.2 {a repeated kind fails} -body {
    set path [file join $scratch repeated_kind.tcl]
    set channel [open $path w]
    puts $channel "kind opoint\n[slurp [file join $specs opoint_paper.tcl]]"
    close $channel
    lrange [failure $path] 0 end-1
} -result [list REPEATED [expr {[line_of opoint_paper kind] + 1}] kind]

test spec-4.3 {an unknown key fails, naming the kind's keys} -body {
    failure [fixture unknown_key]
} -result {UNKNOWN 4 V_ref {FILE:4: key 'V_ref': unknown for kind opoint; its keys: kind C V_Href t_off I_B01 I_B02 I_B03}}

test spec-4.4 {a key of the other kind fails as unknown} -body {
    lrange [edited_failure tda ibias "10uA\nC 1pF"] 0 2
} -result [list UNKNOWN [expr {[line_of tda_g16 ibias] + 1}] C]

test spec-4.5 {a missing key fails, with no line} -body {
    failure [fixture missing_key]
} -result {MISSING {} I_B03 {FILE: key 'I_B03': missing}}

test spec-4.6 {a missing kind fails} -body {
    failure [fixture missing_kind]
} -result {MISSING {} kind {FILE: key 'kind': missing (kind is one of: opoint tda)}}

test spec-4.7 {an unknown kind fails} -body {
    failure [fixture unknown_kind]
} -result {KIND 2 kind {FILE:2: key 'kind': unknown kind 'tdc'; known kinds: opoint tda}}

test spec-4.8 {three words on a line fail as an odd word count} -body {
    failure [fixture odd_three_words]
} -result {ODD 5 t_off {FILE:5: key 't_off': odd word count: 3 words; a line holds one key and its value}}

test spec-4.9 {a key without its value fails as an odd word count} -body {
    failure [fixture odd_key_alone]
} -result {ODD 6 I_B01 {FILE:6: key 'I_B01': no value (odd word count: 1 word)}}

test spec-4.10 {a key alone on the last line fails as an odd word count} -body {
    lrange [edited_failure tda ibias "10uA\nibias"] 0 2
} -result [list ODD [expr {[line_of tda_g16 ibias] + 1}] ibias]

test spec-4.11 {four words on a line fail} -body {
    lrange [edited_failure opoint C "1pF V_Href 0.7V"] 0 2
} -result [list ODD [line_of opoint_paper C] C]

test spec-4.12 {a value split across two lines fails, naming both} -body {
    failure [fixture split_value]
} -result {SPLIT 6 t_off {FILE:6: key 't_off': value split across lines 6 and 7}}

test spec-4.13 {a value without its unit fails} -body {
    failure [fixture no_unit]
} -result {UNIT 4 V_Href {FILE:4: key 'V_Href': '0.7' without its unit: add a scale suffix or the unit V (0.7V)}}

test spec-4.14 {a value with a wrong unit fails} -body {
    failure [fixture wrong_unit]
} -result {UNIT 5 t_off {FILE:5: key 't_off': wrong unit 'F' in '640pF': this key is in s}}

test spec-4.15 {a value that is not a number fails} -body {
    failure [fixture not_a_number]
} -result {NUMBER 7 I_B02 {FILE:7: key 'I_B02': 'small' is not a number}}

test spec-4.16 {[exec ls] as a value fails as an unknown command and runs nothing} -body {
    failure [fixture exec_value]
} -result {SYNTAX 3 C {FILE:3: key 'C': invalid command name "exec" (a value is a plain word: no command, no variable)}}

test spec-4.17 {a command that would write a file runs nothing} -body {
    set marker [file join $scratch marker]
    set result [lrange [edited_failure opoint C "\[open [list $marker] w\]"] 0 2]
    list $result [file exists $marker]
} -result [list [list SYNTAX [line_of opoint_paper C] C] 0]

test spec-4.18 {a variable as a value fails} -body {
    failure [fixture variable_value]
} -result {SYNTAX 5 t_off {FILE:5: key 't_off': can't read "toff": no such variable (a value is a plain word: no command, no variable)}}

test spec-4.19 {a second command after a semicolon fails} -body {
    lrange [failure [fixture two_commands]] 0 2
} -result {SYNTAX 3 C}

test spec-4.20 {a brace never closed fails at the line that opens it} -body {
    failure [fixture unclosed_brace]
} -result {SYNTAX 4 V_Href {FILE:4: key 'V_Href': unclosed brace, bracket or quote from line 4 to the end of the file}}

test spec-4.21 {vdd_min above vdd_max fails, naming both lines} -body {
    failure [fixture vdd_order]
} -result {ORDER 9 vdd_min {FILE:9: key 'vdd_min': 3.6 V above vdd_max 3 V (line 10)}}

test spec-4.22 {temp_min above temp_max fails, naming both lines} -body {
    failure [fixture temp_order]
} -result {ORDER 11 temp_min {FILE:11: key 'temp_min': 125 C above temp_max -40 C (line 12)}}

test spec-4.23 {a missing file fails, naming it} -body {
    failure [file join $scratch no_such_spec.tcl]
} -result {FILE {} {} {FILE: cannot be read: no such file}}

test spec-4.24 {a folder in place of a file fails} -body {
    failure $scratch
} -result {FILE {} {} {FILE: cannot be read: not a file}}

test spec-4.25 {an empty file fails as a missing kind} -body {
    set path [file join $scratch empty.tcl]
    close [open $path w]
    lrange [failure $path] 0 2
} -result {MISSING {} kind}

test spec-4.26 {a value in braces over two lines is not a number} -body {
    lrange [edited_failure opoint C "\{1pF\n\}"] 0 2
} -result [list NUMBER [line_of opoint_paper C] C]

test spec-4.27 {a key in the wrong case is unknown} -body {
    lrange [edited_failure opoint V_Href "0.7V\nv_href 0.7V"] 0 2
} -result [list UNKNOWN [expr {[line_of opoint_paper V_Href] + 1}] v_href]

file delete -force $scratch
cleanupTests
