# Burlix test runner

package require tcltest
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path $root
package require burlix

file mkdir build/tests/tmp
tcltest::configure -verbose {pass error} -singleproc 1 -tmpdir build/tests/tmp
set ::cases [file join $root tests cases]

# Run every suite in this interpreter
foreach suite [lsort [glob -directory [file join $root tests] *.test]] {
    puts "tests: [file tail $suite]"
    source $suite
}

# Count skipped tests as failures, because a test that can't run proves nothing
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
if {$tcltest::numTests(Skipped)} {
    puts "tests: $tcltest::numTests(Skipped) skipped, counted as failed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
