package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib sim.tcl]
source [file join $root benches lib search.tcl]
source [file join $root benches lib blocks.tcl]

set fref 500e6
set handle [open [file join $cases calibration_sample7.txt]]
set log [read $handle]
close $handle

proc result {log} {
    set result [blocks::calibration_result $log $::fref]
    list [dict get $result trim code] [dict get $result trim count] [dict get $result trim ok] \
        [dict get $result band code] [dict get $result band count] [dict get $result band ok]
}

test calibration-1.1 {codes and counts of a deck that followed the searches} -body {
    result $log
} -result {51 128 1 8 257 1}

test calibration-1.2 {a trim result one code off fails} -body {
    result [string map {"trim_result 51 128" "trim_result 50 128"} $log]
} -returnCodes error -match glob -result {*deck kept trim code 50*search::trim keeps 51*}

test calibration-1.3 {a bank result that ignores the nearer neighbour fails} -body {
    set moved [string map {"band_step 7 253" "band_step 7 256"} $log]
    regsub {fosc = 1\.58\S+} $moved "fosc = 1.6e+10" moved
    result $moved
} -returnCodes error -match glob -result {*deck kept band code 8*search::band keeps 7*}

test calibration-1.4 {a deck that printed no bank result fails} -body {
    result [regsub -line {^band_result.*$} $log ""]
} -returnCodes error -match glob -result {*no band result*}

test calibration-1.5 {a garbled frequency fails} -body {
    result [string map {"fso = 1." "fso = x."} $log]
} -returnCodes error -match glob -result {*holds no frequency*}

test calibration-1.6 {a code the search needs but the deck never measured fails} -body {
    set lines [split $log \n]
    set index [lsearch -regexp $lines {^trim_step 52 }]
    result [join [lreplace $lines $index [expr {$index + 1}]] \n]
} -returnCodes error -match glob -result {*code 52*never measured*}

# the deck reads a stopped divider as 0 Hz and a count of 0, and keeps the bit as the search does
test calibration-1.7 {a deck that stepped onto a stopped code agrees with the search} -body {
    set stopped [string map {"trim_step 48 61" "trim_step 48 0"} $log]
    regsub {fso = 1\.5475\S+} $stopped "fso = 0" stopped
    result $stopped
} -result {51 128 1 8 257 1}

test calibration-1.8 {the drift lines of the kept codes leave the result unchanged} -body {
    set drifted [string map {"trim_result 51 128" "trim_result 51 128\ntrim_fso_drift = -4.8e+05"} $log]
    regsub -line {^band_result.*$} $drifted "&\nband_fosc_drift = -1.8e+05" drifted
    list [result $drifted] [sim::value $drifted trim_fso_drift] [sim::value $drifted band_fosc_drift]
} -result {{51 128 1 8 257 1} -4.8e+05 -1.8e+05}

# count windows and drift lines of the calibration deck
test calibration-2.1 {the default deck counts over the package's windows and prints no drift} -body {
    set text [blocks::calibration_control $fref]
    list [regexp {tran 2.5e-12 3.0e-9 0 2.5e-12} $text] [regexp {tran 1.25e-12 2.5e-9 0 1.25e-12} $text] \
        [regexp {drift} $text]
} -result {1 1 0}

test calibration-2.2 {settings replace the windows and add the drift of the kept codes} -body {
    set text [blocks::calibration_control $fref {trim_stop 1.5e-9 trim_skip 0.5e-9 band_stop 2e-9 band_skip 1.25e-9 drift 1}]
    list [regexp {tran 2.5e-12 1.5e-9 0 2.5e-12} $text] [regexp {tran 1.25e-12 2e-9 0 1.25e-12} $text] \
        [regexp {\(t1 gt 0.5e-9\) and \(t1 le 1(\.0)?e-0?9\)} $text] [regexp {\(t1 gt 1.625e-9\)} $text] \
        [regexp {print trim_fso_drift} $text] [regexp {print band_fosc_drift} $text]
} -result {1 1 1 1 1 1}

test calibration-2.3 {an unknown setting fails} -body {
    blocks::calibration_control $fref {trim_window 1e-9}
} -returnCodes error -result {calibration_control: unknown setting 'trim_window'}

# frequency lines on ngspice: 1 GHz up to 5 ns, then 2 GHz
proc frequency_setup {} {
    set ::frequency_dir [makeDirectory frequency]
    close [open [file join $::frequency_dir header.spice] w]
    close [open [file join $::frequency_dir cells.spice] w]
    set ::env(SIGNOFF_HEADER) [file join $::frequency_dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::frequency_dir cells.spice]
    set ::env(SIGNOFF_DIR) $::frequency_dir
}
proc frequency_cleanup {} {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
    removeDirectory frequency
}
proc frequency_run {expression windows} {
    set lines [list "b1 a 0 v = time < 5e-9 ? sin(2*pi*1e9*time) : sin(2*pi*2e9*time)" ".control" \
        "tran 5e-12 10e-9 0 5e-12"]
    set names {}
    foreach {name skip stop} $windows {
        lappend lines [blocks::frequency_lines $expression $skip $name $stop] "print $name"
        lappend names $name
    }
    lappend lines ".endc"
    set log [sim::run frequency [join $lines \n]]
    return [lmap name $names {sim::value $log $name}]
}

test frequency-lines-1 {a window up to a stop time and one after it count their own frequencies} -setup frequency_setup -body {
    lmap value [frequency_run "v(a)" {early 0.5e-9 4.5e-9 late 5.5e-9 ""}] {format %.4f [expr {$value / 1e9}]}
} -cleanup frequency_cleanup -result {1.0000 2.0000}

test frequency-lines-2 {a window holding fewer than three crossings reads 0} -setup frequency_setup -body {
    lmap value [frequency_run "v(a)" {short 1.5e-9 3.5e-9}] {format %.4f [expr {$value / 1e9}]}
} -cleanup frequency_cleanup -result {0.0000}

test frequency-lines-3 {a missing vector fails the run} -setup frequency_setup -body {
    frequency_run "v(nosuch)" {early 0.5e-9 4.5e-9}
} -cleanup frequency_cleanup -returnCodes error -match glob -result {ngspice run frequency failed: *}

cleanupTests
