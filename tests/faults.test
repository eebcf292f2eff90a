# Planted fault tests

namespace import -force tcltest::*

# Check every patch in tests/faults against the tree
foreach patch [lsort [glob -directory tests/faults *.patch]] {
    set name [file rootname [file tail $patch]]
    test fault-$name-says "$name says on its first line that it is a deliberate test bug" -body {
        string match "Deliberate test bug:*" [lindex [split [::burlix::read_text $patch] \n] 0]
    } -result 1

    test fault-$name-applies "$name applies to the tree as it stands" -body {
        set status [catch {exec patch -p1 --dry-run --force < $patch} output]
        puts "tests: [lindex [split $output \n] end]"
        list $status [regexp {(?i)offset|fuzz|reject|fail} $output]
    } -result {0 0}
}

# Find every patch that sign-off names
test fault-entries {every fault entry of sign-off names a patch that exists} -body {
    set missing {}
    foreach line [split [::burlix::read_text signoff/wurx.toml] \n] {
        if {[regexp {^patch = "([^"]+)"} $line -> path] && ![file readable $path]} {
            lappend missing $path
        }
    }
    set missing
} -result {}
