# all.tcl: runs every tests/*.test, each in its own tclsh, and prints
# tcltest's summary. Exit code 1 if any test or test file failed.
#   tclsh tests/all.tcl [tcltest options, e.g. -file gate_post.test -verbose bpe]

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file *.test {*}$argv
exit [expr {[runAllTests] ? 1 : 0}]
