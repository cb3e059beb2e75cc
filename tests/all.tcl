package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set auto_path [linsert $auto_path 0 $root]
package require belstack

configure -verbose {body error} -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]
source [file join $root tests helpers.tcl]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
foreach file [lsort [glob [file join $root tests $pattern.test]]] {
    source $file
}

# a skipped test is counted as failed, since nothing here may be skipped
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
