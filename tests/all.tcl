# all.tcl: runs every tests/*.test but misses.test (the listed misses, which
# tests/run.sh runs apart), each in its own tclsh, and prints tcltest's
# summary. Exit code 1 if any test or test file failed, or if a -file
# pattern names no test file (a suite that does not run is no pass).
#   tclsh tests/all.tcl [tcltest options, e.g. -file gate_post.test -verbose bpe]

package require tcltest 2.5
namespace import ::tcltest::*

set testdir [file dirname [file normalize [info script]]]
configure -testdir $testdir -file *.test -notfile misses.test {*}$argv
foreach pattern [configure -file] {
    if {![llength [glob -nocomplain -directory $testdir -- $pattern]]} {
        puts stderr "all.tcl: no test file matches '$pattern'"
        exit 1
    }
}
exit [expr {[runAllTests] ? 1 : 0}]
