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
    file delete $copy/design/wurx/detector_measured.tcl
} -body {
    refused [burlix_run $copy size] {*detector_measured.tcl is missing*report-signoff*}
} -result {1 1}

test size-missing-corner {figures without a corner's detbias step are refused by corner} -setup {
    set copy [size_copy corner]
    set text [::burlix::read_text $copy/design/wurx/detector_measured.tcl]
    ::burlix::write_text $copy/design/wurx/detector_measured.tcl [regsub -line {^\s*fs \{.*\}$} $text {}]
    refresh_built $copy
    set before [chain_text $copy]
} -body {
    list {*}[refused [burlix_run $copy size] {*holds no detbias step for the corner fs*}] \
        [expr {[chain_text $copy] eq $before}]
} -result {1 1 1}

test size-garbled-figure {a garbled detbias step is refused} -setup {
    set copy [size_copy garbled_figure]
    set text [::burlix::read_text $copy/design/wurx/detector_measured.tcl]
    ::burlix::write_text $copy/design/wurx/detector_measured.tcl [regsub -line {(^\s*tt \{step_na )\S+} $text {\1lots}]
    refresh_built $copy
} -body {
    refused [burlix_run $copy size] {*detbias step at tt is 'lots'*}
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
