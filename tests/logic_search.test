package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set binary [file join $root build logic search Vsequencer]
source [file join $root benches lib search.tcl]

set fref 500e6

proc load_table {name} {
    set handle [open [file join $::cases $name.txt]]
    set table {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line code f
        dict set table $code $f
    }
    close $handle
    return $table
}

proc from_table {table code} {
    if {![dict exists $table $code]} {
        error "code $code is not in the table"
    }
    return [dict get $table $code]
}

# counts of every code in every window, as the procedure computes them
proc write_counts {table path} {
    set handle [open $path w]
    dict for {code f} $table {
        foreach window {64 128 256} {
            puts $handle "$code $window [search::count $f $::fref $window]"
        }
    }
    close $handle
}

proc run_rtl {kind path} {
    set output [exec $::binary $kind $path]
    set result {}
    foreach line [split $output \n] {
        set key [lindex $line 0]
        dict set result $key [lrange $line 1 end]
    }
    foreach key {steps code count ok failure} {
        if {![dict exists $result $key]} {
            error "the RTL bench printed no $key"
        }
    }
    return $result
}

proc compare {kind name} {
    set table [load_table $name]
    set path [file join [file dirname $::binary] $name.counts]
    write_counts $table $path
    set tcl [search::$kind [list from_table $table] $::fref]
    set rtl [run_rtl $kind $path]
    set differences {}
    foreach key {steps code count ok} {
        if {[dict get $tcl $key] ne [dict get $rtl $key]} {
            lappend differences "$key: procedure {[dict get $tcl $key]}, RTL {[dict get $rtl $key]}"
        }
    }
    if {[llength $differences]} {
        return [join $differences "; "]
    }
    return "same [dict get $tcl code] [dict get $tcl count] [dict get $tcl ok]"
}

testConstraint built [file executable $binary]

test built-1 {the RTL search bench is built} -body {
    file executable $binary
} -result 1

# the same tables through the procedure and the RTL
test same-1 {trim, target just above a code} -constraints built -body {
    compare trim trim_neighbour
} -result {same 32 129 1}

test same-2 {trim, target between codes} -constraints built -body {
    compare trim trim_tie
} -result {same 32 129 1}

test same-3 {trim, chain failing above a speed} -constraints built -body {
    compare trim trim_chain_fails
} -result {same 63 58 0}

test same-4 {trim, DAC ending below the target} -constraints built -body {
    compare trim trim_short
} -result {same 63 119 0}

test same-5 {band, neighbour above kept} -constraints built -body {
    compare band band_neighbour
} -result {same 9 258 1}

test same-6 {band, every band too fast} -constraints built -body {
    compare band band_high
} -result {same 0 265 0}

test same-7 {band, neighbour below kept} -constraints built -body {
    compare band band_below
} -result {same 8 256 1}

# a stopped divider or oscillator counts 0 and reads as too slow in both
test same-8 {trim, mismatch sample 7 at tt with codes 0, 3 and 4 stopped} -constraints built -body {
    compare trim trim_sample7
} -result {same 60 129 1}

test same-9 {trim, a step onto a stopped code carries on} -constraints built -body {
    compare trim trim_stopped_step
} -result {same 21 128 1}

test same-10 {trim, ending on a stopped code fails} -constraints built -body {
    compare trim trim_ends_stopped
} -result {same 8 0 0}

test same-11 {band, a stopped band left for its neighbour} -constraints built -body {
    compare band band_stopped
} -result {same 9 258 1}

test failure-1 {trim, ending on a stopped code gives failure code 2} -constraints built -body {
    set path [file join [file dirname $binary] trim_ends_stopped.counts]
    write_counts [load_table trim_ends_stopped] $path
    dict get [run_rtl trim $path] failure
} -result 2

test failure-2 {trim, ending short of the target gives failure code 1} -constraints built -body {
    set path [file join [file dirname $binary] trim_short.counts]
    write_counts [load_table trim_short] $path
    dict get [run_rtl trim $path] failure
} -result 1

test failure-3 {band, every band stopped climbs to band 15 and gives failure code 4} -constraints built -body {
    set path [file join [file dirname $binary] band_dead.counts]
    set handle [open $path w]
    for {set band 0} {$band < 16} {incr band} {
        puts $handle "$band 128 0\n$band 256 0"
    }
    close $handle
    set result [run_rtl band $path]
    list [dict get $result code] [dict get $result ok] [dict get $result failure]
} -result {15 0 4}

# the bench itself
test bench-1 {a garbled count file fails} -constraints built -body {
    set path [file join [file dirname $binary] garbled.counts]
    set handle [open $path w]
    puts $handle "32 64 sixty"
    close $handle
    exec $binary trim $path
} -returnCodes error -match glob -result {*line 1 of * is not 'code window count'*}

test bench-2 {a count missing from the table fails} -constraints built -body {
    set path [file join [file dirname $binary] partial.counts]
    set handle [open $path w]
    puts $handle "32 64 64"
    close $handle
    exec $binary trim $path
} -returnCodes error -match glob -result {*no count for code 48 in window 64*}

cleanupTests
