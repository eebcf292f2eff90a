# Shared measurements

namespace eval ::burlix::measure {}

# Refuse a figure that is not a finite number
proc ::burlix::measure::finite {name value} {
    if {![::burlix::ngspice::finite $value]} {
        error "burlix: $name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Rectified current from three drain sources held at one voltage
#
# Copies of a device see the carrier at +A and at -A, and a third sees the
# bias alone. Half the sum of the first two holds the even orders only, so the
# capacitive drain current, far larger than the step, cancels sample by sample
# before the averages are taken. The averages are currents into the drain
# sources, so a larger drain current reads more negative.
proc ::burlix::measure::rectified {plus minus still} {
    foreach name {plus minus still} {
        set $name [finite "the $name copy's average current" [set $name]]
    }
    return [expr {$still - ($plus + $minus) / 2.0}]
}

# Ratio of two figures of the same sign
proc ::burlix::measure::ratio {name numerator denominator} {
    set numerator [finite "the numerator of $name" $numerator]
    set denominator [finite "the denominator of $name" $denominator]
    if {$denominator <= 0 || $numerator < 0} {
        error "burlix: $name has no meaning for $numerator over $denominator"
    }
    return [expr {$numerator / $denominator}]
}

# Peak-to-peak swing from the greatest and least value of a waveform
proc ::burlix::measure::swing {top bottom} {
    set top [finite "the waveform's greatest value" $top]
    set bottom [finite "the waveform's least value" $bottom]
    if {$top < $bottom} {
        error "burlix: the waveform's greatest value $top lies below its least $bottom"
    }
    return [expr {$top - $bottom}]
}

# Distance between two gate voltages in sweep steps
proc ::burlix::measure::steps_off {bias top step} {
    set bias [finite "the bias" $bias]
    set top [finite "the search's top" $top]
    set step [finite "the sweep step" $step]
    if {$step <= 0} {
        error "burlix: a sweep step of $step V is no step"
    }
    return [expr {abs($bias - $top) / $step}]
}

# Integrated noise of the current through a voltage source
#
# The circuit's lines must hold the source and an input source for the
# analysis. The current is read through a noiseless CCVS into 1 MOhm, because
# ngspice takes only a voltage as the output of a noise analysis, so the
# result is in amperes rms.
proc ::burlix::measure::current_noise {header lines source input band folder} {
    lassign $band low high
    set low [finite "the band's lower edge" $low]
    set high [finite "the band's upper edge" $high]
    if {$low <= 0 || $high <= $low} {
        error "burlix: a noise band from $low to $high Hz is empty"
    }
    lappend lines "hsense sense 0 $source 1" "rsense sense 0 1meg" .control \
        "noise v(sense) $input dec 50 $low $high" \
        "setplot noise2" "let noise_rms = onoise_total" "echo noise_rms = \$&noise_rms" .endc
    set deck [::burlix::ngspice::deck "current noise through $source" $header [list [join $lines \n]]]
    return [dict get [::burlix::ngspice::run $folder $deck {noise_rms}] noise_rms]
}
