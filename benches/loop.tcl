set here [file dirname [info script]]
source $here/lib/corners.tcl
source $here/lib/sim.tcl
source $here/lib/measure.tcl
source $here/lib/search.tcl

set fref 500e6
set period [expr {1.0 / $fref}]
set vcc [sim::vdd]
set vddl [sim::vddl]
set vmid [expr {$vcc / 2.0}]
set root [file normalize [file join $here ..]]

# supplies and control bits of the core at 1.2 V levels
proc bits {prefix value width} {
    global vddl
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? $vddl : 0}]
        lappend lines "v$prefix$bit $prefix$bit 0 $level"
    }
    return [join $lines \n]
}

proc core_deck {band dac mute hold ref_source extra} {
    global vcc vddl root
    return [join [list \
        ".include $root/spice/coil.sp" \
        ".include $root/spice/pll_core.sp" \
        "vvcc vcc 0 $vcc" \
        "vvddl vddl 0 $vddl" \
        $ref_source \
        [bits band $band 4] [bits dac $dac 6] \
        "vmute mute 0 [expr {$mute ? $vddl : 0}]" \
        "vhold hold 0 [expr {$hold ? $vddl : 0}]" \
        "ven en 0 $vddl" \
        "xcore vcc vddl 0 refin ip in qp qn clk125 cntclk band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 mute hold en pll_core" \
        "cip ip 0 150f" "cin in 0 150f" "cqp qp 0 150f" "cqn qn 0 150f" \
        $extra] \n]
}

# reference through 50 ohm with 30 ps edges
proc ref_pulse {delay} {
    global vddl period
    set half [expr {$period / 2.0 - 30e-12}]
    return "vref refsrc 0 pulse(0 $vddl $delay 30p 30p $half $period)\nrref refsrc refin 50"
}

proc ref_low {} {
    return "vref refsrc 0 0\nrref refsrc refin 50"
}

# free-running DIV1 with the oscillator muted, as during the trim
proc fso_of_code {code} {
    global vcc
    set name trim_$code
    set log [sim::run $name [core_deck 8 $code 1 1 [ref_low] [join [list \
        ".options method=trap" \
        ".tran 1p 6n 0 1.25p" \
        ".control" "run" \
        "wrdata [sim::workdir]/$name.dat v(xcore.di_p)-v(xcore.di_n)" \
        ".endc"] \n]]]
    lassign [sim::wrdata [sim::workdir]/$name.dat 1] times values
    return [expr {2.0 * [measure::frequency $times $values 0.0 4]}]
}

# oscillator with vtune at vmid through the hold switch, as during the band search
proc fvco_of_band {band} {
    global dac_code
    set name band_$band
    set log [sim::run $name [core_deck $band $dac_code 0 1 [ref_low] [join [list \
        ".options method=trap" \
        ".tran 1p 5n 0 1.25p" \
        ".control" "run" \
        "wrdata [sim::workdir]/$name.dat v(xcore.vcop)-v(xcore.vcon)" \
        ".endc"] \n]]]
    lassign [sim::wrdata [sim::workdir]/$name.dat 1] times values
    return [measure::frequency $times $values 0.0 20]
}

# start-up kicks: a noiseless run would sit on the balanced point of the tank and the latches
proc kicks {} {
    return [join [list \
        "ikicktank xcore.tp 0 pulse(0 200u 20p 10p 10p 50p 1)" \
        "ikickdiv xcore.di_p 0 pulse(0 50u 20p 10p 10p 50p 1)"] \n]
}

# gain of the chosen band around vmid, from the oscillator alone with its real load
proc kvco_of_band {band} {
    global vcc vmid root dac_code
    set freqs {}
    foreach offset {-0.05 0.05} {
        set name kvco_$offset
        set vt [expr {$vmid + $offset}]
        set bits {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend bits "vb$bit b$bit 0 [expr {($band >> $bit) & 1 ? $vcc : 0}]"
        }
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend bits "vd$bit d$bit 0 [expr {($dac_code >> $bit) & 1 ? $vcc : 0}]"
        }
        set log [sim::run $name [join [list \
            ".include $root/spice/coil.sp" \
            "vvcc vcc 0 $vcc" "ven en 0 $vcc" "vmute mute 0 0" "vtune vtune 0 $vt" \
            {*}$bits \
            "xbias vcc 0 en vbn iref vmid bias" \
            "riref vcc iref 20k" \
            "xvco vcc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn vcop vcon vco" \
            "xcoil tp tn vcc 0 coil" \
            "xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac" \
            "xdiv1 vcc 0 vcop vcon vg vbn di_p di_n dq_p dq_n div2iq" \
            "xbufi vcc 0 di_p di_n vbn ip in iqbuf" "xbufq vcc 0 dq_p dq_n vbn qp qn iqbuf" \
            "xdiv2 vcc 0 di_p di_n vbn d2_p d2_n cmldiv2" "xdummy vcc 0 dq_p dq_n vbn dm_p dm_n cmldiv2" \
            "cip ip 0 150f" "cin in 0 150f" "cqp qp 0 150f" "cqn qn 0 150f" \
            "ikick tp 0 pulse(0 200u 20p 10p 10p 50p 1)" \
            ".options method=trap" ".tran 1p 5n 0 1.25p" \
            ".control" "run" "wrdata [sim::workdir]/$name.dat v(vcop)-v(vcon)" ".endc"] \n]]
        lassign [sim::wrdata [sim::workdir]/$name.dat 1] times values
        lappend freqs [measure::frequency $times $values 0.0 20]
    }
    lassign $freqs low high
    return [expr {($high - $low) / 0.1}]
}

# calibration, as the logic does it
set trim [search::trim fso_of_code $fref]
set dac_code [dict get $trim code]
puts "trim_code = $dac_code"
puts "trim_ok = [dict get $trim ok]"
set band [search::band fvco_of_band $fref]
set band_code [dict get $band code]
puts "band_code = $band_code"
puts "band_ok = [dict get $band ok]"
if {![dict get $trim ok] || ![dict get $band ok]} {
    puts stderr "calibration failed: trim $trim band $band"
    exit 1
}

# locked tuning voltage of the chosen band
set f_vmid [fvco_of_band $band_code]
set kvco [kvco_of_band $band_code]
set vlock [expr {$vmid + (32 * $fref - $f_vmid) / $kvco}]
set vstart [expr {$vlock + 0.02}]
puts [format "kvco_mhz_v = %.1f" [expr {$kvco / 1e6}]]
puts [format "vlock_v = %.4f" $vlock]

# initial state of the filter, 20 mV off lock
proc filter_ic {vstart} {
    return ".ic v(xcore.vtune)=$vstart v(xcore.xlpf.zero)=$vstart"
}

# first feedback edge of the free start, before the phase detector has seen any edge
set name loop_start
sim::run $name [core_deck $band_code $dac_code 0 0 [ref_low] [join [list \
    [filter_ic $vstart] [kicks] \
    ".options method=trap" ".tran 1p 12n 0 1.25p" \
    ".control" "save v(xcore.fb)" "run" "wrdata [sim::workdir]/$name.dat v(xcore.fb)" ".endc"] \n]]
lassign [sim::wrdata [sim::workdir]/$name.dat 1] times values
set first_fb [lindex [measure::crossings $times $values [expr {$vddl / 2.0}] rise] 0]
if {$first_fb eq ""} {
    puts stderr "the feedback divider gave no edge in 12 ns"
    exit 1
}

# closed loop: reference 100 ps ahead of the first feedback edge
set stop 600e-9
set name loop
set log [sim::run $name [core_deck $band_code $dac_code 0 0 [ref_pulse [expr {$first_fb - 100e-12 - 15e-12}]] [join [list \
    [filter_ic $vstart] [kicks] \
    ".options method=trap" ".tran 1p $stop 0 1.25p" \
    ".meas tran icc avg i(vvcc) from=[expr {$stop - 40 * $period}] to=$stop" \
    ".meas tran iddl avg i(vvddl) from=[expr {$stop - 40 * $period}] to=$stop" \
    ".control" "save v(xcore.refb) v(xcore.fb) v(xcore.vtune) vvcc#branch vvddl#branch" "run" \
    "wrdata [sim::workdir]/$name.dat v(xcore.refb) v(xcore.fb) v(xcore.vtune)" ".endc"] \n]]

lassign [sim::wrdata [sim::workdir]/$name.dat 3] times ref fb vtune
set level [expr {$vddl / 2.0}]
set ref_edges [measure::crossings $times $ref $level rise]
set fb_edges [measure::crossings $times $fb $level rise]
set errors [measure::phase_errors $ref_edges $fb_edges]
if {[llength $errors] < 40} {
    puts stderr "only [llength $errors] reference cycles with a feedback edge"
    exit 1
}
set last [lrange $errors end-19 end]
set magnitudes [lmap error $last {expr {abs($error)}}]
puts [format "lock_ps = %.3f" [expr {[measure::worst $magnitudes max] * 1e12}]]
puts [format "settle_ps = %.3f" [expr {([measure::worst $last max] - [measure::worst $last min]) * 1e12}]]
puts [format "vtune_end_v = %.4f" [lindex $vtune end]]
set power [expr {-([sim::value $log icc] * $vcc + [sim::value $log iddl] * $vddl)}]
puts [format "power_mw = %.2f" [expr {$power * 1e3}]]

# phase error against time, for the plot
set handle [open [file join [sim::workdir] phase_error.csv] w]
puts $handle "time_ns,error_ps"
foreach edge $ref_edges error $errors {
    if {$error ne ""} {
        puts $handle [format "%.4f,%.4f" [expr {$edge * 1e9}] [expr {$error * 1e12}]]
    }
}
close $handle
sim::report loop
