# lumtas::files: the dict reader the sizes and placement files go through

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lumtas::files

set scratch [file join [temporaryDirectory] files_test]
file delete -force $scratch
file mkdir $scratch

proc dict_file {text {name sizes}} {
    set path [file join $::scratch d[incr ::files].tcl]
    lumtas::files::write $path $text
    if {[catch {lumtas::files::read_dict $path $name "sizes file"} value options]} {
        return [list [dict get $options -errorcode] [string map [list $path PATH] $value]]
    }
    return $value
}

test files-dict {a file of dict set lines gives its dict} -body {
    dict_file "set sizes \[dict create\]\ndict set sizes code 16\ndict set sizes C 4.7e-13\n"
} -result {code 16 C 4.7e-13}

test files-dict-other-name {the dict is read under the name asked for} -body {
    dict_file "set placement \[dict create\]\ndict set placement pitch 3.17\n" placement
} -result {pitch 3.17}

test files-dict-missing {a missing file fails as missing} -body {
    catch {lumtas::files::read_dict [file join $scratch none.tcl] sizes "sizes file"} message options
    list [dict get $options -errorcode] [string match "*none.tcl: no such sizes file" $message]
} -result {{LUMTAS FILE MISSING} 1}

test files-dict-garbled {a line that is no Tcl fails with the interpreter's message} -body {
    dict_file "set sizes \[dict create\]\ndict set sizes code \{16\n"
} -result {{LUMTAS FILE DICT} {PATH: missing close-brace}}

test files-dict-none {a file that never sets the name fails} -body {
    dict_file "set other 1\n"
} -result {{LUMTAS FILE DICT} {PATH: sets no dict `sizes`}}

test files-dict-not-dict {a value that is no dict fails} -body {
    dict_file "set sizes {a b c}\n"
} -result {{LUMTAS FILE DICT} {PATH: `sizes` is not a dict}}

test files-dict-safe {the file runs in a safe interpreter: it cannot open files} -body {
    lindex [dict_file "open [file join $scratch x] w\nset sizes {}\n"] 0
} -result {LUMTAS FILE DICT}

file delete -force $scratch
cleanupTests
