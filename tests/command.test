# Command-line tests

namespace import -force tcltest::*

set here [pwd]
set fresh [project_copy fresh]

# Read command forms
test form-required {a required argument and an optional one are read} -body {
    ::burlix::command::parse bench {NAME CORNER?} {wurx_detector_op}
} -result {name wurx_detector_op corner {}}

test form-option-anywhere {an option is read before or after the arguments} -body {
    list [::burlix::command::parse detbias {CORNER? --netlist FILE} {--netlist a.spice ff_hot}] \
        [::burlix::command::parse detbias {CORNER? --netlist FILE} {ff_hot --netlist a.spice}] \
        [::burlix::command::parse detbias {CORNER? --netlist FILE} {--netlist a.spice}]
} -result {{corner ff_hot netlist a.spice} {corner ff_hot netlist a.spice} {corner {} netlist a.spice}}

test form-negative {a negative number is an argument, not an option} -body {
    dict get [::burlix::command::parse lookup {DEVICE CORNER QUANTITY L VDS VGS} \
        {sg13_lv_nmos tt id 1 0.6 -0.001}] vgs
} -result -0.001

foreach {name form arguments message} {
    unknown-option {CORNER? --netlist FILE} {tt --netlst foo}   {*detbias has no option '--netlst'*}
    option-value   {CORNER? --netlist FILE} {tt --netlist}      {*--netlist of detbias needs a FILE*}
    extra          {CORNER? --netlist FILE} {tt ff_hot}         {*detbias takes no argument 'ff_hot'*}
    missing        {NAME CORNER?}           {}                  {*detbias needs NAME*}
} {
    test form-$name "a form with $name arguments is refused" -body [list \
        ::burlix::command::parse detbias $form $arguments] \
        -returnCodes error -match glob -result $message
}

# Refuse bad command lines
foreach {name arguments message} {
    detbias-unknown  {detbias tt --netlst foo}             {*detbias has no option '--netlst'*}
    detbias-value    {detbias tt --netlist}                {*--netlist of detbias needs a FILE*}
    carrier-value    {carrier --netlist}                   {*--netlist of carrier needs a FILE*}
    bench-extra      {bench wurx_detector_op tt extra junk} {*bench takes no argument 'extra'*}
    bias-extra       {bias extra}                          {*bias takes no argument 'extra'*}
    study-extra      {study tt}                            {*study takes no argument 'tt'*}
    views-extra      {views build/a build/b}               {*views takes no argument 'build/b'*}
    netlist-extra    {netlist now}                         {*netlist takes no argument 'now'*}
    characterise-few {characterise sg13_lv_nmos}           {*characterise needs CORNER*}
    lookup-few       {lookup sg13_lv_nmos tt id 1 0.6}     {*lookup needs VGS*}
    unknown-corner   {detbias typical}                     {*no corner named 'typical'*}
    missing-netlist  {detbias --netlist build/none.spice}  {*--netlist build/none.spice is missing}
    folder-netlist   {detbias --netlist build}             {*--netlist build is a folder, not a netlist file}
    unknown-command  {simulate}                            {*usage:*burlix bench NAME ?CORNER?*}
} {
    test command-$name "burlix [join $arguments] is refused" -body {
        refused [burlix_run $fresh {*}$arguments] $message
    } -result {1 1}
}

test command-unknown-status {an unknown command ends with status 2} -body {
    lindex [burlix_run $fresh simulate] 0
} -result 2

# Take --netlist with and without a corner
test command-netlist-alone {detbias --netlist FILE runs at tt on that netlist and prints the cell's digest} -body {
    lassign [burlix_run $fresh detbias --netlist build/netlist/wurx_detector.spice] code output
    list $code [string match "*detbias bench of wurx_detector at tt\nburlix: wurx_detector digest \[0-9a-f\]*steps_off = *" $output]
} -result {0 1}

test command-netlist-corner {carrier CORNER --netlist FILE runs at that corner} -body {
    lassign [burlix_run $fresh carrier ff_hot --netlist build/netlist/wurx_detector.spice] code output
    list $code [string match "*carrier bench of wurx_detector at ff_hot*carrier_ratio = *" $output]
} -result {0 1}

# Refuse stale views
test stale-fresh {a fresh copy runs the bench} -body {
    lindex [burlix_run $fresh bench wurx_detector_op tt] 0
} -result 0

test stale-netlist {a bench refuses a netlist older than the design} -setup {
    set copy [project_copy stale]
    copy_touch $copy design/wurx/wurx.tcl
} -body {
    refused [burlix_run $copy bench wurx_detector_op tt] \
        {*build/netlist/wurx_detector_op.spice is older than design/wurx/wurx.tcl*}
} -result {1 1}

test stale-bias {a bench refuses a bias file older than the design} -setup {
    set copy [project_copy stale_bias]
    copy_touch $copy design/wurx/detector/cell.tcl
    foreach path [glob -directory $copy/build/netlist *.spice] {
        file mtime $path [expr {[clock seconds] + 200}]
    }
} -body {
    refused [burlix_run $copy bench wurx_detector_op tt] \
        {*build/design/detector_bias.tcl is older than design/wurx/detector/cell.tcl*}
} -result {1 1}

foreach command {detbias carrier nqs} {
    test stale-$command "$command refuses a netlist older than the design" -setup {
        set copy [project_copy stale_$command]
        copy_touch $copy design/wurx/detector/choice.tcl
    } -body {
        refused [burlix_run $copy $command tt] \
            {*build/netlist/wurx_detector.spice is older than design/wurx/detector/choice.tcl*}
    } -result {1 1}
}

# Read the kit from the limits file
test kit-limits {the limits file names the kit} -body {
    ::burlix::kit::limits_kit signoff/wurx.limits.toml
} -result ihp-sg13g2

foreach {name text message} {
    none    "\[\[corner\]\]\nname = \"tt\"\n"                   {*names no kit, not one*}
    twice   "kit = \"ihp-sg13g2\"\nkit = \"nokit\"\n"           {*names 2 kits, not one*}
    bare    "kit = ihp-sg13g2\n"                                {*unreadable kit 'ihp-sg13g2'*}
    late    "\[\[corner\]\]\nname = \"tt\"\nkit = \"nokit\"\n"  {*names no kit, not one*}
} {
    test kit-limits-$name "a limits file with a $name kit line is refused" -setup {
        set path [file join build tests limits_$name.toml]
        ::burlix::write_text $path $text
    } -body {
        ::burlix::kit::limits_kit $path
    } -returnCodes error -match glob -result $message
}

set nokit [project_copy nokit]
copy_edit $nokit signoff/wurx.limits.toml {kit = "ihp-sg13g2"} {kit = "nokit"}
foreach arguments {
    {bench wurx_detector_op tt}
    {detbias tt}
    {characterise sg13_lv_nmos tt}
    {views build/nokit}
} {
    test kit-nokit-[lindex $arguments 0] "burlix [join $arguments] refuses the kit nokit of the limits file" -body {
        refused [burlix_run $nokit {*}$arguments] {*unknown kit 'nokit'*}
    } -result {1 1}
}

test kit-nokit-nothing-written {no view is written for a refused kit} -body {
    file exists $nokit/build/nokit
} -result 0

# Refuse lookups that are not decimal numbers
set table [::burlix::table::load [::burlix::table::file_name build/tables sg13_lv_nmos tt]]
foreach {name point message} {
    length-word  {abc 0.6 0.6}   {*L 'abc' is not a decimal number*}
    length-hex   {0x10 0.6 0.6}  {*L '0x10' is not a decimal number*}
    drain-word   {1 high 0.6}    {*VDS 'high' is not a decimal number*}
    gate-nan     {1 0.6 NaN}     {*VGS 'NaN' is not a decimal number*}
    gate-inf     {1 0.6 Inf}     {*VGS 'Inf' is not a decimal number*}
    gate-empty   {1 0.6 {}}      {*VGS '' is not a decimal number*}
} {
    test lookup-$name "a lookup at $name is refused by name" -body [list \
        ::burlix::table::lookup $table id {*}$point] \
        -returnCodes error -match glob -result $message
}

test lookup-gmid-word {a gm/ID that is a word is refused by name} -body {
    ::burlix::table::lookup_gmid $table id_w 1 0.6 abc
} -returnCodes error -match glob -result {*gm/ID 'abc' is not a decimal number*}

test lookup-exponent {a decimal number with an exponent is read} -body {
    format %.6g [expr {[::burlix::table::lookup $table id 1e0 6e-1 0.5] / [::burlix::table::lookup $table id 1 0.6 0.5]}]
} -result 1

foreach {name arguments message} {
    word   {lookup sg13_lv_nmos tt id_w abc 0.6 0.6}     {*L 'abc' is not a decimal number*}
    nan    {lookup sg13_lv_nmos tt id_w 1 0.6 NaN}       {*VGS 'NaN' is not a decimal number*}
    hex    {lookup sg13_lv_nmos tt id_w 0x10 0.6 0.6}    {*L '0x10' is not a decimal number*}
    gmid   {lookup-gmid sg13_lv_nmos tt id_w 1 0.6 abc}  {*gm/ID 'abc' is not a decimal number*}
} {
    test command-lookup-$name "burlix [join $arguments] is refused by name" -body {
        refused [burlix_run $here {*}$arguments] $message
    } -result {1 1}
}

# Refuse a sign-off report without its logs
test command-report-signoff-missing {the sign-off report refuses a run without logs, naming the missing ones} -body {
    refused [burlix_run $fresh report-signoff --signoff build/tests/no_signoff --folder build/tests/report] \
        {*build/tests/no_signoff holds no detbias run at tt, ss_cold, ff_hot, sf, fs (5 of 5 missing*}
} -result {1 1}
