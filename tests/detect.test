package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib sim.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib detect.tcl]

proc close_to {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach value $expected number $actual {
        if {![string is double -strict $number] || abs($number - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}

# three cycles: UP first, DN first, UP first, with OR widths of 0.5, 0.7 and 0.9 ns
lassign [sim::wrdata [file join $cases lockwin_pulses.txt] 3] times up dn late

test pulses-widths {widths of UP OR DN, whichever rose first} -body {
    close_to {0.5e-9 0.7e-9 0.9e-9} [detect::widths [detect::pulses $times $up $dn 0.6]] 1e-12
} -result 1

test pulses-swapped {UP and DN in the other order give the same pulses} -body {
    expr {[detect::pulses $times $up $dn 0.6] eq [detect::pulses $times $dn $up 0.6]}
} -result 1

test pulses-open {a pulse still high at the end is left out} -body {
    llength [detect::pulses [lrange $times 0 end-2] [lrange $up 0 end-2] [lrange $up 0 end-2] 0.6]
} -result 3

test pulses-garbled {a value that is no number fails} -body {
    detect::pulses $times [lreplace $up 3 3 nan] $dn 0.6
} -returnCodes error -match glob -result {*not a finite number*}

test pulses-short {a second signal of another length fails} -body {
    detect::pulses $times $up [lrange $dn 1 end] 0.6
} -returnCodes error -match glob -result {*times but*}

test first-rise {late rises once, at 7 ns} -body {
    close_to {7.0e-9} [detect::first_rise $times $late 0.6 0] 1e-12
} -result 1

test first-rise-none {no rise after the given time fails} -body {
    detect::first_rise $times $late 0.6 7.2e-9
} -returnCodes error -match glob -result {*no rising crossing*}

test setting-pulse {the last pulse over before late rose set it} -body {
    detect::setting_pulse [detect::pulses $times $up $dn 0.6] 7.0e-9
} -result 2

test setting-pulse-middle {a flag between the second and third pulse points at the second} -body {
    detect::setting_pulse [detect::pulses $times $up $dn 0.6] 4.5e-9
} -result 1

test setting-pulse-early {a flag before any pulse ended fails} -body {
    detect::setting_pulse [detect::pulses $times $up $dn 0.6] 1.4e-9
} -returnCodes error -match glob -result {*before any pulse ended*}

test setting-pulse-first {a flag set by the first pulse gives no lower bracket and fails} -body {
    detect::setting_pulse [detect::pulses $times $up $dn 0.6] 2.0e-9
} -returnCodes error -match glob -result {*nothing below the threshold*}

test extremes {late is low before 7 ns and high after} -body {
    concat [detect::extremes $times $late 0 6.9e-9] [detect::extremes $times $late 7.1e-9 8e-9]
} -result {0.0 0.0 1.2 1.2}

test extremes-across {an interval across the rise holds both levels} -body {
    detect::extremes $times $late 6e-9 8e-9
} -result {0.0 1.2}

test extremes-empty {an interval with no point fails} -body {
    detect::extremes $times $late 9e-9 10e-9
} -returnCodes error -match glob -result {*no point*}

# an output falling at 0.61 V on the way up and rising at 0.59 V on the way down
lassign [sim::wrdata [file join $cases vtwin_ramp.txt] 2] ramp_times ramp_input ramp_output

test switch-points {input levels at each switch, rising output then falling output} -body {
    lassign [detect::switch_points $ramp_times $ramp_input $ramp_output 0.6] rising falling
    close_to {0.59 0.61} [concat $rising $falling] 1e-6
} -result 1

test threshold {mean of the two switches, so the delay cancels} -body {
    close_to {0.60} [list [detect::threshold $ramp_times $ramp_input $ramp_output 0.6]] 1e-6
} -result 1

test threshold-inverted {an output of the other sense gives the same threshold} -body {
    set inverted [lmap v $ramp_output {expr {1.2 - $v}}]
    close_to {0.60} [list [detect::threshold $ramp_times $ramp_input $inverted 0.6]] 1e-6
} -result 1

test threshold-chatter {two switches on one ramp fail} -body {
    lassign [sim::wrdata [file join $cases vtwin_chatter.txt] 2] t input output
    detect::threshold $t $input $output 0.6
} -returnCodes error -match glob -result {*one of each expected*}

test threshold-stuck {an output that never switches fails} -body {
    detect::threshold $ramp_times $ramp_input [lrepeat [llength $ramp_times] 1.2] 0.6
} -returnCodes error -match glob -result {*0 rising and 0 falling*}

test threshold-garbled {a garbled waveform file fails} -body {
    sim::wrdata [file join $cases garbled.txt] 1
} -returnCodes error -match glob -result {*not a number*}

test threshold-missing {a missing waveform file fails} -body {
    sim::wrdata [file join $cases no_such_ramp.txt] 2
} -returnCodes error -match glob -result {*is missing*}

cleanupTests
