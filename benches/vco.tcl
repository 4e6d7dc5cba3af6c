set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib blocks.tcl]

set coil [file normalize [file join $here .. spice coil.sp]]
set vdd [sim::vdd]
set vmid [expr {$vdd / 2.0}]
set low 0.6
set high [expr {$vdd - 0.6}]

# five points across the window, the middle one at vmid
set step [expr {($high - $low) / 4.0}]
set tunes {}
for {set i 0} {$i <= 4} {incr i} {
    lappend tunes [expr {$low + $i * $step}]
}

set t_stop 1.4e-9
set t_measure 0.6e-9

# one deck for each band code, the tuning points run in turn through alterparam and reset
set dir [sim::workdir]
set decks {}
for {set code 0} {$code < 16} {incr code} {
    set bits {}
    for {set k 0} {$k < 4} {incr k} {
        lappend bits [expr {($code >> $k) & 1 ? $vdd : 0}]
    }
    set body "
.include $coil
.options method=trap
.param vt=$vmid

* supplies; the oscillator and its coil have their own source for the current figure
vsupply vcc 0 $vdd
voscillator vccosc 0 $vdd
ven en 0 $vdd
vtune vtune 0 \{vt\}
vb0 b0 0 [lindex $bits 0]
vb1 b1 0 [lindex $bits 1]
vb2 b2 0 [lindex $bits 2]
vb3 b3 0 [lindex $bits 3]
vmute mute 0 0
xbias vcc 0 en vbn vcc vmid bias

xvco vccosc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn outp outn vco
xcoil tp tn vccosc 0 coil

* DIV1 at the middle load code, with its loads
[blocks::bit_sources d 32 6 $vdd]
xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac
xdiv vcc 0 outp outn vg vbn ip in qp qn div2iq
[blocks::div1_loads]
"
    append body "
* start-up kick
ikick tp 0 pulse(0 2m 0 10p 10p 20p 1)

.control
set wr_singlescale
"
    set index 0
    foreach tune $tunes {
        append body "alterparam vt = $tune
reset
tran 1.25p $t_stop 0 1.25p
let vd = v(outp) - v(outn)
meas tran current avg i(voscillator) from=$t_measure to=$t_stop
echo current_${code}_$index = \$&current
wrdata $dir/wave_${code}_$index.txt vd
destroy all
"
        incr index
    }
    append body ".endc"
    dict set decks vco_$code $body
}

# coil quality factor, differential drive with the centre tap grounded
set q_body "
.include $coil
xcoil p n 0 0 coil
iin 0 p dc 0 ac 1
iout n 0 dc 0 ac 1
.control
ac lin 1 16e9 16e9
let z = v(p) - v(n)
let q = imag(z) / real(z)
echo q_coil = \$&q
.endc"
set q_log [sim::run vco_coil $q_body]
set q_coil [sim::value $q_log q_coil]

set logs [sim::run_parallel $decks]

# frequencies, swing and current from every point
set table [open [file join $dir tuning.csv] w]
puts $table "code,vtune,f_ghz"
set currents {}
set swings {}
for {set code 0} {$code < 16} {incr code} {
    set found [sim::values [dict get $logs vco_$code]]
    set index 0
    foreach tune $tunes {
        lappend currents [expr {-[dict get $found current_${code}_$index]}]
        lassign [sim::wrdata [file join $dir wave_${code}_$index.txt]] times values
        set first [lsearch -sorted -real -bisect $times $t_measure]
        set times [lrange $times $first+1 end]
        set values [lrange $values $first+1 end]
        set f [measure::frequency $times $values 0.0]
        dict set freq $code $index $f
        lappend swings [expr {[measure::worst $values max] - [measure::worst $values min]}]
        puts $table [format "%d,%.4f,%.5f" $code $tune [expr {$f / 1e9}]]
        incr index
    }
}
close $table

# band edges over the window, slope across vmid, and where the C-V step sits
set flows {}
set fhighs {}
set kvcos {}
set kvcos_selected {}
set offsets {}
for {set code 0} {$code < 16} {incr code} {
    set window {}
    for {set i 0} {$i <= 4} {incr i} {
        lappend window [dict get $freq $code $i]
    }
    set flow [measure::worst $window min]
    set fhigh [measure::worst $window max]
    lappend flows $flow
    lappend fhighs $fhigh
    # central difference over the neighbouring points, a slope across a quarter of the window
    # and not the gain at a lock point
    set kvco [expr {([dict get $freq $code 3] - [dict get $freq $code 1]) / (2 * $step)}]
    lappend kvcos $kvco

    # bands the search can pick: vmid frequency within the lock range and its residual
    set centre [dict get $freq $code 2]
    if {$centre >= 15.45e9 && $centre <= 16.55e9} {
        lappend kvcos_selected $kvco
    }

    # vtune at which the band reaches the middle of its span, interpolated along the window
    set middle [expr {($flow + $fhigh) / 2.0}]
    set offset ""
    for {set i 0} {$i < 4} {incr i} {
        set f0 [lindex $window $i]
        set f1 [lindex $window $i+1]
        if {($f0 - $middle) * ($f1 - $middle) <= 0 && $f1 != $f0} {
            set at [expr {[lindex $tunes $i] + $step * ($middle - $f0) / ($f1 - $f0)}]
            set offset [expr {$at - $vmid}]
            break
        }
    }
    if {$offset eq ""} {
        error "band $code never reaches the middle of its span"
    }
    lappend offsets $offset
}

set worst_offset 0.0
foreach offset $offsets {
    if {abs($offset) > abs($worst_offset)} {
        set worst_offset $offset
    }
}

puts [format "f_low_ghz = %.4f" [expr {[measure::worst $flows min] / 1e9}]]
puts [format "f_high_ghz = %.4f" [expr {[measure::worst $fhighs max] / 1e9}]]
puts [format "overlap_min_pct = %.2f" [measure::overlap_pct $flows $fhighs]]
puts [format "kvco_slope_mhz_v_max = %.1f" [expr {[measure::worst $kvcos max] / 1e6}]]
puts [format "kvco_slope_mhz_v_min = %.1f" [expr {[measure::worst $kvcos min] / 1e6}]]
if {[llength $kvcos_selected] == 0} {
    error "no band has its vmid frequency within 15.45 to 16.55 GHz"
}
puts [format "kvco_slope_select_mhz_v_max = %.1f" [expr {[measure::worst $kvcos_selected max] / 1e6}]]
puts [format "kvco_slope_select_mhz_v_min = %.1f" [expr {[measure::worst $kvcos_selected min] / 1e6}]]
puts [format "# kvco_slope spans vmid +- %.3f V; the gain at the lock points is the model bench's kvco_lock_mhz_v_min and _max" $step]
puts [format "cv_step_offset_v = %.3f" $worst_offset]
puts [format "swing_min_mvpp = %.0f" [expr {[measure::worst $swings min] * 1e3}]]
puts [format "q_coil_16g = %.2f" $q_coil]
puts [format "current_ma = %.3f" [expr {[measure::worst $currents max] * 1e3}]]
sim::report vco
