# Sensitivity budget tests

namespace import -force tcltest::*

if {[info commands ::wurx::budget::evaluate] eq ""} {
    source design/wurx/budget.tcl
}

set budget_base_knobs {
    gain_db 30 chain_pole_hz 20e3 chain_poles 2 loop_tau_s 25e-6 threshold_ratio 0.4
    hysteresis_v 10e-3 sample_s 70e-6 run_s 500e-6 integrator_gm_s 1e-6 leakage_a 10e-12
    bleed_a 20e-12 offset_sigma_v 1e-3 chain_noise_v_per_rthz 0 noise_factor 4.5
    offset_sigmas 4 target_k 1.41
}

# Build a flat density
proc budget_flat {level {low 10} {high 1e6}} {
    return [list [list $low $level] [list $high $level]]
}

proc budget_point {{changes {}}} {
    return [dict merge [dict create corner tt temp 27 step_v 2e-3 density [budget_flat 200e-9] \
        currents {detector 1.12e-6 amp 0.5e-6}] $changes]
}

# Evaluate one point
proc budget_result {{point_changes {}} {knob_changes {}}} {
    return [lindex [::wurx::budget::evaluate [list [budget_point $point_changes]] \
        [dict merge $::budget_base_knobs $knob_changes]] 0]
}

proc budget_near {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# Set the hysteresis for a chosen k
#
# Both k fall by H/2E as H grows, so the ratio alone decides which binds. A
# ratio under 0.5 makes k1 the lesser.
proc budget_tuned {ratio key k} {
    set changes [list threshold_ratio $ratio hysteresis_v 0]
    set base [budget_result {} $changes]
    set margin [expr {$key eq "k1" ? [dict get $base Vth_v] : [dict get $base S_v] - [dict get $base Vth_v]}]
    dict set changes hysteresis_v [expr {2 * ($margin - $k * [dict get $base E_v])}]
    return [budget_result {} $changes]
}

proc budget_judged {result {target 1.41}} {
    return [::wurx::budget::judge [list $result] $target]
}

# Find the loop loss
test budget-loss-slow {a very slow loop removes nothing, so S is G times the step} -body {
    set result [budget_result {} {loop_tau_s 1e3}]
    puts [format "tests: budget slow loop, loss %.2g, S %.4f mV" [dict get $result loss] \
        [expr {1e3 * [dict get $result S_v]}]]
    list [budget_near [dict get $result Sfull_v] [expr {10 ** 1.5 * 2e-3}] 1e-9] \
        [expr {[dict get $result loss] >= 0 && [dict get $result loss] < 1e-6}]
} -result {1 1}

# Solve one pole with the loop in closed form
#
# y = (Sfull / tauc) (exp(s1 t) - exp(s2 t)) / (s1 - s2), c is y integrated
# over taul, and the crossing is where y = ratio (Sfull - c), found by
# bisection up to the peak of y.
test budget-loss-pole {one pole and the loop match the closed form within 0.2 %} -body {
    set pole 80e3
    set taul 10e-6
    set ratio 0.8
    set result [budget_result {} [list chain_poles 1 chain_pole_hz $pole loop_tau_s $taul threshold_ratio $ratio]]
    set full [dict get $result Sfull_v]
    set tauc [expr {1 / (2 * acos(-1) * $pole)}]
    set root [expr {sqrt(1 / $tauc ** 2 - 4 / ($taul * $tauc))}]
    set s1 [expr {(-1 / $tauc + $root) / 2}]
    set s2 [expr {(-1 / $tauc - $root) / 2}]
    set y {expr {$full / $tauc * (exp($s1 * $t) - exp($s2 * $t)) / ($s1 - $s2)}}
    set c {expr {$full / ($tauc * $taul) * ((exp($s1 * $t) - 1) / $s1 - (exp($s2 * $t) - 1) / $s2) / ($s1 - $s2)}}
    set early 0.0
    set late [expr {log($s2 / $s1) / ($s1 - $s2)}]
    for {set n 0} {$n < 60} {incr n} {
        set t [expr {($early + $late) / 2}]
        if {[eval $y] < $ratio * ($full - [eval $c])} { set early $t } else { set late $t }
    }
    set hand [expr {$full - [eval $c]}]
    puts [format "tests: budget one pole, loss %.4f, hand %.4f, crossing %.3f us, hand %.3f us" \
        [dict get $result loss] [expr {1 - $hand / $full}] [expr {1e6 * [dict get $result t_cross_s]}] [expr {1e6 * $t}]]
    list [expr {[dict get $result loss] > 0.1}] [budget_near [dict get $result S_v] $hand 0.002] \
        [budget_near [dict get $result t_cross_s] $t 0.002]
} -result {1 1 1}

test budget-loss-late {a step that has not reached the threshold at the sample fails, naming the point} -body {
    budget_result {corner ff_hot temp 85} {sample_s 1e-6}
} -returnCodes error -match glob -result {*ff_hot at 85 degC*does not reach the threshold before the sample*}

# Integrate the noise
test budget-noise-lowpass {a flat density through one pole and no loop gives d G sqrt(pi fc / 2)} -body {
    set result [budget_result [list density [budget_flat 100e-9 1 1e9]] \
        {gain_db 20 chain_poles 1 chain_pole_hz 10e3 loop_tau_s 1e3}]
    set hand [expr {100e-9 * 10 * sqrt(acos(-1) / 2 * 10e3)}]
    puts [format "tests: budget one-pole noise %.5g V rms, hand %.5g V rms" [dict get $result noise_rms_v] $hand]
    budget_near [dict get $result noise_rms_v] $hand 0.002
} -result 1

test budget-noise-loop {the closed loop's high-pass and one pole give d G sqrt(pi fc^2 / 2 (fc + fl))} -body {
    set tau [expr {1 / (2 * acos(-1) * 5e3)}]
    set result [budget_result [list density [budget_flat 100e-9 1 1e9]] \
        [list gain_db 20 chain_poles 1 chain_pole_hz 10e3 loop_tau_s $tau threshold_ratio 0.3]]
    set hand [expr {100e-9 * 10 * sqrt(acos(-1) / 2 * 10e3 ** 2 / (10e3 + 5e3))}]
    puts [format "tests: budget closed-loop noise %.5g V rms, hand %.5g V rms" [dict get $result noise_rms_v] $hand]
    list [budget_near [dict get $result fl_hz] 5e3 1e-9] [budget_near [dict get $result noise_rms_v] $hand 0.002]
} -result {1 1}

test budget-noise-highpass {the high-pass alone over 10 Hz to 20 kHz matches its closed form} -body {
    set noise [::wurx::budget::noise [budget_flat 100e-9 10 20e3] 1.0 1e3 1e15 1 0]
    set hand [expr {100e-9 * sqrt(20e3 - 10 - 1e3 * (atan(20) - atan(0.01)))}]
    budget_near $noise $hand 0.001
} -result 1

test budget-noise-flicker {a 1/f density given at two points is interpolated log-log} -body {
    set noise [::wurx::budget::noise [list [list 10 [expr {1e-6 / sqrt(10)}]] [list 1e5 [expr {1e-6 / sqrt(1e5)}]]] \
        1.0 1e-9 1e15 1 0]
    budget_near $noise [expr {1e-6 * sqrt(log(1e4))}] 0.001
} -result 1

test budget-noise-white {the first stage's white noise adds in power to the density} -body {
    set added [budget_result [list density [budget_flat 300e-9]] {chain_noise_v_per_rthz 400e-9}]
    set single [budget_result [list density [budget_flat 500e-9]]]
    budget_near [dict get $added noise_rms_v] [dict get $single noise_rms_v] 1e-9
} -result 1

# Sum the error terms
test budget-droop {the droop is (leakage + bleed) run / (Gm tau)} -body {
    set result [budget_result {} {leakage_a 80e-12 bleed_a 100e-12 integrator_gm_s 2e-6 loop_tau_s 20e-6}]
    budget_near [dict get $result droop_v] [expr {180e-12 * 500e-6 / (2e-6 * 20e-6)}] 1e-9
} -result 1

test budget-error-sum {E is 4 sigma of offset, the droop and 4.5 times the noise} -body {
    set result [budget_result {} {offset_sigma_v 1.5e-3}]
    list [budget_near [dict get $result offset_v] 6e-3 1e-9] [budget_near [dict get $result E_v] \
        [expr {6e-3 + [dict get $result droop_v] + 4.5 * [dict get $result noise_rms_v]}] 1e-9]
} -result {1 1}

test budget-hysteresis {the hysteresis follows absolute temperature from 27 degC} -body {
    set cold [budget_result {temp -40}]
    set hot [budget_result {temp 85}]
    list [budget_near [dict get $cold H_v] [expr {10e-3 * 233.15 / 300.15}] 1e-9] \
        [budget_near [dict get $hot H_v] [expr {10e-3 * 358.15 / 300.15}] 1e-9]
} -result {1 1}

# Judge just past each limit
foreach {name ratio key k refused} {
    k1-under 0.3 k1 0.99 1
    k1-over  0.3 k1 1.01 0
    k2-under 0.7 k2 0.99 1
    k2-over  0.7 k2 1.01 0
} {
    set pattern [expr {$key eq "k1" ? "tt at 27 degC: Vth - H/2 >= E fails ($key = 0.99)" \
        : "tt at 27 degC: S >= Vth + H/2 + E fails ($key = 0.99)"}]
    test budget-judge-$name "$key of $k is [expr {$refused ? {refused} : {passed}}]" -body [list apply {{ratio key k pattern} {
        set result [budget_tuned $ratio $key $k]
        set refused [dict get [budget_judged $result] refused]
        list [format %.3f [dict get $result $key]] [llength $refused] \
            [expr {[llength $refused] == 0 || [lindex $refused 0] eq $pattern}]
    }} $ratio $key $k $pattern] -result [list [format %.3f $k] $refused 1]
}

foreach {name k risks} {
    under 1.40 1
    over  1.42 0
} {
    test budget-risk-$name "a spare of k = $k against 1.41 is [expr {$risks ? {a risk} : {no risk}}]" -body [list apply {{k} {
        set risks [dict get [budget_judged [budget_tuned 0.3 k1 $k]] risks]
        list [llength $risks] [expr {[llength $risks] == 0 || [string match "tt at 27 degC: spare 2.92 dB*" [lindex $risks 0]]}]
    }} $k] -result [list $risks 1]
}

foreach {name db mark} {
    under 2.99 risk
    over  3.01 no
} {
    test budget-mark-$name "the table marks a spare of $db dB as $mark" -body [list apply {{db} {
        set table [::wurx::budget::table [list [budget_tuned 0.3 k1 [expr {10 ** ($db / 20.0)}]]]]
        lindex [split [string trim $table] \n] end
    }} $db] -result "     - $mark"
}

# Pick the lesser inequality in both orders
test budget-binding-k1 {a low threshold makes k1 the spare} -body {
    set result [budget_result {} {threshold_ratio 0.3}]
    list [dict get $result binding] [expr {[dict get $result k1] < [dict get $result k2]}] \
        [expr {[dict get $result k] == [dict get $result k1]}]
} -result {k1 1 1}

test budget-binding-k2 {a high threshold makes k2 the spare} -body {
    set result [budget_result {} {threshold_ratio 0.7}]
    list [dict get $result binding] [expr {[dict get $result k2] < [dict get $result k1]}] \
        [expr {[dict get $result k] == [dict get $result k2]}]
} -result {k2 1 1}

test budget-no-spare {a negative k gives no dB figure, fails both inequalities and still tabulates} -body {
    set result [budget_result {} {hysteresis_v 0.2}]
    set judged [budget_judged $result]
    set table [split [string trim [::wurx::budget::table [list $result]]] \n]
    list [expr {[dict get $result k] < 0}] [dict get $result spare_db] [llength [dict get $judged refused]] \
        [lrange $table end-1 end]
} -result {1 {} 2 {{     - none} {     - fails}}}

# Check the window and the 10 mV carrier
test budget-window {k is the target at both edges of the threshold window} -body {
    set result [budget_result]
    dict with result {}
    list [budget_near [expr {($window_low * $S_v - $H_v / 2) / $E_v}] 1.41 1e-9] \
        [budget_near [expr {($S_v - $window_high * $S_v - $H_v / 2) / $E_v}] 1.41 1e-9]
} -result {1 1}

test budget-carrier-10mv {the 10 mV carrier gives a quarter of S against the same threshold} -body {
    set result [budget_result]
    dict with result {}
    list [budget_near $S10_v [expr {$S_v / 4}] 1e-12] \
        [budget_near $k10 [expr {min($k1, ($S_v / 4 - $Vth_v - $H_v / 2) / $E_v)}] 1e-12]
} -result {1 1}

test budget-order {results and refusals keep the order of the points} -body {
    set points [list [budget_point {corner ss_cold temp -40}] [budget_point {corner ff_hot temp 85 step_v 0.5e-3}]]
    set results [::wurx::budget::evaluate $points $budget_base_knobs]
    list [lmap result $results {dict get $result corner}] \
        [lmap line [dict get [::wurx::budget::judge $results 1.41] refused] {lindex [split $line :] 0}]
} -result {{ss_cold ff_hot} {{ff_hot at 85 degC} {ff_hot at 85 degC}}}

# Refuse missing and garbled inputs
foreach {name knobs point message} {
    knob-missing  {loop_tau_s {}}       {}  {*knobs: loop_tau_s is missing*}
    knob-word     {gain_db thirty}      {}  {*knobs: gain_db is 'thirty', not a number*}
    knob-nan      {offset_sigma_v NaN}  {}  {*knobs: offset_sigma_v is 'NaN', not a number*}
    knob-inf      {run_s 1e400}         {}  {*knobs: run_s is '1e400', not a finite number*}
    knob-zero     {chain_pole_hz 0}     {}  {*knobs: chain_pole_hz is 0, not positive*}
    knob-poles    {chain_poles 1.5}     {}  {*knobs: chain_poles is 1.5, not a whole number*}
    knob-ratio    {threshold_ratio 1.2} {}  {*knobs: threshold_ratio is 1.2, not between 0 and 1*}
    density-empty    {} {density {}}                        {*point tt at 27 degC: density needs two or more*}
    density-falling  {} {density {{1e3 1e-7} {100 1e-7}}}   {*point tt at 27 degC: density does not rise in frequency at 100.0 Hz*}
    density-pairs    {} {density {10 1e-7 100 1e-7}}        {*point tt at 27 degC: density holds '10'*}
    density-negative {} {density {{10 1e-7} {100 -1e-7}}}   {*point tt at 27 degC: density at 100.0 Hz is -1e-7, not positive*}
    step-zero        {} {step_v 0}                          {*point tt at 27 degC: step_v is 0, not positive*}
    temp-word        {} {temp hot}                          {*point tt: temp is 'hot', not a number*}
} {
    test budget-refuse-$name "a $name input is refused, naming its key" -body [list apply {{knobs point} {
        set merged [dict merge $::budget_base_knobs $knobs]
        if {[dict exists $knobs loop_tau_s]} { dict unset merged loop_tau_s }
        ::wurx::budget::evaluate [list [budget_point $point]] $merged
    }} $knobs $point] -returnCodes error -match glob -result $message
}

test budget-refuse-temp-missing {a point without temp is refused, naming its corner} -body {
    ::wurx::budget::evaluate [list [dict remove [budget_point {corner sf}] temp]] $budget_base_knobs
} -returnCodes error -match glob -result {*point sf: temp is missing*}

# Size the trim range and the area
foreach {name mean} {
    none     0
    positive 7e-9
    negative -7e-9
} {
    test budget-trim-$name "the trim range is 4 sigma of the imbalance and the offset over RT, in power, and the mean ($name)" -body [list apply {{mean} {
        set trim [::wurx::budget::trim_range 20e-9 $mean 15e-3 1e6 4]
        budget_near $trim [expr {4 * 25e-9 + 7e-9 * ($mean != 0)}] 1e-12
    }} $mean] -result 1
}

test budget-trim-garbled {a garbled mean is refused} -body {
    ::wurx::budget::trim_range 20e-9 lots 15e-3 1e6 4
} -returnCodes error -match glob -result {*imbalance_mean_a is 'lots', not a number*}

test budget-area {2 pF of cap_cmim and 1 MOhm of rppd, plus 20 % wiring} -body {
    set area [::wurx::budget::area {bypass {kind cap value 2e-12} rt {kind rppd value 1e6} pair {kind fixed value 400}}]
    set cap [expr {2e-12 / 1.5e-15}]
    set rppd [expr {1e6 / 260 * 0.34}]
    list [budget_near [dict get $area items bypass] $cap 1e-9] [budget_near [dict get $area items rt] $rppd 1e-9] \
        [budget_near [dict get $area total_um2] [expr {1.2 * ($cap + $rppd + 400)}] 1e-9]
} -result {1 1 1}

test budget-area-kind {an item of an unknown kind is refused} -body {
    ::wurx::budget::area {loop {kind mim value 2e-12}}
} -returnCodes error -match glob -result {*area item loop has the kind 'mim', not cap, rppd or fixed*}

# Run three corners end to end
test budget-corners {three corners give a table row each and ff_hot fails k1} -body {
    source [file join $::cases budget corners.tcl]
    set results [::wurx::budget::evaluate $budget_points $budget_knobs]
    foreach result $results {
        puts [format "tests: budget %s at %g degC, S %.1f mV, E %.2f mV, k1 %.2f, k2 %.2f" [dict get $result corner] \
            [dict get $result temp] [expr {1e3 * [dict get $result S_v]}] [expr {1e3 * [dict get $result E_v]}] \
            [dict get $result k1] [dict get $result k2]]
    }
    set lines [split [::wurx::budget::table $results ".. Generated by tests/budget.test."] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines "   \\* - *"]] \
        [lmap line [dict get [::wurx::budget::judge $results 1.41] refused] {lindex [split $line :] 0}]
} -result {{.. Generated by tests/budget.test.} 4 {{ff_hot at 85 degC}}}
