# wurx wake-up receiver

namespace eval ::wurx {
    variable limits signoff/wurx.limits.toml
}

# Read each cell's sizes, cell, benches and study
foreach cell {detector bias} {
    foreach part {sizes cell benches study} {
        source [file join [file dirname [info script]] $cell $part.tcl]
    }
}
source [file join [file dirname [info script]] budget.tcl]
source [file join [file dirname [info script]] size.tcl]

# Collect the checked sizes
namespace eval ::wurx {
    variable sizes [dict create detector $detector::sizes bias $bias::sizes]
    variable kinds [dict create detector $detector::kinds bias $bias::kinds]

    # Declare the receiver's commands
    variable commands {
        study   {spec {} run ::wurx::detector::run_study}
        size    {spec {} run ::wurx::size::run}
        bias    {spec {} run ::wurx::detector::run_bias}
        detbias {spec {CORNER? --netlist FILE} run {::wurx::detector::run_cell_bench detbias}}
        carrier {spec {CORNER? --netlist FILE} run {::wurx::detector::run_cell_bench carrier}}
        nqs     {spec {CORNER? --netlist FILE} run {::wurx::detector::run_cell_bench nqs}}
        detnoise {spec {CORNER? --netlist FILE} run {::wurx::detector::run_cell_bench detnoise}}
        imbalance {spec {CORNER? --netlist FILE} run ::wurx::detector::run_imbalance}
        biascur {spec {CORNER? --netlist FILE} run {::wurx::bias::run_bench currents}}
        biasstart {spec {CORNER? --netlist FILE} run {::wurx::bias::run_bench startup}}
        biasline {spec {CORNER? --netlist FILE} run {::wurx::bias::run_bench line}}
        biasmismatch {spec {CORNER? --netlist FILE} run ::wurx::bias::run_mismatch}
        report  {spec {--folder FOLDER} run ::wurx::detector::run_report}
        report-signoff {spec {--folder FOLDER --signoff FOLDER} run ::wurx::run_report_signoff}
    }
}

proc ::wurx::cells {} {
    return [dict create wurx_detector [detector::cell $detector::sizes] wurx_bias [bias::cell $bias::sizes]]
}

proc ::wurx::benches {} {
    return [dict create wurx_detector_op [detector::op_bench $detector::sizes] wurx_bias_op [bias::op_bench $bias::sizes]]
}

# Write every sign-off table
proc ::wurx::run_report_signoff {design options} {
    set folder [dict get $options folder]
    if {$folder eq ""} { set folder build/doc }
    set runs [dict get $options signoff]
    if {$runs eq ""} { set runs build/signoff/wurx }
    detector::report_signoff $design $runs $folder
    bias::report_signoff $design $runs $folder
}

# Read another cell's schematic netlist for a bench
proc ::wurx::schematic {cell} {
    set path build/netlist/$cell.spice
    ::burlix::design::fresh $path "make views rebuilds the schematic netlist"
    return [::burlix::read_text $path]
}

# Fingerprint what a cell's sign-off figures depend on
#
# Each cell names the built and layout files that its benches read or that
# sign-off extracts, and the settings of its benches.
proc ::wurx::digest {cell} {
    set space [dict get {wurx_detector ::wurx::detector wurx_bias ::wurx::bias} $cell]
    set settings {}
    foreach name [set ${space}::bench_settings] {
        lappend settings [list $name [set ${space}::$name]]
    }
    return [::burlix::digest [set ${space}::signoff_inputs] [join $settings \n]]
}

# Open a cell bench's log
#
# Print the cell's digest, so that a report made from the log later can
# tell whether the cell has changed since.
proc ::wurx::announce {cell bench corner} {
    puts "burlix: $bench bench of $cell at $corner"
    puts "burlix: $cell digest [digest $cell]"
}

# Read a bench's sign-off logs
#
# Take every run that sign-off makes of the bench, name the missing ones,
# and refuse logs that ran against another digest of the cell than the
# others or than the cell's files give now.
proc ::wurx::signoff_logs {runs cell bench points names} {
    set missing {}
    set figures {}
    set digests {}
    foreach point $points {
        set path [file join $runs spec $bench $point command.log]
        if {![file readable $path]} {
            lappend missing $point
            continue
        }
        set found [regexp -all -inline -line "^burlix: $cell digest (\\S+)\\s*\$" [::burlix::read_text $path]]
        if {[llength $found] != 2} {
            error "burlix: $path gives [expr {[llength $found] / 2}] digests of $cell, not one"
        }
        dict lappend digests [lindex $found 1] $point
        dict set figures $point [::burlix::ngspice::log_figures $path $names]
    }
    if {[llength $missing]} {
        error "burlix: $runs holds no $bench run at [join $missing {, }] ([llength $missing] of [llength $points] missing, signoff run signoff/wurx.toml makes them)"
    }
    if {[dict size $digests] > 1} {
        set parts [lmap {digest points} $digests {string cat "$digest at " [join $points {, }]}]
        error "burlix: the $bench logs in $runs come from more than one run of $cell ([join $parts {; }])"
    }
    set logged [lindex [dict keys $digests] 0]
    set current [digest $cell]
    if {$logged ne $current} {
        error "burlix: the $bench logs in $runs ran against $cell digest $logged, but its netlist, layout scripts and bench settings give $current now, so signoff run signoff/wurx.toml must run again"
    }
    return [list $logged $figures]
}

# Read a cell's subckt ports
proc ::wurx::ports {netlist cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $netlist -> ports]} {
        error "burlix: the netlist has no subcircuit $cell"
    }
    return [regexp -inline -all {\S+} [regsub -all {\s+\S+=\S+} $ports {}]]
}

# Instantiate a cell by its port names
proc ::wurx::instance {name netlist cell nets} {
    set pins {}
    foreach port [ports $netlist $cell] {
        if {![dict exists $nets $port]} {
            error "burlix: no net given for port $port of $cell"
        }
        lappend pins [dict get $nets $port]
    }
    return "$name [join $pins] $cell"
}

# Netlist a trial of a cell
proc ::wurx::trial_netlist {name cell title folder} {
    file mkdir $folder
    set schematic [file join $folder $name.sch]
    ::burlix::schematic::write_schematic $schematic $title [dict get $cell ports] [dict get $cell devices]
    return [::burlix::read_text [::burlix::schematic::netlist $schematic $folder {} 1]]
}
