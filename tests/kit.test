# Kit access tests

namespace import -force tcltest::*

# Refuse kits that are not here
test kit-unknown {an unknown kit is refused by name} -body {
    ::burlix::kit::root nokit
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test kit-no-root {a missing PDK_ROOT is refused} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::burlix::kit::root ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test kit-not-installed {a kit folder that is missing is refused} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [tcltest::temporaryDirectory] empty_pdk_root]
    file mkdir $::env(PDK_ROOT)
} -body {
    ::burlix::kit::root ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*not installed*}

test kit-spiceinit-missing {a kit without .spiceinit is refused} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [tcltest::temporaryDirectory] bare_pdk_root]
    file mkdir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
} -body {
    ::burlix::kit::spiceinit ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*.spiceinit is missing*}

# Read the locked corners
test kit-corners {the five locked corners are read with their sections} -body {
    set corners [::burlix::kit::corners signoff/wurx.limits.toml]
    set rows {}
    foreach corner $corners {
        lappend rows [dict get $corner name] [dict get $corner process] \
            [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
    }
    set rows
} -result {tt tt 27 typ typ ss_cold ss -40 wcs wcs ff_hot ff 85 bcs bcs sf sf 27 typ typ fs fs 27 typ typ}

test kit-header {the header of ss_cold names its sections and temperature} -body {
    set corner [::burlix::kit::corner [::burlix::kit::corners signoff/wurx.limits.toml] ss_cold]
    ::burlix::kit::header $corner
} -result {* corner ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.2}

test kit-corner-unknown {an unknown corner name is refused} -body {
    ::burlix::kit::corner [::burlix::kit::corners signoff/wurx.limits.toml] typical
} -returnCodes error -match glob -result {*no corner named 'typical'*}

# Refuse broken limits files
foreach {name file message} {
    garbled     corners_garbled.toml     {*unreadable corner line*}
    none        corners_none.toml        {*has no \[\[corner\]\] table*}
    no-temp     corners_no_temp.toml     {*has no temp*}
    process     corners_bad_process.toml {*unknown process 'sss'*}
    value       corners_bad_value.toml   {*unreadable value 'tt'*}
    missing     no_such_limits.toml      {*can't be read*}
} {
    test kit-corners-$name "a limits file that is $name fails" -body [list \
        ::burlix::kit::corners [file join $::cases $file]] \
        -returnCodes error -match glob -result $message
}
