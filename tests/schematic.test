# Schematic writer tests

namespace import -force tcltest::*

set views [file join build tests views]
set ports {vdd inout vss inout in in out out}
set devices {
    {M1 nmos {d out g in s vss b vss} {w 0.5 l 2 ng 2}}
    {M2 pmos {d out g in s vdd b vdd} {w 1 l 2 ng 1}}
    {R1 rppd {p out m vss} {w 0.5 l 20 body vss}}
    {C1 cap_cmim {c0 out c1 vss} {w 10 l 12 m 2}}
}

# Write and netlist a small cell
test schematic-netlist {a written cell netlists to its devices and nets} -body {
    ::burlix::schematic::write_schematic $views/xschem/inverter.sch "inverter" $ports $devices
    ::burlix::schematic::write_symbol $views/xschem/inverter.sym "inverter" $ports
    set path [::burlix::schematic::netlist $views/xschem/inverter.sch $views/netlist [list $views/xschem] 1]
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\.subckt|X)} $line]} { lappend lines $line }
    }
    close $channel
    join $lines \n
} -result {.subckt inverter vdd vss in out
XM1 out in vss vss sg13_lv_nmos w=0.5u l=2u ng=2 m=1
XM2 out in vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XR1 out vss vss rppd w=0.5e-6 l=20e-6 m=1 b=0
XC1 out vss cap_cmim w=10e-6 l=12e-6 m=2}

test schematic-testbench {a testbench instance takes the symbol's pin order} -body {
    set positions [::burlix::schematic::write_symbol $views/xschem/inverter.sym "inverter" $ports]
    set sources {{V1 vsource {p vdd m 0} {value "{vdd}"}} {V2 vsource {p in m 0} {value 0.3}}}
    set instance [list x1 inverter.sym $positions {vdd vdd vss 0 in in out out}]
    ::burlix::schematic::write_schematic $views/bench/inverter_tb.sch "inverter bench" {} $sources [list $instance]
    set path [::burlix::schematic::netlist $views/bench/inverter_tb.sch $views/netlist [list $views/xschem] 0]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line {^V1 vdd 0 \{vdd\}$} $text] [regexp -line {^x1 vdd 0 in out inverter$} $text]
} -result {1 1}

test schematic-repeatable {writing a view twice gives the same file} -body {
    ::burlix::schematic::write_schematic $views/first.sch "inverter" $ports $devices
    ::burlix::schematic::write_schematic $views/second.sch "inverter" $ports $devices
    set texts {}
    foreach name {first second} {
        set channel [open $views/$name.sch]
        lappend texts [read $channel]
        close $channel
    }
    string equal {*}$texts
} -result 1

# Refuse what can't be drawn or netlisted
test schematic-kind {an unknown device kind is refused} -body {
    ::burlix::schematic::write_schematic $views/bad.sch bad $ports {{Q1 npn {c a b b e 0} {}}}
} -returnCodes error -match glob -result {*no symbol for device kind 'npn'*}

test schematic-pin {an unknown pin is refused} -body {
    ::burlix::schematic::write_schematic $views/bad.sch bad $ports {{M1 nmos {drain a g b s 0 b 0} {w 1 l 1 ng 1}}}
} -returnCodes error -match glob -result {*M1 has no pin 'drain'*}

test schematic-missing-symbol {a missing symbol stops the netlist} -body {
    ::burlix::schematic::netlist [file join $::cases missing_symbol.sch] $views/netlist {} 1
} -returnCodes error -match glob -result {*Symbol not found*}

test schematic-missing-file {a missing schematic stops the netlist} -body {
    ::burlix::schematic::netlist $views/no_such_cell.sch $views/netlist {} 1
} -returnCodes error -match glob -result {*schematic */no_such_cell.sch is missing*}
