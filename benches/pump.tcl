set here [file dirname [info script]]
source $here/lib/corners.tcl
source $here/lib/sim.tcl
source $here/lib/measure.tcl
source $here/lib/blocks.tcl

set fref 500e6
set period [expr {1.0 / $fref}]
set vcc [sim::vdd]
set vddl [sim::vddl]
set vmid [expr {$vcc / 2.0}]
set offsets_ps {-20 -10 -5 -2 0 2 5 10 20}

set handle [open [sim::netlist]]
set netlist_text [read $handle]
close $handle

proc has_cell {name} {
    global netlist_text
    return [regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist_text]
}

foreach cell {bias lvlshift lvlshift_fast lpf pfd cp c2c tspc2} {
    if {![has_cell $cell]} {
        error "cell $cell is missing from [sim::netlist]"
    }
}

# pump, shifters and bias around the output node vtune. The bias is enabled at 3.3 V directly and
# every node has a 100 MOhm shunt (16 nA at vmid), because the operating point of the bias and
# the shifters does not converge otherwise.
proc pump_core {} {
    global vcc vddl
    return [join [list \
        ".options rshunt=1e8" \
        "vvcc vcc 0 $vcc" \
        "vvcccp vcccp 0 $vcc" \
        "vvddl vddl 0 $vddl" \
        "ven en_h 0 $vcc" \
        "vhold hold 0 0" \
        "xlshold vddl vcc 0 hold hold_h hold_hb lvlshift" \
        "xbias vcc 0 en_h vbn iref vmid bias" \
        "xlsup vddl vcc 0 up up_h up_hb lvlshift_fast" \
        "xlsdn vddl vcc 0 dn dn_h dn_hb lvlshift_fast" \
        "xcp vcccp 0 up_h up_hb dn_h dn_hb iref vmid hold_h vtune cp"] \n]
}

# The reference passes the chip's buffer of kit inverters, and the feedback leaves DIV4's levels
# through the converter and the TSPC stage, so both reach the PFD with the chip's edges. DIV4's
# two rising edges in a reference cycle move together by that cycle's offset.
proc clocks {offsets {start 800e-12}} {
    global vcc vddl period
    set half [expr {$period / 2.0 - 30e-12}]
    set edge_time 40e-12
    set high $vcc
    set low [expr {$vcc - 0.3}]
    set points_p [list 0 $low]
    set points_n [list 0 $high]
    set k 0
    foreach offset $offsets {
        for {set half_cycle 0} {$half_cycle < 4} {incr half_cycle} {
            set edge [expr {$start + $k * $period + $offset + $half_cycle * $period / 4.0}]
            set rising [expr {$half_cycle % 2 == 0}]
            set from_p [expr {$rising ? $low : $high}]
            set to_p [expr {$rising ? $high : $low}]
            lappend points_p [format %.6e $edge] $from_p [format %.6e [expr {$edge + $edge_time}]] $to_p
            lappend points_n [format %.6e $edge] $to_p [format %.6e [expr {$edge + $edge_time}]] $from_p
        }
        incr k
    }
    return [join [list \
        "vref refsrc 0 pulse(0 $vddl $start 30p 30p $half $period)" \
        "rref refsrc refin 50" \
        "xrefbuf1 refn refin vddl 0 sg13g2_inv_2" \
        "xrefbuf2 ref refn vddl 0 sg13g2_inv_4" \
        "cw_ref ref 0 8f" \
        "xrefdiv1 vddl 0 ref ref2 tspc2" \
        "* DIV4 output through its load resistance" \
        "vd4p d4sp 0 pwl($points_p)" \
        "vd4n d4sn 0 pwl($points_n)" \
        "rd4p d4sp d4_p 610" "rd4n d4sn d4_n 610" \
        "xc2c vcc vddl 0 d4_p d4_n c1g c2c" \
        "xfbdiv vddl 0 c1g fb tspc2" \
        "xcntdiv1 vddl 0 fb fb2 tspc2" \
        "* the TSPC stage's storage node floats with its clock low, and either half of the phase" \
        "* detector can power up set, so both start forced" \
        ".ic v(xfbdiv.q)=$vddl v(xpfd.ub)=$vddl v(xpfd.db)=$vddl" \
        ".nodeset v(fb)=0 v(c1g)=0" \
        "xpfd vddl 0 ref fb up dn pfd"] \n]
}

# straight line through the window taken out, so a slow drift of vtune adds no tone
proc detrend {times values} {
    set n [llength $times]
    set st 0.0; set sv 0.0; set stt 0.0; set stv 0.0
    foreach t $times v $values {
        set st [expr {$st + $t}]
        set sv [expr {$sv + $v}]
        set stt [expr {$stt + $t * $t}]
        set stv [expr {$stv + $t * $v}]
    }
    set slope [expr {($n * $stv - $st * $sv) / ($n * $stt - $st * $st)}]
    set offset [expr {($sv - $slope * $st) / $n}]
    set result {}
    foreach t $times v $values {
        lappend result [expr {$v - $offset - $slope * $t}]
    }
    return $result
}

# static pump currents, shifter inputs held
set control {}
foreach {state up dn} [list up $vddl 0 dn 0 $vddl] {
    foreach {where level} [list low 0.6 mid $vmid high [expr {$vcc - 0.6}]] {
        lappend control \
            "alter vupin $up" "alter vdnin $dn" "alter vout $level" "op" \
            "let i${state}_$where = [expr {$state eq "up" ? "" : "-"}]i(vout) * 1e6" \
            "print i${state}_$where"
    }
}
set log [sim::run static [join [list \
    [pump_core] \
    "vupin up 0 0" \
    "vdnin dn 0 0" \
    "vout vtune 0 $vmid" \
    ".control" {*}$control "let bias_vbn = v(vbn)" "let bias_vmid = v(vmid)" "print bias_vbn bias_vmid" \
    ".endc"] \n]]
set static [sim::values $log]
foreach name {iup_low idn_low iup_mid idn_mid iup_high idn_high} {
    if {![dict exists $static $name]} {
        error "static: no value for $name"
    }
    set $name [dict get $static $name]
}
set icp_low [measure::worst [list $iup_low $idn_low] min]
set icp_high [measure::worst [list $iup_high $idn_high] min]
set icp [expr {($iup_mid + $idn_mid) / 2.0}]
set mismatch [expr {100.0 * ($iup_mid - $idn_mid) / $icp}]

# net charge per reference cycle at each ref-fb offset (seconds), vtune held at vmid; one
# transient holds every offset for three cycles and counts the last two
proc charges {name offsets} {
    global period vmid
    set cycles 3
    set counted 2
    set sequence {}
    foreach offset $offsets {
        lappend sequence {*}[lrepeat $cycles $offset]
    }
    set control {}
    set index 0
    foreach offset $offsets {
        set end [expr {($index + 1) * $cycles * $period}]
        lappend control \
            "meas tran q$index integ i(vout) from=[expr {$end - $counted * $period}] to=$end" \
            "print q$index"
        incr index
    }
    set log [sim::run $name [join [list \
        [pump_core] [clocks $sequence] \
        "vout vtune 0 $vmid" \
        ".options method=trap reltol=1e-4" \
        ".tran 10p [expr {[llength $sequence] * $period}] 0 10p" \
        ".control" "run" {*}$control ".endc"] \n]]
    set values [sim::values $log]
    set result {}
    for {set i 0} {$i < [llength $offsets]} {incr i} {
        if {![dict exists $values q$i]} {
            error "$name: no charge for offset [lindex $offsets $i] s"
        }
        lappend result [expr {[dict get $values q$i] / $counted}]
    }
    return $result
}

# skew of the two clock paths; the converter and TSPC stage delay the feedback by about
# 300 ps more than the buffer delays the reference
set timing [file join [sim::workdir] timing.dat]
sim::run timing [join [list \
    [pump_core] [clocks {0 0}] \
    "vout vtune 0 $vmid" \
    ".options method=trap" \
    ".control" "tran 10p [expr {2 * $period}] 0 10p" "wrdata $timing v(ref) v(fb)" ".endc"] \n]
lassign [sim::wrdata $timing 2] times ref fb
set skew [lindex [measure::phase_errors [measure::crossings $times $ref [expr {$vddl / 2.0}] rise] \
    [measure::crossings $times $fb [expr {$vddl / 2.0}] rise]] 0]
if {$skew eq ""} {
    error "timing: the feedback edge lies more than half a period from the reference edge"
}

# lock point first, by secant steps from where the two edges meet at the PFD, since the
# shifters can skew UP against DN by far more than the sweep spans
set probe 20e-12
set start [expr {-$skew}]
lassign [charges secant [list $start [expr {$start + $probe}]]] q_zero q_probe
set points [list $start $q_zero [expr {$start + $probe}] $q_probe]
for {set step 1} {1} {incr step} {
    lassign [lrange $points end-3 end] o_a q_a o_b q_b
    set slope [expr {($q_b - $q_a) / ($o_b - $o_a)}]
    if {$slope < 0.1 * $icp * 1e-6} {
        error "secant: the net charge rises by [format %.1f [expr {$slope * 1e6}]] uA for each ps of offset (fC per ps), the pump has no gain"
    }
    set center [expr {$o_b - $q_b / $slope}]
    if {abs($center - $start) > $period / 4.0} {
        error "secant: the lock offset [format %.1f [expr {$center * 1e12}]] ps lies more than a quarter period from where the edges meet"
    }
    if {abs($center - $o_b) < 2e-12 || $step > 4} break
    lappend points $center [lindex [charges secant_$step [list $center]] 0]
}

# sweep about the lock point
set offsets {}
foreach offset $offsets_ps {
    lappend offsets [expr {$center + $offset * 1e-12}]
}
set swept [charges sweep $offsets]

# dead zone: largest offset whose gain across the lock point is under half of Icp
set dead_zone 0
foreach offset $offsets_ps charge $swept {
    if {$offset <= 0} continue
    set opposite [lindex $swept [lsearch $offsets_ps -$offset]]
    set gain [expr {($charge - $opposite) / (2e-12 * $offset)}]
    puts [format "# lock %+.1f ps %3d ps: %+.2f fC a cycle, gain %.0f uA" [expr {$center * 1e12}] $offset \
        [expr {$charge * 1e15}] [expr {$gain * 1e6}]]
    if {$gain < 0.5 * $icp * 1e-6 && $offset > $dead_zone} {
        set dead_zone $offset
    }
}
set gain_20 [expr {($charge - $opposite) / (2e-12 * $offset) * 1e6}]

# lock point refined where the swept charge crosses zero
set lock_offset {}
for {set i 0} {$i < [llength $offsets] - 1} {incr i} {
    set q0 [lindex $swept $i]
    set q1 [lindex $swept $i+1]
    if {$q0 <= 0 && $q1 > 0} {
        set o0 [lindex $offsets $i]
        set o1 [lindex $offsets $i+1]
        set lock_offset [expr {$o0 + ($o1 - $o0) * (0 - $q0) / ($q1 - $q0)}]
        break
    }
}
if {$lock_offset eq ""} {
    error "sweep: the net charge does not cross zero within 20 ps of [format %.1f [expr {$center * 1e12}]] ps"
}

# ripple of vtune in lock, pump into the filter
set total 25
set data [file join [sim::workdir] spur.dat]
set log [sim::run spur [join [list \
    [pump_core] [clocks [lrepeat $total $lock_offset]] \
    "xlpf vtune 0 lpf" \
    ".ic v(vtune)=$vmid" \
    ".options method=trap" \
    ".tran 10p [expr {$total * $period}] 0 10p" \
    ".control" "run" "wrdata $data v(vtune) v(ref) v(fb) v(up_h) v(dn_h)" \
    "meas tran cp_supply avg i(vvcccp) from=[expr {($total - 20) * $period}] to=[expr {$total * $period}]" \
    "print cp_supply" ".endc"] \n]]
set cp_supply [expr {-1e6 * [sim::value $log cp_supply]}]
lassign [sim::wrdata $data 5] times vtune ref fb up_h dn_h
set t1 [lindex $times end]
set t0 [expr {$t1 - 20 * $period}]
set first [expr {max(0, [lsearch -sorted -real -bisect $times $t0])}]
set window_times [lrange $times $first end]
set window_values [lrange $vtune $first end]
set ripple [measure::tone $window_times [detrend $window_times $window_values] $fref $t0 $t1]
set drift [expr {[lindex $window_values end] - [lindex $window_values 0]}]

# phase offset at the PFD's inputs and the pump's on-time, over the same 20 cycles
lassign [blocks::after_time $times $ref $t0] edge_times ref
lassign [blocks::after_time $times $fb $t0] - fb
lassign [blocks::after_time $times $up_h $t0] - up_h
lassign [blocks::after_time $times $dn_h $t0] - dn_h
set offsets [measure::phase_errors [measure::crossings $edge_times $ref [expr {$vddl / 2.0}] rise] \
    [measure::crossings $edge_times $fb [expr {$vddl / 2.0}] rise]]
if {"" in $offsets} {
    error "spur: a reference cycle in lock has no feedback edge"
}
set pfd_offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
set up_widths [measure::pulse_widths $edge_times $up_h [expr {$vcc / 2.0}]]
set dn_widths [measure::pulse_widths $edge_times $dn_h [expr {$vcc / 2.0}]]
set up_time [expr {[tcl::mathop::+ {*}$up_widths] / [llength $up_widths]}]
set dn_time [expr {[tcl::mathop::+ {*}$dn_widths] / [llength $dn_widths]}]

# Sign over the phase range. The close state lets go of hold at whatever phase the two edges
# have, so the pump must push toward lock from up to half a period either way. Each lead is held
# from the first edge, with the leading input's edge first, and the current into vtune at vmid is
# averaged over the last 8 of 14 cycles, an even count because a detector that loses edges
# alternates between two pairings. A lead whose current has the wrong sign or is under 20 uA is a
# miss.
set sign_leads_ps {-900 -750 -600 -450 -300 300 450 600 750 900}
set sign_start [expr {800e-12 + $period}]
set sign_cycles 14
set sign_counted 8
set sign_stop [expr {$sign_start + $sign_cycles * $period}]
set decks {}
foreach lead $sign_leads_ps {
    set source_offset [expr {$lock_offset + $lead * 1e-12 - $pfd_offset}]
    dict set decks sign_$lead [join [list \
        [pump_core] [clocks [lrepeat [expr {$sign_cycles + 1}] $source_offset] $sign_start] \
        "vout vtune 0 $vmid" \
        ".options method=trap reltol=1e-4" \
        ".control" "tran 5p $sign_stop 0 5p" \
        "meas tran icp_average avg i(vout) from=[expr {$sign_stop - $sign_counted * $period}] to=$sign_stop" \
        "print icp_average" \
        "wrdata [file join [sim::workdir] sign_$lead.dat] v(ref) v(fb)" ".endc"] \n]
}
set logs [sim::run_parallel $decks]
set sign_currents {}
foreach lead $sign_leads_ps {
    set current [expr {[sim::value [dict get $logs sign_$lead] icp_average] * 1e6}]
    lassign [sim::wrdata [file join [sim::workdir] sign_$lead.dat] 2] times ref fb
    set ref_edges [measure::crossings $times $ref [expr {$vddl / 2.0}] rise]
    set fb_edges [measure::crossings $times $fb [expr {$vddl / 2.0}] rise]
    if {($lead < 0) != ([lindex $fb_edges 0] < [lindex $ref_edges 0])} {
        error "sign_$lead: the leading input's edge does not come first"
    }
    lassign [blocks::after_time $times $ref [expr {$sign_stop - ($sign_counted + 0.5) * $period}]] window_times window_ref
    lassign [blocks::after_time $times $fb [expr {$sign_stop - ($sign_counted + 0.5) * $period}]] - window_fb
    set errors [measure::phase_errors [measure::crossings $window_times $window_ref [expr {$vddl / 2.0}] rise] \
        [measure::crossings $window_times $window_fb [expr {$vddl / 2.0}] rise]]
    if {"" in $errors} {
        error "sign_$lead: a counted cycle has no feedback edge within half a period"
    }
    set measured [expr {[tcl::mathop::+ {*}$errors] / [llength $errors] * 1e12}]
    set tag [expr {$lead < 0 ? "m[expr {-$lead}]" : "p$lead"}]
    puts [format "sign_%s_ua = %.1f" $tag $current]
    puts [format "# lead %+d ps (%+.1f ps at the PFD): %+.1f uA" $lead $measured $current]
    lappend sign_currents $current
}
set sign_misses [measure::sign_misses $sign_leads_ps $sign_currents 20]

# Kvco on the top band, the steepest since Kvco grows as f cubed for one varactor, with the
# bias cell and DIV1 at its middle load code with its loads on the oscillator
set kvco_delta 0.15
set frequencies [lmap tune [list [expr {$vmid - $kvco_delta}] [expr {$vmid + $kvco_delta}]] {
    blocks::fvco 15 32 $tune
}]
set kvco [expr {abs([lindex $frequencies 1] - [lindex $frequencies 0]) / (2.0 * $kvco_delta)}]
puts [format "fvco_top_ghz = %.4f" [expr {([lindex $frequencies 0] + [lindex $frequencies 1]) / 2e9}]]
set spur [measure::spur_dbc $ripple $kvco $fref 2]

puts "sign_misses = $sign_misses"
puts [format "spur_dbc = %.2f" $spur]
puts [format "ripple_mv = %.4f" [expr {$ripple * 1e3}]]
puts [format "drift_mv = %.3f" [expr {$drift * 1e3}]]
puts [format "kvco_mhz_per_v = %.1f" [expr {$kvco / 1e6}]]
puts [format "source_offset_ps = %.2f" [expr {$lock_offset * 1e12}]]
puts [format "offset_ps = %.2f" [expr {$pfd_offset * 1e12}]]
puts [format "on_time_ps = %.1f" [expr {max($up_time, $dn_time) * 1e12}]]
puts [format "up_time_ps = %.1f" [expr {$up_time * 1e12}]]
puts [format "dn_time_ps = %.1f" [expr {$dn_time * 1e12}]]
puts [format "dead_zone_ps = %g" $dead_zone]
puts [format "charge_gain_ua = %.1f" $gain_20]
puts [format "icp_ua = %.2f" $icp]
puts [format "mismatch_pct = %.2f" $mismatch]
puts [format "icp_low_ua = %.2f" $icp_low]
puts [format "icp_high_ua = %.2f" $icp_high]
puts [format "icp_end_ratio = %.4f" [expr {min($icp_low, $icp_high) / $icp}]]
foreach name {iup_low idn_low iup_high idn_high} {
    puts [format "${name}_ua = %.2f" [set $name]]
}
puts [format "cp_supply_ua = %.1f" $cp_supply]
sim::report pump
