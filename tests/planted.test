# Planted bug tests

namespace import -force tcltest::*

# Apply each test bug to a copy and run the tests that guard it
#
# Each bug must fail at least one of the tests named for it, so that a test
# which can't fail shows here.
foreach {name suite match} {
    worst_greatest           size     {size-worst-* size-search-*}
    noise_limit_largest      size     {size-noise-limits-*}
    pair_sigma_root          size     {size-pair-sigma-*}
    detnoise_step_halved     detnoise {detnoise-step}
    supply_without_threshold bias     {bias-own-supply-* bias-supply-second}
} {
    test planted-$name "the planted bug $name fails a test of the $suite suite" -setup {
        set copy [project_copy planted_$name]
        exec cp -a tests $copy/tests
        file mkdir $copy/build/tables
        foreach path [glob -directory build/tables *.tsv] {
            file link -symbolic $copy/build/tables/[file tail $path] [file normalize $path]
        }
        exec patch -d $copy -p1 < tests/faults/$name.patch

        # Keep the built views fresh, because no bug touches a cell or a bias
        foreach path [concat [glob -directory $copy/build/netlist *] [glob -directory $copy/build/design *]] {
            file mtime $path [expr {[clock seconds] + 200}]
        }
    } -body {
        set status [catch {exec tclsh $copy/tests/all.tcl --match $match $suite 2>@1} output]
        regsub {\n?child process exited abnormally$} $output {} output
        set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
        set names [lsort -unique [lmap {line test} $failed {set test}]]
        puts "tests: $name fails [join $names {, }]; [lindex [split [string trim $output] \n] end]"
        list $status [expr {[llength $names] > 0}] [regexp {(\d+) passed, [1-9]\d* failed$} [string trim $output]]
    } -result {1 1 1}
}
