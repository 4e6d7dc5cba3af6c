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

# frequency from the crossings within a window and from those in each half of it, as
# {whole early late}
proc measure::window_frequency {edges from to} {
    numbers "window_frequency crossings" $edges
    numbers "window_frequency window" [list $from $to]
    if {$to <= $from} {
        error "window_frequency: the window ends at $to, not after its start at $from"
    }
    set middle [expr {($from + $to) / 2.0}]
    set result {}
    foreach {start stop} [list $from $to $from $middle $middle $to] {
        set inside {}
        foreach edge $edges {
            if {$edge >= $start && $edge <= $stop} {
                lappend inside $edge
            }
        }
        set count [llength $inside]
        if {$count < 3} {
            error "window_frequency: $count crossings from $start to $stop, 3 needed"
        }
        set span [expr {[lindex $inside end] - [lindex $inside 0]}]
        if {$span <= 0} {
            error "window_frequency: crossings do not advance in time"
        }
        set f [expr {($count - 1) / $span}]
        if {([lindex $inside 0] - $start) * $f > 1.5 || ($stop - [lindex $inside end]) * $f > 1.5} {
            error "window_frequency: the crossings from $start to $stop leave a gap of more than 1.5 periods at an end"
        }
        lappend result $f
    }
    return $result
}

# Signed deviation of each I-to-Q delay from 90 degrees, positive when Q lags, on the rising or
# falling crossings of both. Q is taken at its first crossing at or after each crossing of I, so a
# leading Q shows as a delay near 270 degrees and a deviation near 180.
proc measure::quadrature_deviations {ti vi tq vq edge skip} {
    set edges_i [lrange [crossings $ti $vi 0 $edge] $skip end]
    set edges_q [crossings $tq $vq 0 $edge]

    set deviations {}
    set j 0
    set count_q [llength $edges_q]
    for {set k 0} {$k < [llength $edges_i] - 1} {incr k} {
        set start [lindex $edges_i $k]
        set period [expr {[lindex $edges_i $k+1] - $start}]
        while {$j < $count_q && [lindex $edges_q $j] < $start} {
            incr j
        }
        if {$j >= $count_q} break
        lappend deviations [expr {([lindex $edges_q $j] - $start) / $period * 360.0 - 90.0}]
    }
    return $deviations
}

# samples from FROM to TO, both included, as {times values}
proc measure::between {times values from to} {
    waveform between $times $values
    numbers "between window" [list $from $to]
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    if {[llength $kept_times] < 2} {
        error "between: fewer than 2 samples from $from to $to"
    }
    return [list $kept_times $kept_values]
}

# worst deviation on the rising crossings
proc measure::phase_error_deg {ti vi tq vq {skip 0}} {
    set deviations [quadrature_deviations $ti $vi $tq $vq rise $skip]
    if {[llength $deviations] == 0} {
        error "phase_error_deg: no I cycle after skipping $skip with a Q crossing in it"
    }
    return [tcl::mathfunc::max {*}[lmap deviation $deviations {expr {abs($deviation)}}]]
}

# mean signed deviation on the rising or falling crossings
proc measure::skew_deg {ti vi tq vq {edge rise}} {
    set deviations [quadrature_deviations $ti $vi $tq $vq $edge 0]
    if {[llength $deviations] == 0} {
        error "skew_deg: no I cycle with a Q crossing in it"
    }
    return [expr {[tcl::mathop::+ {*}$deviations] / [llength $deviations]}]
}

# A band's lowest and highest frequencies are those at the ends of the tuning window only while
# it tunes upward, so each band's frequency at the upper end must lie above that at the lower.
proc measure::ends_in_order {lower_ends upper_ends} {
    numbers "ends_in_order lower ends" $lower_ends
    numbers "ends_in_order upper ends" $upper_ends
    if {[llength $lower_ends] != [llength $upper_ends] || [llength $lower_ends] == 0} {
        error "ends_in_order: [llength $lower_ends] lower ends but [llength $upper_ends] upper ends"
    }
    set code 0
    foreach lower $lower_ends upper $upper_ends {
        if {$upper <= $lower} {
            error "ends_in_order: code $code runs at $upper at the upper end of the window, not above $lower at the lower end"
        }
        incr code
    }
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

# leads whose detector current has the wrong sign or a magnitude under floor; a positive lead (the
# feedback late) must give a positive current into vtune
proc measure::sign_misses {leads currents floor} {
    numbers "sign_misses leads" $leads
    numbers "sign_misses currents" $currents
    numbers "sign_misses floor" [list $floor]
    if {[llength $leads] != [llength $currents] || [llength $leads] == 0} {
        error "sign_misses: [llength $leads] leads but [llength $currents] currents"
    }
    if {$floor <= 0} {
        error "sign_misses: the floor must be positive, not $floor"
    }
    set misses 0
    foreach lead $leads current $currents {
        if {$lead == 0} {
            error "sign_misses: a zero lead has no sign"
        }
        if {($lead > 0 ? $current : -$current) < $floor} {
            incr misses
        }
    }
    return $misses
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

# x where a piecewise-linear curve first reaches level, the points in rising order of x
proc measure::level_crossing {xs ys level} {
    waveform level_crossing $xs $ys
    numbers "level_crossing level" [list $level]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x1 <= $x0} {
            error "level_crossing: x does not rise from $x0 to $x1"
        }
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y1 != $y0} {
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / double($y1 - $y0)}]
        }
    }
    error "level_crossing: the curve never reaches $level"
}

# value of a piecewise-linear curve at x, straight on past either end
proc measure::curve_at {xs ys x} {
    waveform curve_at $xs $ys
    numbers "curve_at x" [list $x]
    set last [expr {[llength $xs] - 2}]
    for {set i 0} {$i < $last && [lindex $xs $i+1] < $x} {incr i} {}
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    if {$x1 <= $x0} {
        error "curve_at: x does not rise from $x0 to $x1"
    }
    set y0 [lindex $ys $i]
    return [expr {$y0 + ([lindex $ys $i+1] - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Voltage change from one time to another on a filter of C2 beside R in series with C1, after
# charges dropped on it at the given times. A charge lifts C2 alone at first and shares into
# C1 with the time constant of R and the two capacitors in series.
proc measure::filter_response {times charges r c1 c2 from to} {
    numbers "filter_response times" $times
    numbers "filter_response charges" $charges
    numbers "filter_response filter and window" [list $r $c1 $c2 $from $to]
    if {[llength $times] != [llength $charges] || [llength $times] == 0} {
        error "filter_response: [llength $times] times but [llength $charges] charges"
    }
    if {$r <= 0 || $c1 <= 0 || $c2 <= 0} {
        error "filter_response: R $r, C1 $c1 and C2 $c2 must be positive"
    }
    set total [expr {$c1 + $c2}]
    set tau [expr {$r * $c1 * $c2 / $total}]
    set change 0.0
    foreach t $times q $charges {
        foreach when [list $to $from] sign {1 -1} {
            if {$when >= $t} {
                set change [expr {$change + $sign * $q * (1.0 / $total
                    + (1.0 / $c2 - 1.0 / $total) * exp(-($when - $t) / $tau))}]
            }
        }
    }
    return $change
}

# phase error a reference cycle from the model's table, header cycle,phase_error_s
proc measure::read_prediction {path} {
    if {![file readable $path]} {
        error "read_prediction: $path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "cycle,phase_error_s"} {
        error "read_prediction: $path does not begin with the header cycle,phase_error_s"
    }
    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 2} {
            error "read_prediction: $path line $number holds [llength $fields] fields, 2 expected"
        }
        lassign $fields cycle error
        if {![string is integer -strict $cycle] || $cycle != [llength $errors]} {
            error "read_prediction: $path line $number has cycle '$cycle' where [llength $errors] comes next"
        }
        numbers "read_prediction $path line $number" [list $error]
        lappend errors $error
    }
    if {[llength $errors] == 0} {
        error "read_prediction: $path holds no cycle"
    }
    return $errors
}

# largest difference between the measured and predicted phase error over the run, in percent
# of the measured initial error
proc measure::model_error_pct {measured predicted} {
    if {[llength $measured] != [llength $predicted]} {
        error "model_error_pct: [llength $measured] measured cycles but [llength $predicted] predicted"
    }
    if {[llength $measured] < 2} {
        error "model_error_pct: at least 2 cycles are needed"
    }
    numbers "model_error_pct measured" $measured
    numbers "model_error_pct predicted" $predicted
    set initial [expr {abs([lindex $measured 0])}]
    if {$initial == 0} {
        error "model_error_pct: the initial error is zero, so no share can be taken of it"
    }
    set differences [lmap m $measured p $predicted {expr {abs($m - $p)}}]
    return [expr {100.0 * [worst $differences max] / $initial}]
}

# time from each rising crossing to the falling crossing after it
proc measure::pulse_widths {times values level} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    set widths {}
    set index 0
    foreach rise $rises {
        while {$index < [llength $falls] && [lindex $falls $index] <= $rise} {
            incr index
        }
        if {$index < [llength $falls]} {
            lappend widths [expr {[lindex $falls $index] - $rise}]
        }
    }
    if {[llength $widths] == 0} {
        error "pulse_widths: no pulse rises through $level and falls again"
    }
    return $widths
}
