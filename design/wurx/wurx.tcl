# wurx wake-up receiver

namespace eval ::wurx {
    variable limits signoff/wurx.limits.toml
}

source [file join [file dirname [info script]] detector.tcl]
source [file join [file dirname [info script]] bias.tcl]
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
    detector::run_report_signoff $design $options
    set folder [dict get $options folder]
    if {$folder eq ""} { set folder build/doc }
    set runs [dict get $options signoff]
    if {$runs eq ""} { set runs build/signoff/wurx }
    bias::report_signoff $runs $folder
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
