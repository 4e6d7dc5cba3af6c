set here [file dirname [info script]]
source $here/lib/corners.tcl
source $here/lib/sim.tcl
source $here/lib/measure.tcl
source $here/lib/search.tcl
source $here/lib/blocks.tcl

set fref 500e6
set period [expr {1.0 / $fref}]
set vcc [sim::vdd]
set vddl [sim::vddl]
set vmid [expr {$vcc / 2.0}]
set level [expr {$vddl / 2.0}]
set root [pwd]

# reference through 50 ohm with 30 ps edges, first rising edge at delay
proc ref_source {delay} {
    global vddl period
    set half [expr {$period / 2.0 - 30e-12}]
    return "vref refsrc 0 pulse(0 $vddl $delay 30p 30p $half $period)\nrref refsrc refin 50"
}

proc edges_of {path vectors} {
    global level
    set columns [sim::wrdata $path $vectors]
    set times [lindex $columns 0]
    return [lmap column [lrange $columns 1 end] {measure::crossings $times $column $level rise}]
}

# calibration, as the logic does it
set trim [search::trim blocks::fso $fref]
set dac [dict get $trim code]
set band [search::band [list apply {{dac band} {blocks::fvco $band $dac}} $dac] $fref]
set band_code [dict get $band code]
puts "trim_code = $dac"
puts "trim_ok = [dict get $trim ok]"
puts "band_code = $band_code"
puts "band_ok = [dict get $band ok]"
if {![dict get $trim ok] || ![dict get $band ok]} {
    puts stderr "calibration failed: trim $trim band $band"
    exit 1
}

# gain of the chosen band and its locked tuning voltage
set f_low [blocks::fvco $band_code $dac [expr {$vmid - 0.05}]]
set f_high [blocks::fvco $band_code $dac [expr {$vmid + 0.05}]]
set kvco [expr {($f_high - $f_low) / 0.1}]
set f_mid [expr {($f_high + $f_low) / 2.0}]
set vlock [expr {$vmid + (32 * $fref - $f_mid) / $kvco}]
set vstart [expr {$vlock + 0.02}]
puts [format "kvco_mhz_v = %.1f" [expr {$kvco / 1e6}]]
puts [format "vlock_v = %.4f" $vlock]

# delay from the reference source's edge to refb, with the buffer's real loads
proc refbuf_delay {} {
    global vddl level
    set name refbuf
    sim::run $name [join [list \
        "vvddl vddl 0 $vddl" \
        [ref_source 1e-9] \
        "xrefbuf1 refn refin vddl 0 sg13g2_inv_2" \
        "xrefbuf2 refb refn vddl 0 sg13g2_inv_4" \
        "cw_refb refb 0 8f" \
        "xrefdiv1 vddl 0 refb ref2 tspc2" \
        "vfb fb 0 0" \
        "xpfd vddl 0 refb fb up dn pfd" \
        ".options method=trap" \
        ".control" "tran 1p 3n 0 1p" "wrdata [sim::workdir]/$name.txt v(refb)" ".endc"] \n]
    lassign [sim::wrdata [sim::workdir]/$name.txt 1] times values
    return [expr {[lindex [measure::crossings $times $values $level rise] 0] - 1e-9}]
}
set ref_delay [refbuf_delay]
puts [format "refbuf_delay_ps = %.1f" [expr {$ref_delay * 1e12}]]

# settling run: transistor bias, level shifters, PFD, pump and filter; the oscillator and
# the dividers are behavioural, fitted to the transistor runs above. The feedback's first
# rising edge is at 1 ns, the reference's 100 ps before it at the PFD.
set stop 600e-9
set first_fb 1e-9
set name settle
set log [sim::run $name [join [list \
    "vvcc vcc 0 $vcc" "vvddl vddl 0 $vddl" \
    [ref_source [expr {$first_fb - 100e-12 - $ref_delay}]] \
    "ven en 0 $vddl" "vhold hold 0 0" \
    "xrefbuf1 refn refin vddl 0 sg13g2_inv_2" \
    "xrefbuf2 refb refn vddl 0 sg13g2_inv_4" \
    "cw_refb refb 0 8f" \
    "xlsen vddl vcc 0 en en_h en_hb lvlshift" \
    "xlshold vddl vcc 0 hold hold_h hold_hb lvlshift" \
    "xbias vcc 0 en_h vbn iref vmid bias" \
    "xpfd vddl 0 refb fb up dn pfd" \
    "xlsup vddl vcc 0 up up_h up_hb lvlshift" \
    "xlsdn vddl vcc 0 dn dn_h dn_hb lvlshift" \
    "xcp vcc 0 up_h up_hb dn_h dn_hb iref vmid hold_h vtune cp" \
    "xlpf vtune 0 lpf" \
    "* oscillator phase in radians on a 1 F integrator, divided by 32" \
    "cvaractor vtune 0 0.3p" \
    [format "gphase 0 phase value={2*pi*(%.6e + %.6e*(v(vtune)-%.6f))}" $f_mid $kvco $vmid] \
    "cphase phase 0 1" \
    [format "bfb fbsrc 0 v=%.4f-%.4f*tanh(20*cos(v(phase)/32))" $level $level] \
    "rfb fbsrc fb 1k" \
    [format ".ic v(phase)=%.6e v(vtune)=%.6f v(xlpf.nz)=%.6f" \
        [expr {32 * (acos(0) - 2 * acos(-1) * $f_mid * $first_fb / 32.0) }] $vstart $vstart] \
    ".options method=trap" \
    ".control" "save v(refb) v(fb) v(vtune)" "tran 1p $stop 0 5p" \
    "wrdata [sim::workdir]/$name.txt v(refb) v(fb)" ".endc"] \n]]
lassign [edges_of [sim::workdir]/$name.txt 2] ref_edges fb_edges
set errors [measure::phase_errors $ref_edges $fb_edges]
if {[llength $errors] < 250 || [catch {measure::lock_settle $errors 20} figures]} {
    puts stderr "settling run: [llength $errors] reference cycles, some with no feedback edge at the end"
    exit 1
}
puts [format "initial_error_ps = %.1f" [expr {[lindex $errors 0] * 1e12}]]
puts [format "lock_ps = %.3f" [expr {[dict get $figures lock] * 1e12}]]
puts [format "settle_ps = %.3f" [expr {[dict get $figures settle] * 1e12}]]

set handle [open [file join [sim::workdir] phase_error.csv] w]
puts $handle "time_ns,error_ps"
foreach edge $ref_edges error $errors {
    if {$error ne ""} {
        puts $handle [format "%.4f,%.4f" [expr {$edge * 1e9}] [expr {$error * 1e12}]]
    }
}
close $handle

# transistor run: the whole core from the calibration's codes, ten reference cycles after
# start-up with the reference 100 ps ahead. A first run with the reference at an arbitrary
# phase gives the error at the first edge after start-up, and the second run shifts the
# reference by the difference; the loop moves the feedback far less in that time. Both decks
# are equal at DC, so both find the same operating point.
proc core_deck {reference control} {
    global vcc vddl root band_code dac vlock
    return [join [list \
        ".include $root/spice/coil.sp" \
        ".include $root/spice/pll_core.sp" \
        "vvcc vcc 0 $vcc" "vvddl vddl 0 $vddl" \
        $reference \
        [blocks::bit_sources band $band_code 4 $vddl] [blocks::bit_sources dac $dac 6 $vddl] \
        "vmute mute 0 0" "vhold hold 0 0" "ven en 0 $vddl" \
        "xcore vcc vddl 0 refin ip in qp qn clk125 cntclk band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 mute hold en lockclr late vlow vhigh pll_core" \
        "rlockclr lockclr 0 1k" "clate late 0 3f" "cvlow vlow 0 3f" "cvhigh vhigh 0 3f" \
        "cip ip 0 150f" "cin in 0 150f" "cqp qp 0 150f" "cqn qn 0 150f" \
        "ikicktank xcore.tp 0 pulse(0 200u 20p 10p 10p 50p 1)" \
        "ikickdiv xcore.di_p 0 pulse(0 50u 20p 10p 10p 50p 1)" \
        [format ".ic v(xcore.vtune)=%.6f v(xcore.xlpf.nz)=%.6f" $vlock $vlock] \
        "* the dividers' balanced start would leave the phase detector's clock at mid-rail" \
        ".nodeset v(xcore.fb)=0 v(xcore.c1g)=0" \
        ".options method=trap" \
        ".control" {*}$control ".endc"] \n]
}

set settled 3e-9
set trial_delay 0.5e-9
set name transistor_start
sim::run $name [core_deck [ref_source $trial_delay] [list \
    "save v(xcore.refb) v(xcore.fb)" "tran 1p 8n 0 1.25p" \
    "wrdata [sim::workdir]/$name.txt v(xcore.refb) v(xcore.fb)"]]
lassign [edges_of [sim::workdir]/$name.txt 2] ref_edges fb_edges
set ref_edges [lmap edge $ref_edges {expr {$edge > $settled ? $edge : [continue]}}]
set start_error [lindex [measure::phase_errors $ref_edges $fb_edges] 0]
if {$start_error eq ""} {
    puts stderr "the feedback divider gave no edge near the reference edge after 3 ns"
    exit 1
}
set first [lindex $ref_edges 0]
set delay [expr {$trial_delay + $start_error - 100e-12}]
set delay [expr {$delay - floor($delay / $period) * $period}]
set first [expr {$first + $start_error - 100e-12}]

# "full" runs the whole transistor loop for 0.6 us in place of ten cycles
set full [expr {[lindex $argv 0] eq "full"}]
set cycles [expr {$full ? 300 : 10}]
set stop [expr {$first + ($cycles + 0.5) * $period}]
set name transistor
set log [sim::run $name [core_deck [ref_source $delay] [list \
    "save v(xcore.refb) v(xcore.fb) v(xcore.vcop) v(xcore.vcon) v(xcore.vtune) vvcc#branch vvddl#branch" \
    "tran 1p $stop 0 1.25p" \
    "meas tran icc avg i(vvcc) from=[expr {$stop - 4 * $period}] to=$stop" \
    "meas tran iddl avg i(vvddl) from=[expr {$stop - 4 * $period}] to=$stop" \
    "print icc iddl" \
    "wrdata [sim::workdir]/$name.txt v(xcore.refb) v(xcore.fb) v(xcore.vcop)-v(xcore.vcon)+$level v(xcore.vtune)"]]]
set columns [sim::wrdata [sim::workdir]/$name.txt 4]
lassign $columns times ref fb vco vtune
set ref_edges [measure::crossings $times $ref $level rise]
set fb_edges [measure::crossings $times $fb $level rise]
set vco_edges [measure::crossings $times $vco $level rise]
set ref_edges [lmap edge $ref_edges {expr {$edge > $first - $period / 2.0 ? $edge : [continue]}}]
set fb_edges [lmap edge $fb_edges {expr {$edge > $first - $period / 2.0 ? $edge : [continue]}}]
set errors [measure::phase_errors $ref_edges $fb_edges]
if {[llength $errors] < $cycles || "" in $errors} {
    puts stderr "transistor run: a reference cycle has no feedback edge ([llength $errors] cycles)"
    exit 1
}

# vtune between pump pulses, 0.3 ns before a reference edge
proc value_at {times values when} {
    set index [lsearch -sorted -real -bisect $times $when]
    return [lindex $values $index]
}

if {$full} {
    set figures [measure::lock_settle $errors 20]
    puts [format "full_lock_ps = %.3f" [expr {[dict get $figures lock] * 1e12}]]
    puts [format "full_settle_ps = %.3f" [expr {[dict get $figures settle] * 1e12}]]
}

# oscillator cycles between feedback edges
set counts {}
foreach start [lrange $fb_edges 0 end-1] end [lrange $fb_edges 1 end] {
    set count 0
    foreach edge $vco_edges {
        if {$edge >= $start && $edge < $end} {
            incr count
        }
    }
    lappend counts $count
}
puts "transistor_count_min = [measure::worst $counts min]"
puts "transistor_count_max = [measure::worst $counts max]"
puts [format "transistor_initial_error_ps = %.1f" [expr {[lindex $errors 0] * 1e12}]]
puts [format "transistor_final_error_ps = %.1f" [expr {[lindex $errors end] * 1e12}]]

# the reference leads, so over the first three cycles the pump must raise vtune
set correction [expr {[value_at $times $vtune [expr {[lindex $ref_edges 3] - 0.3e-9}]] \
    - [value_at $times $vtune [expr {[lindex $ref_edges 0] - 0.3e-9}]]}]
puts [format "transistor_correction_mv = %.2f" [expr {$correction * 1e3}]]
set power [expr {-([sim::value $log icc] * $vcc + [sim::value $log iddl] * $vddl)}]
puts [format "icc_ma = %.3f" [expr {-[sim::value $log icc] * 1e3}]]
puts [format "iddl_ma = %.3f" [expr {-[sim::value $log iddl] * 1e3}]]
puts [format "power_mw = %.2f" [expr {$power * 1e3}]]
sim::report loop
