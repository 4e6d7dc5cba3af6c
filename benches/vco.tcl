set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib blocks.tcl]

set mode [lindex $argv 0]
if {[llength $argv] > 1 || $mode ni {{} curves}} {
    puts stderr "usage: tclsh benches/vco.tcl ?curves?"
    exit 2
}
set curves [expr {$mode eq "curves"}]

set coil [file normalize [file join $here .. spice coil.sp]]
set vdd [sim::vdd]
set vmid [expr {$vdd / 2.0}]
set low 0.6
set high [expr {$vdd - 0.6}]

# the band ends for the sign-off, five points across the window for the curves
set step [expr {($high - $low) / 4.0}]
if {$curves} {
    set tunes {}
    for {set i 0} {$i <= 4} {incr i} {
        lappend tunes [expr {$low + $i * $step}]
    }
} else {
    set tunes [list $low $high]
}

# Each point starts from its operating point with a kick and is read over the last 0.5 ns, which
# holds 3 cycles a half at the lowest band at slow. The frequency still rises by a few MHz there
# while the base bias settles, so the bench prints that drift. The step gives 50 points a cycle
# up to 20 GHz.
set t_step 1.0e-12
set min_steps 50
set t_settle 0.8e-9
set t_stop 1.3e-9

# the kit is read once a deck, so the sign-off runs one deck and the curves four side by side
set points_per_deck [expr {$curves ? 20 : 32}]

set last [expr {[llength $tunes] - 1}]
set points {}
for {set code 0} {$code < 16} {incr code} {
    for {set index 0} {$index <= $last} {incr index} {
        lappend points [list $code $index]
    }
}

# the points of a deck run in turn through alterparam and reset
set dir [sim::workdir]
set decks {}
for {set first 0} {$first < [llength $points]} {incr first $points_per_deck} {
    set body "
.include $coil
.options method=trap
.param vt=$vmid bit0=0 bit1=0 bit2=0 bit3=0

* supplies; the oscillator and its coil have their own source for the current figure
vsupply vcc 0 $vdd
voscillator vccosc 0 $vdd
ven en 0 $vdd
vtune vtune 0 \{vt\}
vb0 b0 0 \{bit0\}
vb1 b1 0 \{bit1\}
vb2 b2 0 \{bit2\}
vb3 b3 0 \{bit3\}
vmute mute 0 0
xbias vcc 0 en vbn vcc vmid bias

xvco vccosc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn outp outn vco
xcoil tp tn vccosc 0 coil

* DIV1 at the middle load code, with its loads
[blocks::bit_sources d 32 6 $vdd]
xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac
xdiv vcc 0 outp outn vg vbn ip in qp qn div2iq
[blocks::div1_loads]

* start-up kick
ikick tp 0 pulse(0 2m 0 10p 10p 20p 1)

.control
set wr_singlescale
"
    foreach point [lrange $points $first [expr {$first + $points_per_deck - 1}]] {
        lassign $point code index
        for {set k 0} {$k < 4} {incr k} {
            append body "alterparam bit$k = [expr {($code >> $k) & 1 ? $vdd : 0}]\n"
        }
        append body "alterparam vt = [lindex $tunes $index]
reset
tran $t_step $t_stop 0 $t_step
let vd = v(outp) - v(outn)
"
        if {$curves} {
            append body "meas tran current avg i(voscillator) from=$t_settle to=$t_stop
echo current_${code}_$index = \$&current
"
        }
        append body "wrdata $dir/wave_${code}_$index.txt vd
destroy all
"
    }
    append body ".endc"
    dict set decks vco_$first $body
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

# frequency of each point, with its drift from the first to the second half of its window
set found {}
foreach log [dict values $logs] {
    set found [dict merge $found [sim::values $log]]
}
set freq {}
set drift_worst 0.0
set steps_worst ""
set currents {}
set swings {}
foreach point $points {
    lassign $point code index
    lassign [sim::wrdata [file join $dir wave_${code}_$index.txt]] times values
    set edges [measure::crossings $times $values 0.0 rise]
    lassign [measure::window_frequency $edges $t_settle $t_stop] f f_early f_late
    dict set freq $code $index $f
    set drift [expr {$f_late - $f_early}]
    if {abs($drift) > abs($drift_worst)} {
        set drift_worst $drift
    }
    set steps [expr {1.0 / ($f * $t_step)}]
    if {$steps < $min_steps} {
        error [format "band %d at %.3f V runs at %.4f GHz, %.1f time steps a cycle, fewer than %d" \
            $code [lindex $tunes $index] [expr {$f / 1e9}] $steps $min_steps]
    }
    if {$steps_worst eq "" || $steps < $steps_worst} {
        set steps_worst $steps
    }
    if {$curves} {
        lappend currents [expr {-[dict get $found current_${code}_$index]}]
        set samples [lrange $values [lsearch -sorted -real -bisect $times $t_settle]+1 end]
        lappend swings [expr {[measure::worst $samples max] - [measure::worst $samples min]}]
    }
}

# a band's frequencies in the order of its tuning points
proc band_curve {code} {
    global freq tunes
    set curve {}
    for {set index 0} {$index < [llength $tunes]} {incr index} {
        lappend curve [dict get $freq $code $index]
    }
    return $curve
}

# the band's lowest and highest frequencies sit at the window's ends only while it tunes upward
set flows {}
set fhighs {}
set lower_ends {}
set upper_ends {}
for {set code 0} {$code < 16} {incr code} {
    set curve [band_curve $code]
    lappend lower_ends [lindex $curve 0]
    lappend upper_ends [lindex $curve end]
    lappend flows [measure::worst $curve min]
    lappend fhighs [measure::worst $curve max]
}
measure::ends_in_order $lower_ends $upper_ends

puts [format "f_low_ghz = %.4f" [expr {[measure::worst $flows min] / 1e9}]]
puts [format "f_high_ghz = %.4f" [expr {[measure::worst $fhighs max] / 1e9}]]
puts [format "overlap_min_pct = %.2f" [measure::overlap_pct $flows $fhighs]]
puts [format "drift_mhz = %.2f" [expr {$drift_worst / 1e6}]]
puts [format "# drift is the largest change of a point's frequency from the first to the second half\
    of its window from %.2f to %.2f ns; the fewest time steps a cycle is %.1f" \
    [expr {$t_settle * 1e9}] [expr {$t_stop * 1e9}] $steps_worst]
puts [format "q_coil_16g = %.2f" $q_coil]

if {$curves} {
    set table [open [file join $dir tuning.csv] w]
    puts $table "code,vtune,f_ghz"
    for {set code 0} {$code < 16} {incr code} {
        foreach tune $tunes f [band_curve $code] {
            puts $table [format "%d,%.4f,%.5f" $code $tune [expr {$f / 1e9}]]
        }
    }
    close $table

    # slope across vmid, and where the C-V step sits
    set kvcos {}
    set kvcos_selected {}
    set offsets {}
    set rise_worst ""
    for {set code 0} {$code < 16} {incr code} {
        set window [band_curve $code]
        foreach f0 [lrange $window 0 end-1] f1 [lrange $window 1 end] {
            if {$rise_worst eq "" || $f1 - $f0 < $rise_worst} {
                set rise_worst [expr {$f1 - $f0}]
            }
        }
        # central difference over the neighbouring points, a slope across a quarter of the window
        # and not the gain at a lock point
        set kvco [expr {([lindex $window 3] - [lindex $window 1]) / (2 * $step)}]
        lappend kvcos $kvco

        # bands the search can pick: vmid frequency within the lock range and its residual
        set centre [lindex $window 2]
        if {$centre >= 15.45e9 && $centre <= 16.55e9} {
            lappend kvcos_selected $kvco
        }

        # vtune at which the band reaches the middle of its span, interpolated along the window
        set middle [expr {([lindex $flows $code] + [lindex $fhighs $code]) / 2.0}]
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

    puts [format "tuning_step_min_mhz = %.1f" [expr {$rise_worst / 1e6}]]
    puts "# tuning_step_min is the smallest rise from one tuning point to the next over every band"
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
    puts [format "current_ma = %.3f" [expr {[measure::worst $currents max] * 1e3}]]
}
sim::report vco
