package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {corners sim measure timing search blocks loopgain} {
    source [file join $root benches lib $library.tcl]
}
set env(SIGNOFF_CORNER) tt

proc near {expected actual} {
    foreach value $expected number $actual {
        if {![string is double -strict $number] || abs($number - $value) > 1e-6 * max(1.0, abs($value))} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch near near

# held points on a 300 MHz/V line through 16 GHz at 1.65 V
proc line_points {tunes} {
    lmap tune $tunes {list $tune [expr {16e9 + 300e6 * ($tune - 1.65)}]}
}

test held-lock-1 {a bracketed lock point and the gain between its pair} -body {
    loopgain::held_lock [line_points {1.6 1.7}] 16.006e9
} -match near -result {1.67 300e6 1}

test held-lock-2 {of three points the pair that brackets the target serves} -body {
    set points [list {1.5 15.95e9} {1.6 15.98e9} {1.7 16.03e9}]
    loopgain::held_lock $points 16.0e9
} -match near -result {1.64 500e6 1}

test held-lock-3 {a target above every point takes the upper pair, unbracketed} -body {
    set points [list {1.5 15.95e9} {1.6 15.98e9} {1.7 16.03e9}]
    loopgain::held_lock $points 16.08e9
} -match near -result {1.8 500e6 0}

test held-lock-4 {a frequency that falls with vtune fails} -body {
    loopgain::held_lock [list {1.6 16.0e9} {1.7 15.9e9}] 15.95e9
} -returnCodes error -match glob -result {*does not rise with vtune}

# a chain whose stages cross at known delays before each rising fb edge at 2 and 4 ns: fb less
# c1g 100 ps, c1g less d4 80 ps, d4 less d3 70 ps, d3 less d2 60 ps, d2 less DIV1 50 ps and
# DIV1 less the 16 GHz source 20 ps, 380 ps in all
proc chain_wave {{stop 4.5e-9}} {
    set pi [expr {acos(-1)}]
    set vddl [sim::vddl]
    set stages {fb 500e6 0 c1g 1e9 100e-12 d4 1e9 180e-12 d3 2e9 250e-12 d2 4e9 310e-12 div1 8e9 360e-12 source 16e9 380e-12}
    set wave [dict create time {}]
    for {set k 0} {$k * 1e-12 <= $stop} {incr k} {
        set t [expr {$k * 1e-12}]
        dict lappend wave time $t
        foreach {name frequency before} $stages {
            set value [expr {sin(2 * $pi * $frequency * ($t - 2e-9 + $before))}]
            switch -- $name {
                fb - c1g { dict lappend wave $name [expr {$vddl / 2.0 * (1 + $value)}] }
                d4 - d3 - d2 { dict lappend wave ${name}p $value; dict lappend wave ${name}n 0.0 }
                div1 { dict lappend wave ip $value; dict lappend wave in 0.0 }
                source { dict lappend wave inp $value; dict lappend wave inn 0.0 }
            }
        }
    }
    return $wave
}
set wave [chain_wave]

test chain-crossings-1 {the last fb edge and each stage's crossing before it} -body {
    set crossings [loopgain::chain_crossings $wave]
    lmap key {fb c1g d4 d3 d2 div1 source} {dict get $crossings $key}
} -match near -result {4e-9 3.9e-9 3.82e-9 3.75e-9 3.69e-9 3.64e-9 3.62e-9}

test chain-crossings-2 {the edge before the last gives the same delay} -body {
    set crossings [loopgain::chain_crossings $wave 1]
    list [dict get $crossings fb] [expr {[dict get $crossings fb] - [dict get $crossings source]}]
} -match near -result {2e-9 380e-12}

test chain-crossings-3 {a run too short for two fb edges fails} -body {
    loopgain::chain_crossings [chain_wave 1.5e-9]
} -returnCodes error -match glob -result {chain: the TSPC stage gave * rising edges in *}

test chain-crossings-4 {a missing stage fails} -body {
    loopgain::chain_crossings [dict remove $wave d3p]
} -returnCodes error -match glob -result {*d3p*}

cleanupTests
