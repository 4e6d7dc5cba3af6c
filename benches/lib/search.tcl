namespace eval search {
    # windows in clk cycles
    variable trim_step_window 64
    variable trim_final_window 128
    variable band_step_window 128
    variable band_final_window 256

    # accepted distance of the kept count from its window
    variable trim_tolerance 8
    variable band_tolerance 4

    variable trim_bits 6
    variable band_bits 4
}

proc search::count {f fref window} {
    foreach value [list $f $fref $window] {
        if {![string is double -strict $value]
                || [catch {expr {abs(double($value)) < 1e300}} finite] || !$finite} {
            error "count: '$value' is not a finite number"
        }
    }
    if {$fref <= 0} {
        error "count: reference frequency must be positive, not $fref"
    }
    if {$f <= 0} {
        return 0
    }
    return [expr {int(floor($window * $f / (32.0 * $fref)))}]
}

# Only a count above the window is too fast. Under mismatch a working divider can count far
# below W at mid codes, and the feedback chain divides every fso the DAC reaches, so a low
# count always means a slow divider.
proc search::trim_too_fast {count window} {
    expr {$count > $window}
}

proc search::band_too_fast {count window} {
    expr {$count > $window}
}

# fso or the oscillator frequency of a code, measured once and reused for every window
proc search::frequency {measure_cmd code cache_name} {
    upvar 1 $cache_name cache
    if {![dict exists $cache $code]} {
        if {[catch {{*}$measure_cmd $code} f]} {
            error "measuring code $code failed: $f"
        }
        if {![string is double -strict $f]} {
            error "measuring code $code returned '$f', not a frequency"
        }
        dict set cache $code $f
    }
    return [dict get $cache $code]
}

proc search::run {measure_cmd fref bits step_window final_window tolerance too_fast with_neighbour} {
    set cache {}
    set steps {}

    # binary search from the top bit
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set n [count [frequency $measure_cmd $trial cache] $fref $step_window]
        lappend steps $trial $n
        if {![$too_fast $n $step_window]} {
            set code $trial
        }
    }

    # chosen code, and for the bank its neighbour towards the target
    set chosen_count [count [frequency $measure_cmd $code cache] $fref $final_window]
    lappend steps $code $chosen_count
    set kept $code
    set kept_count $chosen_count
    if {!$with_neighbour} {
        set neighbour $code
    } elseif {[$too_fast $chosen_count $final_window]} {
        set neighbour [expr {$code - 1}]
    } elseif {$chosen_count < $final_window} {
        set neighbour [expr {$code + 1}]
    } else {
        set neighbour $code
    }
    set neighbour [expr {min(max($neighbour, 0), (1 << $bits) - 1)}]
    if {$neighbour != $code} {
        set n [count [frequency $measure_cmd $neighbour cache] $fref $final_window]
        lappend steps $neighbour $n
        if {abs($n - $final_window) < abs($chosen_count - $final_window)} {
            set kept $neighbour
            set kept_count $n
        }
    }

    set ok [expr {abs($kept_count - $final_window) <= $tolerance}]
    return [dict create code $kept count $kept_count ok $ok steps $steps]
}

proc search::trim {measure_cmd fref} {
    variable trim_bits
    variable trim_step_window
    variable trim_final_window
    variable trim_tolerance
    return [run $measure_cmd $fref $trim_bits $trim_step_window $trim_final_window \
        $trim_tolerance search::trim_too_fast 0]
}

proc search::band {measure_cmd fref} {
    variable band_bits
    variable band_step_window
    variable band_final_window
    variable band_tolerance
    return [run $measure_cmd $fref $band_bits $band_step_window $band_final_window \
        $band_tolerance search::band_too_fast 1]
}
