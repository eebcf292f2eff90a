# Datasheet runner tests

namespace import -force tcltest::*

set design [::burlix::design::load design/wurx/wurx.tcl]
set sheet [::burlix::datasheet::load cace/wurx_detector.yaml]
set scratch [file normalize [file join build tests datasheet]]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a variant of the small datasheet, rooted at the project
proc small_sheet {name {changes {}}} {
    set text [::burlix::read_text [file join $::cases datasheet_small.yaml]]
    set text [string map [concat [list "root: ../.." "root: [pwd]"] $changes] $text]
    return [write_text [file join $::scratch $name.yaml] $text]
}

proc yaml_case {name text} {
    return [::burlix::datasheet::read_yaml [write_text [file join $::scratch $name.yaml] $text]]
}

# Pick a value inside every limit of the datasheet
proc nominal {sheet} {
    set values {}
    dict for {parameter body} [dict get $sheet parameters] {
        foreach variable [dict get $body tool ngspice variables] {
            if {$variable ne "null"} { dict set values $variable 0.5 }
        }
    }
    dict for {parameter body} [dict get $sheet parameters] {
        dict for {result spec} [dict get $body spec] {
            set scale [::burlix::datasheet::scale [::burlix::datasheet::unit $spec]]
            set low ""
            set high ""
            if {[dict exists $spec minimum] && [dict get $spec minimum value] ne "any"} {
                set low [expr {[dict get $spec minimum value] * $scale}]
            }
            if {[dict exists $spec maximum] && [dict get $spec maximum value] ne "any"} {
                set high [expr {[dict get $spec maximum value] * $scale}]
            }
            if {$low ne "" && $high ne ""} {
                dict set values $result [expr {($low + $high) / 2}]
            } elseif {$low ne ""} {
                dict set values $result [expr {$low + abs($low) + 1}]
            } elseif {$high ne ""} {
                dict set values $result [expr {$high - abs($high) - 1}]
            }
        }
    }
    return $values
}

# Write a CACE run folder with the same row at every corner
proc fake_run {name sheet values {corners ""}} {
    if {$corners eq ""} { set corners [::burlix::datasheet::corners $sheet] }
    set run [file join $::scratch $name]
    file delete -force $run
    dict for {parameter body} [dict get $sheet parameters] {
        set tool [dict get $body tool ngspice]
        set stem [file rootname [dict get $tool template]]
        set index 0
        foreach corner $corners {
            set folder [file join $run parameters $parameter run_$index]
            write_text [file join $folder conditions.yaml] "N: $index\ncorner: $corner\nvdd: '1.2'\n"
            set row {}
            foreach variable [dict get $tool variables] {
                lappend row [expr {$variable eq "null" ? 0 : [dict get $values $variable]}]
            }
            write_text [file join $folder ${stem}_$index.data] "[join $row]\n"
            incr index
        }
    }
    return $run
}

proc judge_run {name sheet values} {
    set run [fake_run $name $sheet $values]
    return [::burlix::datasheet::judge $sheet [::burlix::datasheet::read_results $sheet $run]]
}

# Read the YAML subset
test yaml-read {every form the datasheets use is read} -body {
    ::burlix::datasheet::read_yaml [file join $::cases datasheet_reader.yaml]
} -result {name reader quoted {a # b, c} double {x: y} empty {} numbers {1 -2.5 3e-6} words {tt {ss cold} ff} none {} nested {inner {deep value} list {one two} flat three} unit %}

foreach {name text message} {
    tab        "name: x\n\tkey: y"         {*unreadable indentation*}
    indent     "a:\n  b: 1\n c: 2"         {*:3: unexpected indentation*}
    twice      "a: 1\na: 2"                {*'a' is given twice*}
    anchor     "a: &x 1"                   {*'&x 1' is not read here*}
    flow_map   "a: {b: 1}"                 {*'{b: 1}' is not read here*}
    literal    "a: |\n  text"              {*'|' is not read here*}
    mappings   "a:\n  - b: 1"              {*list of mappings*}
    nested     "a: \[1, \[2\]\]"           {*nested list*}
    unclosed   "a: \[x, 'y\]"              {*unclosed quote*}
    words      "just words"                {*unreadable line 'just words'*}
    empty      "# nothing\n"               {*is empty*}
} {
    test yaml-$name "a YAML case with $name fails" -body [list yaml_case $name $text] \
        -returnCodes error -match glob -result $message
}

test yaml-missing {a missing datasheet fails} -body {
    ::burlix::datasheet::read_yaml [file join $::cases datasheet_none.yaml]
} -returnCodes error -match glob -result {*can't be read*}

# Load datasheets
test load-project {the project datasheet has four parameters at the five corners} -body {
    list [dict keys [dict get $sheet parameters]] [::burlix::datasheet::corners $sheet]
} -result {{detector_current load_current gate_bias drain_voltage} {tt ss_cold ff_hot sf fs}}

test load-bias {the bias datasheet has two parameters at the five corners} -body {
    set bias [::burlix::datasheet::load cace/wurx_bias.yaml]
    list [dict keys [dict get $bias parameters]] [::burlix::datasheet::corners $bias]
} -result {{detector_feed block_biases} {tt ss_cold ff_hot sf fs}}

test load-bias-variables {every variable of the bias datasheet is a result of its bench} -body {
    set bias [::burlix::datasheet::load cace/wurx_bias.yaml]
    set results [::burlix::datasheet::figures $design wurx_bias_op]
    set templates [::burlix::datasheet::templates $bias]
    set unknown {}
    dict for {template variables} $templates {
        foreach variable $variables {
            if {![dict exists $results $variable]} { lappend unknown $variable }
        }
    }
    puts "tests: the bias datasheet reads [llength [dict get $templates wurx_bias_op.sch]] results of wurx_bias_op"
    list [dict keys $templates] $unknown
} -result {wurx_bias_op.sch {}}

test load-bias-pins {the bias datasheet's pins are the ports of wurx_bias} -body {
    set bias [::burlix::datasheet::load cace/wurx_bias.yaml]
    expr {[lsort [dict keys [dict get $bias pins]]] eq [lsort [dict keys [dict get $design cells wurx_bias ports]]]}
} -result 1

test load-small {the small datasheet loads} -body {
    dict keys [dict get [::burlix::datasheet::load [small_sheet small]] parameters]
} -result detector_current

foreach {name changes message} {
    no_parameters {"parameters:" "measures:"}                          {*has no 'parameters'*}
    no_runs_path  {"  runs: build/tests/cace/runs\n" ""}               {*has no 'runs' path*}
    no_template   {"template: wurx_detector_op.sch" "file: x.sch"}     {*has no ngspice template*}
    unlisted      {"\[idet, idet_error," "\[idet, null,"}              {*specifies 'idet_error', which is not among its variables*}
    word_limit    {"value: 3" "value: three"}                          {*is 'three', not a number*}
    unit          {"unit: '%'" "unit: ppb"}                            {*unit 'ppb' is not known*}
    calculation   {"value: 3\n" "value: 3\n          calculation: average\n"} {*'calculation', which the runner does not judge*}
    bad_fail      {"value: 3\n" "value: 3\n          fail: maybe\n"}   {*has fail 'maybe'*}
    no_limit      {"typical:\n          value: any" "display: Current"} {*idet has no minimum, typical or maximum*}
    no_corners    {"enumerate:" "values:"}                             {*enumerates no corners*}
} {
    test load-$name "a datasheet with $name fails" -body [list \
        ::burlix::datasheet::load [small_sheet $name $changes]] \
        -returnCodes error -match glob -result $message
}

# Derive the CACE testbench
test prepare-keeps-bench {the CACE testbench is the generated testbench and one code block} -body {
    set path [lindex [::burlix::datasheet::prepare $design [::burlix::datasheet::load [small_sheet prepare]]] 0]
    set bench [split [string trimright [::burlix::read_text build/bench/wurx_detector_op.sch]] \n]
    set derived [split [string trimright [::burlix::read_text $path]] \n]
    set added [join [lrange $derived [llength $bench] end] \n]
    puts "tests: [file tail $path] adds [llength [split $added \n]] lines to the generated testbench"
    list [expr {[lrange $derived 0 [llength $bench]-1] eq $bench}] [llength [regexp -all -inline -line {^C } $added]] \
        [string match {C {code.sym} *} $added]
} -result {1 1 1}

test prepare-control {the code block holds the bench's control script and the results file} -body {
    set path [lindex [::burlix::datasheet::prepare $design [::burlix::datasheet::load [small_sheet control]]] 0]
    set added [::burlix::read_text $path]
    set missing {}
    foreach line [split [string trim [::burlix::read_text bench/wurx_detector_op.ctl]] \n] {
        if {[string first $line $added] < 0} { lappend missing $line }
    }
    list $missing [string match {*echo $&cace_idet $&cace_idet_error 0 $&cace_vd > CACE\\\{simpath\\\}/CACE\\\{filename\\\}_CACE\\\{N\\\}.data*} $added]
} -result {{} 1}

test prepare-corner-sections {a corner section is the kit header without the supply, with the bench's bias} -body {
    file delete -force build/tests/cace/templates/corners
    ::burlix::datasheet::prepare $design [::burlix::datasheet::load [small_sheet sections]]
    set text [::burlix::read_text build/tests/cace/templates/corners/wurx_detector_op/ss_cold.spice]
    set replica [dict get [::wurx::detector::bias ss_cold] replica]
    list [string match {*.lib cornerMOSlv.lib mos_ss*} $text] [string match {*.temp -40*} $text] \
        [string match {*.param vdd*} $text] [string match "*.param irep=$replica*" $text]
} -result {1 1 0 1}

foreach {name changes message} {
    corners  {"ff_hot, " ""}                                              {*corners (tt, ss_cold, sf, fs) are not those of signoff/wurx.limits.toml*}
    pins     {"  vd:\n    direction: output\n" ""}                        {*pins are not the ports of wurx_detector*}
    variable {"null" "gain"}                                              {*reads 'gain', which the bench wurx_detector_op does not give*}
    template {"template: wurx_detector_op.sch" "template: wurx_detector_ac.sch"} {*'wurx_detector_ac', which is not a bench*}
    cell     {"name: wurx_detector" "name: wurx_amp"}                     {*'wurx_amp', which is not a cell*}
} {
    test prepare-$name "a datasheet with other $name fails" -body [list \
        ::burlix::datasheet::prepare $design [::burlix::datasheet::load [small_sheet prepare_$name $changes]]] \
        -returnCodes error -match glob -result $message
}

test prepare-no-endc {a control script without .endc fails} -body {
    set broken $design
    dict set broken benches wurx_detector_op control [file join $::cases datasheet_no_endc.ctl]
    ::burlix::datasheet::prepare $broken [::burlix::datasheet::load [small_sheet no_endc]]
} -returnCodes error -match glob -result {*datasheet_no_endc.ctl must hold exactly one .control block*}

# Judge results just inside and just past every limit
test judge-nominal {results inside every limit pass} -body {
    judge_run nominal $sheet [nominal $sheet]
} -result {}

dict for {parameter body} [dict get $sheet parameters] {
    dict for {result spec} [dict get $body spec] {
        foreach {entry side sign} {minimum below -1 maximum above 1} {
            if {![dict exists $spec $entry] || [dict get $spec $entry value] eq "any"} continue
            set bound [expr {[dict get $spec $entry value] * [::burlix::datasheet::scale [::burlix::datasheet::unit $spec]]}]
            set past [expr {$bound + $sign * (abs($bound) * 1e-6 + 1e-15)}]
            test judge-$result-$entry-past "$result just past its $entry fails at every corner" -body {
                set values [nominal $sheet]
                dict set values $result $past
                set problems [judge_run past $sheet $values]
                list [llength $problems] [lindex $problems 0]
            } -match glob -result "5 {$parameter: $result = * at tt, $side its $entry of [dict get $spec $entry value] *}"
            test judge-$result-$entry-at "$result at its $entry passes" -body {
                set values [nominal $sheet]
                dict set values $result $bound
                judge_run at $sheet $values
            } -result {}
        }
    }
}

# Read results files
proc broken_run {name change} {
    set run [fake_run $name $::sheet [nominal $::sheet]]
    set folder [file join $run parameters gate_bias run_2]
    switch -- [lindex $change 0] {
        delete { file delete [file join $folder [lindex $change 1]] }
        write { write_text [file join $folder [lindex $change 1]] [lindex $change 2] }
        drop { file delete -force [file dirname $folder] }
    }
    return [::burlix::datasheet::read_results $::sheet $run]
}

foreach {name change message} {
    missing_file   {delete wurx_detector_op_2.data}                         {*results file */run_2/wurx_detector_op_2.data is missing*}
    empty_file     {write wurx_detector_op_2.data "\n"}                     {*holds 0 rows, not one*}
    two_rows       {write wurx_detector_op_2.data "1 2 3 4 5 6 7 8\n1 2 3 4 5 6 7 8\n"} {*holds 2 rows, not one*}
    short_row      {write wurx_detector_op_2.data "1 2 3\n"}                {*holds 3 values for 8 variables*}
    word           {write wurx_detector_op_2.data "1 2 3 4 5 high 7 8\n"}   {*gives 'high' for vgate_offset, not a number*}
    nan            {write wurx_detector_op_2.data "1 2 3 4 5 nan 7 8\n"}    {*gives 'nan' for vgate_offset, not a number*}
    no_corner      {write conditions.yaml "N: 2\nvdd: '1.2'\n"}             {*conditions.yaml names no corner*}
    no_conditions  {delete conditions.yaml}                                 {*conditions.yaml is missing*}
    twice          {write conditions.yaml "corner: tt\n"}                   {*gate_bias ran twice at corner tt*}
    no_parameter   {drop}                                                   {*CACE wrote no runs for the parameter gate_bias*}
} {
    test results-$name "a run with $name fails" -body [list broken_run $name $change] \
        -returnCodes error -match glob -result $message
}

test results-missing-corner {a run without one corner fails} -body {
    set run [fake_run short $sheet [nominal $sheet] {tt ss_cold ff_hot sf}]
    ::burlix::datasheet::read_results $sheet $run
} -returnCodes error -match glob -result {*has no result at corner fs*}

test results-unknown-parameter {asking for a parameter the datasheet lacks fails} -body {
    ::burlix::datasheet::read_results $sheet [fake_run unknown $sheet [nominal $sheet]] noise
} -returnCodes error -match glob -result {*has no parameter 'noise'*}

test plain-runs {the plain path runs the datasheet's bench at every corner} -body {
    ::burlix::datasheet::plain_runs cace/wurx_detector.yaml
} -result {wurx_detector_op tt wurx_detector_op ss_cold wurx_detector_op ff_hot wurx_detector_op sf wurx_detector_op fs}

test plain-runs-bias {the plain path runs the bias bench at every corner} -body {
    ::burlix::datasheet::plain_runs cace/wurx_bias.yaml
} -result {wurx_bias_op tt wurx_bias_op ss_cold wurx_bias_op ff_hot wurx_bias_op sf wurx_bias_op fs}

# Run CACE
test cace-not-installed {a missing CACE stops the run} -setup {
    set saved $::burlix::datasheet::program
    set ::burlix::datasheet::program [file join $scratch nowhere cace]
} -body {
    ::burlix::datasheet::run $design [small_sheet missing] {} [file join $scratch missing_runs] 0
} -cleanup {
    set ::burlix::datasheet::program $saved
} -returnCodes error -match glob -result {*CACE is not installed*}

test cace-plain-agree {CACE and the plain path give the same figures at tt} -body {
    puts "tests: running CACE on the small datasheet"
    lassign [::burlix::datasheet::run $design [small_sheet agree] {} [file join $scratch agree_runs] 0] small records
    foreach record $records {
        if {[lindex $record 1] eq "tt"} { set cace [lindex $record 2] }
    }
    set plain [::burlix::design::run_bench $design wurx_detector_op tt [file join $scratch plain_runs]]
    set idet_plain [expr {1e-6 * [dict get $plain idet_ua]}]
    puts [format "tests: detector current at tt %.6g A from CACE, %.6g A on the plain path" [dict get $cace idet] $idet_plain]
    puts "tests: drain at tt [dict get $cace vd] V from CACE, [dict get $plain vd_v] V on the plain path"
    list [expr {abs([dict get $cace idet] / $idet_plain - 1) < 1e-3}] \
        [expr {abs([dict get $cace vd] / [dict get $plain vd_v] - 1) < 1e-3}]
} -result {1 1}

test cace-past-limit {a parameter past its limit fails the run} -body {
    puts "tests: running CACE with a detector current limit of 0.1 uA"
    set path [small_sheet tight [list "typical:\n          value: any" "maximum:\n          value: 0.1"]]
    ::burlix::datasheet::run $design $path {} [file join $scratch tight_runs] 0
} -returnCodes error -match glob -result {*CACE exited with status 2, which means a failed parameter*detector_current: idet = * uA at tt, above its maximum of 0.1 uA*}

test cace-unread {a datasheet that CACE can't read fails, although CACE exits with 0} -body {
    puts "tests: running CACE on a datasheet without a description"
    set path [small_sheet unread [list "description: Detector current alone\n" ""]]
    ::burlix::datasheet::run $design $path {} [file join $scratch unread_runs] 0
} -returnCodes error -match glob -result {*CACE left 0 run folders*}
