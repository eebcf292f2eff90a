# EXTBlock post-step tests

namespace import -force tcltest::*

set extblock_python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set extblock_python $::env(PYTHON_EXE)
}
set extblock_folder [file join build tests extblock]

# Run python and return its exit code and output
#
# A python that can't be started raises an error rather than a non-zero
# code, so that a missing tool never passes for a refused file.
proc extblock_run {args} {
    set status [catch {exec $::extblock_python {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    foreach line [split [string trim $output] \n] {
        if {![string match "tests: *" $line]} {
            set line "tests: $line"
        }
        puts $line
    }
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "tests: $::extblock_python did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc extblock_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Read a marked file back against its original
#
# Bodies are found as extblock.py defines them, and each body's margin is the
# largest growth, in steps of one database unit, that 111/0 still covers.
set extblock_check {
import sys
import klayout.db as db

def read(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layers[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index))
    cells = sorted(layout.cell(index).name for index in range(layout.cells()))
    return layout, top.name, cells, layers

layout, top, cells, before = read(sys.argv[1])
_, marked_top, marked_cells, after = read(sys.argv[2])
empty = db.Region()

poly = (before.get((5, 0), empty) + before.get((128, 0), empty)).merged()
bodies = poly & before.get((28, 0), empty) & before.get((14, 0), empty)
bodies.merge()
blocks = after.get((111, 0), empty).merged()

margins = []
for body in bodies.each():
    box = body.bbox()
    step = 0
    while step < 1000 and (db.Region(box.enlarged(step + 1, step + 1)) - blocks).is_empty():
        step += 1
    margins.append(step * layout.dbu)

changed = 0 if (top, cells) == (marked_top, marked_cells) else 1
for key in set(before) | set(after):
    if key == (111, 0):
        continue
    if (before.get(key, empty) ^ after.get(key, empty)).count():
        changed += 1

print(f"unmarked = {before.get((111, 0), empty).count()}")
print(f"bodies = {bodies.count()}")
print(f"blocks = {blocks.count()}")
print(f"margin = {min(margins) if margins else -1:.4f}")
print(f"changed = {changed}")
}

# Mark a case and read it back
proc extblock_mark {name} {
    set original [file join $::extblock_folder $name.gds]
    set marked [file join $::extblock_folder ${name}_marked.gds]
    file copy -force $original $marked
    lassign [extblock_run layout/extblock.py $marked] code output
    if {$code} {
        error "tests: extblock.py failed on $marked"
    }
    lassign [extblock_run -c $::extblock_check $original $marked] code output
    if {$code} {
        error "tests: the read-back of $marked failed"
    }
    set figures [::burlix::ngspice::figures $output {unmarked bodies blocks margin changed}]
    set result {}
    foreach key {unmarked bodies blocks changed} {
        dict set result $key [expr {int([dict get $figures $key])}]
    }
    dict set result clear [expr {[dict get $figures margin] >= 0.18 - 1e-6}]
    return $result
}

# Check the tools
test extblock-python {the python has the klayout module} -body {
    lindex [extblock_run -c "import klayout.db"] 0
} -result 0

# Write the cases
test extblock-cases {the case script writes every case into build} -setup {
    file delete -force $extblock_folder
} -body {
    lassign [extblock_run tests/cases/extblock_cases.py $extblock_folder] code
    list $code {*}[lmap name {rppd_pair rppd_array poly_only no_psd} {
        file exists [file join $extblock_folder $name.gds]
    }]
} -result {0 1 1 1 1}

# Mark rppd bodies
test extblock-pair {two separate bodies get one 111/0 shape each, 0.18 um clear of the body} -body {
    extblock_mark rppd_pair
} -result {unmarked 0 bodies 2 blocks 2 changed 0 clear 1}

test extblock-array {segments 0.5 um apart share one 111/0 shape, 0.18 um clear of each} -body {
    extblock_mark rppd_array
} -result {unmarked 0 bodies 2 blocks 1 changed 0 clear 1}

# Refuse files without a body
foreach {name missing} {poly_only SalBlock no_psd pSD} {
    test extblock-no-body-$name "poly without $missing is refused and the file is left as it was" -body {
        set path [file join $extblock_folder $name.gds]
        set before [extblock_bytes $path]
        lassign [extblock_run layout/extblock.py $path] code output
        list [expr {$code != 0}] [string match "*extblock: no rppd body*$name.gds*" $output] \
            [expr {[extblock_bytes $path] eq $before}]
    } -result {1 1 1}
}

test extblock-missing-file {a missing file is refused} -body {
    lassign [extblock_run layout/extblock.py [file join $extblock_folder missing.gds]] code output
    list [expr {$code != 0}] [string match {*extblock: *missing.gds is missing*} $output]
} -result {1 1}

test extblock-no-argument {a call without a file is refused} -body {
    lassign [extblock_run layout/extblock.py] code output
    list [expr {$code != 0}] [string match {*usage: extblock.py*} $output]
} -result {1 1}
