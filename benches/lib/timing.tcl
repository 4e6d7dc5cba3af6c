namespace eval timing {}

proc timing::index_of {times when what} {
    measure::numbers $what [list $when]
    set index [lsearch -sorted -real -bisect $times $when]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "$what: $when lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    return $index
}

proc timing::value_at {times values when} {
    measure::waveform value_at $times $values
    set index [index_of $times $when value_at]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0) : $v1}]
}

proc timing::slope_at {times values when} {
    measure::waveform slope_at $times $values
    set index [index_of $times $when slope_at]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    if {$t1 <= $t0} {
        error "slope_at: the waveform does not advance at $when"
    }
    return [expr {([lindex $values $index+1] - [lindex $values $index]) / ($t1 - $t0)}]
}

# last crossing in either direction at or before a time
proc timing::crossing_before {times values level when} {
    set found ""
    foreach edge {rise fall} {
        foreach t [measure::crossings $times $values $level $edge] {
            if {$t <= $when && ($found eq "" || $t > $found)} {
                set found $t
            }
        }
    }
    if {$found eq ""} {
        error "crossing_before: no crossing of $level at or before $when"
    }
    return $found
}

# first rising crossing at or after a time, and the time to the falling crossing after it
proc timing::pulse_width {times values level from} {
    set rise ""
    foreach t [measure::crossings $times $values $level rise] {
        if {$t >= $from} {
            set rise $t
            break
        }
    }
    if {$rise eq ""} {
        error "pulse_width: no rising crossing of $level after $from"
    }
    foreach t [measure::crossings $times $values $level fall] {
        if {$t > $rise} {
            return [list $rise [expr {$t - $rise}]]
        }
    }
    error "pulse_width: no falling crossing of $level after $rise"
}

# trapezoidal integral between two times, with the end segments cut by interpolation
proc timing::integral {times values from to} {
    measure::waveform integral $times $values
    measure::numbers integral [list $from $to]
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "integral: $from to $to does not lie within the waveform"
    }
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} continue
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + ($va + $vb) * ($b - $a) / 2.0}]
    }
    return $sum
}

# least-squares line, as {slope intercept}
proc timing::line_fit {xs ys} {
    measure::numbers line_fit $xs
    measure::numbers line_fit $ys
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} {
        error "line_fit: [llength $xs] x values and [llength $ys] y values, 2 or more pairs needed"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "line_fit: every x value is the same"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}
