package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib timing.tcl]

proc close_to {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * max(abs($expected), 1e-30)}
}
customMatch close close_to

# triangle: 0 V at 0, 1 V at 10 ns, 0 V at 20 ns, -1 V at 30 ns
set times {0 10e-9 20e-9 30e-9}
set values {0.0 1.0 0.0 -1.0}

test value_at-1 {interpolates between points} -match close -body {
    timing::value_at $times $values 15e-9
} -result 0.5

test value_at-2 {a time outside the waveform fails} -body {
    timing::value_at $times $values 40e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test slope_at-1 {rising segment} -match close -body {
    timing::slope_at $times $values 5e-9
} -result 1e8

test slope_at-2 {falling segment has the opposite sign} -match close -body {
    timing::slope_at $times $values 25e-9
} -result -1e8

test crossing_before-1 {latest crossing of either direction} -match close -body {
    timing::crossing_before $times $values 0.5 29e-9
} -result 15e-9

test crossing_before-2 {the earlier rising crossing when asked before the fall} -match close -body {
    timing::crossing_before $times $values 0.5 12e-9
} -result 5e-9

test crossing_before-3 {no crossing before the time fails} -body {
    timing::crossing_before $times $values 0.5 4e-9
} -returnCodes error -match glob -result {*no crossing*}

test pulse_width-1 {width at half height} -match close -body {
    lindex [timing::pulse_width $times $values 0.5 0] 1
} -result 10e-9

test pulse_width-2 {no fall after the rise fails} -body {
    timing::pulse_width {0 1 2} {0 1 1} 0.5 0
} -returnCodes error -match glob -result {*no falling crossing*}

test integral-1 {area of the first lobe} -match close -body {
    timing::integral $times $values 0 20e-9
} -result 10e-9

test integral-2 {cut segments at both ends} -match close -body {
    timing::integral $times $values 5e-9 25e-9
} -result 7.5e-9

test integral-3 {a lobe of each sign cancels} -match close -body {
    timing::integral {0 10e-9 20e-9 30e-9 40e-9} {0.0 1.0 0.0 -1.0 0.0} 0 40e-9
} -result 0.0

test integral-4 {window outside the waveform fails} -body {
    timing::integral $times $values 0 50e-9
} -returnCodes error -match glob -result {*does not lie within*}

test line_fit-1 {exact line, either order} -match close -body {
    lindex [timing::line_fit {-20e-12 20e-12 0} {-7e-15 5e-15 -1e-15}] 0
} -result 3e-4

test line_fit-2 {intercept} -match close -body {
    lindex [timing::line_fit {20e-12 -20e-12 0} {5e-15 -7e-15 -1e-15}] 1
} -result -1e-15

test line_fit-3 {equal x values fail} -body {
    timing::line_fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*every x value is the same*}

test line_fit-4 {a garbled value fails} -body {
    timing::line_fit {1 2 x} {1 2 3}
} -returnCodes error -match glob -result {*not a finite number*}

test line_fit-5 {unequal lengths fail} -body {
    timing::line_fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*2 or more pairs*}

cleanupTests
