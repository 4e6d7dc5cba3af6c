set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib search.tcl]
source [file join $here lib blocks.tcl]

set fref 500e6
set clk_period [expr {4.0 / $fref}]
set band 8
set step 1.0e-12
set min_steps 50
set unmute_at 1e-9
set stop 17e-9
set window 8e-9
set reference_stop 2e-9
set reference_skip 1.5e-9
set tolerance 0.01

# the band search's wait after unmute, from the logic's package
set handle [open rtl/pll_ctrl_pkg.sv]
set package [read $handle]
close $handle
if {![regexp {localparam\s+int\s+BAND_SETTLE\s*=\s*(\d+)\s*;} $package -> band_settle]} {
    puts stderr "unmute bench: no BAND_SETTLE in rtl/pll_ctrl_pkg.sv"
    exit 1
}
set settle [expr {$band_settle * $clk_period}]

# The mute line steps low at unmute_at and stays high in the calibration runs, whose unmute_at
# lies beyond their end. A 10 uA, 20 ps kick every 0.5 ns from the unmute stands for the tank's
# noise, so the start does not rest on one large kick.
set text [blocks::oscillator_div1_text]
set static "vmutes mutes 0 {vdd*mute}"
if {[string first $static $text] < 0} {
    puts stderr "unmute bench: the oscillator deck has no mute source '$static'"
    exit 1
}
set stepped "vmutes mutes 0 pwl(0 {vdd*mute} {unmute_at} {vdd*mute} {unmute_at+20p} 0)"
set text [string map [list $static $stepped] $text]

set option_sets {"method=trap" "method=trap gmin=1e-11" "method=trap rshunt=1e9"}
set waves [file join [sim::workdir] unmute.txt]
set reference [file join [sim::workdir] reference.txt]
if {[catch {
    set body [join [list \
        ".param code=32 band=8 mute=1 vco_kick=0 div1_kick=0 unmute_at=1 noise_kick=0" \
        $text \
        "inoise tp 0 pulse(0 {noise_kick} {unmute_at} 10p 10p 20p 0.5n)" \
        ".options @options@" \
        ".control" \
        [blocks::calibration_control $fref $blocks::short_counts] \
        "" \
        "* the same band started unmuted from its operating point, as the band search's runs do" \
        "alterparam band = $band" \
        "alterparam mute = 0" \
        "alterparam vco_kick = 200u" \
        "alterparam div1_kick = 0" \
        "reset" \
        "tran $step $reference_stop 0 $step" \
        "let tank = v(tp) - v(tn)" \
        "wrdata $reference tank" \
        "destroy all" \
        "" \
        "* muted at the trimmed code and the first band of the search, the filter as the trim leaves it" \
        "alterparam band = $band" \
        "alterparam mute = 1" \
        "alterparam vco_kick = 0" \
        "alterparam div1_kick = 1m" \
        "alterparam noise_kick = 10u" \
        "alterparam unmute_at = $unmute_at" \
        "reset" \
        "tran $step $stop 0 $step" \
        "let tank = v(tp) - v(tn)" \
        "let div1 = v(ip) - v(in)" \
        "wrdata $waves tank div1" \
        ".endc"] \n]
    lassign [sim::run_options unmute $option_sets $body] - log
    set calibration [blocks::calibration_result $log $fref]
    lassign [sim::wrdata $waves 2] times tank div1
    lassign [sim::wrdata $reference 1] reference_times reference_tank
} message]} {
    puts stderr "unmute bench failed: $message"
    exit 1
}

# steady frequency over the last window from DIV1's output, which must follow the tank
set late [expr {$stop - $window}]
set middle [expr {$stop - $window / 2.0}]
set div1_edges [measure::crossings $times $div1 0.0 rise]
lassign [measure::window_frequency $div1_edges $late $stop] steady early later
set steady [expr {2.0 * $steady}]
set drift [expr {2.0 * ($later - $early)}]
set tank_edges [measure::crossings $times $tank 0.0 rise]
set oscillator [lindex [measure::window_frequency $tank_edges $late $stop] 0]
if {abs($steady / $oscillator - 1.0) > 1e-3} {
    puts stderr [format "unmute bench: DIV1 runs at %.4f GHz of input, the tank at %.4f GHz" \
        [expr {$steady / 1e9}] [expr {$oscillator / 1e9}]]
    exit 1
}

if {1.0 / ($steady * $step) < $min_steps} {
    puts stderr [format "unmute bench: %.4f GHz gives %.1f time steps a cycle, fewer than %d" \
        [expr {$steady / 1e9}] [expr {1.0 / ($steady * $step)}] $min_steps]
    exit 1
}

# the tank's peak in each cycle, as {end of cycle, peak}
proc cycle_peaks {times values edges} {
    set peaks {}
    set index 0
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        set peak -1e9
        while {$index < [llength $times] && [lindex $times $index] <= $edge} {
            if {[lindex $times $index] >= $previous} {
                set peak [expr {max($peak, [lindex $values $index])}]
            }
            incr index
        }
        lappend peaks [list $edge $peak]
    }
    return $peaks
}

proc mean_peak {peaks from to} {
    set kept [lmap item $peaks {expr {[lindex $item 0] > $from && [lindex $item 0] <= $to ? [lindex $item 1] : [continue]}}]
    if {[llength $kept] == 0} {
        error "no tank cycle ends between $from and $to"
    }
    return [expr {[tcl::mathop::+ {*}$kept] / [llength $kept]}]
}

# The steady state must be the one the band search measures: a tank that never starts still shows
# DIV1's kickback at DIV1's free-running rate, steady in frequency and swing. The reference's swing
# still grows at 2 ns, so its peak bounds the tank's from below only, at half.
set peaks [cycle_peaks $times $tank $tank_edges]
set steady_peak [mean_peak $peaks $late $stop]
set reference_edges [measure::crossings $reference_times $reference_tank 0.0 rise]
set reference_frequency [lindex [measure::window_frequency $reference_edges $reference_skip $reference_stop] 0]
set reference_peak [mean_peak [cycle_peaks $reference_times $reference_tank $reference_edges] \
    $reference_skip $reference_stop]
if {abs($steady / $reference_frequency - 1.0) > 2e-3 || $steady_peak < 0.5 * $reference_peak} {
    puts stderr [format "unmute bench: %.4f GHz and a %.0f mV tank peak after the unmute, against %.4f GHz\
        and %.0f mV started unmuted" [expr {$steady / 1e9}] [expr {$steady_peak * 1e3}] \
        [expr {$reference_frequency / 1e9}] [expr {$reference_peak * 1e3}]]
    exit 1
}
set peak_change [expr {[mean_peak $peaks $middle $stop] / [mean_peak $peaks $late $middle] - 1.0}]
if {abs($peak_change) > 0.01} {
    puts stderr [format "unmute bench: the tank's peak still moves by %.1f %% over the last %.0f ns" \
        [expr {$peak_change * 100}] [expr {$window / 2.0 * 1e9}]]
    exit 1
}

# start: the end of the last DIV1 period after the unmute that lies outside the tolerance, or 0
# where DIV1's free-running rate already lies within it
set start 0.0
foreach previous [lrange $div1_edges 0 end-1] edge [lrange $div1_edges 1 end] {
    if {$edge <= $unmute_at} continue
    set frequency [expr {2.0 / ($edge - $previous)}]
    if {abs($frequency / $steady - 1.0) > $tolerance} {
        set start [expr {$edge - $unmute_at}]
    }
}
if {$start + $unmute_at > $late} {
    puts stderr [format "unmute bench: DIV1 still %.0f %% off its final frequency %.1f ns after the unmute" \
        [expr {$tolerance * 100}] [expr {$start * 1e9}]]
    exit 1
}

# the tank's own start: the end of its last cycle after the unmute whose peak lies under 90 % of
# the steady peak, since DIV1 free-runs near its trimmed fso before it follows the tank
set swing_start 0.0
foreach item $peaks {
    lassign $item edge peak
    if {$edge > $unmute_at && $peak < 0.9 * $steady_peak} {
        set swing_start [expr {$edge - $unmute_at}]
    }
}

puts "trim_code = [dict get $calibration trim code]"
puts "band = $band"
puts [format "start_ns = %.2f" [expr {$start * 1e9}]]
puts [format "settle_ns = %.1f" [expr {$settle * 1e9}]]
puts [format "start_share = %.4f" [expr {$start / $settle}]]
puts [format "steady_ghz = %.4f" [expr {$steady / 1e9}]]
puts [format "drift_mhz = %.3f" [expr {$drift / 1e6}]]
puts [format "swing_ns = %.2f" [expr {$swing_start * 1e9}]]
puts [format "tank_peak_mv = %.0f" [expr {$steady_peak * 1e3}]]
puts [format "unmuted_ghz = %.4f" [expr {$reference_frequency / 1e9}]]
puts [format "unmuted_tank_peak_mv = %.0f" [expr {$reference_peak * 1e3}]]
puts [format "# start is the time from unmute to DIV1's last period more than %.0f %% off the steady\
    frequency, read over the last %.0f ns; drift is the change between that window's halves" \
    [expr {$tolerance * 100}] [expr {$window * 1e9}]]
sim::report unmute
