set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib search.tcl]
source [file join $here lib blocks.tcl]

set fref 500e6
set step 1.25e-12
set run_stop 3.0e-9
set run_skip 2.0e-9

set calibration_settings $blocks::short_counts

# Calibration and the 16 GHz run share one deck, so they share one mismatch sample. A deck of DIV1
# alone draws other values for all 146 of DIV1's mismatched devices (sample 1 at tt), and the muted
# oscillator adds only about 10 % to a trim run, so the trim stays in this deck.
set waves [file join [sim::workdir] waves.txt]
set body [join [list \
    ".param code=32 band=8 mute=1 vco_kick=0 div1_kick=0" \
    "vbuf vcc vccbuf 0" \
    [blocks::oscillator_div1_text vccbuf] \
    ".options @options@" \
    ".control" \
    [blocks::calibration_control $fref $calibration_settings] \
    "" \
    "* 16 GHz run at the kept codes" \
    "reset" \
    "tran $step $run_stop 0 $step" \
    [blocks::frequency_lines "v(inp) - v(inn)" $run_skip fosc] \
    "print fosc" \
    "meas tran buffer_current avg i(vbuf) from=$run_skip to=$run_stop" \
    "print buffer_current" \
    "let input = v(inp) - v(inn)" \
    "meas tran clock_offset avg input from=$run_skip to=$run_stop" \
    "print clock_offset" \
    "let vi = v(bip) - v(bin)" \
    "let vq = v(bqp) - v(bqn)" \
    "let di = v(ip) - v(in)" \
    "let dq = v(qp) - v(qn)" \
    "wrdata $waves vi vq di dq" \
    ".endc"] \n]

# Gmin stepping on this deck fails on small changes of the circuit (at slow it failed at band 12 once
# the oscillator's outputs were coupled), so a run whose operating point fails is rerun with gmin at
# 1e-11 S, 10 pA at a volt, and then with 1 Gohm from every node to ground.
set option_sets {"method=trap" "method=trap gmin=1e-11" "method=trap rshunt=1e9"}

if {[catch {
    lassign [sim::run_options iq $option_sets $body] - log
    set calibration [blocks::calibration_result $log $fref]
} message]} {
    puts stderr "iq bench failed: $message"
    exit 1
}
set trim [dict get $calibration trim]
set band [dict get $calibration band]

# mean slope over the samples that hold a rising zero crossing
proc rising_slope {times values} {
    set slopes {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [lindex $values $k-1]
        set after [lindex $values $k]
        if {$before < 0 && $after >= 0} {
            lappend slopes [expr {($after - $before) / ([lindex $times $k] - [lindex $times $k-1])}]
        }
    }
    if {[llength $slopes] == 0} {
        error "rising_slope: no rising crossing"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# buffer outputs, and DIV1's own outputs to show what the buffers add
if {[catch {
    lassign [sim::wrdata $waves 4] times output_i output_q div1_i div1_q
    lassign [blocks::after_time $times $output_i $run_skip] kept_times output_i
    foreach name {output_q div1_i div1_q} {
        lassign [blocks::after_time $times [set $name] $run_skip] - $name
    }
    set times $kept_times
    # the sampler takes the rising crossing of each differential clock, so rising edges are judged
    set phase [measure::phase_error_deg $times $output_i $times $output_q]
    set skew_rise [measure::skew_deg $times $output_i $times $output_q rise]
    set skew_fall [measure::skew_deg $times $output_i $times $output_q fall]
    set inverted_i [lmap v $output_i {expr {-$v}}]
    set inverted_q [lmap v $output_q {expr {-$v}}]
    set phase_fall [measure::phase_error_deg $times $inverted_i $times $inverted_q]
    set div1_phase [measure::phase_error_deg $times $div1_i $times $div1_q]
    set div1_skew [measure::skew_deg $times $div1_i $times $div1_q rise]
    set offset [sim::value $log clock_offset]
    set swing [expr {[tcl::mathfunc::max {*}$output_i] - [tcl::mathfunc::min {*}$output_i]}]
    set slope [rising_slope $times $output_i]
    set fosc [sim::value $log fosc]
    set current [sim::value $log buffer_current]
    set trim_drift [sim::value $log trim_fso_drift]
    set band_drift [sim::value $log band_fosc_drift]

    # the same figures over each half of the window
    set middle [expr {($run_skip + $run_stop) / 2.0}]
    foreach half {early late} from [list $run_skip $middle] to [list $middle $run_stop] {
        lassign [measure::between $times $output_i $from $to] half_times half_i
        lassign [measure::between $times $output_q $from $to] - half_q
        set half_phase($half) [measure::phase_error_deg $half_times $half_i $half_times $half_q]
        set half_rise($half) [measure::skew_deg $half_times $half_i $half_times $half_q rise]
        set half_fall($half) [measure::skew_deg $half_times $half_i $half_times $half_q fall]
    }
} message]} {
    puts stderr "iq bench failed: $message"
    exit 1
}

puts "trim_code = [dict get $trim code]"
puts "trim_count = [dict get $trim count]"
puts "trim_ok = [dict get $trim ok]"
puts [format "trim_drift_mhz = %.3f" [expr {$trim_drift / 1e6}]]
puts "band_code = [dict get $band code]"
puts "band_count = [dict get $band count]"
puts "band_ok = [dict get $band ok]"
puts [format "band_drift_mhz = %.3f" [expr {$band_drift / 1e6}]]
puts [format "fosc_ghz = %.4f" [expr {$fosc / 1e9}]]
puts [format "phase_error_deg = %.4f" $phase]
puts [format "phase_error_drift_deg = %.4f" [expr {$half_phase(late) - $half_phase(early)}]]
puts [format "phase_error_fall_deg = %.4f" $phase_fall]
puts [format "skew_rise_deg = %.4f" $skew_rise]
puts [format "skew_rise_drift_deg = %.4f" [expr {$half_rise(late) - $half_rise(early)}]]
puts [format "skew_fall_deg = %.4f" $skew_fall]
puts [format "skew_fall_drift_deg = %.4f" [expr {$half_fall(late) - $half_fall(early)}]]
puts [format "div1_phase_error_deg = %.4f" $div1_phase]
puts [format "div1_skew_rise_deg = %.4f" $div1_skew]
puts [format "clock_offset_mv = %.3f" [expr {1e3 * $offset}]]
puts [format "swing_mv = %.1f" [expr {1e3 * $swing}]]
puts [format "edge_mv_per_ps = %.2f" [expr {1e-9 * $slope}]]
puts [format "current_ma = %.4f" [expr {1e3 * abs($current)}]]
sim::report iq
