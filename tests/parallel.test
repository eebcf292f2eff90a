# Parallel call tests

namespace import -force tcltest::*

set calls_folder [file join build tests parallel]

# Run calls one process per core
#
# The first call sleeps longest, so it ends last, and its result must still
# come first.
test parallel-order {calls that end in another order give their results in the order given} -body {
    ::burlix::parallel::map {{after 600; expr {6 * 7}} {after 300; string repeat ab 2} {dict create a 1}} \
        $calls_folder/order
} -result {42 abab {a 1}}

test parallel-design {a call reaches the loaded design's procedures} -body {
    ::burlix::parallel::map {{::wurx::detector::load_ratio {load_fingers 8 diode_fingers 4}}} $calls_folder/design
} -result 2.0

test parallel-failure {a failing call is refused by its call and first line} -body {
    ::burlix::parallel::map {{expr 1} {error "no such point"}} $calls_folder/failure
} -returnCodes error -match glob -result {*the call 'error "no such point"' failed in build/tests/parallel/failure: no such point}

test parallel-one-core {one core runs the calls one after another with the same results} -setup {
    set ::env(BURLIX_CORES) 1
} -body {
    ::burlix::parallel::map {{expr 1} {expr 2} {expr 3}} $calls_folder/one
} -cleanup {
    unset ::env(BURLIX_CORES)
} -result {1 2 3}

foreach cores {0 x 1.5} {
    test parallel-cores-$cores "a core count of $cores is refused" -setup {
        set ::env(BURLIX_CORES) $cores
    } -body {
        ::burlix::parallel::cores
    } -cleanup {
        unset ::env(BURLIX_CORES)
    } -returnCodes error -match glob -result {*BURLIX_CORES is '*', not a whole number of 1 or more*}
}
