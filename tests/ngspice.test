# ngspice runner tests

namespace import -force tcltest::*

proc case_text {name} {
    return [::burlix::read_text [file join $::cases $name]]
}

proc case_deck {name} {
    set corner [::burlix::kit::corner [::burlix::kit::corners signoff/wurx.limits.toml] tt]
    return [::burlix::ngspice::deck $name [::burlix::kit::header $corner] [list [case_text $name]]]
}

set runs [file join build tests runs]

# Read figures
test figures-read {name = value lines are read, other lines ignored} -body {
    ::burlix::ngspice::figures "Circuit: x\nidet_ua = 0.625\n  vd_v   =  5.9e-01\nNote: done" {idet_ua vd_v}
} -result {idet_ua 0.625 vd_v 0.59}

test figures-measure {the fields that meas prints after a value are allowed} -body {
    ::burlix::ngspice::figures "top   =  6.06e-01 at=  1.1e-05\nlevel = 5.9e-01 from= 1e-06 to= 2e-06" {top level}
} -result {top 0.606 level 0.59}

foreach {name text message} {
    missing   "idet_ua = 0.625"                {*no value for vd_v*}
    garbled   "idet_ua = 0.625\nvd_v 0.59"     {*garbled line 'vd_v 0.59'*}
    trailing  "idet_ua = 0.625\nvd_v = 0.59 V" {*garbled line*}
    field     "idet_ua = 0.625\nvd_v = 0.59 at" {*garbled line*}
    word      "idet_ua = 0.625\nvd_v = high"   {*vd_v is not a number*}
    nan       "idet_ua = 0.625\nvd_v = nan"    {*vd_v is not a number*}
    infinite  "idet_ua = inf\nvd_v = 0.59"     {*idet_ua is not a number*}
    empty     "idet_ua = 0.625\nvd_v ="        {*garbled line*}
    twice     "idet_ua = 0.625\nvd_v = 0.59\nvd_v = 0.60" {*vd_v is printed twice*}
} {
    test figures-$name "a $name figure fails" -body [list \
        ::burlix::ngspice::figures $text {idet_ua vd_v}] \
        -returnCodes error -match glob -result $message
}

# Run decks
test run-divider {a divider gives the hand-calculated voltage and current} -body {
    set figures [::burlix::ngspice::run [file join $runs divider] [case_deck divider.cir] {vmid itop_ua}]
    list [format %.6f [dict get $figures vmid]] [format %.4f [expr {1e6 * [dict get $figures itop_ua]}]]
} -result {0.300000 30.0000}

test run-folder {the run folder holds the deck, the log and the kit's .spiceinit set to one thread} -body {
    set folder [file join $runs divider]
    set channel [open $folder/.spiceinit]
    set text [read $channel]
    close $channel
    list [file exists $folder/deck.sp] [file exists $folder/run.log] \
        [string match "*osdi*" $text] [string match "*set num_threads=1*" $text]
} -result {1 1 1 1}

test run-kit-device {a kit NMOS runs, and its current equals that of its drain source} -body {
    set figures [::burlix::ngspice::run [file join $runs nmos] [case_deck nmos_bias.cir] {id_ua id_source_ua}]
    set device [dict get $figures id_ua]
    set source [expr {-[dict get $figures id_source_ua]}]
    expr {$device > 1e-7 && abs($device - $source) < 1e-3 * $device}
} -result 1

test run-unknown-model {an unknown subcircuit is an error, never a zero} -body {
    ::burlix::ngspice::run [file join $runs unknown] [case_deck unknown_model.cir] {vtop}
} -returnCodes error -match glob -result {*ngspice failed*unknown subckt*no_such_device*}

test run-measure-fails {a failed measurement is an error} -body {
    ::burlix::ngspice::run [file join $runs measure] [case_deck measure_fails.cir] {tcross}
} -returnCodes error -match glob -result {*ngspice reported an error*}

test run-missing-figure {a figure the deck does not print is an error} -body {
    ::burlix::ngspice::run [file join $runs divider_missing] [case_deck divider.cir] {vmid vout}
} -returnCodes error -match glob -result {*no value for vout*}

test run-nokit {a run for an unknown kit is refused} -body {
    ::burlix::ngspice::run [file join $runs nokit] [case_deck divider.cir] {vmid} nokit
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test run-no-spiceinit {a kit without .spiceinit stops the run} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [tcltest::temporaryDirectory] bare_pdk_root]
    file mkdir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
} -body {
    ::burlix::ngspice::run [file join $runs bare] "* empty\n.end" {vmid}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*.spiceinit is missing*}

test run-no-program {a missing ngspice is an error} -setup {
    set saved $::burlix::ngspice::program
    set ::burlix::ngspice::program no-such-ngspice
} -body {
    ::burlix::ngspice::run [file join $runs noprogram] [case_deck divider.cir] {vmid}
} -cleanup {
    set ::burlix::ngspice::program $saved
} -returnCodes error -match glob -result {*simulator 'no-such-ngspice' is not installed*}

test run-environment {a run sees one thread and the kit, and the caller's settings come back} -setup {
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 7
    set ::env(PDK) sky130A
    set program $::burlix::ngspice::program
    set ::burlix::ngspice::program [file normalize [file join $::cases fake_ngspice.sh]]
} -body {
    set seen [::burlix::ngspice::run [file join $runs environment] "* environment\n.end" {threads kit_set}]
    list [dict get $seen threads] [dict get $seen kit_set] $::env(OMP_NUM_THREADS) $::env(PDK)
} -cleanup {
    set ::burlix::ngspice::program $program
    array unset ::env
    array set ::env $saved
} -result {1.0 1.0 7 sky130A}

# Tell convergence aids from failures
test log-dynamic-gmin {a failed dynamic gmin stepping that true gmin stepping completes is no failure} -body {
    ::burlix::ngspice::first_failure "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nvalue = 1" none
} -result none

foreach {name line} {
    true-gmin   "Warning: True gmin stepping failed"
    source      "Warning: source stepping failed"
    aborted     "dc simulation(s) aborted"
    dynamic-end "Warning: Dynamic gmin stepping failed, iteration limit reached"
} {
    test log-$name "a log with '$line' is a failure" -body [list \
        ::burlix::ngspice::first_failure "Warning: Dynamic gmin stepping failed\n$line" none] -result $line
}

test deck-end {every .end of a part is dropped and one is written last} -body {
    ::burlix::ngspice::deck title "* header" [list "R1 a 0 1k\n.end" "R2 a 0 2k\n.END\n"]
} -result {* title
* header
R1 a 0 1k
R2 a 0 2k

.end}

# Read wrdata columns
test wrdata-named {a named wrdata file is read without its header} -body {
    ::burlix::ngspice::read_wrdata [file join $::cases wrdata_named.txt] 2 1
} -result {{0.0 1.0e-9} {0.005 1.2e-9}}

foreach {name file message} {
    columns wrdata_short.txt   {*a row of 3 values, not 2*}
    garbled wrdata_garbled.txt {*'nan', which is not a number*}
    empty   wrdata_empty.txt   {*holds no rows*}
    missing wrdata_none.txt    {*wrote no*}
} {
    test wrdata-$name "a $name wrdata file is refused" -body [list \
        ::burlix::ngspice::read_wrdata [file join $::cases $file] 2] \
        -returnCodes error -match glob -result $message
}

# Run decks at once
#
# The second divider halves the first's top voltage, so figures taken in
# the wrong order show.
test run-all-order {decks run at once give their figures in the order given} -body {
    set first [case_deck divider.cir]
    set second [string map {"V1 top 0 1.2" "V1 top 0 0.6"} $first]
    set results [::burlix::ngspice::run_all [list [list $runs/all-first $first {vmid}] \
        [list $runs/all-second $second {vmid}]]]
    lmap result $results {format %.3f [dict get $result vmid]}
} -result {0.300 0.150}

test run-all-failure {a failing deck among good ones is refused by its folder} -body {
    set good [case_deck divider.cir]
    ::burlix::ngspice::run_all [list [list $runs/all-good $good {vmid}] \
        [list $runs/all-bad [case_deck unknown_model.cir] {vmid}] [list $runs/all-late $good {vmid}]]
} -returnCodes error -match glob -result {*ngspice failed in build/tests/runs/all-bad*}
