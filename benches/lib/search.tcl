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

    variable runs 0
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
proc search::measured_count {measure_cmd fref cache code window} {
    upvar #0 $cache frequencies
    if {![info exists frequencies($code)]} {
        if {[catch {{*}$measure_cmd $code} f]} {
            error "measuring code $code failed: $f"
        }
        if {![string is double -strict $f]} {
            error "measuring code $code returned '$f', not a frequency"
        }
        set frequencies($code) $f
    }
    return [count $frequencies($code) $fref $window]
}

# counts that the logic read, as a dict of "code window" to count
proc search::recorded_count {counts code window} {
    if {![dict exists $counts [list $code $window]]} {
        error "no count of code $code in a window of $window"
    }
    return [dict get $counts [list $code $window]]
}

# A stopped divider or oscillator counts 0, which reads as too slow, so the search keeps the bit
# and carries on; only a kept count of 0 fails, through the tolerance.
proc search::run {count_cmd bits step_window final_window tolerance too_fast with_neighbour} {
    set steps {}

    # binary search from the top bit
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set n [{*}$count_cmd $trial $step_window]
        lappend steps $trial $n
        if {![$too_fast $n $step_window]} {
            set code $trial
        }
    }

    # chosen code, and for the bank its neighbour towards the target
    set chosen_count [{*}$count_cmd $code $final_window]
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
        set n [{*}$count_cmd $neighbour $final_window]
        lappend steps $neighbour $n
        if {abs($n - $final_window) < abs($chosen_count - $final_window)} {
            set kept $neighbour
            set kept_count $n
        }
    }

    set ok [expr {abs($kept_count - $final_window) <= $tolerance}]
    return [dict create code $kept count $kept_count ok $ok steps $steps]
}

# windows other than the package's come from the logic's window registers
proc search::trim_counts {count_cmd {step_window ""} {final_window ""}} {
    variable trim_bits
    variable trim_step_window
    variable trim_final_window
    variable trim_tolerance
    if {$step_window eq ""} {
        set step_window $trim_step_window
    }
    if {$final_window eq ""} {
        set final_window $trim_final_window
    }
    return [run $count_cmd $trim_bits $step_window $final_window $trim_tolerance \
        search::trim_too_fast 0]
}

proc search::band_counts {count_cmd {step_window ""} {final_window ""}} {
    variable band_bits
    variable band_step_window
    variable band_final_window
    variable band_tolerance
    if {$step_window eq ""} {
        set step_window $band_step_window
    }
    if {$final_window eq ""} {
        set final_window $band_final_window
    }
    return [run $count_cmd $band_bits $step_window $final_window $band_tolerance \
        search::band_too_fast 1]
}

proc search::from_frequencies {kind measure_cmd fref} {
    variable runs
    set cache ::search::frequencies[incr runs]
    try {
        return [${kind}_counts [list search::measured_count $measure_cmd $fref $cache]]
    } finally {
        unset -nocomplain $cache
    }
}

proc search::trim {measure_cmd fref} {
    return [from_frequencies trim $measure_cmd $fref]
}

proc search::band {measure_cmd fref} {
    return [from_frequencies band $measure_cmd $fref]
}

# The logic's search against this procedure on the counts that the logic read, given as code,
# window and count of every window in order, with the step and final windows the logic was set
# to. Returns an empty string when both keep the same code, count and verdict after the same
# steps, or what differs.
proc search::check_logic {kind ok code count step_window final_window readings} {
    if {$kind ni {trim band}} {
        error "check_logic: '$kind' is not trim or band"
    }
    if {[llength $readings] % 3} {
        error "check_logic: readings of $kind are not code, window and count triples"
    }
    set counts {}
    set steps {}
    foreach {trial window n} $readings {
        dict set counts [list $trial $window] $n
        lappend steps $trial $n
    }
    set logic [dict create code $code count $count ok $ok steps $steps]
    set count_cmd [list search::recorded_count $counts]
    if {[catch {${kind}_counts $count_cmd $step_window $final_window} reference]} {
        return "the logic's $kind kept code $code (count $count, ok $ok) after {$steps}, and the\
            procedure on its counts stops: $reference"
    }
    foreach key {code count ok steps} {
        if {[dict get $reference $key] ne [dict get $logic $key]} {
            return "the logic's $kind kept code $code (count $count, ok $ok) after {$steps}, the\
                procedure on its counts keeps [dict get $reference code] (count\
                [dict get $reference count], ok [dict get $reference ok]) after\
                {[dict get $reference steps]}"
        }
    }
    return ""
}
