# Finger width tests

namespace import -force tcltest::*

set finger_lengths {0.13 0.5 2 10}
set finger_widths {0.15 0.3 1 5}
set finger_gmids {20 8}
set finger_step 0.001

# Sweep every finger of sg13_lv_nmos at tt in one deck
#
# All instances share the gate and the drain at 0.6 V, so one DC sweep serves
# them all. Their ids and gm are saved by name, because a sweep keeps only the
# node voltages otherwise.
proc finger_sweep {folder} {
    set corner [::burlix::kit::corner [::burlix::kit::corners signoff/wurx.limits.toml] tt]
    set lines [list "vd d 0 0.6" "vg g 0 0"]
    set keys {}
    set vectors {}
    foreach l $::finger_lengths {
        foreach w $::finger_widths {
            set name [string map {. p} "f_${l}_$w"]
            lappend lines "XM$name d g 0 0 sg13_lv_nmos w=${w}u l=${l}u ng=1 m=1"
            lappend keys [list $l $w]
            lappend vectors "@n.xm$name.nsg13_lv_nmos\[ids\]" "@n.xm$name.nsg13_lv_nmos\[gm\]"
        }
    }
    lappend lines ".options reltol=1e-6 abstol=1e-13 vntol=1e-9" .control "save [join $vectors]" \
        "dc vg 0 1.2 $::finger_step" "set wr_singlescale" "wrdata fingers.txt [join $vectors]" \
        "let points = length([lindex $vectors 0])" "echo points = \$&points" .endc
    set deck [::burlix::ngspice::deck fingers [::burlix::kit::header $corner 1.2] [list [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck {points}]
    set rows [::burlix::ngspice::read_wrdata [file join $folder fingers.txt] [expr {1 + [llength $vectors]}]]
    if {[llength $rows] != [expr {int([dict get $figures points])}]} {
        error "the sweep wrote [llength $rows] rows, not [dict get $figures points]"
    }

    # Split the columns into one curve of vgs, id and gm per finger
    set curves {}
    foreach key $keys column [lsearch -all $vectors *ids*] {
        set curve {}
        foreach row $rows {
            lappend curve [list [lindex $row 0] [expr {abs([lindex $row [expr {$column + 1}]])}] \
                [lindex $row [expr {$column + 2}]]]
        }
        dict set curves $key $curve
    }
    return $curves
}

# Read a curve's current at a gate voltage
proc finger_at_vgs {curve vgs} {
    set k [expr {int(floor($vgs / $::finger_step))}]
    lassign [lindex $curve $k] low_vgs low_id
    lassign [lindex $curve [expr {$k + 1}]] high_vgs high_id
    set fraction [expr {($vgs - $low_vgs) / ($high_vgs - $low_vgs)}]
    return [expr {exp(log($low_id) + $fraction * (log($high_id) - log($low_id)))}]
}

# Read a curve's current at a gm/ID
#
# The search runs down from strong inversion, as the table's does, so the
# crossing in junction leakage at the lowest gate voltages is never taken.
proc finger_at_gmid {curve gmid} {
    for {set k [expr {[llength $curve] - 1}]} {$k > 0} {incr k -1} {
        lassign [lindex $curve $k] high_vgs high_id high_gm
        lassign [lindex $curve [expr {$k - 1}]] low_vgs low_id low_gm
        set high [expr {$high_gm / $high_id}]
        set low [expr {$low_gm / $low_id}]
        if {($high - $gmid) * ($low - $gmid) <= 0 && $high != $low} {
            set fraction [expr {($gmid - $low) / ($high - $low)}]
            return [expr {exp(log($low_id) + $fraction * (log($high_id) - log($low_id)))}]
        }
    }
    error "gm/ID $gmid is not reached"
}

# Compare every finger with the 5 um finger
#
# Each gate voltage is the one at which the 1 um table gives the gm/ID. The
# ratios of current per um are formed at that gate voltage and at the gm/ID.
proc finger_compare {} {
    set table [::burlix::table::load [::burlix::table::file_name build/tables sg13_lv_nmos tt]]
    set curves [finger_sweep [file join build tests runs fingers]]
    set ratios {}
    foreach l $::finger_lengths {
        foreach gmid $::finger_gmids {
            set vgs [::burlix::table::vgs_at_gmid $table $l 0.6 $gmid]
            set wide [dict get $curves [list $l 5]]
            set looked [::burlix::table::lookup $table id $l 0.6 $vgs]
            dict set ratios table $l $gmid [expr {[finger_at_vgs [dict get $curves [list $l 1]] $vgs] / $looked}]
            set at_vgs {}
            set at_gmid {}
            foreach w [lrange $::finger_widths 0 end-1] {
                set curve [dict get $curves [list $l $w]]
                set by_vgs [expr {[finger_at_vgs $curve $vgs] / $w / ([finger_at_vgs $wide $vgs] / 5)}]
                set by_gmid [expr {[finger_at_gmid $curve $gmid] / $w / ([finger_at_gmid $wide $gmid] / 5)}]
                dict set ratios vgs $l $gmid $w $by_vgs
                dict set ratios gmid $l $gmid $w $by_gmid
                lappend at_vgs [format "%s um %.3f" $w $by_vgs]
                lappend at_gmid [format "%s um %.3f" $w $by_gmid]
            }
            puts [format "tests: L %s um, gm/ID %s, VGS %.3f V, 1 um finger %.4f of the table, per um against 5 um" \
                $l $gmid $vgs [dict get $ratios table $l $gmid]]
            puts "tests:   at that VGS [join $at_vgs {, }]"
            puts "tests:   at that gm/ID [join $at_gmid {, }]"
        }
    }
    return $ratios
}

if {[catch {finger_compare} finger_ratios]} {
    puts "tests: the finger sweep failed: $finger_ratios"
    set finger_ratios {}
}

# Collect the ratios of one comparison over lengths and widths
proc finger_select {comparison lengths widths} {
    set values {}
    foreach l $lengths {
        foreach gmid $::finger_gmids {
            foreach w $widths {
                lappend values [dict get $::finger_ratios $comparison $l $gmid $w]
            }
        }
    }
    return $values
}

# Compare at the table's gate voltage
test fingers-table {the swept 1 um finger carries the table's current within 1 % at every point} -body {
    set values {}
    foreach l $finger_lengths {
        foreach gmid $finger_gmids {
            lappend values [expr {abs([dict get $finger_ratios table $l $gmid] - 1) <= 0.01}]
        }
    }
    set values
} -result {1 1 1 1 1 1 1 1}

test fingers-short-vgs {at L = 0.13 um and the table's VGS, 0.3 and 1 um fingers carry at least 15 % less per um than a 5 um finger} -body {
    lmap ratio [finger_select vgs 0.13 {0.3 1}] {expr {$ratio <= 0.85}}
} -result {1 1 1 1}

test fingers-long-vgs {from L = 0.5 um up and at the table's VGS, a 1 um finger carries 8 to 40 % less per um than a 5 um finger} -body {
    lmap ratio [finger_select vgs {0.5 2 10} 1] {expr {$ratio >= 0.60 && $ratio <= 0.92}}
} -result {1 1 1 1 1 1}

# Compare at the same gm/ID
test fingers-short-gmid {at L = 0.13 um and the same gm/ID, 0.3 and 1 um fingers carry at least 7 % less per um than a 5 um finger} -body {
    lmap ratio [finger_select gmid 0.13 {0.3 1}] {expr {$ratio <= 0.93}}
} -result {1 1 1 1}

test fingers-long-gmid {from L = 0.5 um up and at the same gm/ID, a 1 um finger is within 8 % per um of a 5 um finger} -body {
    lmap ratio [finger_select gmid {0.5 2 10} 1] {expr {abs($ratio - 1) <= 0.08}}
} -result {1 1 1 1 1 1}

test fingers-minimum-gmid {at L = 0.13 um and the same gm/ID, a 0.15 um finger carries at least 30 % more per um than a 5 um finger} -body {
    lmap ratio [finger_select gmid 0.13 0.15] {expr {$ratio >= 1.3}}
} -result {1 1}
