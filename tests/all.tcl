# Burlix test runner

package require tcltest
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path $root
package require burlix

file mkdir build/tests/tmp
tcltest::configure -verbose {pass error} -singleproc 1 -tmpdir build/tests/tmp
set ::cases [file join $root tests cases]
source [file join $root tests helpers.tcl]

# Load the design, which also chooses the kit of its limits file
if {[catch {::burlix::design::load design/wurx/wurx.tcl} ::design]} {
    puts "tests: the design does not load: $::design"
    puts "0 passed, 1 failed"
    exit 1
}

# Run the named suites, or every suite, in this interpreter
#
# --match PATTERN runs only the tests whose names match it.
if {[lindex $argv 0] eq "--match"} {
    if {[llength $argv] < 2} {
        puts "tests: --match needs a pattern"
        puts "0 passed, 1 failed"
        exit 1
    }
    set match [lindex $argv 1]
    tcltest::configure -match $match
    set argv [lrange $argv 2 end]
}
set suites [lsort [glob -directory [file join $root tests] *.test]]
if {[llength $argv]} {
    set suites [lmap name $argv {file join $root tests $name.test}]
}
set ::stopped_suites 0
foreach suite $suites {
    puts "tests: [file tail $suite]"
    if {[catch {source $suite} message]} {
        puts "tests: [file tail $suite] stopped: $message"
        incr ::stopped_suites
    }
}

# Count skipped tests as failures, because a test that can't run proves nothing
#
# A test left out by --match is not a skipped one. tcltest counts both
# kinds in one figure, but names a constraint for each test that a
# constraint skipped.
set passed $tcltest::numTests(Passed)
set skipped $tcltest::numTests(Skipped)
if {[info exists match]} {
    set skipped 0
    foreach {constraint count} [array get tcltest::skippedBecause] { incr skipped $count }
}
set failed [expr {$tcltest::numTests(Failed) + $skipped + $::stopped_suites}]
if {$skipped} {
    puts "tests: $skipped skipped, counted as failed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
