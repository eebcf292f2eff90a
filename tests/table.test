# Device table tests

namespace import -force tcltest::*

set corners [::burlix::kit::corners signoff/wurx.limits.toml]
set runs [file join build tests runs]

proc table_of {device corner} {
    return [::burlix::table::load [::burlix::table::file_name build/tables $device $corner]]
}

# Simulate one device at one bias and return its figures
proc device_op {name device w l ng vgs vds corner_name figures {control ""}} {
    set corner [::burlix::kit::corner $::corners $corner_name]
    set rail [dict get $corner vdd]
    set instance "n.xm1.n$device"
    if {[string match *pmos $device]} {
        set lines [list "vs s 0 $rail" "vd d 0 [expr {$rail - $vds}]" "vg g 0 [expr {$rail - $vgs}]" \
            "XM1 d g s s $device w=${w}u l=${l}u ng=$ng m=1"]
    } else {
        set lines [list "vd d 0 $vds" "vg g 0 $vgs" "XM1 d g 0 0 $device w=${w}u l=${l}u ng=$ng m=1"]
    }
    lappend lines ".options reltol=1e-6 abstol=1e-13 vntol=1e-9" .control
    if {$control eq ""} {
        lappend lines op
        foreach {figure quantity} {id ids gm gm gds gds cgg cgg cgsol cgsol cgdol cgdol gmb gmb} {
            lappend lines "let $figure = abs(@$instance\[$quantity\])" "echo $figure = \$&$figure"
        }
    } else {
        lappend lines {*}$control
    }
    lappend lines .endc
    set deck [::burlix::ngspice::deck $name [::burlix::kit::header $corner $rail] [list [join $lines \n]]]
    return [::burlix::ngspice::run [file join $::runs $name] $deck $figures]
}

proc near {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# Load every table
test table-all {all ten tables load, each at its corner's temperature} -body {
    set rows {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach corner $corners {
            set table [table_of $device [dict get $corner name]]
            lappend rows [expr {[dict get $table temp] == [dict get $corner temp]
                && [llength [dict get $table lengths]] >= 13}]
        }
    }
    set rows
} -result {1 1 1 1 1 1 1 1 1 1}

test table-lengths {the lengths run from 0.13 to 50 um and hold the ten named ones} -body {
    set lengths [dict get [table_of sg13_lv_nmos tt] lengths]
    set missing {}
    foreach l {0.13 0.2 0.3 0.5 1 2 5 10 20 50} {
        if {$l ni $lengths} { lappend missing $l }
    }
    list [lindex $lengths 0] [lindex $lengths end] $missing
} -result {0.13 50 {}}

# Compare a sized device with its lookup
#
# The device takes the whole number of fingers of the table's width nearest
# 2 uA, and at least one, because narrower or wider fingers carry a different
# current per um.
foreach {device corner} {sg13_lv_nmos tt sg13_lv_pmos tt sg13_lv_nmos ff_hot} {
    test table-sized-$device-$corner "a $device sized from the $corner table matches its own simulation within 2 %" -body {
        set table [table_of $device $corner]
        set l 0.8
        set vds 0.4
        set gmid 12
        set vgs [::burlix::table::vgs_at_gmid $table $l $vds $gmid]
        set id_w [::burlix::table::lookup $table id_w $l $vds $vgs]
        set ng [expr {max(1, round(2e-6 / $id_w / $::burlix::table::width))}]
        set w [expr {$ng * $::burlix::table::width}]
        set figures [device_op sized-$device-$corner $device $w $l $ng $vgs $vds $corner {id gm gds cgg cgsol cgdol}]
        set gate [expr {[dict get $figures cgg] + [dict get $figures cgsol] + [dict get $figures cgdol]}]
        set ft_sim [expr {[dict get $figures gm] / (2 * acos(-1) * $gate)}]
        set results {}
        foreach {quantity simulated} [list id [dict get $figures id] gm [dict get $figures gm] \
                gds [dict get $figures gds] ft $ft_sim] {
            set looked [::burlix::table::lookup $table $quantity $l $vds $vgs]
            if {$quantity ne "ft"} { set looked [expr {$looked * $w}] }
            puts [format "tests: %s %s %-3s lookup %.4g, simulation %.4g" $device $corner $quantity $looked $simulated]
            lappend results [near $looked $simulated 0.02]
        }
        set results
    } -result {1 1 1 1}
}

# Compare gm/ID in weak inversion with 1/(n Ut)
#
# The slope factor is n = 1 + Cdep/Cox + Cit/Cox. In weak inversion gmb/gm
# equals Cdep/Cox, and the model's CT parameter is Cit/Cox, so both come from
# the device's operating point rather than from its current.
test table-weak-inversion {gm/ID at VGS = 0.02 V and L = 10 um equals 1/(n Ut)} -body {
    set table [table_of sg13_lv_nmos tt]
    set control {
        op
        "let ratio = @n.xm1.nsg13_lv_nmos[gmb] / @n.xm1.nsg13_lv_nmos[gm]"
        "let traps = @n.xm1.nsg13_lv_nmos[lp_ct]"
        "echo ratio = $&ratio"
        "echo traps = $&traps"
    }
    set figures [device_op weak sg13_lv_nmos 1 10 1 0.02 0.6 tt {ratio traps} $control]
    set n [expr {1 + [dict get $figures ratio] + [dict get $figures traps]}]
    set ut [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    set hand [expr {1 / ($n * $ut)}]
    set looked [::burlix::table::lookup $table gm_id 10 0.6 0.02]
    puts [format "tests: n = %.3f, 1/(n Ut) = %.2f 1/V, table gm/ID = %.2f 1/V" $n $hand $looked]
    near $looked $hand 0.03
} -result 1

# Compare fT with the unity current-gain frequency of an AC run
#
# With the drain shorted for AC, the drain current holds gm and the
# capacitance from gate to drain (cdg and the overlap cgdol), so |id/ig|
# reaches 1 at gm/(2 pi sqrt(cgg^2 - cdg^2)), some percent above the table's
# gm/(2 pi cgg). Both capacitances include the overlaps here.
test table-ft {fT from the table matches the AC unity current-gain frequency within 2 %} -body {
    set table [table_of sg13_lv_nmos tt]
    set control {
        op
        "let drain = @n.xm1.nsg13_lv_nmos[cdg] + @n.xm1.nsg13_lv_nmos[cgdol]"
        "let gate = @n.xm1.nsg13_lv_nmos[cgg] + @n.xm1.nsg13_lv_nmos[cgsol] + @n.xm1.nsg13_lv_nmos[cgdol]"
        "let coupling = drain / gate"
        "echo coupling = $&coupling"
        "alter vg ac = 1"
        "ac dec 100 1e6 1e12"
        "let gain = mag(i(vd)) / mag(i(vg))"
        "meas ac ft_ac when gain=1"
    }
    set figures [device_op ft_ac sg13_lv_nmos 1 1 1 0.7 0.6 tt {ft_ac coupling} $control]
    set looked [::burlix::table::lookup $table ft 1 0.6 0.7]
    set hand [expr {$looked / sqrt(1 - [dict get $figures coupling] ** 2)}]
    puts [format "tests: fT table %.4g Hz, with cdg/cgg = %.3f %.4g Hz, AC %.4g Hz" \
        $looked [dict get $figures coupling] $hand [dict get $figures ft_ac]]
    near $hand [dict get $figures ft_ac] 0.02
} -result 1

# Compare d2Id/dVg2 with a second difference of three operating points
test table-d2id {d2Id/dVg2 from the table matches three operating points within 3 %} -body {
    set table [table_of sg13_lv_nmos tt]
    set step 0.01
    set currents {}
    foreach vgs [list [expr {0.49 - $step}] 0.49 [expr {0.49 + $step}]] {
        lappend currents [dict get [device_op d2-$vgs sg13_lv_nmos 1 10 1 $vgs 0.6 tt {id}] id]
    }
    lassign $currents below middle above
    set hand [expr {($above - 2 * $middle + $below) / ($step * $step)}]
    set looked [::burlix::table::lookup $table d2id 10 0.6 0.49]
    puts [format "tests: d2Id/dVg2 table %.4g, three points %.4g A/V2" $looked $hand]
    near $looked $hand 0.03
} -result 1

# Refuse points just past each end
foreach {name l vds vgs message} {
    short-length   0.129 0.6 0.5    {*L 0.129 lies outside*}
    long-length    50.1  0.6 0.5    {*L 50.1 lies outside*}
    low-drain      0.5   0.099 0.5  {*VDS 0.099 lies outside*}
    high-drain     0.5   1.201 0.5  {*VDS 1.201 lies outside*}
    low-gate       0.5   0.6 -0.001 {*VGS -0.001 lies outside*}
    high-gate      0.5   0.6 1.201  {*VGS 1.201 lies outside*}
} {
    test table-outside-$name "a point just past the table ($name) is refused" -body [list \
        ::burlix::table::lookup [table_of sg13_lv_nmos tt] id $l $vds $vgs] \
        -returnCodes error -match glob -result $message
}

test table-edges {lookups on the table's corners return the stored values} -body {
    set table [table_of sg13_lv_nmos tt]
    set values {}
    foreach {l vds k vgs} {0.13 0.1 0 0 50 1.2 240 1.2 50 0.1 240 1.2 0.13 1.2 0 0} {
        set stored [lindex [dict get $table curves $l $vds] $k [::burlix::table::column id]]
        lappend values [expr {abs([::burlix::table::lookup $table id $l $vds $vgs] / $stored - 1) < 1e-9}]
    }
    set values
} -result {1 1 1 1}

test table-grid-point {a lookup on a grid point returns the stored value} -body {
    set table [table_of sg13_lv_nmos tt]
    set stored [lindex [dict get $table curves 2 0.6] 100 [::burlix::table::column gm]]
    expr {abs([::burlix::table::lookup $table gm 2 0.6 0.5] / $stored - 1) < 1e-9}
} -result 1

# Pick the least and greatest gm/ID in both orders
test table-range-rising {gm/ID rising with VGS gives its least and greatest} -body {
    lmap value [::burlix::table::gmid_range [::burlix::table::load [file join $::cases table_rising.tsv]] 1 0.6] {format %.3f $value}
} -result {10.000 18.000}

test table-range-falling {gm/ID falling with VGS gives its least and greatest} -body {
    lmap value [::burlix::table::gmid_range [::burlix::table::load [file join $::cases table_falling.tsv]] 1 0.6] {format %.3f $value}
} -result {10.000 18.000}

test table-gmid-falling {the gate voltage of a gm/ID is found on a falling curve} -body {
    format %.4f [::burlix::table::vgs_at_gmid [::burlix::table::load [file join $::cases table_falling.tsv]] 1 0.6 13]
} -result 0.0125

test table-gmid-rising {the gate voltage of a gm/ID is found on a rising curve} -body {
    format %.4f [::burlix::table::vgs_at_gmid [::burlix::table::load [file join $::cases table_rising.tsv]] 1 0.6 13]
} -result 0.0075

test table-gmid-peaked {of two crossings the one at the higher gate voltage is taken} -body {
    format %.4f [::burlix::table::vgs_at_gmid [::burlix::table::load [file join $::cases table_peaked.tsv]] 1 0.6 12]
} -result 0.0175

test table-gmid-unreached {a gm/ID above the table's greatest is refused} -body {
    ::burlix::table::vgs_at_gmid [::burlix::table::load [file join $::cases table_falling.tsv]] 1 0.6 18.5
} -returnCodes error -match glob -result {*gm/ID 18.5 is not reached*}

test table-unknown-quantity {an unknown quantity is refused} -body {
    ::burlix::table::lookup [table_of sg13_lv_nmos tt] beta 1 0.6 0.5
} -returnCodes error -match glob -result {*no quantity 'beta'*}

# Refuse broken tables
foreach {name message} {
    truncated {*no end line*}
    garbled   {*is not a number*}
    columns   {*unexpected columns*}
    short     {*rows, not 30*}
    order     {*not 1 0.2 0.01*}
    header    {*no 'temp' in its header*}
} {
    test table-broken-$name "a $name table is refused" -body [list \
        ::burlix::table::load [file join $::cases table_$name.tsv]] \
        -returnCodes error -match glob -result $message
}

test table-missing {a missing table is refused} -body {
    ::burlix::table::load [file join build tables sg13_lv_nmos_nokit.tsv]
} -returnCodes error -match glob -result {*is missing*}

test table-cut-real {a real table cut short is refused} -setup {
    set source [open [::burlix::table::file_name build/tables sg13_lv_nmos tt]]
    set lines [split [read $source] \n]
    close $source
    file mkdir [file join build tests tables]
    set path [file join build tests tables cut.tsv]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 1000] \n]
    close $channel
} -body {
    ::burlix::table::load $path
} -returnCodes error -match glob -result {*no end line*}

test table-unknown-device {a device without a table is refused} -body {
    ::burlix::table::characterise sg13_hv_nmos [::burlix::kit::corner $corners tt] build/tests/tables $runs
} -returnCodes error -match glob -result {*no table for device 'sg13_hv_nmos'*}
