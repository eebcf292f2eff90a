# Design loading tests

namespace import -force tcltest::*

# Find the line of a text in a file of a copy
proc line_of {folder path text} {
    set number 0
    foreach line [split [::burlix::read_text [file join $folder $path]] \n] {
        incr number
        if {[string first $text $line] >= 0} { return $number }
    }
    error "tests: '$text' is not in $path"
}

# Refuse a garbled design by file and line
test design-garbled {a stray command names its file and line} -setup {
    set copy [project_copy garbled]
    copy_edit $copy design/wurx/detector/cell.tcl "\nproc ::wurx::detector::cell " "\nthis is not tcl\nproc ::wurx::detector::cell "
    set line [line_of $copy design/wurx/detector/cell.tcl "this is not tcl"]
} -body {
    lassign [burlix_run $copy views build/garbled] code output
    list $code [string match "*design/wurx/detector/cell.tcl:$line: invalid command name \"this\"*" $output] \
        [file exists $copy/build/garbled]
} -result {1 1 0}

test design-garbled-namespace {a stray command inside a namespace block names its own line} -setup {
    set copy [project_copy garbled_namespace]
    copy_edit $copy design/wurx/detector/cell.tcl "    variable bias_file build/design/detector_bias.tcl\n" \
        "    variable bias_file build/design/detector_bias.tcl\n    this is not tcl\n"
    set line [line_of $copy design/wurx/detector/cell.tcl "this is not tcl"]
} -body {
    lassign [burlix_run $copy views build/garbled] code output
    list $code [string match "*design/wurx/detector/cell.tcl:$line: invalid command name \"this\"*" $output]
} -result {1 1}

test design-brace {a missing close-brace names its file and the line it opens on} -setup {
    set copy [project_copy brace]
    copy_edit $copy design/wurx/detector/cell.tcl "\nproc ::wurx::detector::op_params {corner} \{" "\nproc ::wurx::detector::op_params {corner} \{\{"
    set line [line_of $copy design/wurx/detector/cell.tcl "proc ::wurx::detector::op_params"]
} -body {
    lassign [burlix_run $copy netlist] code output
    list $code [string match "*design/wurx/detector/cell.tcl:$line: missing close-brace*" $output]
} -result {1 1}

# Refuse sizes that can't be drawn, by name, before anything is written
foreach {name old new message} {
    negative  "cap_w 26 "          "cap_w -26 "          {*detector size cap_w is '-26'*not a positive number*}
    zero      "load_l 10 "         "load_l 0 "           {*detector size load_l is '0'*not a positive number*}
    word      "segment_l 38.92 "   "segment_l long "     {*detector size segment_l is 'long'*not a positive number*}
    hex       "resistor_w 0.5 "    "resistor_w 0x1 "     {*detector size resistor_w is '0x1'*not a positive number*}
    fraction  "rt_segments 50 "    "rt_segments 49.5 "   {*detector size rt_segments is '49.5'*not a whole count*}
    missing   "        rt_segments 50 \\\n" ""          {*detector sizes of design/wurx/wurx.tcl have no rt_segments*}
    unknown   "caps 2 "            "caps 2 cap_ww 3 "    {*detector sizes of design/wurx/wurx.tcl hold cap_ww, which has no kind*}
} {
    test design-size-$name "a $name size is refused by name and nothing is written" -setup {
        set copy [project_copy size_$name]
        copy_edit $copy design/wurx/detector/sizes.tcl $old $new
    } -body {
        lassign [burlix_run $copy views build/sized] code output
        list $code [string match $message $output] [file exists $copy/build/sized]
    } -result {1 1 0}
}

test design-size-choice {a garbled finger width of the study's choice is refused by name} -setup {
    set copy [project_copy size_choice]
    copy_edit $copy design/wurx/detector/choice.tcl "finger_w 0.27" "finger_w -0.27"
} -body {
    refused [burlix_run $copy netlist] {*detector size finger_w is '-0.27'*}
} -result {1 1}

test design-missing-file {a missing design file is refused} -body {
    ::burlix::design::load design/wurx/none.tcl
} -returnCodes error -match glob -result {*design file design/wurx/none.tcl can't be read*}

# Refuse a device that can't be drawn, whatever the design's checks
foreach {name device message} {
    width    {M1 nmos {d a g b s 0 b 0} {w -1 l 1 ng 1}}       {*M1 has w = -1, which is not a positive size*}
    fingers  {M1 nmos {d a g b s 0 b 0} {w 1 l 1 ng 1.5}}      {*M1 has ng = 1.5, which is not a whole count*}
    length   {R1 rppd {p a m 0} {w 0.5 l 0 body 0}}            {*R1 has l = 0, which is not a positive size*}
    units    {C1 cap_cmim {c0 a c1 0} {w 10 l 10 m 0}}         {*C1 has m = 0, which is not a positive size*}
} {
    test design-device-$name "a device with a bad $name is refused" -body [list \
        ::burlix::schematic::write_schematic build/tests/views/refused.sch refused {a in b in} [list $device]] \
        -returnCodes error -match glob -result $message
}

# Reload the project's own design after the copies
set design [::burlix::design::load design/wurx/wurx.tcl]
