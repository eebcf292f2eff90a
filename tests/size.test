# Chain sizing tests

namespace import -force tcltest::*

# Link the tables into a copy, leaving some out
proc link_tables {folder {leave {}}} {
    file mkdir $folder/build/tables
    foreach path [glob -directory build/tables *.tsv] {
        if {[file tail $path] in $leave} continue
        file link -symbolic $folder/build/tables/[file tail $path] [file normalize $path]
    }
}

# Copy the project for one sizing
proc size_copy {name {leave {}}} {
    set copy [project_copy size_$name]
    link_tables $copy $leave
    return $copy
}

# Mark a copy's built files newer than its edited design files
proc refresh_built {folder} {
    foreach path [concat [glob -directory $folder/build/netlist *] [glob -directory $folder/build/design *]] {
        file mtime $path [expr {[clock seconds] + 200}]
    }
}

proc chain_text {folder} {
    return [::burlix::read_text $folder/design/wurx/chain_size.tcl]
}

# Refuse bad inputs before anything is written
test size-missing-table {a missing table is refused by name and design/ is left alone} -setup {
    set copy [size_copy table sg13_lv_nmos_ff_hot.tsv]
    set before [chain_text $copy]
} -body {
    list {*}[refused [burlix_run $copy size] {*sg13_lv_nmos_ff_hot.tsv is missing*}] \
        [expr {[chain_text $copy] eq $before}]
} -result {1 1 1}

test size-missing-figures {a missing file of detbias figures is refused} -setup {
    set copy [size_copy figures]
    file delete $copy/design/wurx/detector/measured.tcl
} -body {
    refused [burlix_run $copy size] {*detector/measured.tcl is missing*report-signoff*}
} -result {1 1}

test size-missing-corner {figures without a corner's detbias step are refused by corner} -setup {
    set copy [size_copy corner]
    set text [::burlix::read_text $copy/design/wurx/detector/measured.tcl]
    ::burlix::write_text $copy/design/wurx/detector/measured.tcl [regsub -line {^\s*fs \{.*\}$} $text {}]
    refresh_built $copy
    set before [chain_text $copy]
} -body {
    list {*}[refused [burlix_run $copy size] {*holds no detbias step for the corner fs*}] \
        [expr {[chain_text $copy] eq $before}]
} -result {1 1 1}

test size-garbled-figure {a garbled detbias step is refused} -setup {
    set copy [size_copy garbled_figure]
    set text [::burlix::read_text $copy/design/wurx/detector/measured.tcl]
    ::burlix::write_text $copy/design/wurx/detector/measured.tcl [regsub -line {(^\s*tt \{step_na )\S+} $text {\1lots}]
    refresh_built $copy
} -body {
    refused [burlix_run $copy size] {*detbias step at tt as 'lots', not a positive number*}
} -result {1 1}

test size-other-cell {figures of another detector cell are refused} -setup {
    set copy [size_copy other_cell]
    copy_edit $copy build/netlist/wurx_detector.spice "w=0.54u" "w=0.56u"
} -body {
    refused [burlix_run $copy size] {*figures of another wurx_detector*}
} -result {1 1}

test size-garbled-limits {a garbled limits file is refused} -setup {
    set copy [size_copy limits]
    copy_edit $copy signoff/wurx.limits.toml {name = "ss_cold"} {name "ss_cold"}
    set before [chain_text $copy]
} -body {
    list {*}[refused [burlix_run $copy size] {*wurx.limits.toml*}] [expr {[chain_text $copy] eq $before}]
} -result {1 1 1}

# Refuse a budget that can't close
#
# A hysteresis of 200 mV leaves the release point above the threshold, so
# the first inequality fails at every corner. This runs the whole sizing.
test size-no-close {a budget that can't close is refused by corner and inequality} -setup {
    set copy [size_copy no_close]
    copy_edit $copy design/wurx/size.tcl "hysteresis_v 10e-3" "hysteresis_v 200e-3"
    refresh_built $copy
    set before [chain_text $copy]
} -body {
    set result [burlix_run $copy size]
    list {*}[refused $result {*does not close*tt at -40 degC: Vth - H/2 >= E fails*}] \
        [expr {[chain_text $copy] eq $before}]
} -result {1 1 1}

# Read the measured file as data
set measured_corners {tt ss_cold ff_hot sf fs}

proc measured_file {name {old ""} {new ""}} {
    set lines [list "# wurx_detector figures, a test case" "" "set cell_digest [::wurx::digest wurx_detector]" \
        "set detector_measured \{"]
    foreach corner $::measured_corners step {1.85 2.65 1.37 1.81 1.89} {
        lappend lines "    $corner {step_na $step steps_off 0.1}"
    }
    lappend lines "\}"
    set text "[join $lines \n]\n"
    if {$old ne ""} {
        if {[string first $old $text] < 0} { error "tests: '$old' is not in the measured file" }
        set text [string map [list $old $new] $text]
    }
    set path [file join build tests tmp measured_$name.tcl]
    ::burlix::write_text $path $text
    return $path
}

test size-measured-read {the measured file gives each corner's step and steps_off} -body {
    set figures [::wurx::size::measured [measured_file good] $measured_corners]
    list [dict get $figures ss_cold] [dict get $figures fs step_na]
} -result {{step_na 2.65 steps_off 0.1} 1.89}

foreach {name old new message} {
    negative  "tt \{step_na 1.85"  "tt \{step_na -3"   {*line 5 gives the detbias step at tt as '-3', not a positive number*}
    zero      "tt \{step_na 1.85"  "tt \{step_na 0"    {*line 5 gives the detbias step at tt as '0', not a positive number*}
    word      "tt \{step_na 1.85"  "tt \{step_na lots" {*line 5 gives the detbias step at tt as 'lots', not a positive number*}
    steps     "steps_off 0.1\}\n    ss_cold" "steps_off -1\}\n    ss_cold" {*gives steps_off at tt as '-1', not a number of zero or more*}
    duplicate "    sf \{"  "    tt \{step_na 9.0 steps_off 0.1\}\n    sf \{" {*line 8 gives the corner tt a second time*}
    command   "\n\}\n"     "\n\}\nputs hello\n"   {*line 11 reads 'puts hello', which is no line of measured figures*}
    inside    "    sf \{"  "    \[exit 7\]\n    sf \{" {*line 8 reads '\[exit 7\]', which is no line*}
    digest    "set cell_digest " "set cell_digest x"  {*gives the digest 'x*', not eight hexadecimal digits*}
    no-digest "set cell_digest " "# set cell_digest " {*sets no cell_digest*}
    open      "\n\}\n"     "\n"                   {*holds no closed detector_measured block*}
    other     "    fs \{"  "    nokit \{step_na 1.0 steps_off 0\}\n    fs \{" {*a corner nokit that the limits do not name*}
    missing   "    fs \{step_na 1.89 steps_off 0.1\}\n" "" {*holds no detbias step for the corner fs*}
} {
    test size-measured-$name "a measured file with a $name line is refused" -body [list \
        ::wurx::size::measured [measured_file $name $old $new] $measured_corners] \
        -returnCodes error -match glob -result $message
}

test size-measured-runs-nothing {a command in the measured file is never run} -setup {
    set target [file join build tests tmp measured_target.txt]
    ::burlix::write_text $target "kept\n"
    set path [measured_file delete "\n\}\n" "\n\}\nfile delete $target\n"]
} -body {
    list [catch {::wurx::size::measured $path $measured_corners}] [file exists $target]
} -result {1 1}

test size-measured-digest {a measured file of another cell is refused} -body {
    ::wurx::size::measured [measured_file stale "set cell_digest [::wurx::digest wurx_detector]" \
        "set cell_digest 0badcafe"] $measured_corners
} -returnCodes error -match glob -result {*figures of another wurx_detector (digest 0badcafe, the cell's is *}

# Pick the worst and the latest point
foreach {name results worst latest} {
    lesser-last  {{k 1.7 t_cross_s 2e-5} {k 1.2 t_cross_s 3e-5}} 1.2 3e-5
    lesser-first {{k 1.2 t_cross_s 3e-5} {k 1.7 t_cross_s 2e-5}} 1.2 3e-5
    negative     {{k 0.4 t_cross_s 1e-5} {k -0.3 t_cross_s 5e-6}} -0.3 1e-5
} {
    test size-worst-$name "the least k and the latest crossing are picked ($name)" -body [list apply {{results} {
        list [::wurx::size::worst $results] [::wurx::size::latest $results]
    }} $results] -result [list $worst $latest]
}

# Search a small grid
#
# The 2 kHz chains never reach the threshold and are skipped. The 5 kHz
# chains cross after 35 us, half the time to the sample, so the 5 kHz chain
# at 34 dB is dropped although its worst k, 2.59, is the greatest. Of the
# rest, the 20 kHz chain at 34 dB has the greatest worst k, 2.41 at ff_hot.
proc size_point {corner temp step} {
    return [dict create corner $corner temp $temp step_v $step density {{1 200e-9} {1e6 200e-9}} \
        currents {detector 1e-6}]
}

foreach {name gains poles points} {
    ascending  {30 34} {2e3 5e3 20e3} {{tt 27 2e-3} {ff_hot 85 1.4e-3}}
    descending {34 30} {20e3 5e3 2e3} {{ff_hot 85 1.4e-3} {tt 27 2e-3}}
} {
    test size-search-$name "the search keeps the best worst k that crosses in time ($name)" -setup {
        set saved $::wurx::size::grid
        set ::wurx::size::grid [list gain_db $gains chain_pole_hz $poles loop_tau_s 25e-6]
    } -body {
        set best [::wurx::size::search [lmap point $points {size_point {*}$point}] 1e-3 0]
        list [dict get $best knobs gain_db] [dict get $best knobs chain_pole_hz] [format %.3f [dict get $best worst]]
    } -cleanup {
        set ::wurx::size::grid $saved
    } -result {34 20e3 2.407}
}

test size-search-none {a grid in which no chain crosses in time is refused} -setup {
    set saved $::wurx::size::grid
    set ::wurx::size::grid {gain_db 34 chain_pole_hz {2e3 5e3} loop_tau_s 25e-6}
} -body {
    ::wurx::size::search [list [size_point tt 27 2e-3]] 1e-3 0
} -cleanup {
    set ::wurx::size::grid $saved
} -returnCodes error -match glob -result {*no chain in the grid brings the step across the threshold*}

# Find the noise limits
#
# With no offset, droop or hysteresis, k is the lesser of the threshold and
# the step less the threshold, over 4.5 times the noise, so the density's
# scale at the target is that margin over 4.5 k N. A corner's limit is its
# own noise times the least scale of its temperatures.
proc limit_knobs {} {
    set knobs [::wurx::size::knobs 34 20e3 25e-6 0 0]
    return [dict merge $knobs {hysteresis_v 0 leakage_a 0 bleed_a 0}]
}

foreach {name steps} {
    hot-least  {27 2.0e-3 85 1.2e-3}
    cold-least {27 2.0e-3 85 2.6e-3}
} {
    foreach order {forward reverse} {
        test size-noise-limits-$name-$order "a corner's noise limit takes the least scale of its temperatures ($name, $order)" -body [list \
            apply {{steps order} {
                set knobs [limit_knobs]
                set points {}
                foreach {temp step} $steps noise {150 170} {
                    lappend points [dict merge [size_point tt $temp $step] [dict create noise_uv $noise]]
                }
                if {$order eq "reverse"} { set points [lreverse $points] }
                set scales {}
                foreach result [::wurx::budget::evaluate $points $knobs] {
                    set margin [expr {min([dict get $result Vth_v], [dict get $result S_v] - [dict get $result Vth_v])}]
                    lappend scales [expr {$margin / (4.5 * 1.41 * [dict get $result noise_rms_v])}]
                }
                set hand [expr {150 * [tcl::mathfunc::min {*}$scales]}]
                set limit [dict get [::wurx::size::noise_limits $points $knobs {{name tt temp 27}}] tt]
                puts [format "tests: noise limit %.4f uV, hand %.4f uV" $limit $hand]
                expr {abs($limit / $hand - 1) < 1e-6}
            }} $steps $order] -result 1
    }
}

test size-noise-limits-own {a corner without a point at its own temperature is refused} -body {
    ::wurx::size::noise_limits [list [dict merge [size_point tt 85 2e-3] {noise_uv 150}]] [limit_knobs] \
        {{name tt temp 27}}
} -returnCodes error -match glob -result {*has no point of tt at its own temperature*}

foreach {name temps} {
    own-first {27 85}
    own-last  {85 27}
} {
    test size-own-noise-$name "a corner's own noise is that at its own temperature ($name)" -body [list apply {{temps} {
        set points [lmap temp $temps {dict create corner tt temp $temp noise_uv [expr {$temp == 27 ? 150 : 170}]}]
        ::wurx::size::own_noise $points {{name tt temp 27} {name ff_hot temp 85}} tt
    }} $temps] -result 150
}

test size-own-noise-missing {a corner without its own temperature is refused} -body {
    ::wurx::size::own_noise {{corner tt temp 85 noise_uv 170}} {{name tt temp 27}} tt
} -returnCodes error -match glob -result {*has no point of tt at its own temperature*}

# Find a pair's offset and the first stage's noise
#
# The kit gives 3.9 mV um for the NMOS threshold and 2.2 mV um for the
# PMOS, and a pair's offset is the square root of two times one device's.
foreach {device area hand} {
    nmos 20 1.23329e-3
    pmos 20 6.95701e-4
    nmos 5  2.46658e-3
} {
    test size-pair-sigma-$device-$area "a $device pair of $area um² has the kit's offset" -body [list \
        apply {{device area hand} {
            expr {abs([::wurx::size::pair_sigma $device $area] / $hand - 1) < 1e-5}
        }} $device $area $hand] -result 1
}

test size-stage-noise {the first stage's input noise is sqrt(4 q I) / gm, 80.05 nV/rtHz at 0.25 uA and gm/ID 20} -body {
    set noise [::wurx::size::stage_noise build/tables tt]
    puts [format "tests: stage noise %.3f nV/rtHz" [expr {1e9 * $noise}]]
    expr {abs($noise / 80.05e-9 - 1) < 1e-3}
} -result 1

test size-stage-noise-table {a missing table is refused by name} -body {
    ::wurx::size::stage_noise build/tests/none tt
} -returnCodes error -match glob -result {*build/tests/none/sg13_lv_nmos_tt.tsv is missing*}

# Measure the cell at the three temperatures of one corner
#
# At its own temperature the step is the detbias step times the
# transresistance. Elsewhere the rectified current must follow the
# detector's d2Id/dVg2 at its peak within 10 %, which a swapped temperature
# would break.
test size-cell-points {the cell's points at tt follow the detbias step and the detector's d2Id/dVg2} -body {
    set folder build/tests/cell-points
    set design [dict create limits [file join $::cases limits_tt.toml]]
    set points [::wurx::size::cell_points $design build/netlist/wurx_detector.spice {tt {step_na 2.0 steps_off 0}} $folder]
    set sizes $::wurx::detector::sizes
    set corner [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] tt]
    set rows {}
    foreach point $points {
        set temp [dict get $point temp]
        set shifted [::wurx::size::at_temperature $corner $temp]
        set found [::burlix::peak::sweep_peak sg13_lv_nmos [expr {[dict get $sizes finger_w] * [dict get $sizes fingers]}] \
            [dict get $sizes l] [dict get $sizes fingers] $shifted $folder/peak-$temp]
        dict set rows $temp [list [expr {[dict get $point step_v] / [dict get $point transresistance]}] [dict get $found d2]]
        puts [format "tests: tt at %g degC, step %.3f mV, %.3f nA against (A²/4) d2Id/dVg2 %.3f nA" $temp \
            [expr {1e3 * [dict get $point step_v]}] [expr {1e9 * [lindex [dict get $rows $temp] 0]}] \
            [expr {1e9 * 1e-4 * [dict get $found d2]}]]
    }
    set own [lindex $points 1]
    set law [::wurx::detector::bias tt]
    set current [expr {[dict get $law detector] * 1.5 + [dict get $law replica]}]
    lassign [dict get $rows 27] typical typical_d2
    list [lmap point $points {list [dict get $point corner] [dict get $point temp]}] \
        [expr {abs([dict get $own step_v] / (2e-9 * [dict get $own transresistance]) - 1) < 1e-9}] \
        [expr {abs([dict get $own currents detector] / $current - 1) < 1e-3}] \
        [expr {abs([dict get $own noise_uv] / (1e6 * [::wurx::detector::band_noise [dict get $own density] 10 20e3]) - 1) < 1e-9}] \
        [lmap temp {-40 85} {
            lassign [dict get $rows $temp] step d2
            expr {abs(($step / $typical) / ($d2 / $typical_d2) - 1) < 0.10}
        }]
} -result {{{tt -40} {tt 27} {tt 85}} 1 1 1 {1 1}}
