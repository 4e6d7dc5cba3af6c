package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set divider_procedures_only 1
set argv {}
source [file join $root benches divider.tcl]

proc ghz {values} {
    lmap value $values {format %.3f [expr {$value / 1e9}]}
}

# each code divides inside its own band, a dict of code to low and high edge; asked points are counted
proc band_verdicts {bands points} {
    set verdicts {}
    foreach point $points {
        lassign $point code fin
        incr ::asked
        lassign [dict get $bands $code] low high
        dict set verdicts $point [expr {$fin >= $low && $fin <= $high}]
    }
    return $verdicts
}

proc edges {searches} {
    lmap search $searches {
        list [dict get $search code] [dict get $search direction] [ghz [edge_of $search]] \
            [dict get $search trials]
    }
}

# square wave of the given periods, 20 samples a period, swinging amplitude either side of 0
proc square {periods amplitude} {
    set times {}
    set values {}
    set t 0.0
    foreach period $periods {
        for {set i 0} {$i < 20} {incr i} {
            lappend times [expr {$t + $period * $i / 20.0}]
            lappend values [expr {$i < 10 ? $amplitude : -$amplitude}]
        }
        set t [expr {$t + $period}]
    }
    return [list $times $values]
}

# grid
test grid-1 {towards the ceiling: 0.5 GHz steps, the last coarse step clamped and split in eight} -body {
    set grid [edge_grid 16e9 1]
    list [llength $grid] [ghz [lrange $grid 0 2]] [ghz [lrange $grid 16 17]] [ghz [lrange $grid end-1 end]]
} -result {49 {16.000 16.500 17.000} {24.000 24.500} {39.500 40.000}}

test grid-2 {towards the floor the clamped step is split in eight} -body {
    set grid [edge_grid 15.865e9 -1]
    list [llength $grid] [ghz [lrange $grid 15 17]] [ghz [lrange $grid end-1 end]]
} -result {25 {8.365 7.865 7.632} {6.233 6.000}}

test grid-3 {fso outside the search's limits fails} -body {
    edge_grid 5e9 1
} -returnCodes error -result {edge_grid: fso 5.000 GHz is outside the search's 6.0 to 40.0 GHz}

test grid-4 {a garbled fso fails} -body {
    edge_grid 15.8x 1
} -returnCodes error -result {edge_grid: '15.8x' is not a number}

# searches on known bands
test search-1 {trimmed code and neighbours: edges on the grid, floor reached, followers in two trials} -body {
    set ::asked 0
    set fsos {30 15.674e9 31 15.865e9 32 16.268e9}
    set bands {30 {5e9 25.9e9} 31 {5e9 26.1e9} 32 {5e9 26.5e9}}
    list [edges [edge_rounds [band_searches 31 {30 32} $fsos] [list band_verdicts $bands]]] $::asked
} -result {{{31 -1 6.000 1} {31 1 25.865 6} {30 -1 6.000 1} {30 1 25.674 2} {32 -1 6.000 1} {32 1 26.268 2}} 13}

test search-2 {a low edge above the floor lands where the coarse walk and its halvings would} -body {
    set fsos {46 15.8e9 47 16.09e9 48 16.4e9}
    set bands {46 {7.4e9 21.9e9} 47 {7.5e9 22.0e9} 48 {7.7e9 22.2e9}}
    edges [edge_rounds [band_searches 47 {46 48} $fsos] [list band_verdicts $bands]]
} -result {{47 -1 7.567 5} {47 1 21.590 5} {46 -1 7.575 2} {46 1 21.800 4} {48 -1 7.800 2} {48 1 21.900 2}}

test search-3 {a follower whose edge is off its guess doubles its steps and halves back} -body {
    set fsos {30 15.674e9 31 15.865e9}
    set bands {30 {5e9 27.5e9} 31 {5e9 26.1e9}}
    lrange [edges [edge_rounds [band_searches 31 {30} $fsos] [list band_verdicts $bands]]] 2 3
} -result {{30 -1 6.000 1} {30 1 27.174 6}}

test search-4 {a ceiling that divides is the edge} -body {
    set fsos {31 15.865e9}
    set bands {31 {5e9 45e9}}
    lindex [edges [edge_rounds [band_searches 31 {} $fsos] [list band_verdicts $bands]]] 1
} -result {31 1 40.000 7}

test search-5 {a code that does not divide at its own fso fails} -body {
    set fsos {31 15.865e9}
    set bands {31 {16e9 20e9}}
    edge_rounds [band_searches 31 {} $fsos] [list band_verdicts $bands]
} -returnCodes error -result {DIV1 at code 31 does not divide at its own fso 15.87 GHz}

test search-6 {a verdict missing from the answer fails} -body {
    set fsos {31 15.865e9}
    edge_rounds [band_searches 31 {} $fsos] [list apply {points {dict create}}]
} -returnCodes error -match glob -result {key "31 *" not known in dictionary}

test search-7 {an open search has no edge} -body {
    edge_of [edge_search 31 15.865e9 1 8 8 1]
} -returnCodes error -result {the edge search of code 31 has not ended}

# division verdict
test divides-1 {steady output at half the input divides} -body {
    lassign [square [lrepeat 8 100e-12] 0.2] times values
    divides_ok $times $values 20e9
} -result 1

test divides-2 {one period 4 % long fails} -body {
    lassign [square [list 100e-12 100e-12 100e-12 104e-12 100e-12 100e-12] 0.2] times values
    divides_ok $times $values 20e9
} -result 0

test divides-3 {output at the input frequency fails} -body {
    lassign [square [lrepeat 8 50e-12] 0.2] times values
    divides_ok $times $values 20e9
} -result 0

test divides-4 {a swing under the minimum fails} -body {
    lassign [square [lrepeat 8 100e-12] 0.05] times values
    divides_ok $times $values 20e9
} -result 0

# bad periods and the reading of a run
test bad-1 {a period 4 % long and one 4 % short, ends in input cycles} -body {
    lassign [square [list 100e-12 104e-12 100e-12 96e-12 100e-12] 0.2] times values
    lmap end [bad_periods $times $values 20e9] {format %.2f $end}
} -result {4.03 7.95}

test bad-2 {steady division has none} -body {
    lassign [square [lrepeat 8 100e-12] 0.2] times values
    bad_periods $times $values 20e9
} -result {}

# a run that toggles at the input frequency for its first four periods and then divides, written as
# wrdata does
proc late_lock_wave {path} {
    lassign [square [concat [lrepeat 4 50e-12] [lrepeat 12 100e-12]] 0.2] times values
    set handle [open $path w]
    foreach t $times v $values {
        puts $handle [format " %.6e  %.6e" $t $v]
    }
    close $handle
}

test reading-1 {lock at the last bad period, verdict and bad periods after the settle} -setup {
    set path [makeFile {} late_lock.txt]
    late_lock_wave $path
} -body {
    set early [sweep_reading $path 20e9 2]
    set late [sweep_reading $path 20e9 6]
    list [format %.1f [lindex $early 1]] [lindex $early 0] [lindex $early 2] [lindex $late 0] [lindex $late 2]
} -cleanup {
    removeFile late_lock.txt
} -result {4.0 0 1 1 0}

test reading-2 {a missing waveform fails} -body {
    sweep_reading /nonexistent/sweep.txt 20e9 16
} -returnCodes error -result {waveform file /nonexistent/sweep.txt is missing}

test reading-3 {a garbled waveform fails} -setup {
    set path [makeFile " 1.0e-12  0.1\n 2.0e-12  x0.2\n" garbled.txt]
} -body {
    sweep_reading $path 20e9 16
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 2: 'x0.2' is not a number}

cleanupTests
