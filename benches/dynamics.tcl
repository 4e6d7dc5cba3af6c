set here [file dirname [file normalize [info script]]]
foreach library {corners sim measure search blocks timing loopgain} {
    source [file join $here lib $library.tcl]
}

set root [file dirname $here]
set python [sim::env_or PYTHON python3]
set dir [sim::workdir]
set vmid [expr {[sim::vdd] / 2.0}]

loopgain::netlist_text

# the two ends of the reference range and 500 MHz
set references [lmap index {0 5 10} {lindex [loopgain::references] $index}]
set nominal [lindex $references 1]

# calibration as the logic does it
set dac [loopgain::trim]
set chosen [loopgain::bands $references $dac]

# held pairs centred where each band's vmid run and the planned 300 MHz/V put the lock point
set centres {}
foreach reference $references {
    set band [dict get $chosen $reference]
    dict set centres $reference [expr {$vmid + (32.0 * $reference - [loopgain::centre_frequency $band]) / 300e6}]
}
set held [loopgain::held_runs $chosen $dac $centres]
set vlock [lindex [loopgain::held_lock [dict get $held $nominal] [expr {32.0 * $nominal}]] 0]

set sweep [loopgain::pump_sweep]

# the chain's delay is read at the last feedback edge of a 6 ns run, 2 ns short of the model
# bench's run, so the drift from the edge before it is printed beside it. at slow the first edge
# comes 1.2 ns in, and a 5 ns run leaves no edge before the last one.
set wave [loopgain::chain_run $dac 6e-9]
set crossings [loopgain::chain_crossings $wave]
set earlier [loopgain::chain_crossings $wave 1]
set delay_chain [expr {[dict get $crossings fb] - [dict get $crossings source]}]
set delay_drift [expr {$delay_chain - [dict get $earlier fb] + [dict get $earlier source]}]

set filter [loopgain::filter $vlock]

set figures [file join $dir figures.json]
set handle [open $figures w]
puts $handle "\{\n  [join [list \
    {*}[loopgain::figure_members $dac $references $chosen $held $filter [list $delay_chain [dict get $sweep delay]]] \
    "\"pump\": \{\"charge_gain_a\": [loopgain::number [dict get $sweep gain]],\
        \"offset_s\": [loopgain::number [dict get $sweep offset]]\}"] ",\n  "]\n\}"
close $handle

puts "trim_code = $dac"
dict for {reference code} $chosen {
    puts [format "# band %d at reference %.1f MHz" $code [expr {$reference / 1e6}]]
}
dict for {reference points} $held {
    puts [format "# reference %.1f MHz band %d held at %s" [expr {$reference / 1e6}] [dict get $chosen $reference] \
        [join [lmap point $points {format "%.3f V %.4f GHz" [lindex $point 0] [expr {[lindex $point 1] / 1e9}]}] {, }]]
}
puts [format "charge_gain_ua = %.1f" [expr {[dict get $sweep gain] * 1e6}]]
puts [format "offset_ps = %.2f" [expr {[dict get $sweep offset] * 1e12}]]
puts [format "delay_pump_ps = %.1f" [expr {[dict get $sweep delay] * 1e12}]]
puts [format "delay_chain_ps = %.1f" [expr {$delay_chain * 1e12}]]
puts [format "delay_chain_drift_ps = %.1f" [expr {$delay_drift * 1e12}]]

if {[catch {exec $python [file join $root model pll_model.py] $figures \
        --package [file join $root rtl pll_ctrl_pkg.sv] --dynamics 2>@1} output]} {
    puts stderr $output
    error "the phase-domain model failed"
}
puts $output
sim::report dynamics
