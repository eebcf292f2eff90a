# Sign-off report tests

namespace import -force tcltest::*

set report_corners [lmap corner [::burlix::kit::corners [dict get $::design limits]] {dict get $corner name}]

# Write one bench log as sign-off leaves it
proc report_log {runs bench point cell digest figures} {
    set lines [list "burlix: $bench bench of $cell at [regsub {_(temp|sample)_.*$} $point {}]"]
    if {$digest ne ""} { lappend lines "burlix: $cell digest $digest" }
    dict for {name value} $figures { lappend lines "$name = $value" }
    ::burlix::write_text [file join $runs spec $bench $point command.log] "[join $lines \n]\n"
}

# Write a whole sign-off run
#
# Give each detector corner a detbias step of its own, so that a corner read
# in the wrong place shows in the measured file.
proc report_runs {name {detector ""} {bias ""}} {
    if {$detector eq ""} { set detector [::wurx::digest wurx_detector] }
    if {$bias eq ""} { set bias [::wurx::digest wurx_bias] }
    set runs [file join build tests report $name]
    file delete -force $runs
    set k 0
    foreach corner $::report_corners {
        incr k
        report_log $runs detbias $corner wurx_detector $detector [list steps_off 0.$k step_na 1.$k]
        report_log $runs carrier $corner wurx_detector $detector {carrier_ratio 1.01 ripple_mv 7.5}
        report_log $runs detnoise $corner wurx_detector $detector {noise_uv 160 step_mv 1.9 step_over_noise 11.9}
        foreach temp {-40 27 85} {
            report_log $runs biasstart ${corner}_temp_$temp wurx_bias $bias \
                {startup_us 80 window_us 110 gate_tau_us 6.5 gate_taus 14 gate_error_uv 150}
            report_log $runs biascur ${corner}_temp_$temp wurx_bias $bias \
                {replica_steps 0.3 supply_ua 0.45 irep_na 700 iload_na 350 ith_na 57}
        }
    }
    foreach corner {tt ss_cold} scale {1 2} {
        for {set seed 1} {$seed <= 40} {incr seed} {
            report_log $runs imbalance ${corner}_sample_$seed wurx_detector $detector \
                [list imbalance_na [expr {$scale * ($seed % 2 ? $seed : -$seed)}]]
        }
    }
    return $runs
}

proc report_make {runs} {
    set folder [file join build tests report [file tail $runs]-doc]
    file delete -force $folder
    ::wurx::run_report_signoff $::design [dict create folder $folder signoff $runs]
    return $folder
}

# Report a whole run
test report-complete {a whole run gives the tables and a measured file that the sizing reads back} -body {
    set folder [report_make [report_runs complete]]
    set measured [::wurx::size::measured [file join $folder detector_measured.tcl] $report_corners]
    set imbalance [::burlix::read_text [file join $folder detector_imbalance.rst]]
    list [dict get $measured tt] [dict get $measured fs] \
        [string match "*- tt\n     - 40\n     - -0.50 nA\n     - 23.82 nA\n     - -40.00 nA\n*- ss_cold\n     - 40\n     - -1.00 nA\n     - 47.64 nA\n     - -80.00 nA*" $imbalance] \
        [llength [regexp -all -inline {\* - \S+_temp_} [::burlix::read_text [file join $folder bias_signoff.rst]]]]
} -result {{step_na 1.1 steps_off 0.1} {step_na 1.5 steps_off 0.5} 1 15}

# Refuse a partial run by its missing parts
foreach {name remove message} {
    detbias-corner  {detbias/fs}                  {*holds no detbias run at fs (1 of 5 missing*}
    imbalance-three {imbalance/tt_sample_[4-9]* imbalance/tt_sample_[1-4]?} {*holds no imbalance run at tt_sample_4, tt_sample_5,*tt_sample_40 (37 of 40 missing*}
    imbalance-last  {imbalance/tt_sample_40}      {*holds no imbalance run at tt_sample_40 (1 of 40 missing*}
    imbalance-cold  {imbalance/ss_cold_sample_1?} {*holds no imbalance run at ss_cold_sample_10, ss_cold_sample_11,*ss_cold_sample_19 (10 of 40 missing*}
    bias-points     {biasstart/[fs]* biasstart/tt_temp_-40} {*holds no biasstart run at tt_temp_-40, ss_cold_temp_-40, ss_cold_temp_27,*fs_temp_85 (13 of 15 missing*}
    biascur-point   {biascur/tt_temp_85}          {*holds no biascur run at tt_temp_85 (1 of 15 missing*}
} {
    test report-partial-$name "a run without $remove is refused, naming what is missing" -setup {
        set runs [report_runs partial-$name]
        foreach pattern $remove {
            file delete -force {*}[glob -directory [file join $runs spec] $pattern]
        }
    } -body {
        report_make $runs
    } -returnCodes error -match glob -result $message
}

# Refuse logs of another cell
test report-mixed {logs of one bench that ran against two digests are refused, naming both} -setup {
    set runs [report_runs mixed]
    report_log $runs detbias ss_cold wurx_detector 0badcafe {steps_off 0.2 step_na 1.2}
} -body {
    report_make $runs
} -returnCodes error -match glob -result {*detbias logs in * come from more than one run of wurx_detector (*0badcafe at ss_cold*)*}

test report-mixed-bias {a biascur log of another bias cell is refused} -setup {
    set runs [report_runs mixed_bias]
    report_log $runs biascur sf_temp_27 wurx_bias 0badcafe {replica_steps 0.3 supply_ua 0.45 irep_na 700 iload_na 350 ith_na 57}
} -body {
    report_make $runs
} -returnCodes error -match glob -result {*biascur logs in * come from more than one run of wurx_bias*0badcafe at sf_temp_27*}

test report-stale {logs older than the cell's files are refused} -body {
    report_make [report_runs stale 0badcafe]
} -returnCodes error -match glob -result "*detbias logs in * ran against wurx_detector digest 0badcafe, but * give [::wurx::digest wurx_detector] now*"

foreach {name digest message} {
    none   ""                  {*command.log gives 0 digests of wurx_detector, not one*}
    twice  "1a2b3c4d\nburlix: wurx_detector digest 1a2b3c4d" {*command.log gives 2 digests of wurx_detector, not one*}
} {
    test report-digest-$name "a log with $name digest line is refused" -setup {
        set runs [report_runs digest-$name]
        report_log $runs carrier tt wurx_detector $digest {carrier_ratio 1.01 ripple_mv 7.5}
    } -body {
        report_make $runs
    } -returnCodes error -match glob -result $message
}

test report-garbled {a garbled figure is refused, naming the log} -setup {
    set runs [report_runs garbled]
    report_log $runs detnoise sf wurx_detector [::wurx::digest wurx_detector] {noise_uv lots step_mv 1.9 step_over_noise 11.9}
} -body {
    report_make $runs
} -returnCodes error -match glob -result {*noise_uv is not a number in 'noise_uv = lots' (in build/tests/report/garbled/spec/detnoise/sf/command.log)*}

test report-missing-figure {a log without a figure is refused, naming the log} -setup {
    set runs [report_runs missing_figure]
    report_log $runs biasstart tt_temp_27 wurx_bias [::wurx::digest wurx_bias] {startup_us 80 window_us 110 gate_tau_us 6.5}
} -body {
    report_make $runs
} -returnCodes error -match glob -result {*printed no value for gate_taus (in build/tests/report/missing_figure/spec/biasstart/tt_temp_27/command.log)*}

test report-missing-gate-error {a start-up log without the gate's error is refused, naming the log} -setup {
    set runs [report_runs missing_gate_error]
    report_log $runs biasstart tt_temp_27 wurx_bias [::wurx::digest wurx_bias] {startup_us 80 window_us 110 gate_tau_us 6.5 gate_taus 14}
} -body {
    report_make $runs
} -returnCodes error -match glob -result {*printed no value for gate_error_uv (in build/tests/report/missing_gate_error/spec/biasstart/tt_temp_27/command.log)*}

# Refuse a run made before the cell changed
#
# This is the case of a finger width changed and the views rebuilt after the
# sign-off run. It runs bin/burlix in a copy of the tree.
test report-changed-cell {a run made before the netlist changed is refused by bin/burlix report-signoff} -setup {
    set copy [project_copy report_changed]
    set runs [report_runs changed]
    file mkdir $copy/build/signoff
    file copy $runs $copy/build/signoff/changed
    copy_edit $copy build/netlist/wurx_detector.spice "XMDET vd rf vss vss sg13_lv_nmos w=0.54u" \
        "XMDET vd rf vss vss sg13_lv_nmos w=0.56u"
} -body {
    refused [burlix_run $copy report-signoff --signoff build/signoff/changed --folder build/doc] \
        {*detbias logs in build/signoff/changed ran against wurx_detector digest*}
} -result {1 1}

foreach {name path old new} {
    layout   layout/wurx_detector.tcl      "# " "#  "
    settings design/wurx/detector/benches.tcl "variable carrier 1e9" "variable carrier 2e9"
} {
    test report-digest-covers-$name "the detector's digest moves with its $name" -setup {
        set copy [project_copy digest_$name]
        set before [exec tclsh << [string map [list ROOT $copy] {
            cd ROOT; lappend auto_path ROOT; package require burlix
            ::burlix::design::load design/wurx/wurx.tcl; puts [::wurx::digest wurx_detector]
        }]]
        copy_edit $copy $path $old $new
    } -body {
        set after [exec tclsh << [string map [list ROOT $copy] {
            cd ROOT; lappend auto_path ROOT; package require burlix
            ::burlix::design::load design/wurx/wurx.tcl; puts [::wurx::digest wurx_detector]
        }]]
        list [regexp {^[0-9a-f]{8}$} $before] [expr {$before ne $after}]
    } -result {1 1}
}
