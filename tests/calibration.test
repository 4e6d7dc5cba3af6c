package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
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

cleanupTests
