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
test detector-current {the detector carries the bias law's current when the replica carries its own} -body {
    set hand_ua [expr {1e6 * [dict get $law detector]}]
    set error [expr {[dict get $figures idet_ua] / $hand_ua - 1}]
    puts "tests: detector current [format %.4f [dict get $figures idet_ua]] uA, hand [format %.4f $hand_ua] uA"
    expr {abs($error) < 0.03}
} -result 1

test detector-load {the load carries its input current times the load ratio} -body {
    set input_ua [expr {1e6 * [dict get $law detector] / [::wurx::detector::load_ratio $sizes]}]
    set hand_ua [expr {$input_ua * [::wurx::detector::load_ratio $sizes]}]
    expr {abs([dict get $figures iload_ua] / $hand_ua - 1) < 0.03}
} -result 1

# Unbalance the load so that RT carries a known current
#
# At balance RT carries well under a nanoampere, so the drain would sit at
# vref whatever RT is. The load input is raised until the load carries about
# 40 nA more than the detector, and RT's share of vd is then compared with
# its hand value from the sheet resistance and the end resistances.
test detector-drain {the drain sits at vref plus RT times the current difference within 3 %} -body {
    set extra 40e-9
    set iload [expr {([dict get $law detector] + $extra) / [::wurx::detector::load_ratio $sizes]}]
    set unbalanced [::burlix::design::run_bench $design wurx_detector_op tt build/tests/runs [dict create iload $iload]]
    set length [expr {1e-6 * [dict get $sizes segment_l] * [dict get $sizes rt_segments]}]
    set width [expr {1e-6 * [dict get $sizes resistor_w]}]
    set rt [expr {260.0 * $length / ($width + 0.006e-6) + 2 * 35e-6 / $width}]
    set difference [expr {1e-6 * ([dict get $unbalanced iload_ua] - [dict get $unbalanced idet_ua])}]
    set shift [expr {[dict get $unbalanced vd_v] - [dict get $sizes vref]}]
    puts [format "tests: drain %.3f mV above vref for %.2f nA, RT times the difference %.3f mV" \
        [expr {1e3 * $shift}] [expr {1e9 * $difference}] [expr {1e3 * $rt * $difference}]]
    list [expr {$difference > 30e-9}] [expr {abs($shift / ($rt * $difference) - 1) < 0.03}]
} -result {1 1}

test detector-gate {the gate takes the replica's voltage, with no current in the feed} -body {
    expr {abs([dict get $figures vgate_v] - [dict get $figures vrep_v]) < 1e-4}
} -result 1

test detector-peak {the replica puts the gate within 1 mV of the bias law's gate voltage} -body {
    expr {abs([dict get $figures vgate_v] - [dict get $law vgs]) < 1e-3}
} -result 1

test detector-supply {the supply carries the load and its diode input} -body {
    set input_ua [expr {1e6 * [dict get $law detector] / [::wurx::detector::load_ratio $sizes]}]
    expr {abs([dict get $figures idd_ua] - [dict get $figures iload_ua] - $input_ua) < 0.01 * $input_ua}
} -result 1
