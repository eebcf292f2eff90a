# Bias cell tests

namespace import -force tcltest::*

# Build a start-up record
#
# Every output rises at its own time and settles exponentially, acq follows
# the supply until the window ends, and the gate follows the replica with
# its own time constant from the reference's start. A dip moves one output
# by a fraction of its current from one time to another.
proc bias_ramp {args} {
    set settings [dict merge {settle_us {8 8 8 8 8 8 8} final {7e-7 3.5e-7 6e-8 2.5e-7 2.5e-7 1e-7 5e-8}
        window_us 100 reference_us 6 tau_us 5 gate 0.47 stop_us 400 acq_high 1 dip {}} $args]
    dict with settings {}
    set names {irep iload ith iamp1 iamp2 icomp icanc acq gate supply}
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 0.1e-6}]
        set row {}
        set index 0
        foreach settle $settle_us current $final {
            set value [expr {$time < 1e-6 * $settle ? $current * 0.5 * $time / (1e-6 * $settle) : $current}]
            if {[llength $dip] == 4} {
                lassign $dip output depth from to
                if {$index == $output && $time >= 1e-6 * $from && $time < 1e-6 * $to} {
                    set value [expr {$value * (1 - $depth)}]
                }
            }
            lappend row $time $value
            incr index
        }
        set supply [expr {min(1.2, 1.2 * $time / 10e-6)}]
        set acq [expr {$acq_high && ($window_us eq "" || $time < 1e-6 * $window_us) ? $supply : 0.0}]
        set since [expr {max(0.0, $time - 1e-6 * $reference_us)}]
        set level [expr {$gate * (1 - exp(-$since / (1e-6 * $tau_us)))}]
        lappend row $time $acq $time $level $time $supply
        lappend rows $row
        if {$time >= 1e-6 * $stop_us - 1e-12} break
    }
    return [list $names $rows]
}

proc bias_figures {args} {
    lassign [bias_ramp {*}$args] names rows
    return [::wurx::bias::startup_figures $names $rows]
}

# Read the start-up figures
test bias-startup-clean {a clean ramp gives its settling, window and gate time constant} -body {
    set figures [bias_figures]
    list [format %.1f [dict get $figures startup_us]] [format %.1f [dict get $figures window_us]] \
        [format %.1f [dict get $figures gate_tau_us]] [format %.1f [dict get $figures gate_taus]]
} -result {8.0 100.0 5.0 18.4}

test bias-startup-just-past {an output that settles at 30.2 us gives 30.2 us} -body {
    format %.1f [dict get [bias_figures settle_us {8 8 8 30.2 8 8 8}] startup_us]
} -result 30.2

foreach {name settle} {
    latest-first {31 8 8 8 8 8 12}
    latest-last  {12 8 8 8 8 8 31}
} {
    test bias-startup-$name "the latest output sets the start-up time ($name)" -body [list \
        format %.1f [list [dict get [bias_figures settle_us $settle] startup_us]]] -result 31.0
}

# Read a dip after the window
#
# The timer's capacitor nears the supply after the window and every output
# dips again, so the start-up ends only once the dip is over.
foreach {name dip result} {
    past   {5 0.011 180 209.7} 209.7
    within {5 0.009 180 209.7} 8.0
} {
    test bias-startup-dip-$name "a dip of [expr {100 * [lindex $dip 1]}] % after the window gives $result us" -body [list \
        format %.1f [list [dict get [bias_figures dip $dip] startup_us]]] -result $result
}

test bias-startup-final {the final current is the run's end, not the window's} -body {
    format %.1f [dict get [bias_figures dip {0 0.02 50 150}] startup_us]
} -result 150.0

test bias-startup-late {an output still outside 1 % in the run's last 20 us is refused} -body {
    bias_figures dip {1 0.02 385 395}
} -returnCodes error -match glob -result {*iload current was still outside 1 %*}

test bias-startup-sparse {a run with too few points in its last 20 us is refused} -body {
    lassign [bias_ramp] names rows
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] < 380e-6 || [lindex $row 0] > 399.85e-6} { lappend kept $row }
    }
    ::wurx::bias::startup_figures $names $kept
} -returnCodes error -match glob -result {*too few for a final value*}

# Interpolate the gate's crossings
foreach {name before after result} {
    between  {1.0 0.03} {2.0 0.01} 1.50
    quarter  {1.0 0.05} {2.0 0.01} 1.75
    first    {}         {2.0 0.01} 2.00
    rising   {1.0 0.01} {2.0 0.03} 2.00
} {
    test bias-crossing-$name "a falling error crosses 20 mV at $result ($name)" -body [list \
        format %.2f [list [::wurx::bias::crossing $before $after 0.02]]] -result $result
}

# Find the reference's start past the start-up kick
test bias-reference-kick {a kick of irep past half its final current before the core starts is not the reference's start} -body {
    set figures [bias_figures settle_us {40 8 8 8 8 8 8} reference_us 40 dip {0 -9 5 6}]
    list [format %.1f [dict get $figures reference_us]] [format %.1f [dict get $figures gate_taus]]
} -result {40.0 12.0}

test bias-reference-late {irep below half its final current when the window ends is refused} -body {
    bias_figures settle_us {120 8 8 8 8 8 8}
} -returnCodes error -match glob -result {*irep was below half its final current when the window ended*}

test bias-window-just-past {a window that ends at 150.1 us reads so} -body {
    format %.1f [dict get [bias_figures window_us 150.1] window_us]
} -result 150.1

test bias-window-open {a window still open at the end is refused} -body {
    bias_figures window_us ""
} -returnCodes error -match glob -result {*did not close*}

test bias-window-never {acq that never rises is refused} -body {
    bias_figures acq_high 0
} -returnCodes error -match glob -result {*was never high*}

test bias-never-started {an output that ends at zero is refused} -body {
    bias_figures final {7e-7 0 6e-8 2.5e-7 2.5e-7 1e-7 5e-8}
} -returnCodes error -match glob -result {*iload current is 0 A at the end of the run*}

test bias-gate-unsettled {a gate that is still settling at the window's end is refused} -body {
    bias_figures tau_us 60
} -returnCodes error -match glob -result {*did not settle*}

# Read the ramp file
foreach {name text message} {
    missing ""                         {*wrote no*}
    garbled "0 x 0 1 0 2 0 3"          {*has a row of*}
    short   "0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1" {*too few*}
} {
    test bias-ramp-$name "a $name ramp file is refused" -setup {
        set path [file join [tcltest::temporaryDirectory] ramp-$name.txt]
        file delete $path
        if {$text ne ""} { ::burlix::write_text $path "$text\n" }
    } -body {
        ::wurx::bias::read_ramp $path
    } -cleanup {
        file delete $path
    } -returnCodes error -match glob -result $message
}

# Fit the law
test bias-fit-centre {the fit splits a spread of errors evenly} -body {
    set gm_ids {7 7 7}
    set laws {1e-7 1e-7 1e-7}
    set currents [lmap shift {0.0 0.07 -0.07} {expr {1e-8 * exp($shift)}}]
    set fit [::wurx::bias::fit_scale $currents $laws $gm_ids]
    list [format %.3f [dict get $fit scale]] [format %.2f [dict get $fit worst]]
} -result {10.000 2.00}

foreach {name currents} {
    high-first {2.2e-8 2e-8 2e-8}
    high-last  {2e-8 2e-8 2.2e-8}
} {
    test bias-fit-$name "the worst error does not depend on the order ($name)" -body [list \
        format %.2f [list [dict get [::wurx::bias::fit_scale $currents {1e-7 1e-7 1e-7} {7 7 7}] worst]]] \
        -result 1.36
}

foreach {name currents laws gm_ids message} {
    zero     {0 1e-8}   {1e-7 1e-7} {7 7} {*not positive*}
    garbled  {x 1e-8}   {1e-7 1e-7} {7 7} {*is 'x'*}
    unequal  {1e-8}     {1e-7 1e-7} {7 7} {*one current*}
    empty    {}         {}          {}    {*one current*}
} {
    test bias-fit-$name "a $name fit is refused" -body [list \
        ::wurx::bias::fit_scale $currents $laws $gm_ids] -returnCodes error -match glob -result $message
}

# Count sweep steps
test bias-steps-sense {a replica 5 mV above the law is one step high} -body {
    format %.2f [::wurx::bias::replica_steps 0.4725 {vgs 0.4675}]
} -result 1.00

test bias-steps-garbled {a garbled replica voltage is refused} -body {
    ::wurx::bias::replica_steps nan {vgs 0.4675}
} -returnCodes error -match glob -result {*replica's gate voltage*}

# Check the mirror mismatch
test bias-mirror-terms {the mirror's mismatch sums the kit's threshold and current-factor terms} -body {
    set sigma [::wurx::bias::mirror_sigma nmos 10 20 40]
    set hand [expr {sqrt((10 * 0.0039) ** 2 + 0.005 ** 2) * sqrt(1 / 20.0 + 1 / 40.0)}]
    expr {abs($sigma / $hand - 1) < 1e-9}
} -result 1

test bias-mirror-area {a mirror of no area is refused} -body {
    ::wurx::bias::mirror_sigma pmos 10 0 40
} -returnCodes error -match glob -result {*not positive*}

test bias-stack-short {a mirror output too small for the target is refused} -body {
    set table [::burlix::table::load [::burlix::table::file_name build/tables sg13_lv_pmos tt]]
    ::wurx::bias::mirror_stack $table sg13_lv_pmos 1.0 6e-8 {tiny 0.01}
} -returnCodes error -match glob -result {*no stack of up to five fingers*}

# Centre the threshold
proc bias_result {corner temp step low high} {
    return [dict create corner $corner temp $temp S_v $step window_low $low window_high $high]
}

foreach {name results} {
    narrow-first {{tt 27 0.1 0.4 0.6} {tt 85 0.1 0.2 0.8}}
    narrow-last  {{tt 85 0.1 0.2 0.8} {tt 27 0.1 0.4 0.6}}
} {
    test bias-threshold-$name "the threshold sits in the middle of the narrowest window ($name)" -body [list \
        apply {{results} {
            set results [lmap result $results {bias_result {*}$result}]
            set points {{tt 27} 1e6 {tt 85} 1e6}
            set cores {{tt 27} 1e-7 {tt 85} 1e-7}
            set found [::wurx::bias::threshold_current $results $points $cores 1e-7]
            format %.2f [expr {1e9 * [dict get $found current]}]
        }} $results] -result [format %.2f [expr {1e9 * sqrt(0.4 * 0.6) * 0.1 / 1e6}]]
}

test bias-threshold-missing {a point without a transresistance is refused} -body {
    ::wurx::bias::threshold_current [list [bias_result tt 27 0.1 0.4 0.6]] {} {{tt 27} 1e-7} 1e-7
} -returnCodes error -match glob -result {*no transresistance*}

# Summarise the samples
test bias-statistics {the statistics of three samples are the hand figures} -body {
    set statistics [::wurx::bias::sample_statistics {{irep_ratio 0.99} {irep_ratio 1.01} {irep_ratio 1.0}}]
    list [format %.3f [dict get $statistics irep_ratio_mean]] [format %.4f [dict get $statistics irep_ratio_sigma]]
} -result {1.000 0.0100}

test bias-statistics-one {one sample gives no spread} -body {
    ::wurx::bias::sample_statistics {{irep_ratio 1.0}}
} -returnCodes error -match glob -result {*give no spread*}

test bias-statistics-garbled {a garbled sample is refused} -body {
    ::wurx::bias::sample_statistics {{irep_ratio 1.0} {irep_ratio x}}
} -returnCodes error -match glob -result {*is 'x'*}

# Read the header
test bias-header-temperature {a header without a temperature is refused} -body {
    ::wurx::bias::temperature ".param vdd=1.2"
} -returnCodes error -match glob -result {*no temperature*}


# Compare the replica's steps with its current
#
# The bench reads the steps from the replica's gate voltage. The same error
# found from the replica current and the law's gm/ID must agree within a
# tenth of a step or 5 %, which a swapped sign or a factor of 2 would break.
test bias-steps-second {the replica's steps agree with its current error at tt} -body {
    set folder build/tests/bias-second
    set design $::design
    set header [::burlix::kit::header [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] tt]]
    set figures [::wurx::bias::currents $design tt $header [::burlix::read_text build/netlist/wurx_bias.spice] \
        [::burlix::read_text build/netlist/wurx_detector.spice] $folder]
    set point [lindex [::wurx::bias::law_points_at $design tt 27 $folder/law] 0]
    set hand [expr {log(1 + [dict get $figures irep_error_pct] / 100.0) / ([dict get $point gm_id] * 0.005)}]
    puts [format "tests: replica %.3f steps from its gate, %.3f from its current" [dict get $figures replica_steps] $hand]
    expr {abs([dict get $figures replica_steps] - $hand) < max(0.1, 0.05 * abs($hand))}
} -result 1


# Find the line change
foreach {name moved} {
    larger-first {irep 1.06 iload 1.0 ith 1.0 iamp1 1.0 iamp2 1.0 icomp 1.0 icanc 0.98}
    larger-last  {irep 0.98 iload 1.0 ith 1.0 iamp1 1.0 iamp2 1.0 icomp 1.0 icanc 1.06}
} {
    test bias-line-$name "the largest change of any output is taken ($name)" -body [list \
        format %.1f [list [::wurx::bias::line_change {irep 1 iload 1 ith 1 iamp1 1 iamp2 1 icomp 1 icanc 1} $moved]]] \
        -result 6.0
}

test bias-line-missing {a run without an output is refused} -body {
    ::wurx::bias::line_change {irep 1 iload 1 ith 1 iamp1 1 iamp2 1 icomp 1 icanc 1} {irep 1}
} -returnCodes error -match glob -result {*gave no iload current*}

# Check the supply against the budget
foreach {name checks result} {
    inside       {{corner tt temp 27 supply 3.99e-7} {corner ss_cold temp -40 supply 3.5e-7}} 3.99e-7
    over-first   {{corner ss_cold temp -40 supply 4.01e-7} {corner tt temp 27 supply 3.5e-7}} {*0.401 uA at ss_cold, -40 degC*}
    over-last    {{corner tt temp 27 supply 3.5e-7} {corner ff_hot temp 85 supply 4.01e-7}} {*0.401 uA at ff_hot, 85 degC*}
} {
    set code [expr {[string match {\**} $result] ? 1 : 0}]
    test bias-supply-$name "the cell's supply current is judged at its largest ($name)" -body [list \
        ::wurx::bias::check_supply $checks 4e-7] -returnCodes $code -match glob -result $result
}

test bias-supply-none {a supply checked at no point is refused} -body {
    ::wurx::bias::check_supply {} 4e-7
} -returnCodes error -match glob -result {*at no point*}

test bias-supply-garbled {a garbled supply current is refused} -body {
    ::wurx::bias::check_supply {{corner tt temp 27 supply x}} 4e-7
} -returnCodes error -match glob -result {*is 'x'*}

# Count the cell's own supply current
#
# The threshold current is the cell's own and the replica's belongs to the
# detector, so 1.0 uA from the supply with 0.6 uA into the replica and
# 0.06 uA of threshold current is 0.46 uA.
foreach {name found own} {
    typical   {supply 1.0e-6 irep 0.6e-6 ith 0.06e-6} 0.460
    threshold {supply 1.0e-6 irep 0.6e-6 ith 0.2e-6}  0.600
    replica   {supply 1.0e-6 irep 0.2e-6 ith 0.06e-6} 0.860
} {
    test bias-own-supply-$name "the cell's own supply adds ith and leaves out irep ($name)" -body [list \
        format %.3f [list [expr {1e6 * [::wurx::bias::own_supply $found]}]]] -result $own
}

foreach {name found message} {
    no-threshold {supply 1.0e-6 irep 0.6e-6}        {*gave no ith current*}
    garbled      {supply 1.0e-6 irep x ith 0.06e-6} {*the irep current is 'x'*}
} {
    test bias-own-supply-$name "a run with a $name current is refused" -body [list \
        ::wurx::bias::own_supply $found] -returnCodes error -match glob -result $message
}

# Compare the currents bench's supply with its own parts
#
# bias-steps-second runs the bench at tt. Its supply figure must exceed the
# threshold current it counts, and must come down by ith when ith is left
# out, which a figure that leaves out ith or adds irep would not.
test bias-supply-second {the currents bench's supply counts ith once and irep not at all} -body {
    set folder build/tests/bias-supply
    set design $::design
    set header [::burlix::kit::header [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] tt]]
    set netlist [::burlix::read_text build/netlist/wurx_bias.spice]
    set detector [::burlix::read_text build/netlist/wurx_detector.spice]
    set figures [::wurx::bias::currents $design tt $header $netlist $detector $folder/bench]
    set found [::wurx::bias::settled_point $header $netlist $detector $folder/op]
    set hand [expr {1e6 * ([dict get $found supply] - [dict get $found irep] + [dict get $found ith])}]
    puts [format "tests: supply %.4f uA from the bench, %.4f uA by hand, ith %.1f nA" [dict get $figures supply_ua] $hand \
        [dict get $figures ith_na]]
    list [expr {abs([dict get $figures supply_ua] / $hand - 1) < 1e-6}] [expr {[dict get $figures ith_na] > 20}]
} -result {1 1}

# Compare the ramp's integration attempts
#
# The start-up bench falls back to a smaller step limit and then to the
# first-order gear rule where the time step collapses, so each fallback must
# give the first attempt's figures where both run, here on the schematic at
# tt.
proc ramp_figures {folder attempt} {
    set header [::burlix::kit::header [::burlix::kit::corner [::burlix::kit::corners [dict get $::design limits]] tt]]
    set netlist [::burlix::read_text build/netlist/wurx_bias.spice]
    set detector [::burlix::read_text build/netlist/wurx_detector.spice]
    return [::wurx::bias::startup_figures {*}[::wurx::bias::ramp $header $netlist $detector $folder [list $attempt]]]
}

test bias-ramp-attempts {each fallback of the ramp gives the first attempt's start-up and window within 2 %} -body {
    set attempts $::wurx::bias::ramp_attempts
    set first [ramp_figures build/tests/bias-ramp/attempt-1 [lindex $attempts 0]]
    set agree {}
    foreach index {2 3} {
        set other [ramp_figures build/tests/bias-ramp/attempt-$index [lindex $attempts $index-1]]
        puts [format "tests: %s gives start-up %.2f against %.2f us, window %.2f against %.2f us, gate %.2f against %.2f time constants" \
            [lindex $attempts $index-1 0] [dict get $other startup_us] [dict get $first startup_us] \
            [dict get $other window_us] [dict get $first window_us] [dict get $other gate_taus] [dict get $first gate_taus]]
        lappend agree [expr {abs([dict get $other startup_us] / [dict get $first startup_us] - 1) < 0.02}] \
            [expr {abs([dict get $other window_us] / [dict get $first window_us] - 1) < 0.02}] \
            [expr {abs([dict get $other gate_taus] / [dict get $first gate_taus] - 1) < 0.05}]
    }
    set agree
} -result {1 1 1 1 1 1}

# Compare the gate's time constant with the rf node's impedance
#
# The bench fits the gate's fall from 20 mV to 2 mV of its final value,
# which follows the reference as it settles and so lasts somewhat longer
# than the small-signal time constant. Hold acq at the supply, which closes
# the bypass, and find the -3 dB point of the impedance at rf with its
# 20 pF. A factor of 2 either way, or a fit of the wrong edge, falls outside
# the bounds.
test bias-gate-tau-second {the gate's fitted time constant lies within 1 to 1.5 times the rf node's} -body {
    set header [::burlix::kit::header [::burlix::kit::corner [::burlix::kit::corners [dict get $::design limits]] tt]]
    set netlist [::burlix::read_text build/netlist/wurx_bias.spice]
    set detector [::burlix::read_text build/netlist/wurx_detector.spice]
    set lines [::wurx::bias::load_lines $netlist $detector "{vdd}"]
    lappend lines "vhold acq 0 {vdd}" "iprobe 0 rf dc 0 ac 1" [::wurx::bias::running_state x1] \
        ".options reltol=1e-6 abstol=1e-14 vntol=1e-9 noopiter" .control op "ac dec 40 1 100meg" \
        "meas ac resistance find vm(rf) at=10" "let level = resistance / sqrt(2)" \
        "meas ac corner when vm(rf)=\$&level" "let tau = 1 / (2 * pi * corner)" "echo tau = \$&tau" .endc
    set deck [::burlix::ngspice::deck "wurx_bias gate time constant" $header [list $netlist $detector [join $lines \n]]]
    set small [dict get [::burlix::ngspice::run build/tests/bias-gate-tau $deck {tau}] tau]
    set fit [ramp_figures build/tests/bias-gate-tau/ramp [lindex $::wurx::bias::ramp_attempts 0]]
    set ratio [expr {1e-6 * [dict get $fit gate_tau_us] / $small}]
    puts [format "tests: gate time constant %.2f us fitted, %.2f us from the impedance at rf, ratio %.2f" \
        [dict get $fit gate_tau_us] [expr {1e6 * $small}] $ratio]
    expr {$ratio > 1.0 && $ratio < 1.5}
} -result 1
