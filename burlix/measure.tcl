# Shared measurements

namespace eval ::burlix::measure {}

# Refuse a non-finite figure
proc ::burlix::measure::finite {name value} {
    if {![::burlix::ngspice::finite $value]} {
        error "burlix: $name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Subtract the mean of the copies at +A and -A from the copy without
# carrier. The mean holds only even orders, which cancels the capacitive
# drain current, far larger than the step, sample by sample. The averages are
# currents into the drain sources, so more drain current reads more negative.
proc ::burlix::measure::rectified {plus minus still} {
    foreach name {plus minus still} {
        set $name [finite "the $name copy's average current" [set $name]]
    }
    return [expr {$still - ($plus + $minus) / 2.0}]
}

# Divide two figures
proc ::burlix::measure::ratio {name numerator denominator} {
    set numerator [finite "the numerator of $name" $numerator]
    set denominator [finite "the denominator of $name" $denominator]
    if {$denominator <= 0 || $numerator < 0} {
        error "burlix: $name has no meaning for $numerator over $denominator"
    }
    return [expr {$numerator / $denominator}]
}

# Find a waveform's swing
proc ::burlix::measure::swing {top bottom} {
    set top [finite "the waveform's greatest value" $top]
    set bottom [finite "the waveform's least value" $bottom]
    if {$top < $bottom} {
        error "burlix: the waveform's greatest value $top lies below its least $bottom"
    }
    return [expr {$top - $bottom}]
}

# Count sweep steps between voltages
proc ::burlix::measure::steps_off {bias top step} {
    set bias [finite "the bias" $bias]
    set top [finite "the search's top" $top]
    set step [finite "the sweep step" $step]
    if {$step <= 0} {
        error "burlix: a sweep step of $step V is no step"
    }
    return [expr {abs($bias - $top) / $step}]
}

# Integrate a source's current noise
#
# Read the current through a noiseless CCVS of 1 V/A, because ngspice takes
# only a voltage as the output of a noise analysis.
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
