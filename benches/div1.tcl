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

# the drawn divider's configuration brings DIV1 alone, so the other cells come from the schematic
# netlists, each only where the given netlist lacks it, since ngspice must not see a cell twice
proc missing_cells {netlist cells} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines {}
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            set path [file normalize [file join build netlist $cell.spice]]
            if {![file readable $path]} {
                error "no netlist of $cell at $path (run make netlists)"
            }
            lappend lines ".include $path"
        }
    }
    return [join $lines \n]
}

# as in the iq bench, a run whose operating point fails is rerun with gmin at 1e-11 S, then with
# 1 Gohm from every node to ground
set option_sets {"method=trap" "method=trap gmin=1e-11" "method=trap rshunt=1e9"}

set waves [file join [sim::workdir] waves.txt]
if {[catch {
    set body [join [list \
        [missing_cells [sim::netlist] {bias vco loaddac cmldiv2 iqbuf}] \
        ".param code=32 band=8 mute=1 vco_kick=0 div1_kick=0" \
        [blocks::oscillator_div1_text] \
        ".options @options@" \
        ".control" \
        [blocks::calibration_control $fref $blocks::short_counts] \
        "" \
        "* 16 GHz run at the kept codes" \
        "reset" \
        "tran $step $run_stop 0 $step" \
        [blocks::frequency_lines "v(inp) - v(inn)" $run_skip fosc] \
        "print fosc" \
        "let di = v(ip) - v(in)" \
        "let dq = v(qp) - v(qn)" \
        "wrdata $waves di dq" \
        ".endc"] \n]
    lassign [sim::run_options div1 $option_sets $body] - log
    set calibration [blocks::calibration_result $log $fref]
    lassign [sim::wrdata $waves 2] times div1_i div1_q
    lassign [blocks::after_time $times $div1_i $run_skip] kept_times div1_i
    lassign [blocks::after_time $times $div1_q $run_skip] - div1_q
    set phase [measure::phase_error_deg $kept_times $div1_i $kept_times $div1_q]
    set fosc [sim::value $log fosc]
} message]} {
    puts stderr "div1 bench failed: $message"
    exit 1
}

puts "trim_code = [dict get $calibration trim code]"
puts [format "trim_drift_mhz = %.3f" [expr {[sim::value $log trim_fso_drift] / 1e6}]]
puts [format "band_drift_mhz = %.3f" [expr {[sim::value $log band_fosc_drift] / 1e6}]]
puts "trim_ok = [dict get $calibration trim ok]"
puts "band_code = [dict get $calibration band code]"
puts [format "fosc_ghz = %.4f" [expr {$fosc / 1e9}]]
puts [format "phase_error_deg = %.4f" $phase]
sim::report div1
