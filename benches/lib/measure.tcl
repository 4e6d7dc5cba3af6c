namespace eval measure {}

# NaN and Inf pass "string is double", so finiteness is checked as well
proc measure::numbers {what list} {
    foreach item $list {
        if {![string is double -strict $item]
                || [catch {expr {abs(double($item)) < 1e300}} finite] || !$finite} {
            error "$what: '$item' is not a finite number"
        }
    }
}

proc measure::waveform {what times values} {
    if {[llength $times] != [llength $values]} {
        error "$what: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$what: the waveform holds fewer than 2 points"
    }
    numbers "$what times" $times
    numbers "$what values" $values
}

proc measure::crossings {times values level edge} {
    waveform crossings $times $values
    numbers "crossings level" [list $level]
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, not '$edge'"
    }

    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / double($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc measure::frequency {times values level {skip 0}} {
    set edges [lrange [crossings $times $values $level rise] $skip end]
    set count [llength $edges]
    if {$count < 3} {
        error "frequency: $count rising crossings of $level after skipping $skip, 3 needed"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "frequency: rising crossings do not advance in time"
    }
    return [expr {($count - 1) / $span}]
}

# Q is taken at its first rising crossing at or after each rising crossing of I, so a
# leading Q shows as a delay near 270 degrees and an error near 180.
proc measure::phase_error_deg {ti vi tq vq {skip 0}} {
    set edges_i [lrange [crossings $ti $vi 0 rise] $skip end]
    set edges_q [crossings $tq $vq 0 rise]

    set worst {}
    set j 0
    set count_q [llength $edges_q]
    for {set k 0} {$k < [llength $edges_i] - 1} {incr k} {
        set start [lindex $edges_i $k]
        set period [expr {[lindex $edges_i $k+1] - $start}]
        while {$j < $count_q && [lindex $edges_q $j] < $start} {
            incr j
        }
        if {$j >= $count_q} break
        set delay [expr {[lindex $edges_q $j] - $start}]
        set deviation [expr {abs($delay / $period * 360.0 - 90.0)}]
        if {$worst eq "" || $deviation > $worst} {
            set worst $deviation
        }
    }
    if {$worst eq ""} {
        error "phase_error_deg: no I cycle after skipping $skip with a Q crossing in it"
    }
    return $worst
}

proc measure::overlap_pct {flow_list fhigh_list} {
    numbers "overlap_pct low edges" $flow_list
    numbers "overlap_pct high edges" $fhigh_list
    if {[llength $flow_list] != [llength $fhigh_list]} {
        error "overlap_pct: [llength $flow_list] low edges but [llength $fhigh_list] high edges"
    }
    if {[llength $flow_list] < 2} {
        error "overlap_pct: at least 2 codes are needed"
    }

    set worst {}
    for {set b 0} {$b < [llength $flow_list] - 1} {incr b} {
        set low [lindex $flow_list $b]
        set high [lindex $fhigh_list $b]
        set next_low [lindex $flow_list $b+1]
        set next_high [lindex $fhigh_list $b+1]
        if {$high <= $low} {
            error "overlap_pct: code $b has its high edge $high at or below its low edge $low"
        }
        if {$next_low <= $low || $next_high <= $high} {
            set overlap -100.0
        } else {
            set overlap [expr {($high - $next_low) / double($high - $low) * 100.0}]
        }
        if {$worst eq "" || $overlap < $worst} {
            set worst $overlap
        }
    }
    return $worst
}

# The window is resampled uniformly with at least 32 points a period, and the Fourier sum
# is exact only when the window holds a whole number of periods.
proc measure::tone {times values freq t0 t1} {
    waveform tone $times $values
    numbers "tone frequency and window" [list $freq $t0 $t1]
    if {$freq <= 0} {
        error "tone: frequency must be positive, not $freq"
    }
    set periods [expr {($t1 - $t0) * $freq}]
    if {$periods < 1.0} {
        error "tone: window $t0 to $t1 holds less than one period of $freq Hz"
    }
    set slack [expr {1e-9 * ($t1 - $t0)}]
    if {$t0 < [lindex $times 0] - $slack || $t1 > [lindex $times end] + $slack} {
        error "tone: window $t0 to $t1 lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }

    set inside 0
    foreach t $times {
        if {$t >= $t0 && $t <= $t1} {
            incr inside
        }
    }
    set points [expr {max($inside, 32 * int(ceil($periods)), 64)}]
    set step [expr {($t1 - $t0) / $points}]
    set omega [expr {2.0 * acos(-1) * $freq}]

    set last [expr {[llength $times] - 1}]
    set i 0
    set real 0.0
    set imag 0.0
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {$t0 + $k * $step}]
        while {$i < $last - 1 && [lindex $times $i+1] <= $t} {
            incr i
        }
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        set va [lindex $values $i]
        set vb [lindex $values $i+1]
        if {$tb > $ta} {
            set v [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        } else {
            set v $vb
        }
        set phase [expr {$omega * ($t - $t0)}]
        set real [expr {$real + $v * cos($phase)}]
        set imag [expr {$imag - $v * sin($phase)}]
    }
    return [expr {2.0 * hypot($real, $imag) / $points}]
}

proc measure::spur_dbc {ripple_v kvco_hz_per_v fref_hz divide} {
    numbers spur_dbc [list $ripple_v $kvco_hz_per_v $fref_hz $divide]
    if {$fref_hz <= 0 || $divide <= 0} {
        error "spur_dbc: reference $fref_hz and division $divide must be positive"
    }
    set deviation [expr {abs($kvco_hz_per_v * $ripple_v)}]
    if {$deviation == 0} {
        error "spur_dbc: zero ripple or Kvco gives no sideband to express in dBc"
    }
    return [expr {20.0 * log10($deviation / (2.0 * $fref_hz * $divide))}]
}

proc measure::worst {values mode} {
    if {$mode ni {min max}} {
        error "worst: mode must be min or max, not '$mode'"
    }
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    numbers worst $values
    return [tcl::mathfunc::$mode {*}$values]
}

# largest magnitude and peak-to-peak of the last count phase errors, as a dict lock settle
proc measure::lock_settle {errors count} {
    set last [lrange $errors end-[expr {$count - 1}] end]
    if {[llength $last] < $count || "" in $last} {
        error "lock_settle: the last $count cycles do not all have a phase error"
    }
    numbers lock_settle $last
    set magnitudes [lmap error $last {expr {abs($error)}}]
    return [dict create lock [worst $magnitudes max] settle [expr {[worst $last max] - [worst $last min]}]]
}

# feedback edge time less reference edge time, one entry a reference edge, empty where no
# feedback edge lies within half a reference period
proc measure::phase_errors {ref_edges fb_edges} {
    numbers "phase_errors reference" $ref_edges
    numbers "phase_errors feedback" $fb_edges
    if {[llength $ref_edges] < 2} {
        error "phase_errors: [llength $ref_edges] reference edges, 2 needed"
    }
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]
    if {$period <= 0} {
        error "phase_errors: reference edges do not advance in time"
    }

    set errors {}
    set index 0
    set count [llength $fb_edges]
    foreach edge $ref_edges {
        while {$index < $count && [lindex $fb_edges $index] < $edge - $period / 2.0} {
            incr index
        }
        if {$index < $count && [lindex $fb_edges $index] <= $edge + $period / 2.0} {
            lappend errors [expr {[lindex $fb_edges $index] - $edge}]
        } else {
            lappend errors ""
        }
    }
    return $errors
}
