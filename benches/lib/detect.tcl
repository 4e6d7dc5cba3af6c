# figures of the lock window and tuning window detectors, read from waveforms
namespace eval detect {}

# pulses of the OR of two logic signals on one time base, as {start end} pairs; a pulse
# still high at either end of the waveform is left out
proc detect::pulses {times a b level} {
    measure::waveform "pulses first" $times $a
    measure::waveform "pulses second" $times $b
    set either [lmap x $a y $b {expr {max($x, $y)}}]
    set rises [measure::crossings $times $either $level rise]
    set falls [measure::crossings $times $either $level fall]

    set found {}
    set index 0
    set count [llength $falls]
    foreach start $rises {
        while {$index < $count && [lindex $falls $index] <= $start} {
            incr index
        }
        if {$index == $count} break
        lappend found [list $start [lindex $falls $index]]
        incr index
    }
    return $found
}

proc detect::widths {pulses} {
    return [lmap pulse $pulses {expr {[lindex $pulse 1] - [lindex $pulse 0]}}]
}

# first rising crossing after t0
proc detect::first_rise {times values level t0} {
    foreach t [measure::crossings $times $values $level rise] {
        if {$t > $t0} {
            return $t
        }
    }
    error "first_rise: no rising crossing of $level after $t0"
}

# index of the pulse that set a flag rising at t_set: the last pulse over before it; the
# pulse before that one must exist, since it gives the other side of the threshold
proc detect::setting_pulse {pulses t_set} {
    measure::numbers setting_pulse [list $t_set]
    set found -1
    set index 0
    foreach pulse $pulses {
        if {[lindex $pulse 1] < $t_set} {
            set found $index
        }
        incr index
    }
    if {$found < 0} {
        error "setting_pulse: the flag rose at $t_set before any pulse ended"
    }
    if {$found == 0} {
        error "setting_pulse: the flag rose after the first pulse, so nothing below the threshold was seen"
    }
    return $found
}

# least and greatest value from t0 to t1
proc detect::extremes {times values t0 t1} {
    measure::waveform extremes $times $values
    set kept {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend kept $v
        }
    }
    if {[llength $kept] == 0} {
        error "extremes: no point from $t0 to $t1"
    }
    return [list [tcl::mathfunc::min {*}$kept] [tcl::mathfunc::max {*}$kept]]
}

# input levels at each switch of a comparator output, as {rising falling} lists, the input
# interpolated at the crossing time
proc detect::switch_points {times input output level} {
    measure::waveform "switch_points input" $times $input
    measure::waveform "switch_points output" $times $output
    set result {}
    foreach edge {rise fall} {
        set levels {}
        foreach t [measure::crossings $times $output $level $edge] {
            set i [lsearch -sorted -real -bisect $times $t]
            set t0 [lindex $times $i]
            set t1 [lindex $times [expr {min($i + 1, [llength $times] - 1)}]]
            set v0 [lindex $input $i]
            set v1 [lindex $input [expr {min($i + 1, [llength $times] - 1)}]]
            if {$t1 > $t0} {
                lappend levels [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            } else {
                lappend levels $v0
            }
        }
        lappend result $levels
    }
    return $result
}

# threshold of one comparator over one ramp up and down: the mean of the input at its single
# rising and single falling switch, so the comparator's delay cancels
proc detect::threshold {times input output level} {
    lassign [switch_points $times $input $output $level] rising falling
    if {[llength $rising] != 1 || [llength $falling] != 1} {
        error "threshold: [llength $rising] rising and [llength $falling] falling switches, one of each expected"
    }
    return [expr {([lindex $rising 0] + [lindex $falling 0]) / 2.0}]
}
