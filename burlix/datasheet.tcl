# CACE datasheet runner

namespace eval ::burlix::datasheet {
    variable program build/venv/bin/cace

    # Scale limit units to SI
    variable scales {{} 1 % 1e-2 V 1 mV 1e-3 uV 1e-6 A 1 mA 1e-3 uA 1e-6 nA 1e-9}

    variable statuses {1 "an error" 2 "a failed parameter" 3 "an unknown result" 4 "a cancelled parameter"}
}

# Read a datasheet's YAML subset
#
# Stop at anything beyond block mappings, lists of scalars and plain or quoted
# scalars, so that no part of a datasheet is dropped without notice.
proc ::burlix::datasheet::read_yaml {path} {
    if {![file readable $path]} {
        error "burlix: datasheet $path can't be read"
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^( *)(\S.*?)\s*$} $line -> indent body] || [string first \t $indent] >= 0} {
            error "burlix: $path:$number: unreadable indentation"
        }
        lappend rows [list [string length $indent] [strip_comment $body] $number]
    }
    if {[llength $rows] == 0} {
        error "burlix: datasheet $path is empty"
    }
    set position 0
    set value [block $path $rows position]
    if {$position < [llength $rows]} {
        error "burlix: $path:[lindex $rows $position 2]: unexpected indentation"
    }
    return $value
}

proc ::burlix::datasheet::strip_comment {body} {
    set quote ""
    set previous " "
    for {set index 0} {$index < [string length $body]} {incr index} {
        set char [string index $body $index]
        if {$quote ne ""} {
            if {$char eq $quote} { set quote "" }
        } elseif {$char in {' \"} && [string is space $previous]} {
            set quote $char
        } elseif {$char eq "#" && [string is space $previous]} {
            return [string trimright [string range $body 0 [expr {$index - 1}]]]
        }
        set previous $char
    }
    return $body
}

# Read one indented block
proc ::burlix::datasheet::block {path rows positionVar} {
    upvar 1 $positionVar position
    set indent [lindex $rows $position 0]
    set sequence [regexp {^-(\s|$)} [lindex $rows $position 1]]
    set result {}
    while {$position < [llength $rows]} {
        lassign [lindex $rows $position] here body number
        if {$here < $indent} break
        if {$here > $indent} {
            error "burlix: $path:$number: unexpected indentation"
        }
        if {$sequence} {
            if {![regexp {^-(?:\s+(.*))?$} $body -> item]} {
                error "burlix: $path:$number: expected a list item, found '$body'"
            }
            if {[regexp {^[A-Za-z0-9_.-]+\s*:(\s|$)} $item]} {
                error "burlix: $path:$number: a list of mappings is not read here"
            }
            lappend result [value $path $number $item]
            incr position
            continue
        }
        if {![regexp {^([A-Za-z0-9_.-]+)\s*:(?:\s+(.*))?$} $body -> key rest]} {
            error "burlix: $path:$number: unreadable line '$body'"
        }
        if {[dict exists $result $key]} {
            error "burlix: $path:$number: '$key' is given twice"
        }
        incr position
        if {$rest ne ""} {
            dict set result $key [value $path $number $rest]
            continue
        }
        # Take the nested block. A list may sit at the key's own indentation.
        set next [lindex $rows $position]
        if {$position < [llength $rows] && ([lindex $next 0] > $indent
                || ([lindex $next 0] == $indent && [regexp {^-(\s|$)} [lindex $next 1]]))} {
            dict set result $key [block $path $rows position]
        } else {
            dict set result $key ""
        }
    }
    return $result
}

# Read a scalar or list
proc ::burlix::datasheet::value {path number text} {
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        if {[string trim $inner] eq ""} { return {} }
        set items {}
        set item ""
        set quote ""
        foreach char [split $inner ""] {
            if {$quote ne ""} {
                if {$char eq $quote} { set quote "" }
            } elseif {$char in {' \"}} {
                set quote $char
            } elseif {$char eq ","} {
                lappend items [scalar $path $number [string trim $item]]
                set item ""
                continue
            } elseif {$char in {[ ] \{ \}}} {
                error "burlix: $path:$number: nested list in '$text' is not read here"
            }
            append item $char
        }
        if {$quote ne ""} {
            error "burlix: $path:$number: unclosed quote in '$text'"
        }
        lappend items [scalar $path $number [string trim $item]]
        return $items
    }
    return [scalar $path $number $text]
}

proc ::burlix::datasheet::scalar {path number text} {
    if {[regexp {^'((?:[^']|'')*)'$} $text -> inner]} {
        return [string map {'' '} $inner]
    }
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {[regexp {^[\[\]\{\}&*!|>%@`'"]} $text]} {
        error "burlix: $path:$number: '$text' is not read here"
    }
    return $text
}

# Load and check a datasheet
proc ::burlix::datasheet::load {path} {
    set sheet [read_yaml $path]
    foreach key {name PDK paths default_conditions parameters} {
        if {![dict exists $sheet $key]} {
            error "burlix: datasheet $path has no '$key'"
        }
    }
    foreach key {root schematic netlist templates runs} {
        if {![dict exists $sheet paths $key]} {
            error "burlix: datasheet $path has no '$key' path"
        }
    }
    if {[dict size [dict get $sheet parameters]] == 0} {
        error "burlix: datasheet $path has no parameters"
    }
    dict for {name parameter} [dict get $sheet parameters] {
        foreach key {template variables} {
            if {![dict exists $parameter tool ngspice $key]} {
                error "burlix: parameter $name of $path has no ngspice $key"
            }
        }
        if {![dict exists $parameter spec] || [dict size [dict get $parameter spec]] == 0} {
            error "burlix: parameter $name of $path has no spec"
        }
        set variables [dict get $parameter tool ngspice variables]
        dict for {result spec} [dict get $parameter spec] {
            if {$result ni $variables} {
                error "burlix: parameter $name of $path specifies '$result', which is not among its variables"
            }
            scale [unit $spec]
            set entries 0
            foreach entry {minimum typical maximum} {
                if {![dict exists $spec $entry]} continue
                incr entries
                set limit [dict get $spec $entry]
                foreach key [dict keys $limit] {
                    if {$key ni {value fail}} {
                        error "burlix: $name $result $entry has '$key', which the runner does not judge"
                    }
                }
                if {![dict exists $limit value]} {
                    error "burlix: $name $result $entry has no value"
                }
                set value [dict get $limit value]
                if {$value ne "any" && ![string is double -strict $value]} {
                    error "burlix: $name $result $entry is '$value', not a number"
                }
                if {[dict exists $limit fail] && [dict get $limit fail] ni {true false}} {
                    error "burlix: $name $result $entry has fail '[dict get $limit fail]'"
                }
            }
            if {$entries == 0} {
                error "burlix: $name $result has no minimum, typical or maximum"
            }
        }
    }
    corners $sheet
    dict set sheet file $path
    return $sheet
}

proc ::burlix::datasheet::unit {spec} {
    return [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
}

proc ::burlix::datasheet::scale {unit} {
    variable scales
    if {![dict exists $scales $unit]} {
        error "burlix: the unit '$unit' is not known to the runner"
    }
    return [dict get $scales $unit]
}

proc ::burlix::datasheet::corners {sheet} {
    if {![dict exists $sheet default_conditions corner enumerate]} {
        error "burlix: the datasheet enumerates no corners under default_conditions"
    }
    return [dict get $sheet default_conditions corner enumerate]
}

# Resolve a datasheet folder
proc ::burlix::datasheet::folder {sheet key} {
    set base [file join [file dirname [dict get $sheet file]] [dict get $sheet paths root]]
    return [file normalize [file join $base [dict get $sheet paths $key]]]
}

# Group the parameters by template
#
# Parameters that share a template must read the same columns, because CACE
# writes one results file per run.
proc ::burlix::datasheet::templates {sheet} {
    set templates {}
    dict for {name parameter} [dict get $sheet parameters] {
        set template [dict get $parameter tool ngspice template]
        set variables [dict get $parameter tool ngspice variables]
        if {[dict exists $templates $template] && [dict get $templates $template] ne $variables} {
            error "burlix: parameter $name reads other columns from $template than the parameters before it"
        }
        dict set templates $template $variables
    }
    return $templates
}

# Get a bench's CACE results
proc ::burlix::datasheet::figures {design bench} {
    if {![dict exists $design benches $bench results]} {
        error "burlix: no CACE results are defined for the bench '$bench'"
    }
    return [dict get $design benches $bench results]
}

# Derive a bench's CACE testbench
proc ::burlix::datasheet::testbench {design name variables corners {views build}} {
    set benches [dict get $design benches]
    if {![dict exists $benches $name]} {
        error "burlix: the datasheet names a template for '$name', which is not a bench of the design"
    }
    set bench [dict get $benches $name]
    set schematic [::burlix::read_text [file join $views bench $name.sch] " (make views builds it)"]
    set control [::burlix::read_text [dict get $bench control] ""]
    set expressions [figures $design $name]

    # Add the results file
    set results {}
    set columns {}
    foreach variable $variables {
        if {$variable eq "null"} {
            lappend columns 0
            continue
        }
        if {![dict exists $expressions $variable]} {
            error "burlix: the datasheet reads '$variable', which the bench $name does not give"
        }
        lappend results "let cace_$variable = [dict get $expressions $variable]"
        lappend columns "\$&cace_$variable"
    }
    lappend results "echo [join $columns] > CACE{simpath}/CACE{filename}_CACE{N}.data"
    set lines [split [string trimright $control] \n]
    set ends [lsearch -all -nocase -regexp $lines {^\s*\.endc\s*$}]
    set starts [lsearch -all -nocase -regexp $lines {^\s*\.control\s*$}]
    if {[llength $ends] != 1 || [llength $starts] != 1 || [lindex $starts 0] > [lindex $ends 0]} {
        error "burlix: [dict get $bench control] must hold exactly one .control block"
    }
    set control [join [linsert $lines [lindex $ends 0] {*}$results] \n]

    # Include the bench's own corner sections, because its parameters follow
    # the bias law of each corner.
    set code [list ".include $corners/$name/CACE{corner}.spice" ".param vdd=CACE{vdd}"]
    lappend code ".include CACE{DUT_path}" $control
    set value [string map {\\ \\\\ \{ \\\{ \} \\\} \" \\\"} [join $code \n]]
    return "[string trimright $schematic]\nC {code.sym} -400 300 0 0 {name=CACE only_toplevel=false value=\"$value\"}\n"
}


# Write the CACE templates
proc ::burlix::datasheet::prepare {design sheet {views build}} {
    set limits [::burlix::kit::corners [dict get $design limits]]
    set names {}
    foreach corner $limits { lappend names [dict get $corner name] }
    if {[lsort [corners $sheet]] ne [lsort $names]} {
        error "burlix: the datasheet's corners ([join [corners $sheet] {, }]) are not those of [dict get $design limits] ([join $names {, }])"
    }

    # Check the datasheet's pins
    set cell [dict get $sheet name]
    if {![dict exists $design cells $cell]} {
        error "burlix: the datasheet is for '$cell', which is not a cell of the design"
    }
    set ports [dict keys [dict get $design cells $cell ports]]
    if {![dict exists $sheet pins] || [lsort [dict keys [dict get $sheet pins]]] ne [lsort $ports]} {
        error "burlix: the datasheet's pins are not the ports of $cell ([join $ports {, }])"
    }

    # Write corner sections without vdd
    set templates [folder $sheet templates]
    set corner_folder [file join $templates corners]
    dict for {template variables} [templates $sheet] {
        set bench [file rootname $template]
        if {![dict exists $design benches $bench]} continue
        foreach corner $limits {
            set name [dict get $corner name]
            set lines [lsearch -all -inline -not -glob [split [::burlix::kit::header $corner] \n] {.param vdd=*}]
            dict for {param value} [::burlix::design::bench_params $design $bench $name] {
                lappend lines ".param $param=$value"
            }
            ::burlix::write_text [file join $corner_folder $bench $name.spice] "[join $lines \n]\n"
        }
    }

    set written {}
    dict for {template variables} [templates $sheet] {
        set path [file join $templates $template]
        ::burlix::write_text $path [testbench $design [file rootname $template] $variables $corner_folder $views]
        lappend written $path
    }
    return $written
}

proc ::burlix::datasheet::installed {} {
    variable program
    return [file executable $program]
}

# Run CACE and judge its results
#
# Judge every result here as well, because CACE exits with status 0 on a
# datasheet it can't read and passes a NaN or a zero against any limit. Run
# one parameter at a time, because each netlists its testbench with xschem,
# and xschem runs that start together can exit without a netlist.
proc ::burlix::datasheet::run {design path {parameters {}} {runs ""} {echo 1}} {
    variable program
    variable statuses
    if {![installed]} {
        error "burlix: CACE is not installed ($program is missing, make cace-install installs it)"
    }
    set sheet [load $path]
    prepare $design $sheet
    if {$runs eq ""} { set runs [folder $sheet runs] }
    set runs [file normalize $runs]
    file delete -force $runs
    file mkdir $runs [file join $::env(HOME) .xschem]
    set log [file join $runs cace.log]

    set command [list $program $path --source schematic --run-path $runs \
        --no-progress-bar --no-plot --parallel-parameters 1]
    if {[llength $parameters]} {
        lappend command --parameter {*}$parameters
    }

    # Stream CACE into its log
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) [dict get $design kit]
    set ::env(COLUMNS) 160
    set output [open $log w]
    set pipe [open |[concat $command [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {$echo} { puts $line; flush stdout }
    }
    set status [catch {close $pipe} message options]
    close $output
    array unset ::env
    array set ::env $saved

    set problems {}
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        set meaning [expr {[dict exists $statuses $code] ? [dict get $statuses $code] : "a crash"}]
        lappend problems "CACE exited with status $code, which means $meaning"
    }
    set found [glob -nocomplain -type d -directory $runs RUN_*]
    if {[llength $found] != 1} {
        lappend problems "CACE left [llength $found] run folders in $runs, not one"
    } elseif {[catch {read_results $sheet [lindex $found 0] $parameters} records]} {
        lappend problems [regsub {^burlix: } $records {}]
    } else {
        lappend problems {*}[judge $sheet $records]
    }
    if {[llength $problems]} {
        error "burlix: the datasheet [dict get $sheet name] fails (CACE log in $log)\n  [join $problems "\n  "]"
    }
    return [list $sheet $records]
}

# Read every run's results
proc ::burlix::datasheet::read_results {sheet run {parameters {}}} {
    if {[llength $parameters] == 0} {
        set parameters [dict keys [dict get $sheet parameters]]
    }
    set records {}
    foreach name $parameters {
        if {![dict exists $sheet parameters $name]} {
            error "burlix: the datasheet has no parameter '$name'"
        }
        set tool [dict get $sheet parameters $name tool ngspice]
        set suffix [expr {[dict exists $tool suffix] ? [dict get $tool suffix] : ".data"}]
        set stem [file rootname [dict get $tool template]]
        set folder [file join $run parameters $name]
        set folders [lsort [glob -nocomplain -type d -directory $folder run_*]]
        if {[llength $folders] == 0} {
            error "burlix: CACE wrote no runs for the parameter $name"
        }
        set seen {}
        foreach simulation $folders {
            if {![regexp {^run_0*(\d+)$} [file tail $simulation] -> index]} {
                error "burlix: unexpected run folder $simulation"
            }
            set corner [run_corner [file join $simulation conditions.yaml]]
            if {$corner in $seen} {
                error "burlix: the parameter $name ran twice at corner $corner"
            }
            lappend seen $corner
            set values [read_row [file join $simulation $stem\_$index$suffix] [dict get $tool variables]]
            lappend records [list $name $corner $values]
        }
        foreach corner [corners $sheet] {
            if {$corner ni $seen} {
                error "burlix: the parameter $name has no result at corner $corner"
            }
        }
    }
    return $records
}

proc ::burlix::datasheet::run_corner {path} {
    set text [::burlix::read_text $path ""]
    if {![regexp -line {^corner: '?([A-Za-z0-9_]+)'?\s*$} $text -> corner]} {
        error "burlix: $path names no corner"
    }
    return $corner
}

# Read a results row
proc ::burlix::datasheet::read_row {path variables} {
    if {![file readable $path]} {
        error "burlix: results file $path is missing"
    }
    set rows [lsearch -all -inline -not -regexp [split [::burlix::read_text $path ""] \n] {^\s*$}]
    if {[llength $rows] != 1} {
        error "burlix: results file $path holds [llength $rows] rows, not one"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $fields] != [llength $variables]} {
        error "burlix: results file $path holds [llength $fields] values for [llength $variables] variables"
    }
    set values {}
    foreach variable $variables field $fields {
        if {$variable eq "null"} continue
        if {![string is double -strict $field] || [string match -nocase *nan* $field]
            || [string match -nocase *inf* $field]} {
            error "burlix: results file $path gives '$field' for $variable, not a number"
        }
        dict set values $variable [expr {double($field)}]
    }
    return $values
}

# Judge results against the limits
proc ::burlix::datasheet::judge {sheet records} {
    set problems {}
    foreach record $records {
        lassign $record name corner values
        dict for {result spec} [dict get $sheet parameters $name spec] {
            set unit [unit $spec]
            set scale [scale $unit]
            if {![dict exists $values $result]} {
                lappend problems "$name: no value for $result at $corner"
                continue
            }
            set value [dict get $values $result]
            foreach {entry side} {minimum below maximum above} {
                if {![dict exists $spec $entry]} continue
                set limit [dict get $spec $entry]
                if {[dict get $limit value] eq "any"} continue
                if {[dict exists $limit fail] && ![dict get $limit fail]} continue
                set bound [expr {[dict get $limit value] * $scale}]
                if {($entry eq "minimum" && $value < $bound) || ($entry eq "maximum" && $value > $bound)} {
                    lappend problems [format "%s: %s = %.6g %s at %s, %s its %s of %s %s" $name $result \
                        [expr {$value / $scale}] $unit $corner $side $entry [dict get $limit value] $unit]
                }
            }
        }
    }
    return $problems
}

# Summarize the results
proc ::burlix::datasheet::report {sheet records} {
    set lines {}
    dict for {name parameter} [dict get $sheet parameters] {
        dict for {result spec} [dict get $parameter spec] {
            set unit [unit $spec]
            set scale [scale $unit]
            set values {}
            foreach record $records {
                lassign $record parameter_name corner row
                if {$parameter_name eq $name} {
                    lappend values [expr {[dict get $row $result] / $scale}]
                }
            }
            if {[llength $values] == 0} continue
            set limits {}
            foreach entry {minimum typical maximum} {
                if {[dict exists $spec $entry]} {
                    lappend limits "$entry [dict get $spec $entry value]"
                }
            }
            lappend lines [format "%-18s %-13s %10.4g to %-10.4g %-3s over %d runs (%s)" $name $result \
                [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $unit \
                [llength $values] [join $limits {, }]]
        }
    }
    return $lines
}

# List the plain-path runs
proc ::burlix::datasheet::plain_runs {path} {
    set sheet [load $path]
    set runs {}
    foreach template [dict keys [templates $sheet]] {
        foreach corner [corners $sheet] {
            lappend runs [file rootname $template] $corner
        }
    }
    return $runs
}
