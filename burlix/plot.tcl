# Table plots

namespace eval ::burlix::plot {
    variable lengths {0.13 0.5 2 10 50}
    variable drain 0.6
}

# Write gnuplot data from 0.1 V up, because junction leakage bends gm/gds
# below it.
proc ::burlix::plot::data {table path} {
    variable lengths
    variable drain
    set columns {vgs id_w gm_id gm_gds ft d2id}
    set names [concat $columns d2id_square]
    set channel [open $path w]
    puts $channel "# [dict get $table device] [dict get $table corner], VDS = $drain V"
    foreach l $lengths {
        puts $channel "# L = $l um"
        puts $channel [join $names \t]
        set step [dict get $table vgs_step]
        for {set k 20} {$k < [dict get $table count]} {incr k} {
            set vgs [expr {$k * $step}]
            set row [list [format %.3f $vgs]]
            foreach quantity [lrange $columns 1 end] {
                lappend row [format %.6e [::burlix::table::lookup $table $quantity $l $drain $vgs]]
            }
            lappend row [format %.6e [expr {[lindex $row end] * $l}]]
            puts $channel [join $row \t]
        }
        puts $channel "\n"
    }
    close $channel
}

# Draw a device's four plots
proc ::burlix::plot::draw {device corner tables folder work} {
    variable lengths
    variable drain
    if {[auto_execok gnuplot] eq ""} {
        error "burlix: gnuplot is not installed, so no plot can be drawn"
    }
    set table [::burlix::table::load [::burlix::table::file_name $tables $device $corner]]
    file mkdir $folder $work
    set data [file join $work ${device}_$corner.dat]
    data $table $data

    set name ${device}_$corner
    set plots [list \
        gmid_idw   {ID/W (A/um)} {gm/ID (1/V)} 2 3 {set logscale x} \
        gmgds_gmid {gm/ID (1/V)} {gm/gds}      3 4 {set logscale y} \
        ft_gmid    {gm/ID (1/V)} {fT (Hz)}     3 5 {set logscale y} \
        d2id_vgs   {VGS (V)}     {d2Id/dVg2 at W/L = 1 (A/V^2)} 1 7 {set xrange [0:1.2]}]
    set script [list "set terminal pngcairo size 640,440 font ',10' noenhanced" "set grid" "set key left top"]
    set written {}
    foreach {kind xlabel ylabel x y extra} $plots {
        set png [file join $folder ${name}_$kind.png]
        lappend script "set output '$png'" "unset logscale" $extra \
            "set title '$device, $corner, VDS = $drain V'" \
            "set xlabel '$xlabel'" "set ylabel '$ylabel'"
        set curves {}
        foreach l $lengths index [lsearch -all $lengths *] {
            lappend curves "'$data' index $index using $x:$y with lines title 'L = $l um'"
        }
        lappend script "plot [join $curves {, }]"
        lappend written $png
    }
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel [join $script \n]
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "burlix: gnuplot failed on $path: $message"
    }
    foreach png $written {
        if {![file exists $png] || [file size $png] == 0} {
            error "burlix: gnuplot wrote no $png"
        }
    }
    return $written
}
