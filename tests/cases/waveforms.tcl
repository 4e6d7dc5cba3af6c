#!/usr/bin/env tclsh
# writes sine16g.txt and iq_lag88.txt, two waveforms of 1050 points on an uneven time grid such
# as ngspice's step control leaves: tclsh tests/cases/waveforms.tcl

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]
set points 1050

# time of point k, stretched so that the last point falls at span
proc grid {k span} {
    global points
    set last [expr {$points - 1}]
    return [expr {$span * ($k + 0.25 * sin(1.3 * $k)) / ($last + 0.25 * sin(1.3 * $last))}]
}

# 16 GHz sine of 0.3 V about 1 V, 21 periods less a little, so it rises through 1 V twenty times
set handle [open [file join $here sine16g.txt] w]
for {set k 0} {$k < $points} {incr k} {
    set t [grid $k 1.311658962e-9]
    puts $handle [format "%.9e %.9e" $t [expr {1.0 + 0.3 * sin(2 * $pi * 16e9 * $t)}]]
}
close $handle

# 8 GHz I and Q of 0.4 V, Q lagging I by 88 degrees
set lag [expr {88.0 * $pi / 180.0}]
set handle [open [file join $here iq_lag88.txt] w]
for {set k 0} {$k < $points} {incr k} {
    set t [grid $k 2.623317923e-9]
    set phase [expr {2 * $pi * 8e9 * $t}]
    puts $handle [format "%.9e %.9e %.9e %.9e" $t [expr {0.4 * sin($phase)}] $t [expr {0.4 * sin($phase - $lag)}]]
}
close $handle
