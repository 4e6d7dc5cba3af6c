package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib sim.tcl]
source [file join $root benches lib measure.tcl]

# expected is {value rel tolerance} or {value abs tolerance}, one triple per number
proc near {expected actual} {
    if {[llength $expected] != 3 * [llength $actual]} {
        return 0
    }
    foreach {value kind tolerance} $expected number $actual {
        if {![string is double -strict $number]} {
            return 0
        }
        set limit [expr {$kind eq "rel" ? $tolerance * abs($value) : $tolerance}]
        if {abs($number - $value) > $limit} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc sine {freq amplitude offset phase_deg count step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $freq * $t - $phase_deg / 180.0 * $pi)}]
    }
    return [list $times $values]
}

# square wave with a sharp rising zero crossing at each listed time
proc edges_wave {rises period} {
    set times {}
    set values {}
    set slope [expr {$period / 100.0}]
    foreach t $rises {
        lappend times [expr {$t - $slope}] [expr {$t + $slope}]
        lappend values -1.0 1.0
        lappend times [expr {$t + $period / 2 - $slope}] [expr {$t + $period / 2 + $slope}]
        lappend values 1.0 -1.0
    }
    return [list $times $values]
}

proc delays_wave {delays_deg period} {
    set rises {}
    set k 0
    foreach delay $delays_deg {
        lappend rises [expr {$k * $period + $delay / 360.0 * $period}]
        incr k
    }
    return [edges_wave $rises $period]
}

# sine16g.txt and iq_lag88.txt are written by tests/cases/waveforms.tcl
lassign [sim::wrdata [file join $cases ramp.txt]] ramp_t ramp_v
lassign [sim::wrdata [file join $cases sine16g.txt]] sine_t sine_v
lassign [sim::wrdata [file join $cases iq_lag88.txt] 2] iq_t iq_i iq_q

# input files
test sign-1 {two leads of the wrong sign and one under the floor are three misses} -body {
    measure::sign_misses {-900 -600 -300 300 600 900} {-150 64 -99 92 -50 5} 20
} -result 3

test sign-2 {every current negated makes every lead a miss} -body {
    measure::sign_misses {-900 -300 300 900} {150 99 -92 -210} 20
} -result 4

test sign-3 {the order of the leads does not change the count} -body {
    list [measure::sign_misses {-600 900} {64 210} 20] [measure::sign_misses {900 -600} {210 64} 20]
} -result {1 1}

test sign-4 {a current at the floor is met and one just under it is not} -body {
    list [measure::sign_misses {-300 300} {-20 20} 20] [measure::sign_misses {-300 300} {-19.9 19.9} 20]
} -result {0 2}

test sign-5 {a garbled current fails} -body {
    measure::sign_misses {-300 300} {-99 x} 20
} -returnCodes error -match glob -result {*not a finite number*}

test sign-6 {unequal lists fail} -body {
    measure::sign_misses {-300 300} {-99} 20
} -returnCodes error -match glob -result {*2 leads but 1 currents*}

test sign-7 {a zero lead fails} -body {
    measure::sign_misses {0 300} {-99 99} 20
} -returnCodes error -match glob -result {*zero lead*}

test wrdata-1 {a waveform file is read into columns} -body {
    list [llength $iq_t] [llength $iq_i] [llength $iq_q] [lindex $ramp_t 1] [lindex $ramp_v 1]
} -result {1050 1050 1050 4.000000e-10 4.000000e-01}

test wrdata-2 {a missing waveform file fails} -body {
    sim::wrdata [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {waveform file */no_such_wave.txt is missing}

test wrdata-3 {a non-numeric line fails and names the line} -body {
    sim::wrdata [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 3: '\*\*\*' is not a number}

test wrdata-4 {a short row fails} -body {
    sim::wrdata [file join $cases short_row.txt] 2
} -returnCodes error -match glob -result {*short_row.txt line 2: expected 4 numbers, found 3}

test wrdata-5 {a nan sample fails} -setup {
    set path [makeFile "0 0.1\n1e-12 nan\n2e-12 0.3" nan_wave.txt]
} -body {
    sim::wrdata $path
} -cleanup {
    removeFile nan_wave.txt
} -returnCodes error -match glob -result {*line 2*}

# operating-point fallback: sim::run stands in for ngspice, failing on the option sets listed
proc stub_run {failing} {
    set ::stub_failing $failing
    rename sim::run sim::run_real
    proc sim::run {name deck} {
        regexp -line {^\.options (.*)$} $deck -> options
        if {[dict exists $::stub_failing $options]} {
            error "ngspice run $name failed: [dict get $::stub_failing $options]"
        }
        return "log of $options"
    }
}
proc unstub_run {} {
    rename sim::run {}
    rename sim::run_real sim::run
}

test options-1 {the first option set that finds the operating point is used} -setup {
    stub_run {a {transient op failed} b {Timestep too small}}
} -body {
    sim::run_options x {a b c d} "r1 1 0 1\n.options @options@"
} -cleanup unstub_run -output {*} -match glob -result {c {log of c}}

test options-2 {a failure other than the operating point ends the search} -setup {
    stub_run {a {transient op failed} b {Error: unknown subckt}}
} -body {
    sim::run_options x {a b c} ".options @options@"
} -cleanup unstub_run -output {*} -match glob -returnCodes error -result {*unknown subckt*}

test options-3 {no option set converging fails} -setup {
    stub_run {a {transient op failed} b {transient op failed}}
} -body {
    sim::run_options x {a b} ".options @options@"
} -cleanup unstub_run -output {*} -match glob -returnCodes error -result {x: no option set found the operating point*}

# background runs on ngspice, with empty header and netlist files
proc parallel_setup {} {
    set ::parallel_dir [makeDirectory parallel]
    close [open [file join $::parallel_dir header.spice] w]
    close [open [file join $::parallel_dir cells.spice] w]
    set ::env(SIGNOFF_HEADER) [file join $::parallel_dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::parallel_dir cells.spice]
    set ::env(SIGNOFF_DIR) $::parallel_dir
    set ::parallel_runs $sim::runs
}
proc parallel_cleanup {} {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
    removeDirectory parallel
}
proc divider_deck {volts} {
    return "v1 a 0 $volts\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho half = \$&v(b)\n.endc"
}

test parallel-1 {every deck of a parallel set returns its own log} -setup parallel_setup -body {
    set decks {}
    foreach volts {1 2 3 4 5 6} {
        dict set decks divider_$volts [divider_deck $volts]
    }
    set logs [sim::run_parallel $decks]
    list [lsort [dict keys $logs]] [lmap name [lsort [dict keys $logs]] {sim::value [dict get $logs $name] half}] \
        [expr {$sim::runs - $::parallel_runs}]
} -cleanup parallel_cleanup -result {{divider_1 divider_2 divider_3 divider_4 divider_5 divider_6} {0.5 1 1.5 2 2.5 3} 6}

test parallel-2 {a failing deck of a parallel set fails it and names the run} -setup parallel_setup -body {
    sim::run_parallel [dict create good [divider_deck 1] broken "v1 a 0 1\nxmissing a 0 nosuch\n.control\nop\n.endc"]
} -cleanup parallel_cleanup -returnCodes error -match glob -result {ngspice run broken failed: *}

test parallel-3 {a background run is collected with its log} -setup parallel_setup -body {
    set started [sim::start background [divider_deck 8]]
    sim::value [sim::finish $started] half
} -cleanup parallel_cleanup -result 4

# crossings
test crossings-1 {rising crossings of a ramp are interpolated} -body {
    measure::crossings $ramp_t $ramp_v 0.25 rise
} -match near -result {0.25e-9 abs 1e-15 2.25e-9 abs 1e-15}

test crossings-2 {falling crossings of a ramp} -body {
    measure::crossings $ramp_t $ramp_v 0.25 fall
} -match near -result {1.75e-9 abs 1e-15 3.75e-9 abs 1e-15}

test crossings-3 {a level the waveform never reaches gives no crossing} -body {
    measure::crossings $ramp_t $ramp_v 1.5 rise
} -result {}

test crossings-4 {a sample exactly at the level counts once} -body {
    measure::crossings {0 1 2 3} {0 0.5 0.5 1} 0.5 rise
} -result {1.0}

test crossings-5 {an unknown edge fails} -body {
    measure::crossings $ramp_t $ramp_v 0.25 up
} -returnCodes error -result {crossings: edge must be rise or fall, not 'up'}

test crossings-6 {times and values of unequal length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {crossings: 3 times but 2 values}

test crossings-7 {a nan sample fails} -body {
    measure::crossings {0 1 2} {0 nan 1} 0.5 rise
} -returnCodes error -result {crossings values: 'nan' is not a finite number}

# frequency
test frequency-1 {16 GHz sine with uneven steps} -body {
    measure::frequency $sine_t $sine_v 1.0
} -match near -result {16e9 rel 1e-3}

test frequency-2 {skipped crossings leave the frequency unchanged} -body {
    measure::frequency $sine_t $sine_v 1.0 10
} -match near -result {16e9 rel 1e-3}

test frequency-3 {8 GHz sine} -body {
    measure::frequency {*}[sine 8e9 0.4 0 0 400 2.5e-12] 0
} -match near -result {8e9 rel 1e-3}

test frequency-4 {skip drops a slow start} -body {
    lassign [edges_wave {0 1e-9 1.125e-9 1.25e-9 1.375e-9 1.5e-9} 0.125e-9] times values
    list [measure::frequency $times $values 0] [measure::frequency $times $values 0 1]
} -match near -result {3.3333333e9 rel 1e-6 8e9 rel 1e-9}

test frequency-5 {fewer than 3 crossings after the skip fail} -body {
    measure::frequency $sine_t $sine_v 1.0 18
} -returnCodes error -result {frequency: 2 rising crossings of 1.0 after skipping 18, 3 needed}

test frequency-6 {a flat waveform fails} -body {
    measure::frequency {0 1e-12 2e-12} {0.5 0.5 0.5} 0
} -returnCodes error -match glob -result {frequency: 0 rising crossings*}

# frequency over a window and its halves
proc periods {start period count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$start + $k * $period}]
    }
    return $edges
}

test window-frequency-1 {16 GHz sine: the same frequency over the window and both halves} -body {
    lassign [sine 16e9 0.5 0 0 1400 1e-12] times values
    measure::window_frequency [measure::crossings $times $values 0 rise] 0.3e-9 1.3e-9
} -match near -result {16e9 rel 1e-5 16e9 rel 1e-5 16e9 rel 1e-5}

test window-frequency-2 {15 GHz then 15.3 GHz: the early half is the slower} -body {
    set early [periods 0 [expr {1 / 15e9}] 15]
    set late [periods [expr {[lindex $early end] + 1 / 15.3e9}] [expr {1 / 15.3e9}] 15]
    set middle [expr {[lindex $early end] + 0.5 / 15.3e9}]
    lassign [measure::window_frequency [concat $early $late] 0 [expr {2 * $middle}]] whole first second
    list $first $second [expr {$whole > $first && $whole < $second}]
} -match near -result {15e9 rel 1e-9 15.3e9 rel 1e-9 1 abs 0}

test window-frequency-3 {a window that ends before it starts fails} -body {
    measure::window_frequency [periods 0 62.5e-12 20] 1e-9 0.5e-9
} -returnCodes error -result {window_frequency: the window ends at 0.5e-9, not after its start at 1e-9}

test window-frequency-4 {a half with fewer than 3 crossings fails} -body {
    measure::window_frequency [periods 0 62.5e-12 20] 0.1e-9 0.3e-9
} -returnCodes error -match glob -result {window_frequency: 2 crossings from * to *, 3 needed}

test window-frequency-5 {crossings that stop inside the window fail} -body {
    measure::window_frequency [periods 0 62.5e-12 12] 0.1e-9 1.0e-9
} -returnCodes error -match glob -result {*leave a gap of more than 1.5 periods at an end}

test window-frequency-6 {a garbled crossing fails} -body {
    measure::window_frequency {0 62.5e-12 x 187.5e-12} 0 0.2e-9
} -returnCodes error -result {window_frequency crossings: 'x' is not a finite number}

# I/Q phase error
test phase-1 {Q lagging by 88 degrees} -body {
    measure::phase_error_deg $iq_t $iq_i $iq_t $iq_q
} -match near -result {2.0 abs 0.02}

test phase-2 {Q lagging by 95 degrees} -body {
    lassign [sine 8e9 0.4 0 0 2000 0.5e-12] ti vi
    lassign [sine 8e9 0.4 0 95 2000 0.5e-12] tq vq
    measure::phase_error_deg $ti $vi $tq $vq
} -match near -result {5.0 abs 0.02}

test phase-3 {Q leading by 88 degrees is a delay of 272} -body {
    measure::phase_error_deg $iq_t $iq_q $iq_t $iq_i
} -match near -result {182.0 abs 0.02}

test phase-4 {Q leading by 90 degrees} -body {
    lassign [sine 8e9 0.4 0 0 2000 0.5e-12] ti vi
    lassign [sine 8e9 0.4 0 -90 2000 0.5e-12] tq vq
    measure::phase_error_deg $ti $vi $tq $vq
} -match near -result {180.0 abs 0.02}

test phase-5 {the worst cycle is taken when it comes first} -body {
    set period 125e-12
    lassign [delays_wave {0 0 0 0 0 0} $period] ti vi
    lassign [delays_wave {97 90 91 90 90 90} $period] tq vq
    measure::phase_error_deg $ti $vi $tq $vq
} -match near -result {7.0 abs 1e-6}

test phase-6 {the worst cycle is taken when it comes last} -body {
    set period 125e-12
    lassign [delays_wave {0 0 0 0 0 0} $period] ti vi
    lassign [delays_wave {90 91 90 90 97 90} $period] tq vq
    measure::phase_error_deg $ti $vi $tq $vq
} -match near -result {7.0 abs 1e-6}

test phase-7 {skipped cycles are not judged} -body {
    set period 125e-12
    lassign [delays_wave {0 0 0 0 0 0} $period] ti vi
    lassign [delays_wave {97 90 91 90 90 90} $period] tq vq
    measure::phase_error_deg $ti $vi $tq $vq 1
} -match near -result {1.0 abs 1e-6}

test phase-8 {nothing left after the skip fails} -body {
    measure::phase_error_deg $iq_t $iq_i $iq_t $iq_q 100
} -returnCodes error -match glob -result {phase_error_deg: no I cycle*}

# signed I/Q skew
proc rise_fall_wave {rises falls} {
    set times {}
    set values {}
    set slope 1e-13
    foreach edge [lsort -real -index 0 [concat [lmap t $rises {list $t 1.0}] [lmap t $falls {list $t -1.0}]]] {
        lassign $edge t level
        lappend times [expr {$t - $slope}] [expr {$t + $slope}]
        lappend values [expr {-$level}] $level
    }
    return [list $times $values]
}

test skew-1 {Q lagging by 95 degrees is +5} -body {
    lassign [sine 8e9 0.4 0 0 2000 0.5e-12] ti vi
    lassign [sine 8e9 0.4 0 95 2000 0.5e-12] tq vq
    measure::skew_deg $ti $vi $tq $vq
} -match near -result {5.0 abs 0.02}

test skew-2 {Q leading by 2 degrees is -2} -body {
    measure::skew_deg $iq_t $iq_i $iq_t $iq_q
} -match near -result {-2.0 abs 0.02}

test skew-3 {the mean of the cycles, not the worst} -body {
    set period 125e-12
    lassign [delays_wave {0 0 0 0 0 0} $period] ti vi
    lassign [delays_wave {92 94 96 92 96 90} $period] tq vq
    measure::skew_deg $ti $vi $tq $vq
} -match near -result {4.0 abs 1e-6}

test skew-4 {rising and falling edges are told apart} -body {
    set period 125e-12
    set rises_i {}
    set falls_i {}
    set rises_q {}
    set falls_q {}
    for {set k 0} {$k < 6} {incr k} {
        set t [expr {$k * $period}]
        lappend rises_i $t
        lappend falls_i [expr {$t + $period / 2}]
        lappend rises_q [expr {$t + 93.0 / 360 * $period}]
        lappend falls_q [expr {$t + 269.0 / 360 * $period}]
    }
    lassign [rise_fall_wave $rises_i $falls_i] ti vi
    lassign [rise_fall_wave $rises_q $falls_q] tq vq
    list [measure::skew_deg $ti $vi $tq $vq rise] [measure::skew_deg $ti $vi $tq $vq fall]
} -match near -result {3.0 abs 1e-6 -1.0 abs 1e-6}

test skew-5 {a garbled value fails} -body {
    measure::skew_deg {0 1e-12 2e-12 3e-12} {-1 1 x -1} {0 1e-12 2e-12 3e-12} {-1 -1 1 1}
} -returnCodes error -match glob -result {*'x' is not a finite number}

test skew-6 {no Q crossing in any I cycle fails} -body {
    lassign [sine 8e9 0.4 0 0 2000 0.5e-12] ti vi
    measure::skew_deg $ti $vi $ti [lmap v $vi {expr {0.5}}]
} -returnCodes error -match glob -result {skew_deg: no I cycle*}

test skew-7 {an unknown edge fails} -body {
    measure::skew_deg $iq_t $iq_i $iq_t $iq_q both
} -returnCodes error -result {crossings: edge must be rise or fall, not 'both'}

# band ends
test ends-1 {bands that tune upward pass} -body {
    measure::ends_in_order {14.3e9 14.5e9} {14.7e9 14.9e9}
} -result {}

test ends-2 {a band that falls from the lower to the upper end fails and is named} -body {
    measure::ends_in_order {14.3e9 14.9e9 15.0e9} {14.7e9 14.5e9 15.4e9}
} -returnCodes error -result {ends_in_order: code 1 runs at 14.5e9 at the upper end of the window, not above 14.9e9 at the lower end}

test ends-3 {a flat band fails} -body {
    measure::ends_in_order {14.3e9} {14.3e9}
} -returnCodes error -match glob -result {ends_in_order: code 0 runs at *}

test ends-4 {a missing end fails} -body {
    measure::ends_in_order {14.3e9 14.5e9} {14.7e9}
} -returnCodes error -result {ends_in_order: 2 lower ends but 1 upper ends}

test ends-5 {a garbled end fails} -body {
    measure::ends_in_order {14.3e9 nan} {14.7e9 14.9e9}
} -returnCodes error -result {ends_in_order lower ends: 'nan' is not a finite number}

# band overlap
test overlap-1 {the smaller pair last} -body {
    measure::overlap_pct {14.40e9 14.58e9 14.80e9} {15.00e9 15.20e9 15.40e9}
} -match near -result {64.516 abs 1e-3}

test overlap-2 {the smaller pair first} -body {
    measure::overlap_pct {14.40e9 14.62e9 14.80e9} {15.00e9 15.20e9 15.40e9}
} -match near -result {63.333 abs 1e-3}

test overlap-3 {a gap between bands is negative} -body {
    measure::overlap_pct {14.4e9 15.1e9} {15.0e9 15.7e9}
} -match near -result {-16.667 abs 1e-3}

test overlap-4 {a falling low edge is not monotonic} -body {
    measure::overlap_pct {14.4e9 14.6e9 14.5e9} {15.0e9 15.2e9 15.4e9}
} -result -100.0

test overlap-5 {a falling high edge is not monotonic} -body {
    measure::overlap_pct {14.4e9 14.6e9 14.8e9} {15.0e9 15.3e9 15.25e9}
} -result -100.0

test overlap-9 {600 MHz bands stepped 700 MHz downward fail, where the bare formula gives 217 %} -body {
    measure::overlap_pct {16.0e9 15.3e9 14.6e9} {16.6e9 15.9e9 15.2e9}
} -result -100.0

test overlap-10 {a code 100 MHz below its lower neighbour fails, where the bare formula gives 117 %} -body {
    measure::overlap_pct {14.4e9 14.58e9 14.48e9 14.76e9} {15.0e9 15.18e9 15.08e9 15.36e9}
} -result -100.0

test overlap-6 {a single code fails} -body {
    measure::overlap_pct {14.4e9} {15.0e9}
} -returnCodes error -result {overlap_pct: at least 2 codes are needed}

test overlap-7 {lists of unequal length fail} -body {
    measure::overlap_pct {14.4e9 14.6e9} {15.0e9}
} -returnCodes error -result {overlap_pct: 2 low edges but 1 high edges}

test overlap-8 {a band with its edges swapped fails} -body {
    measure::overlap_pct {15.0e9 15.2e9} {14.4e9 15.6e9}
} -returnCodes error -match glob -result {overlap_pct: code 0 has its high edge*}

# Fourier component
test tone-1 {the carrier of the 16 GHz sine} -body {
    set t0 [lindex $sine_t 10]
    measure::tone $sine_t $sine_v 16e9 $t0 [expr {$t0 + 16 / 16e9}]
} -match near -result {0.3 rel 1e-2}

test tone-2 {half the carrier frequency holds nothing} -body {
    set t0 [lindex $sine_t 10]
    measure::tone $sine_t $sine_v 8e9 $t0 [expr {$t0 + 16 / 16e9}]
} -match near -result {0 abs 3e-3}

test tone-3 {a small third harmonic beside a large fundamental} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        set t [expr {$i * 2e-12 + 0.6e-12 * sin($i)}]
        lappend times $t
        lappend values [expr {0.6 + 0.3 * sin(2 * $pi * 500e6 * $t) + 0.01 * cos(2 * $pi * 1.5e9 * $t)}]
    }
    list [measure::tone $times $values 1.5e9 1e-9 7e-9] [measure::tone $times $values 500e6 1e-9 7e-9]
} -match near -result {0.01 rel 2e-2 0.3 rel 1e-2}

test tone-4 {a window shorter than a period fails} -body {
    measure::tone $sine_t $sine_v 500e6 0 1e-9
} -returnCodes error -match glob -result {tone: window * holds less than one period of 500e6 Hz}

test tone-5 {a window beyond the waveform fails} -body {
    measure::tone $sine_t $sine_v 16e9 1e-9 2e-9
} -returnCodes error -match glob -result {tone: window * lies outside the waveform*}

# FM sideband
test spur-1 {1 mV on 2 GHz/V at a 500 MHz reference, halved} -body {
    measure::spur_dbc 1e-3 2e9 500e6 2
} -match near -result {-60.0 abs 1e-9}

test spur-2 {no division raises the sideband 6 dB} -body {
    measure::spur_dbc 1e-3 2e9 500e6 1
} -match near -result {-53.979 abs 1e-3}

test spur-3 {twice the ripple raises the sideband 6 dB} -body {
    measure::spur_dbc 2e-3 2e9 500e6 2
} -match near -result {-53.979 abs 1e-3}

test spur-4 {a negative Kvco gives the same sideband} -body {
    measure::spur_dbc 1e-3 -2e9 500e6 2
} -match near -result {-60.0 abs 1e-9}

test spur-5 {zero ripple fails} -body {
    measure::spur_dbc 0 2e9 500e6 2
} -returnCodes error -match glob -result {spur_dbc: zero ripple*}

test spur-6 {a zero reference fails} -body {
    measure::spur_dbc 1e-3 2e9 0 2
} -returnCodes error -match glob -result {spur_dbc: reference 0*}

# worst of a list
test worst-1 {smallest first} -body {
    list [measure::worst {2.5 3.1 4.0} min] [measure::worst {2.5 3.1 4.0} max]
} -result {2.5 4.0}

test worst-2 {smallest last} -body {
    list [measure::worst {4.0 3.1 2.5} min] [measure::worst {4.0 3.1 2.5} max]
} -result {2.5 4.0}

test worst-3 {divider range over the chosen code and its neighbours} -body {
    set fin_min {13.2e9 12.8e9 13.4e9}
    set fin_max {19.6e9 19.9e9 19.1e9}
    list [measure::worst $fin_min max] [measure::worst $fin_max min] \
        [measure::worst [lreverse $fin_min] max] [measure::worst [lreverse $fin_max] min]
} -result {13.4e9 19.1e9 13.4e9 19.1e9}

test worst-4 {negative values} -body {
    measure::worst {-1 -3 2} min
} -result -3

test worst-5 {an empty list fails} -body {
    measure::worst {} min
} -returnCodes error -result {worst: no values}

test worst-6 {a non-number fails} -body {
    measure::worst {1.0 x2 3.0} max
} -returnCodes error -result {worst: 'x2' is not a finite number}

test worst-7 {an unknown mode fails} -body {
    measure::worst {1.0 2.0} mean
} -returnCodes error -result {worst: mode must be min or max, not 'mean'}

# loop phase error, feedback less reference
test errors-1 {feedback lagging by 100 ps is positive} -body {
    set ref {0 2e-9 4e-9 6e-9}
    set fb {1.0e-10 2.1e-9 4.1e-9 6.1e-9}
    lmap error [measure::phase_errors $ref $fb] {format %.1f [expr {$error * 1e12}]}
} -result {100.0 100.0 100.0 100.0}

test errors-2 {feedback leading is negative} -body {
    set ref {0 2e-9 4e-9}
    set fb {-5e-11 1.95e-9 3.95e-9}
    lmap error [measure::phase_errors $ref $fb] {format %.1f [expr {$error * 1e12}]}
} -result {-50.0 -50.0 -50.0}

test errors-3 {a missing feedback edge leaves its cycle empty} -body {
    set ref {0 2e-9 4e-9 6e-9}
    set fb {1e-11 4.01e-9 6.01e-9}
    lmap error [measure::phase_errors $ref $fb] {expr {$error eq "" ? "none" : "edge"}}
} -result {edge none edge edge}

test errors-4 {extra feedback edges far from the reference are passed over} -body {
    set ref {2e-9 4e-9 6e-9}
    set fb {0.5e-9 2.002e-9 4.002e-9 6.002e-9}
    lmap error [measure::phase_errors $ref $fb] {format %.1f [expr {$error * 1e12}]}
} -result {2.0 2.0 2.0}

test lock-1 {the largest magnitude is taken when it is negative and last} -body {
    set result [measure::lock_settle {90e-12 1e-12 3e-12 -4e-12} 3]
    list [format %.1f [expr {[dict get $result lock] * 1e12}]] [format %.1f [expr {[dict get $result settle] * 1e12}]]
} -result {4.0 7.0}

test lock-2 {the largest magnitude is taken when it is positive and first} -body {
    set result [measure::lock_settle {-90e-12 5e-12 -3e-12 1e-12} 3]
    list [format %.1f [expr {[dict get $result lock] * 1e12}]] [format %.1f [expr {[dict get $result settle] * 1e12}]]
} -result {5.0 8.0}

test lock-3 {a late cycle with no feedback edge fails} -body {
    measure::lock_settle {1e-12 {} 2e-12} 2
} -returnCodes error -result {lock_settle: the last 2 cycles do not all have a phase error}

test lock-4 {too few cycles fail} -body {
    measure::lock_settle {1e-12 2e-12} 3
} -returnCodes error -result {lock_settle: the last 3 cycles do not all have a phase error}

test errors-5 {one reference edge fails} -body {
    measure::phase_errors {1e-9} {1e-9}
} -returnCodes error -result {phase_errors: 1 reference edges, 2 needed}

test errors-6 {a non-number fails} -body {
    measure::phase_errors {0 2e-9} {x 2e-9}
} -returnCodes error -result {phase_errors feedback: 'x' is not a finite number}

# ngspice logs
test failure-1 {an error line voids the run} -body {
    sim::failure "Circuit: deck\nError: no such vector v(fb)\nDone"
} -result {Error: no such vector v(fb)}

test failure-2 {a step failure voids the run} -body {
    sim::failure "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-09}

test failure-3 {a clean log passes} -body {
    sim::failure "Circuit: deck\nNo. of Data Rows : 2001\nErrors in the tolerance: none"
} -result {}

test failure-4 {a word that only starts with Error is not an error} -body {
    sim::failure "ErrorTolerance = 1e-3"
} -result {}

# lock point on a tuning curve
test crossing-1 {a rising curve meets its level between the second and third points} -body {
    measure::level_crossing {1.0 1.2 1.4 1.6} {15.8e9 15.9e9 16.1e9 16.4e9} 16.0e9
} -match near -result {1.3 abs 1e-9}

test crossing-2 {a falling curve meets its level} -body {
    measure::level_crossing {0 1 2} {10.0 6.0 2.0} 4.0
} -match near -result {1.5 abs 1e-12}

test crossing-3 {a curve that never reaches the level fails} -body {
    measure::level_crossing {1.0 1.2} {15.0e9 15.5e9} 16.0e9
} -returnCodes error -result {level_crossing: the curve never reaches 16.0e9}

test crossing-4 {points out of order fail} -body {
    measure::level_crossing {1.2 1.0} {15.0e9 17.0e9} 16.0e9
} -returnCodes error -result {level_crossing: x does not rise from 1.2 to 1.0}

test curve-1 {inside the curve} -body {
    measure::curve_at {1.0 1.2 1.4} {15.8e9 15.9e9 16.1e9} 1.3
} -match near -result {16.0e9 rel 1e-12}

test curve-2 {past the upper end the last segment goes on} -body {
    measure::curve_at {1.0 1.2 1.4} {15.8e9 15.9e9 16.1e9} 1.5
} -match near -result {16.2e9 rel 1e-12}

test curve-3 {below the lower end the first segment goes on} -body {
    measure::curve_at {1.0 1.2 1.4} {15.8e9 15.9e9 16.1e9} 0.8
} -match near -result {15.7e9 rel 1e-12}

test curve-4 {a garbled point fails} -body {
    measure::curve_at {1.0 x} {15.8e9 15.9e9} 1.1
} -returnCodes error -result {curve_at times: 'x' is not a finite number}

# filter of 9 kOhm, 17.7 pF and 1.1 pF
test filter-1 {long after a charge it sits on both capacitors} -body {
    measure::filter_response {0} {30e-15} 9e3 17.7e-12 1.1e-12 -1e-9 1e-6
} -match near -result {1.5957e-3 rel 1e-3}

test filter-2 {right after a charge it sits on C2 alone} -body {
    measure::filter_response {0} {30e-15} 9e3 17.7e-12 1.1e-12 -1e-9 0
} -match near -result {27.27e-3 rel 1e-3}

test filter-3 {a negative charge lowers the voltage} -body {
    measure::filter_response {0} {-30e-15} 9e3 17.7e-12 1.1e-12 -1e-9 1e-6
} -match near -result {-1.5957e-3 rel 1e-3}

test filter-4 {a charge after the window counts nothing} -body {
    measure::filter_response {5e-9} {30e-15} 9e3 17.7e-12 1.1e-12 0 4e-9
} -result 0.0

test filter-5 {three charges, one time constant after the first} -body {
    set tau [expr {9e3 * 17.7e-12 * 1.1e-12 / 18.8e-12}]
    measure::filter_response [list 0 [expr {$tau / 2}] $tau] {30e-15 30e-15 30e-15} 9e3 17.7e-12 1.1e-12 -1e-9 $tau
} -match near -result {55.48e-3 rel 1e-3}

test filter-6 {times and charges of unequal length fail} -body {
    measure::filter_response {0 1e-9} {30e-15} 9e3 17.7e-12 1.1e-12 0 1e-9
} -returnCodes error -result {filter_response: 2 times but 1 charges}

# the model's prediction of the settling run
test prediction-1 {a table is read in cycle order} -body {
    measure::read_prediction [file join $cases model_step.csv]
} -result {1.0e-10 6.0e-11 3.0e-11 2.0e-11}

test prediction-2 {a missing table fails} -body {
    measure::read_prediction [file join $cases no_such_model.csv]
} -returnCodes error -match glob -result {read_prediction: *no_such_model.csv is missing}

test prediction-3 {a skipped cycle fails} -body {
    measure::read_prediction [file join $cases model_skipped.csv]
} -returnCodes error -match glob -result {read_prediction: *model_skipped.csv line 4 has cycle '3' where 2 comes next}

test prediction-4 {a wrong header fails} -body {
    measure::read_prediction [file join $cases ramp.txt]
} -returnCodes error -match glob -result {read_prediction: *ramp.txt does not begin with the header cycle,phase_error_s}

test prediction-5 {a garbled value fails} -body {
    measure::read_prediction [file join $cases model_garbled.csv]
} -returnCodes error -match glob -result {read_prediction * line 3: 'nan' is not a finite number}

test agreement-1 {the largest difference is taken when it comes first} -body {
    measure::model_error_pct {100e-12 50e-12 20e-12 30e-12} {80e-12 45e-12 25e-12 30e-12}
} -match near -result {20.0 abs 1e-9}

test agreement-2 {the largest difference is taken when it comes last} -body {
    measure::model_error_pct {100e-12 50e-12 20e-12 30e-12} {95e-12 45e-12 25e-12 15e-12}
} -match near -result {15.0 abs 1e-9}

test agreement-3 {a negative initial error gives the same share} -body {
    measure::model_error_pct {-100e-12 -50e-12} {-100e-12 -40e-12}
} -match near -result {10.0 abs 1e-9}

test agreement-4 {a model that swaps the sign misses by twice the step} -body {
    measure::model_error_pct {100e-12 50e-12} {-100e-12 -50e-12}
} -match near -result {200.0 abs 1e-9}

test agreement-5 {runs of unequal length fail} -body {
    measure::model_error_pct {100e-12 50e-12 20e-12} {100e-12 50e-12}
} -returnCodes error -result {model_error_pct: 3 measured cycles but 2 predicted}

test agreement-6 {a cycle with no measured error fails} -body {
    measure::model_error_pct {100e-12 {} 20e-12} {100e-12 50e-12 20e-12}
} -returnCodes error -result {model_error_pct measured: '' is not a finite number}

# windows of a waveform
test between-1 {the samples inside the window, both ends included} -body {
    measure::between {0 1 2 3 4} {10 11 12 13 14} 1 3
} -result {{1 2 3} {11 12 13}}

test between-2 {skews over the two halves give the drift of a Q that lags 92 then 96 degrees} -body {
    set period 125e-12
    lassign [delays_wave {0 0 0 0 0 0 0 0} $period] ti vi
    lassign [delays_wave {92 92 92 92 96 96 96 96} $period] tq vq
    set middle [expr {3.5 * $period}]
    set skews {}
    foreach from [list [expr {-$period / 2}] $middle] to [list $middle [expr {8 * $period}]] {
        lassign [measure::between $ti $vi $from $to] times_i values_i
        lassign [measure::between $tq $vq $from $to] times_q values_q
        lappend skews [measure::skew_deg $times_i $values_i $times_q $values_q]
    }
    list {*}$skews [expr {[lindex $skews 1] - [lindex $skews 0]}]
} -match near -result {2.0 abs 1e-6 6.0 abs 1e-6 4.0 abs 1e-6}

test between-3 {a window holding fewer than two samples fails} -body {
    measure::between {0 1 2 3 4} {10 11 12 13 14} 2.5 2.9
} -returnCodes error -result {between: fewer than 2 samples from 2.5 to 2.9}

test between-4 {a garbled time fails} -body {
    measure::between {0 x 2} {10 11 12} 0 2
} -returnCodes error -result {between times: 'x' is not a finite number}

# pump on-time
test widths-1 {two pulses of 160 and 310 ps} -body {
    set times {0 1e-9 1.01e-9 1.16e-9 1.17e-9 3e-9 3.01e-9 3.31e-9 3.32e-9 4e-9}
    set values {0 0 3.3 3.3 0 0 3.3 3.3 0 0}
    lmap width [measure::pulse_widths $times $values 1.65] {format %.1f [expr {$width * 1e12}]}
} -result {160.0 310.0}

test widths-2 {a pulse high at the start and one cut at the end count nothing} -body {
    set times {0 0.1e-9 0.11e-9 1e-9 1.01e-9 1.21e-9 1.22e-9 2e-9 2.01e-9 2.5e-9}
    set values {3.3 3.3 0 0 3.3 3.3 0 0 3.3 3.3}
    lmap width [measure::pulse_widths $times $values 1.65] {format %.1f [expr {$width * 1e12}]}
} -result {210.0}

test widths-3 {a level never crossed fails} -body {
    measure::pulse_widths {0 1e-9} {0 0.5} 1.65
} -returnCodes error -result {pulse_widths: no pulse rises through 1.65 and falls again}

cleanupTests
