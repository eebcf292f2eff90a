# Detector operating-point tests

namespace import -force tcltest::*

set design [::burlix::design::load design/wurx/wurx.tcl]
set sizes $::wurx::detector::sizes
set law [::wurx::detector::bias tt]
if {[catch {::burlix::design::run_bench $design wurx_detector_op tt build/tests/runs} figures]} {
    puts "tests: the detector bench failed: $figures"
    set figures {}
}
puts "tests: detector at tt: $figures"

# Compare with the hand calculation
test detector-current {the detector carries the replica current times the finger ratio} -body {
    set replica_ua [expr {1e6 * [dict get $law replica]}]
    set hand_ua [expr {$replica_ua * [dict get $sizes fingers] / [dict get $sizes replica_fingers]}]
    set error [expr {[dict get $figures idet_ua] / $hand_ua - 1}]
    puts "tests: detector current [format %.4f [dict get $figures idet_ua]] uA, hand [format %.4f $hand_ua] uA"
    expr {abs($error) < 0.03}
} -result 1

test detector-load {the load carries its input current times the load ratio} -body {
    set input_ua [expr {1e6 * [dict get $law detector] / [dict get $sizes load_ratio]}]
    set hand_ua [expr {$input_ua * [dict get $sizes load_ratio]}]
    expr {abs([dict get $figures iload_ua] / $hand_ua - 1) < 0.03}
} -result 1

test detector-drain {the drain sits at vref plus the resistor's share of the current difference} -body {
    set squares [expr {[dict get $sizes segment_l] * [dict get $sizes rt_segments] / ([dict get $sizes resistor_w] + 0.006)}]
    set rt [expr {260.0 * $squares}]
    set difference [expr {1e-6 * ([dict get $figures iload_ua] - [dict get $figures idet_ua])}]
    set hand [expr {[dict get $sizes vref] + $rt * $difference}]
    puts "tests: drain [format %.5f [dict get $figures vd_v]] V, hand [format %.5f $hand] V"
    expr {abs([dict get $figures vd_v] - $hand) < 1e-3}
} -result 1

test detector-gate {the gate takes the replica's voltage, with no current in the feed} -body {
    expr {abs([dict get $figures vgate_v] - [dict get $figures vrep_v]) < 1e-4}
} -result 1

test detector-peak {the replica puts the gate within 1 mV of the bias law's gate voltage} -body {
    expr {abs([dict get $figures vgate_v] - [dict get $law vgs]) < 1e-3}
} -result 1

test detector-supply {the supply carries the load and its diode input} -body {
    set input_ua [expr {1e6 * [dict get $law detector] / [dict get $sizes load_ratio]}]
    expr {abs([dict get $figures idd_ua] - [dict get $figures iload_ua] - $input_ua) < 0.01 * $input_ua}
} -result 1
