# wurx_bias study and sizing

namespace eval ::wurx::bias {
    # Set the mirrors' mismatch target
    variable mirror_sigma 0.01

    # Set the start-up timer's window
    #
    # Aim between the longest ten gate time constants, with the feed bypassed
    # and 20 pF at rf, and the 150 us limit.
    variable window_limit 150e-6
    variable timer_side 30

    # Start the timer's sizing from one place
    #
    # The timer's passes stop within a tolerance of the target window, so
    # they end where their start leads them, and a sizing that started from
    # the last sizing's timer did not give the same file twice.
    variable timer_start {timer_stack 16 timer_cap_w 29.0 timer_cap_l 29.0}

    variable written design/wurx/bias/choice.tcl
}

# Set the law study's candidates
#
# Each candidate is a reference core with its start-up. The fixed inversion
# level candidates differ in the pair's width, which sets how far it sits in
# weak inversion and so how closely its voltage follows absolute temperature,
# and in the length of MS1, which sets the core's current. The PTAT core
# drops the same pair's voltage on rppd segments of the detector's
# resistors, 24 of which make about 470 kOhm.
namespace eval ::wurx::bias {
    variable law_study {
        {ptat ptat {pair_w 4 pair_l 4 pair_stack 1 pair_fingers 8 segments 24}}
        {fixed_pair_0.15_bottom_8 cascode {pair_w 0.15 pair_l 10 pair_stack 1 cascode_bottom 8}}
        {fixed_pair_0.3_stack_2_bottom_8 cascode {pair_w 0.3 pair_l 10 pair_stack 2 cascode_bottom 8}}
        {fixed_pair_0.4_stack_2_bottom_4 cascode {pair_w 0.4 pair_l 10 pair_stack 2 cascode_bottom 4}}
        {fixed_pair_0.6_stack_2_bottom_4 cascode {pair_w 0.6 pair_l 10 pair_stack 2 cascode_bottom 4}}
        {fixed_pair_1.0_stack_2_bottom_4 cascode {pair_w 1.0 pair_l 10 pair_stack 2 cascode_bottom 4}}
    }
    variable resistor_area_um2 700
    variable core_ua {0.3 0.45}
    variable pair_sigma 0.015
    variable square_um2 0.34
}

# Write devices as SPICE lines
proc ::wurx::bias::spice_lines {devices} {
    set lines {}
    foreach device $devices {
        lassign $device name kind pins params
        switch -- $kind {
            nmos - pmos {
                set model [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                lappend lines "X$name [dict get $pins d] [dict get $pins g] [dict get $pins s] [dict get $pins b] $model w=[dict get $params w]u l=[dict get $params l]u ng=[dict get $params ng] m=1"
            }
            rppd {
                lappend lines "X$name [dict get $pins p] [dict get $pins m] 0 rppd w=[dict get $params w]u l=[dict get $params l]u m=1 b=0"
            }
            default {
                error "burlix: the law study draws no $kind ($name)"
            }
        }
    }
    return $lines
}

# Build a candidate core
#
# Read the current of MB, which both kinds share, through a zero-volt
# source in its drain.
proc ::wurx::bias::core_devices {kind sizes} {
    dict with sizes {}
    set core [dict get [cell $sizes] devices]
    set kept {}
    foreach device $core {
        set name [lindex $device 0]
        if {[regexp {^(MA\d*|MS1.*|MS2.*|MP0.*|MP1.*|MP2.*|MSU.*|MSD|MST)$} $name]} {
            lappend kept $device
        } elseif {[regexp {^MB\d*$} $name]} {
            if {[dict get [lindex $device 2] d] eq "pg"} {
                set device [lreplace $device 2 2 [dict replace [lindex $device 2] d sense]]
            }
            lappend kept $device
        }
    }
    if {$kind eq "cascode"} {
        return $kept
    }
    if {$kind ne "ptat"} {
        error "burlix: no reference core of the kind '$kind'"
    }

    # Swap the self-cascode for a resistor
    set swapped {}
    foreach device $kept {
        set name [lindex $device 0]
        if {[regexp {^(MS1|MS2|MP1)} $name]} continue
        if {$name eq "MSD"} {
            set device [list MSD nmos {d su g ga s vss b vss} [list w [expr {2 * $pair_w}] l $pair_l ng 2]]
        }
        lappend swapped $device
    }
    set length [expr {$segments * [dict get $::wurx::detector::sizes segment_l]}]
    lappend swapped [list RREF rppd {p x m vss} [list w [dict get $::wurx::detector::sizes resistor_w] l $length]]
    return $swapped
}

# Measure a candidate core
#
# Ramp the supply and read the currents once the core has settled, because
# an operating point from rest sent gmin stepping astray, and this way the
# study also starts every candidate. Load pg with 1 pF, about the gates of
# the output mirrors, and every node with 1 fF, without which the time step
# collapsed at pg early in the ramp at fs and -40 degC.
proc ::wurx::bias::core_current {kind sizes corner folder} {
    set vdd [dict get $corner vdd]
    set lines [concat [list "vsupply vdd 0 pwl(0 0 10u $vdd)" "vsense pg sense 0" "cmirrors pg vdd 1p"] \
        [string map {vss 0} [spice_lines [core_devices $kind $sizes]]]]
    lappend lines ".options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear cshunt=1e-15" .control "tran 0.2u 100u 0 1u" \
        "let core = i(vsense)\[length(time) - 1\]" "echo core = \$&core" \
        "let total = -i(vsupply)\[length(time) - 1\]" "echo total = \$&total" .endc
    set deck [::burlix::ngspice::deck "reference core" [::burlix::kit::header $corner] [list [join $lines \n]]]
    return [::burlix::ngspice::run $folder $deck {core total}]
}

# Find the law at every corner and temperature
#
# Take each point's gm/ID from the replica stack itself, 1 mV either side of
# the law's gate voltage, to turn a current error into sweep steps.
proc ::wurx::bias::law_points {design temperatures folder} {
    set calls {}
    foreach corner [::burlix::kit::corners [dict get $design limits]] {
        foreach temp $temperatures {
            lappend calls [list ::wurx::bias::law_point $corner $temp $folder]
        }
    }
    return [::burlix::parallel::map $calls $folder/calls]
}

proc ::wurx::bias::law_points_at {design corner_name temp folder} {
    set corner [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner_name]
    return [list [law_point $corner $temp $folder]]
}

proc ::wurx::bias::law_point {corner temp folder} {
    set sizes $::wurx::detector::sizes
    set shifted [::wurx::size::at_temperature $corner $temp]
    set name [dict get $shifted name]
    set law [dict get [::wurx::detector::bias_law $sizes [list $shifted] $folder/law] $name]
    set vgs [dict get $law vgs]
    set replica [::wurx::detector::replica_conductance $shifted $sizes $vgs $folder/gm-$name]
    return [dict create corner [dict get $corner name] temp $temp limits $shifted \
        replica [dict get $law replica] load [dict get $law load] vgs $vgs \
        gm_id [expr {[dict get $replica conductance] / [dict get $replica current]}]]
}

# Fit a candidate's scale to the law
#
# Choose the scale that makes the largest error in sweep steps least, and
# return it with the errors.
proc ::wurx::bias::fit_scale {currents laws gm_ids} {
    variable step
    if {[llength $currents] == 0 || [llength $currents] != [llength $laws] || [llength $laws] != [llength $gm_ids]} {
        error "burlix: the law fit needs one current, law and gm/ID for every point"
    }
    set offsets {}
    set slopes {}
    foreach current $currents law $laws gm_id $gm_ids {
        foreach {what value} [list "a core current" $current "a law current" $law "a gm/ID" $gm_id] {
            if {[::burlix::measure::finite $what $value] <= 0} {
                error "burlix: $what of $value is not positive"
            }
        }
        lappend offsets [expr {log($current / $law)}]
        lappend slopes [expr {$gm_id * $step}]
    }

    # Search the convex worst error
    set low [expr {-[tcl::mathfunc::max {*}$offsets] - 1.0}]
    set high [expr {-[tcl::mathfunc::min {*}$offsets] + 1.0}]
    for {set pass 0} {$pass < 200} {incr pass} {
        set left [expr {$low + ($high - $low) / 3}]
        set right [expr {$high - ($high - $low) / 3}]
        if {[worst_steps $left $offsets $slopes] <= [worst_steps $right $offsets $slopes]} {
            set high $right
        } else {
            set low $left
        }
    }
    set shift [expr {($low + $high) / 2}]
    set errors [lmap offset $offsets slope $slopes {expr {($shift + $offset) / $slope}}]
    return [dict create scale [expr {exp($shift)}] worst [worst_steps $shift $offsets $slopes] steps $errors]
}

proc ::wurx::bias::worst_steps {shift offsets slopes} {
    set worst 0.0
    foreach offset $offsets slope $slopes {
        set worst [expr {max($worst, abs(($shift + $offset) / $slope))}]
    }
    return $worst
}

# Run the law study
#
# Scale every candidate to the law as its output mirror would, and add the
# sum of the PTAT core and the best fixed-level core with the weight that
# fits best. A candidate fits when its resistor stays within the plan's
# allowance for the reference resistor, its core draws 0.3 to 0.45 uA, and
# the pair's mismatch moves its voltage by at most 1.5 % (1 sigma), which
# moves the core's current by about twice that. The upper bound leaves the
# rest of the cell's 0.6 uA to the NMOS mirror, the threshold and the timer.
# The lower bound is there because cores of 0.17 uA track the law as well
# but charge the self-cascode's gate so slowly that they took over 50 us to
# start.
proc ::wurx::bias::study_laws {points sizes folder} {
    variable law_study
    variable resistor_area_um2
    variable square_um2
    variable core_ua
    variable pair_sigma
    set laws [lmap point $points {dict get $point replica}]
    set gm_ids [lmap point $points {dict get $point gm_id}]

    # Run every core at every point, one process per core
    set calls {}
    foreach candidate $law_study {
        lassign $candidate name kind changes
        foreach point $points {
            lappend calls [list ::wurx::bias::core_current $kind [dict merge $sizes $changes] [dict get $point limits] \
                $folder/$name-[dict get $point corner]-[dict get $point temp]]
        }
    }
    puts "burlix: law study of [llength $law_study] cores at [llength $points] points"
    set found [::burlix::parallel::map $calls $folder/calls]

    set rows {}
    foreach candidate $law_study {
        lassign $candidate name kind changes
        set trial [dict merge $sizes $changes]
        set currents {}
        set totals {}
        foreach point $points {
            set core [lindex $found 0]
            set found [lrange $found 1 end]
            lappend currents [dict get $core core]
            lappend totals [dict get $core total]
        }
        set area 0.0
        if {[dict exists $trial segments]} {
            set area [expr {[dict get $trial segments] * [dict get $::wurx::detector::sizes segment_l]
                / [dict get $::wurx::detector::sizes resistor_w] * $square_um2}]
        }
        set fit [fit_scale $currents $laws $gm_ids]
        set total [expr {1e6 * [tcl::mathfunc::max {*}$totals]}]
        set mismatch [pair_mismatch $trial]
        lappend rows [dict merge $fit [dict create name $name kind $kind sizes $trial currents $currents \
            core_ua $total resistor_um2 $area pair_mismatch $mismatch \
            fits [expr {$area <= $resistor_area_um2 && $total >= [lindex $core_ua 0] && $total <= [lindex $core_ua 1]
                && $mismatch <= $pair_sigma}]]]
    }

    # Weigh the sum of two cores
    set ptat [lindex $rows 0]
    set best ""
    foreach row [lrange $rows 1 end] {
        if {$best eq "" || [dict get $row worst] < [dict get $best worst]} { set best $row }
    }
    set sum ""
    for {set k -10} {$k <= 20} {incr k} {
        set weight [expr {$k / 10.0}]
        set mixed [lmap a [dict get $best currents] b [dict get $ptat currents] \
            {expr {$a / [dict get $best scale] + $weight * $b / [dict get $ptat scale]}}]
        if {[tcl::mathfunc::min {*}$mixed] <= 0} continue
        set fit [fit_scale $mixed $laws $gm_ids]
        if {$sum eq "" || [dict get $fit worst] < [dict get $sum worst]} {
            set sum [dict merge $fit [dict create weight $weight]]
        }
    }
    set core [expr {[dict get $best core_ua] + [dict get $ptat core_ua]}]
    set mismatch [expr {max([dict get $best pair_mismatch], [dict get $ptat pair_mismatch])}]
    lappend rows [dict merge $sum [dict create name "sum of [dict get $best name] and ptat" kind sum \
        sizes [dict get $best sizes] currents {} core_ua $core resistor_um2 [dict get $ptat resistor_um2] \
        pair_mismatch $mismatch \
        fits [expr {[dict get $ptat resistor_um2] <= $resistor_area_um2 && $core >= [lindex $core_ua 0]
            && $core <= [lindex $core_ua 1] && $mismatch <= $pair_sigma}]]]
    return $rows
}

# Find the pair's voltage mismatch
#
# Divide the pair's threshold mismatch by its voltage in weak inversion,
# n Ut ln(K) with n of 1.3 at 27 degC.
proc ::wurx::bias::pair_mismatch {sizes} {
    dict with sizes {}
    set threshold [::wurx::size::coefficient sg13g2_lv_nmos_delvto_mm]
    set single [expr {$pair_w * $pair_l * $pair_stack}]
    set spread [expr {$threshold * sqrt(1.0 / $single + 1.0 / ($single * $pair_fingers))}]
    return [expr {$spread / (1.3 * 0.025865 * log($pair_fingers))}]
}

# Choose the law of least error
proc ::wurx::bias::choose_law {rows} {
    set best ""
    foreach row $rows {
        if {![dict get $row fits]} continue
        if {$best eq "" || [dict get $row worst] < [dict get $best worst]} { set best $row }
    }
    if {$best eq ""} {
        error "burlix: no reference core fits the resistor allowance"
    }
    return $best
}

# Find a mirror's mismatch
#
# Sum the threshold and current-factor terms of the input and the output
# device, with the kit's coefficients and the input's gm/ID.
proc ::wurx::bias::mirror_sigma {device gm_id input_um2 output_um2} {
    set threshold [::wurx::size::coefficient sg13g2_lv_${device}_delvto_mm]
    set factor [::wurx::size::coefficient sg13g2_lv_${device}_factuo_mm]
    foreach area [list $input_um2 $output_um2] {
        if {[::burlix::measure::finite "a mirror's area" $area] <= 0} {
            error "burlix: a mirror's area of $area um² is not positive"
        }
    }
    set spread [expr {1.0 / $input_um2 + 1.0 / $output_um2}]
    return [expr {sqrt((($gm_id * $threshold) ** 2 + $factor ** 2) * $spread)}]
}

# Read gm/ID at a current density
proc ::wurx::bias::density_gm_id {table l vds density} {
    set step [dict get $table vgs_step]
    set previous ""
    for {set k 1} {$k < [dict get $table count]} {incr k} {
        set vgs [expr {$k * $step}]
        set value [::burlix::table::lookup $table id_w $l $vds $vgs]
        if {$previous ne "" && $previous < $density && $value >= $density} {
            return [::burlix::table::lookup $table gm_id $l $vds $vgs]
        }
        set previous $value
    }
    error "burlix: the table does not reach [format %.3g $density] A/um at L = $l um"
}

# Choose a mirror's stack
#
# Take the least stack of 10 um fingers that keeps every output within the
# mismatch target, because a longer stack lowers gm/ID as well as adding area.
proc ::wurx::bias::mirror_stack {table device input_w current outputs} {
    variable mirror_sigma
    set length [dict get $::wurx::bias::sizes mirror_l]
    foreach stack {1 2 3 5} {
        set l [expr {$length * $stack}]
        set gm_id [density_gm_id $table $l 0.5 [expr {$current / $input_w}]]
        set worst 0.0
        dict for {name width} $outputs {
            set sigma [mirror_sigma [string range $device end-3 end] $gm_id [expr {$input_w * $l}] [expr {$width * $l}]]
            set worst [expr {max($worst, $sigma)}]
        }
        if {$worst <= $mirror_sigma} {
            return [dict create stack $stack gm_id $gm_id sigma $worst]
        }
    }
    error "burlix: no stack of up to five fingers brings the $device mirror within [expr {100 * $mirror_sigma}] % (it gives [format %.2f [expr {100 * $worst}]] %)"
}

# Name a corner and temperature
proc ::wurx::bias::point_key {corner temp} {
    return [list $corner [format %g [::burlix::measure::finite "a temperature" $temp]]]
}

# Center the threshold in the budget's window
#
# Give each point the threshold current that the core delivers there,
# through a threshold resistor matched to the detector's transresistance,
# and choose the typical current that keeps the least log margin to either
# edge of the window greatest.
proc ::wurx::bias::threshold_current {results points cores typical} {
    set ratios {}
    foreach result $results {
        set key [point_key [dict get $result corner] [dict get $result temp]]
        foreach name {core transresistance} source [list $cores $points] {
            if {![dict exists $source $key]} {
                error "burlix: the threshold has no $name at [join $key {, }] degC"
            }
        }
        set per_amp [expr {[dict get $points $key] * [dict get $cores $key] / $typical / [dict get $result S_v]}]
        lappend ratios [list $per_amp [dict get $result window_low] [dict get $result window_high]]
    }
    set low 1e-12
    set high 1e-3
    for {set pass 0} {$pass < 200} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        set below ""
        set above ""
        foreach ratio $ratios {
            lassign $ratio per_amp window_low window_high
            set value [expr {$middle * $per_amp}]
            set under [expr {log($value / $window_low)}]
            set over [expr {log($window_high / $value)}]
            if {$below eq "" || $under < $below} { set below $under }
            if {$above eq "" || $over < $above} { set above $over }
        }
        if {$below < $above} { set low $middle } else { set high $middle }
    }
    return [dict create current $middle margin [expr {min($below, $above)}]]
}

# Netlist a trial cell
proc ::wurx::bias::variant_netlist {sizes folder} {
    return [::wurx::trial_netlist wurx_bias [cell $sizes] "wurx_bias sizing trial" $folder]
}

# Size the timer's capacitor
#
# The window grows with the capacitor, so scale its area from a trial ramp
# at tt until a ramp lands within 5 % of the target. Lengthen the charging
# stack where the capacitor would outgrow the 30 um sides that the kit's
# generator draws.
proc ::wurx::bias::size_timer {sizes target corner detector folder} {
    variable timer_side
    set header [::burlix::kit::header $corner]
    for {set pass 1} {$pass <= 6} {incr pass} {
        lassign [trial_ramp $header [variant_netlist $sizes $folder/netlist-$pass] $detector $folder/ramp-$pass] names rows
        set window [window_end $names $rows]
        set start [reference_time $names $rows [lindex $rows end 1] $window]
        puts [format "burlix: timer pass %d gives %.1f us with %.1f um sides" $pass [expr {1e6 * $window}] \
            [dict get $sizes timer_cap_w]]
        if {abs($window - $target) <= 0.05 * $target} {
            return [dict create sizes $sizes window_us [expr {1e6 * $window}]]
        }
        set area [expr {[dict get $sizes timer_cap_w] ** 2 * ($target - $start) / ($window - $start)}]
        set stack [dict get $sizes timer_stack]
        while {sqrt($area) > $timer_side && $stack < 32} {
            set stack [expr {2 * $stack}]
            set area [expr {$area / 2}]
        }
        set side [expr {round(2.0 * sqrt($area)) / 2.0}]
        if {$side < 7 || $side > $timer_side} {
            error "burlix: the timer needs a capacitor of $side um sides, outside 7 to $timer_side um"
        }
        dict set sizes timer_stack $stack
        dict set sizes timer_cap_w $side
        dict set sizes timer_cap_l $side
    }
    error [format "burlix: six passes left the timer at %.1f us against %.1f us" [expr {1e6 * $window}] \
        [expr {1e6 * $target}]]
}

# Size the cell
#
# Choose the reference core by the law study, scale each output from its
# current at tt, choose the mirrors' stacks and the timer, and check the
# currents at every point of the budget.
proc ::wurx::bias::size_cell {design points results plan folder} {
    variable outputs
    variable timer_start
    variable window_limit
    set base $::wurx::bias::sizes
    set corners [::burlix::kit::corners [dict get $design limits]]
    set typical_corner [::burlix::kit::corner $corners tt]

    # Study the law
    set laws [law_points $design $::wurx::size::temperatures $folder/law]
    set rows [study_laws $laws $base $folder/study]
    set best [choose_law $rows]
    set sizes [dict merge [dict get $best sizes] $timer_start]
    foreach key {segments} { dict unset sizes $key }
    set cores {}
    set typical ""
    set law_typical ""
    foreach point $laws current [dict get $best currents] {
        dict set cores [point_key [dict get $point corner] [dict get $point temp]] $current
        if {[dict get $point corner] eq "tt" && [dict get $point temp] == 27} {
            set typical $current
            set law_typical $point
        }
    }
    puts [format "burlix: chose the %s core, %.2f sweep steps at worst, %.1f nA at tt" \
        [dict get $best name] [dict get $best worst] [expr {1e9 * $typical}]]

    # Scale the outputs
    set replica [expr {[dict get $best scale] * $typical}]
    set targets [dict create irep $replica \
        iload [expr {$replica * [dict get $law_typical load] / [dict get $law_typical replica]}]]
    set transresistances {}
    foreach point $points {
        dict set transresistances [point_key [dict get $point corner] [dict get $point temp]] \
            [dict get $point transresistance]
    }
    set threshold [threshold_current $results $transresistances $cores $typical]
    dict set targets ith [dict get $threshold current]
    dict for {name current} [dict get $plan outputs] { dict set targets $name $current }
    set unit [dict get $sizes mirror_w]
    set feed [expr {$typical * [dict get $sizes feed_w] / $unit}]
    set sink_w [dict get $sizes sink_w]
    set pmos_outputs {}
    set nmos_outputs {}
    dict for {name kind} $outputs {
        if {$kind eq "source"} {
            dict set sizes ${name}_w [format %.3f [expr {$unit * [dict get $targets $name] / $typical}]]
            dict set pmos_outputs $name [dict get $sizes ${name}_w]
        } else {
            dict set sizes ${name}_w [format %.3f [expr {$sink_w * [dict get $targets $name] / $feed}]]
            dict set nmos_outputs $name [dict get $sizes ${name}_w]
        }
    }
    dict set pmos_outputs feed [dict get $sizes feed_w]

    # Stack the mirrors
    set table_path [::burlix::table::file_name build/tables sg13_lv_pmos tt]
    set pmos [mirror_stack [::burlix::table::load $table_path] sg13_lv_pmos $unit $typical $pmos_outputs]
    set table_path [::burlix::table::file_name build/tables sg13_lv_nmos tt]
    set nmos [mirror_stack [::burlix::table::load $table_path] sg13_lv_nmos $sink_w $feed $nmos_outputs]
    dict set sizes pmos_stack [dict get $pmos stack]
    dict set sizes nmos_stack [dict get $nmos stack]

    # Trim the outputs at tt
    #
    # Correct each width by its current at tt, because an output's drain
    # voltage differs from its diode's and moved the replica by 1.5 steps.
    set detector [::burlix::read_text build/netlist/wurx_detector.spice]
    set trim [settled_point [::burlix::kit::header $typical_corner] \
        [variant_netlist $sizes $folder/trim-netlist] $detector $folder/trim]
    dict for {name kind} $outputs {
        set measured [::burlix::measure::finite "the $name current at tt" [dict get $trim $name]]
        dict set sizes ${name}_w [format %.3f [expr {[dict get $sizes ${name}_w] * [dict get $targets $name] / $measured}]]
    }

    # Size the timer
    set calls [lmap point $laws {
        list ::wurx::detector::acquisition_time [dict get $point limits] $::wurx::detector::sizes \
            [dict create vgs [dict get $point vgs]] $folder/acquisition-[dict get $point corner]-[dict get $point temp]
    }]
    set longest [tcl::mathfunc::max {*}[::burlix::parallel::map $calls \
        $folder/acquisition]]
    set target [expr {sqrt($longest * $window_limit)}]
    set timer [size_timer $sizes $target $typical_corner $detector $folder/timer]
    set sizes [dict get $timer sizes]

    # Centre the replica on the law
    #
    # Fit the replica's scale again on the whole cell at every point, and
    # move the load with it, because the mirrors' drain voltages shift the
    # delivered currents from the core's by a few percent.
    set checks [check_points $sizes $laws $detector $folder/first]
    set fit [fit_scale [lmap check $checks {dict get $check found irep}] \
        [lmap point $laws {dict get $point replica}] [lmap point $laws {dict get $point gm_id}]]
    foreach name {irep iload} {
        dict set sizes ${name}_w [format %.3f [expr {[dict get $sizes ${name}_w] * [dict get $fit scale]}]]
    }
    set checks [check_points $sizes $laws $detector $folder/check]
    check_supply $checks [dict get $plan currents bias]
    return [dict create sizes $sizes targets $targets rows $rows best $best pmos $pmos nmos $nmos \
        threshold $threshold longest_s $longest target_s $target window_us [dict get $timer window_us] checks $checks]
}

# Write the chosen sizes
proc ::wurx::bias::size_text {bias} {
    set lines [list "# Bias size" "#" \
        "# Generated by bin/burlix size from the bias law study and the chain budget." \
        "# Run make size to renew it, rather than editing it." "" \
        "namespace eval ::wurx::bias \{" "    variable choice \{"]
    set sizes [dict get $bias sizes]
    foreach key {pair_w pair_l pair_fingers pair_stack cascode_top cascode_bottom pmos_stack nmos_stack feed_w
            sink_w irep_w iload_w ith_w iamp1_w iamp2_w icomp_w icanc_w timer_stack timer_cap_w timer_cap_l} {
        lappend lines "        $key [dict get $sizes $key]"
    }
    lappend lines "    \}" "    variable targets \{"
    dict for {name current} [dict get $bias targets] {
        if {$name in {irep iload}} continue
        lappend lines [format "        %s %.4g" $name $current]
    }
    lappend lines "    \}" "\}"
    return "[join $lines \n]\n"
}

# Write the sizing's document table
proc ::wurx::bias::write_table {path bias} {
    set best [dict get $bias best]
    set lines [list ".. Generated by bin/burlix size from the bias law study and the chain budget." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Reference core" "     - Largest error" \
        "     - Core supply at worst" "     - Resistor area" "     - Pair mismatch" "     - Fits"]
    foreach row [dict get $bias rows] {
        set mark [expr {[dict get $row name] eq [dict get $best name] ? " (chosen)" : ""}]
        lappend lines "   * - [string map {_ { }} [dict get $row name]]$mark" \
            [format "     - %.2f steps" [dict get $row worst]] \
            [format "     - %.3f uA" [dict get $row core_ua]] \
            [format "     - %.0f um²" [dict get $row resistor_um2]] \
            [format "     - %.2f %%" [expr {100 * [dict get $row pair_mismatch]}]] \
            "     - [expr {[dict get $row fits] ? "yes" : "no"}]"
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Corner" "     - Temperature" \
        "     - Replica" "     - Error" "     - Load" "     - Threshold" "     - Cell supply"
    foreach check [dict get $bias checks] {
        set found [dict get $check found]
        lappend lines "   * - [dict get $check corner]" "     - [dict get $check temp] degC" \
            [format "     - %.1f nA" [expr {1e9 * [dict get $found irep]}]] \
            [format "     - %+.2f steps" [dict get $check steps]] \
            [format "     - %.1f nA" [expr {1e9 * [dict get $found iload]}]] \
            [format "     - %.1f nA" [expr {1e9 * [dict get $found ith]}]] \
            [format "     - %.3f uA" [expr {1e6 * [dict get $check supply]}]]
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Threshold at tt" \
        "     - Least margin to the budget's window" "     - Timer window at tt" "     - Longest ten gate time constants" \
        [format "   * - %.1f nA" [expr {1e9 * [dict get $bias threshold current]}]] \
        [format "     - %.1f dB" [expr {20 * log10(exp([dict get $bias threshold margin]))}]] \
        [format "     - %.1f us" [dict get $bias window_us]] \
        [format "     - %.1f us" [expr {1e6 * [dict get $bias longest_s]}]]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Mirror" "     - Stack" \
        "     - gm/ID at the input" "     - Largest mismatch" \
        "   * - PMOS" "     - [dict get $bias pmos stack] x 10 um" \
        [format "     - %.1f /V" [dict get $bias pmos gm_id]] [format "     - %.2f %%" [expr {100 * [dict get $bias pmos sigma]}]] \
        "   * - NMOS" "     - [dict get $bias nmos stack] x 10 um" \
        [format "     - %.1f /V" [dict get $bias nmos gm_id]] [format "     - %.2f %%" [expr {100 * [dict get $bias nmos sigma]}]]
    ::burlix::write_text $path "[join $lines \n]\n"
}

# Run the cell at every point
proc ::wurx::bias::check_points {sizes laws detector folder} {
    set netlist [variant_netlist $sizes $folder/netlist]
    set calls [lmap point $laws {
        list ::wurx::bias::settled_point [::burlix::kit::header [dict get $point limits]] $netlist $detector \
            $folder/[dict get $point corner]-[dict get $point temp]
    }]
    set checks {}
    foreach point $laws found [::burlix::parallel::map $calls $folder/calls] {
        set supply [own_supply $found]
        lappend checks [dict create corner [dict get $point corner] temp [dict get $point temp] \
            supply $supply steps [replica_steps [dict get $found vreplica] $point] found $found]
    }
    return $checks
}

# Refuse a cell above its budget
#
# Name the point of largest supply current, so that the refusal says where
# the budget is short.
proc ::wurx::bias::check_supply {checks limit} {
    set worst ""
    foreach check $checks {
        ::burlix::measure::finite "the cell's supply current" [dict get $check supply]
        if {$worst eq "" || [dict get $check supply] > [dict get $worst supply]} { set worst $check }
    }
    if {$worst eq ""} {
        error "burlix: the bias cell's supply current was checked at no point"
    }
    if {[dict get $worst supply] > $limit} {
        error [format "burlix: the bias cell draws %.3f uA at %s, %s degC, above the budget's %.3f uA" \
            [expr {1e6 * [dict get $worst supply]}] [dict get $worst corner] [dict get $worst temp] \
            [expr {1e6 * $limit}]]
    }
    return [dict get $worst supply]
}
