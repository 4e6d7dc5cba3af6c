package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib corners.tcl]
source [file join $root benches lib sim.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib search.tcl]
source [file join $root benches lib blocks.tcl]

set ::env(SIGNOFF_DIR) [file join [tcltest::temporaryDirectory] blocks_test]
file delete -force $::env(SIGNOFF_DIR)

# differential output at 12 GHz up to 1 ns and 16 GHz after it, phase continuous, on a 1 ps grid
proc write_wave {path columns stop} {
    set handle [open $path w]
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set time [expr {$step * 1e-12}]
        set phase [expr {$time < 1e-9 ? 12e9 * $time : 12.0 + 16e9 * ($time - 1e-9)}]
        set line [format "%.6e %.6e" $time [expr {0.3 * sin(2 * acos(-1) * $phase + 0.1)}]]
        for {set column 1} {$column < $columns} {incr column} {
            append line [format " %.6e 0.5" $time]
        }
        puts $handle $line
    }
    close $handle
}

# sim::run stands in for ngspice: it keeps the deck and writes the waveform its wrdata names
set decks {}
proc sim::run {name body} {
    lappend ::decks $body
    regexp {tran \S+ (\S+) } $body -> stop
    regexp {wrdata (\S+) (.*)$} [lsearch -inline [split $body \n] wrdata*] -> path vectors
    write_wave $path [llength $vectors] [expr {[string map {n e-9} $stop]}]
    return ""
}

test blocks-1.1 {fvco keeps its 4 ns run and 2 ns skip by default} -body {
    set decks {}
    set f [blocks::fvco 9 31]
    list [regexp {tran 1.25p 4e-9 0 1.25p} [lindex $decks 0]] [expr {abs($f / 16e9 - 1) < 1e-4}]
} -result {1 1}

test blocks-1.2 {fvco takes a shorter run counted from its own skip} -body {
    set decks {}
    set f [blocks::fvco 9 31 "" 2e-9 1e-9]
    list [regexp {tran 1.25p 2e-9 0 1.25p} [lindex $decks 0]] [expr {abs($f / 16e9 - 1) < 1e-4}]
} -result {1 1}

test blocks-1.3 {a skip inside the slower start reads a lower frequency} -body {
    set f [blocks::fvco 9 31 "" 2e-9 0.5e-9]
    expr {$f > 13e9 && $f < 15.5e9}
} -result 1

test blocks-1.4 {fso keeps its 3 ns run by default and takes a shorter one} -body {
    set decks {}
    set long [blocks::fso 31]
    set short [blocks::fso 31 2n]
    list [regexp {tran 1.5p 3n 0 1.5p} [lindex $decks 0]] [regexp {tran 1.5p 2n 0 1.5p} [lindex $decks 1]] \
        [expr {abs($long / 32e9 - 1) < 1e-4}] [expr {abs($short / 32e9 - 1) < 1e-4}]
} -result {1 1 1 1}

test blocks-1.5 {a run that wrote no waveform fails} -body {
    proc sim::run {name body} { return "" }
    file delete -force $::env(SIGNOFF_DIR)
    blocks::fvco 9 31 "" 2e-9 1e-9
} -returnCodes error -match glob -result {waveform file *vco_9_vmid.txt is missing}

file delete -force $::env(SIGNOFF_DIR)
cleanupTests
