# the loop's gain as the model and dynamics benches measure it, each in runs of its own
namespace eval loopgain {
    variable fref 500e6
    variable divide 32
    variable coil [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spice coil.sp]

    # band search state: measured centre frequencies, and the bands a pass stopped at
    variable centre {}
    variable unmeasured {}
    variable waiting 0

    variable pump_nodes {refin refn refb c1g fb up dn up_h up_hb dn_h dn_hb}
    variable pump_sensors {refn refb up dn up_h dn_h}

    variable chain_nodes {inp inn vg vbn ip in qp qn bip bin d2p d2n d3p d3n d4p d4n c1g fb}
    variable chain_sensors {ip in bip bin d2p d2n d3p d3n d4p d4n c1g fb}
}

proc loopgain::number {value} {
    if {![string is double -strict $value]
            || [catch {expr {abs(double($value)) < 1e300}} finite] || !$finite} {
        error "'$value' is not a finite number"
    }
    return [format %.9g $value]
}

proc loopgain::json_list {values} {
    return "\[[join [lmap value $values {number $value}] {, }]\]"
}

# columns of a wrdata file as a dict keyed by the given names
proc loopgain::waves {path names} {
    set columns [sim::wrdata $path [llength $names]]
    set result [dict create time [lindex $columns 0]]
    foreach name $names column [lrange $columns 1 end] {
        dict set result $name $column
    }
    return $result
}

# the netlist's text, once every cell the loop's decks use is found in it
proc loopgain::netlist_text {} {
    set handle [open [sim::netlist]]
    set text [read $handle]
    close $handle
    foreach cell {bias vco loaddac div2iq iqbuf cmldiv2 cmldiv2_low c2c tspc2 pfd lvlshift lvlshift_fast cp lpf} {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            error "cell $cell is missing from [sim::netlist]"
        }
    }
    return $text
}

# references from 487.5 to 512.5 MHz in steps of 2.5 MHz
proc loopgain::references {} {
    set result {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend result [expr {487.5e6 + 2.5e6 * $i}]
    }
    return $result
}

# divider trim as the logic does it, at 500 MHz; returns the DAC code
proc loopgain::trim {} {
    variable fref
    set trim [search::trim blocks::fso $fref]
    if {![dict get $trim ok]} {
        error "divider trim failed at [format %.0f [expr {$fref / 1e6}]] MHz: $trim"
    }
    return [dict get $trim code]
}

# centre frequency of a band measured so far. a band not yet measured stops the search that asked
# for it, and the flag tells that stop from a real failure.
proc loopgain::centre_frequency {band} {
    variable centre
    variable unmeasured
    variable waiting
    if {![dict exists $centre $band]} {
        if {$band ni $unmeasured} {
            lappend unmeasured $band
        }
        set waiting 1
        error "band $band is not measured yet"
    }
    return [dict get $centre $band]
}

# band searches of all references, advanced together: each pass takes every search as far as the
# measured bands allow, then measures the bands they stopped at side by side. returns the chosen
# band of each reference.
proc loopgain::bands {references dac} {
    variable centre
    variable unmeasured
    variable waiting
    set searches {}
    while {[dict size $searches] < [llength $references]} {
        set unmeasured {}
        foreach reference $references {
            if {[dict exists $searches $reference]} continue
            set waiting 0
            if {[catch {search::band loopgain::centre_frequency $reference} result options]} {
                if {!$waiting} {
                    return -options $options $result
                }
                continue
            }
            dict set searches $reference $result
        }

        set decks {}
        foreach band $unmeasured {
            dict set decks [blocks::fvco_name $band] [blocks::fvco_deck $band $dac]
        }
        sim::run_parallel $decks
        foreach band $unmeasured {
            dict set centre $band [blocks::fvco_reading [blocks::fvco_name $band]]
        }
    }

    set chosen {}
    foreach reference $references {
        set result [dict get $searches $reference]
        if {![dict get $result ok]} {
            error "band search failed at [format %.2f [expr {$reference / 1e6}]] MHz: $result"
        }
        dict set chosen $reference [dict get $result code]
    }
    return $chosen
}

# the line through the two neighbouring held points that bracket the target, or through the end
# pair nearer to it, as {vtune gain bracketed}
proc loopgain::held_lock {points target} {
    set points [lsort -real -index 0 $points]
    set pair [lrange $points 0 1]
    if {$target > [lindex $points end 1]} {
        set pair [lrange $points end-1 end]
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {([lindex $a 1] - $target) * ([lindex $b 1] - $target) <= 0} {
            set pair [list $a $b]
        }
    }
    lassign $pair a b
    lassign $a v0 f0
    lassign $b v1 f1
    if {$f1 <= $f0} {
        error "held runs at $v0 and $v1 V: the frequency does not rise with vtune"
    }
    set gain [expr {($f1 - $f0) / ($v1 - $v0)}]
    set vtune [expr {$v0 + ($target - $f0) / $gain}]
    return [list $vtune $gain [expr {$vtune >= $v0 && $vtune <= $v1}]]
}

# held-vtune runs 50 mV either side of each reference's centre voltage, a dict of reference and
# centre. a lock point outside its pair gets one more run 50 mV beyond it, so that two held points
# bracket every lock point. returns the held points of each reference.
proc loopgain::held_runs {chosen dac centres} {
    variable divide
    set decks {}
    dict for {reference centre} $centres {
        set decks [dict merge $decks [blocks::held_decks [dict get $chosen $reference] $dac [blocks::gain_tunes $centre]]]
    }
    sim::run_parallel $decks
    set held {}
    dict for {reference centre} $centres {
        dict set held $reference [blocks::held_points [dict get $chosen $reference] [blocks::gain_tunes $centre]]
    }

    set extra {}
    set decks {}
    dict for {reference points} $held {
        set band [dict get $chosen $reference]
        lassign [held_lock $points [expr {$divide * $reference}]] vtune gain bracketed
        if {!$bracketed} {
            set first [lindex $points 0 0]
            set tune [format %.3f [expr {$vtune < $first ? $vtune - 0.05 : $vtune + 0.05}]]
            dict set extra $reference $tune
            set decks [dict merge $decks [blocks::held_decks $band $dac [list $tune]]]
        }
    }
    sim::run_parallel $decks
    dict for {reference tune} $extra {
        set band [dict get $chosen $reference]
        dict set held $reference [lsort -real -index 0 [concat [dict get $held $reference] [blocks::held_points $band [list $tune]]]]
    }
    return $held
}

# pump with the chip's edges: the reference buffer and the feedback TSPC stage drive the PFD,
# then the shifters and the pump into vtune held at vmid. the bias is enabled at 3.3 V and every
# node has a 100 MOhm shunt, because the operating point of bias and shifters does not converge
# otherwise.
proc loopgain::pump_core {} {
    set vcc [sim::vdd]
    set vddl [sim::vddl]
    return [join [list \
        ".options rshunt=1e8" \
        "vvcc vcc 0 $vcc" \
        "vvddl vddl 0 $vddl" \
        "ven en_h 0 $vcc" \
        "vhold hold 0 0" \
        "xlshold vddl vcc 0 hold hold_h hold_hb lvlshift" \
        "xbias vcc 0 en_h vbn iref vmid bias" \
        "xlsup vddl vcc 0 up up_h_drive up_hb lvlshift_fast" \
        "xlsdn vddl vcc 0 dn dn_h_drive dn_hb lvlshift_fast" \
        "vs_up_h up_h_drive up_h 0" \
        "vs_dn_h dn_h_drive dn_h 0" \
        "xcp vcc 0 up_h up_hb dn_h dn_hb iref vmid hold_h vtune cp"] \n]
}

# reference through 50 ohm with 30 ps edges into the kit inverters; the feedback TSPC stage is
# clocked at 1 GHz through 50 ohm, both of its edges in cycle k shifted by the k-th offset
proc loopgain::edge_sources {align offsets} {
    variable fref
    set vddl [sim::vddl]
    set period [expr {1.0 / $fref}]
    set start 1e-9
    set half [expr {$period / 2.0 - 30e-12}]
    set half_clock [expr {$period / 4.0 - 30e-12}]
    set points {0 0}
    set k 0
    foreach offset $offsets {
        foreach m {0 1} {
            set edge [expr {$start + $align + $k * $period + $m * $period / 2.0 + $offset}]
            foreach {time value} [list $edge 0 [expr {$edge + 30e-12}] $vddl \
                    [expr {$edge + 30e-12 + $half_clock}] $vddl [expr {$edge + 60e-12 + $half_clock}] 0] {
                lappend points [format %.6e $time] $value
            }
        }
        incr k
    }
    return [join [list \
        "vref refsrc 0 pulse(0 $vddl $start 30p 30p $half $period)" \
        "rref refsrc refin 50" \
        "xrefbuf1 refn_drive refin vddl 0 sg13g2_inv_2" \
        "xrefbuf2 refb_drive refn vddl 0 sg13g2_inv_4" \
        "vs_refn refn_drive refn 0" \
        "vs_refb refb_drive refb 0" \
        "cw_refb refb 0 8f" \
        "xrefdiv1 vddl 0 refb ref2 tspc2" \
        "xrefdiv2 vddl 0 ref2 clk125 tspc2" \
        "vclock clocksrc 0 pwl($points)" \
        "rclock clocksrc c1g 50" \
        "xfbdiv vddl 0 c1g fb tspc2" \
        "xcntdiv1 vddl 0 fb fb2 tspc2" \
        "xcntdiv2 vddl 0 fb2 cntclk tspc2" \
        "xpfd vddl 0 refb fb up_drive dn_drive pfd" \
        "vs_up up_drive up 0" \
        "vs_dn dn_drive dn 0"] \n]
}

# net charge of each reference cycle and the feedback-less-reference offset at the PFD; a cycle's
# charge is counted from 0.4 ns before its first switch edge, so that every pulse lies whole in it.
# every stage output drives its load through a 0 V source, so that the current of its edge can be
# read, and the inner nodes given are written beside the ports. vtune is held at vmid unless a
# level is given.
proc loopgain::pump_run {name align offsets {inner {}} {vtune ""}} {
    variable fref
    variable pump_nodes
    variable pump_sensors
    set dir [sim::workdir]
    set vcc [sim::vdd]
    set level [expr {[sim::vddl] / 2.0}]
    set period [expr {1.0 / $fref}]
    set cycles [llength $offsets]
    set stop [expr {1e-9 + ($cycles + 0.5) * $period}]
    if {$vtune eq ""} {
        set vtune [expr {$vcc / 2.0}]
    }
    set writes [list "wrdata $dir/$name.txt [lmap node $pump_nodes {string cat v( $node )}] vout#branch [lmap node $pump_sensors {string cat vs_ $node #branch}]"]
    if {[llength $inner]} {
        lappend writes "wrdata $dir/${name}_inner.txt [lmap node $inner {string cat v( $node )}]"
    }
    sim::run $name [join [list \
        [pump_core] [edge_sources $align $offsets] \
        "vout vtune 0 $vtune" \
        "* the PFD can power up with UP or DN set, and the TSPC stage half a cycle off, which" \
        "* starts the alignment run at a phase error so large that the shifter drops UP's gap" \
        ".ic v(xpfd.ub)=[sim::vddl] v(xpfd.db)=[sim::vddl] v(xfbdiv.q)=[sim::vddl]" \
        ".nodeset v(fb)=0 v(fb2)=0 v(ref2)=0" \
        ".options method=trap reltol=1e-4" \
        ".control" \
        "tran 5p $stop 0 5p" \
        {*}$writes \
        ".endc"] \n]
    set wave [waves $dir/$name.txt [concat $pump_nodes current [lmap node $pump_sensors {string cat i_ $node}]]]
    if {[llength $inner]} {
        set wave [dict merge $wave [waves $dir/${name}_inner.txt $inner]]
    }
    set times [dict get $wave time]
    set ref_edges [measure::crossings $times [dict get $wave refb] $level rise]
    set fb_edges [measure::crossings $times [dict get $wave fb] $level rise]
    set errors [measure::phase_errors $ref_edges $fb_edges]
    set switch_edges [lsort -real [concat \
        [measure::crossings $times [dict get $wave up_h] [expr {$vcc / 2.0}] rise] \
        [measure::crossings $times [dict get $wave dn_h] [expr {$vcc / 2.0}] rise]]]
    set charges {}
    foreach edge [lrange $ref_edges 0 $cycles-1] {
        set first ""
        foreach t $switch_edges {
            if {$t > $edge} { set first $t; break }
        }
        if {$first eq "" || $first + $period - 0.4e-9 > [lindex $times end]} {
            error "$name: no whole pump cycle after the reference edge at $edge s"
        }
        lappend charges [timing::integral $times [dict get $wave current] [expr {$first - 0.4e-9}] [expr {$first + $period - 0.4e-9}]]
    }
    return [dict create wave $wave ref_edges $ref_edges errors [lrange $errors 0 $cycles-1] charges $charges]
}

# the pump's charge per lead: an alignment run shifts the feedback clock so that fb meets refb at
# the PFD, then the charge of each cycle is read against the offset after eight cycles of warm-up,
# since the pump's charge settles from its operating point over about five cycles. a cycle counts
# once its offset has held for two cycles. returns the sweep's run and cycles and the fit.
proc loopgain::pump_sweep {{inner {}} {vtune ""}} {
    set vhalf [expr {[sim::vdd] / 2.0}]
    set run [pump_run pump_align 0 {0 0} $inner $vtune]
    set first_error [lindex [dict get $run errors] end]
    if {$first_error eq ""} {
        error "pump_align: the TSPC stage gave no feedback edge near the last reference edge"
    }
    set align [expr {-$first_error}]

    set sequence [lrepeat 8 0.0]
    foreach offset {-20 20} {
        lappend sequence {*}[lrepeat 4 [expr {$offset * 1e-12}]]
    }
    lappend sequence [lindex $sequence end]
    set run [pump_run pump_sweep $align $sequence $inner $vtune]
    set wave [dict get $run wave]
    set times [dict get $wave time]
    set errors [dict get $run errors]

    set settled_errors {}
    set settled_charges {}
    set settled_widths {}
    set settled_delays {}
    set settled_edges {}
    for {set k 7} {$k < [llength $sequence]} {incr k} {
        lassign [lrange $errors $k-2 $k] e0 e1 e2
        if {"" in [list $e0 $e1 $e2] || abs($e2 - $e1) > 3e-12 || abs($e1 - $e0) > 3e-12} continue
        set edge [lindex [dict get $run ref_edges] $k]
        lassign [timing::pulse_width $times [dict get $wave up_h] $vhalf [expr {$edge - 0.2e-9}]] up_rise up_width
        lassign [timing::pulse_width $times [dict get $wave dn_h] $vhalf [expr {$edge - 0.2e-9}]] dn_rise dn_width
        lappend settled_errors $e2
        lappend settled_charges [lindex [dict get $run charges] $k]
        lappend settled_widths [expr {($up_width + $dn_width) / 2.0}]
        lappend settled_delays [expr {$up_rise - $edge}]
        lappend settled_edges $edge
    }
    if {[llength $settled_errors] < 4 || [measure::worst $settled_errors max] - [measure::worst $settled_errors min] < 20e-12} {
        error "pump_sweep: too few settled cycles across the offsets ([llength $settled_errors])"
    }
    lassign [timing::line_fit $settled_errors $settled_charges] gain intercept
    if {$gain <= 0} {
        error "pump_sweep: the net charge does not rise with the feedback's lag (gain [expr {$gain * 1e6}] uA)"
    }
    set offset [expr {-$intercept / $gain}]
    lassign [timing::line_fit $settled_errors $settled_widths] width_slope width_intercept
    set fit_error 0.0
    foreach error $settled_errors charge $settled_charges {
        set fit_error [expr {max($fit_error, abs($charge - $intercept - $gain * $error))}]
    }
    return [dict create wave $wave edges $settled_edges errors $settled_errors gain $gain offset $offset \
        on_time [expr {$width_intercept + $width_slope * $offset}] \
        delay [expr {[tcl::mathfunc::max {*}$settled_delays] - $offset}] fit_error $fit_error]
}

# feedback chain and I/Q path, DIV1 at the trimmed code driven at 16 GHz through 50 ohm with
# the oscillator followers' swing and common mode, for STOP seconds; the inner nodes given are
# written beside the ports
proc loopgain::chain_deck {dac stop {inner {}}} {
    variable fref
    variable divide
    variable chain_nodes
    variable chain_sensors
    set dir [sim::workdir]
    set vcc [sim::vdd]
    set fvco [expr {$divide * $fref}]
    set cm [blocks::input_cm]
    set sensor_lines [lmap node $chain_sensors {string cat "vs_$node ${node}_drive $node 0"}]
    set writes [list "wrdata $dir/chain.txt [lmap node $chain_nodes {string cat v( $node )}] [lmap node $chain_sensors {string cat vs_ $node #branch}]"]
    if {[llength $inner]} {
        lappend writes "wrdata $dir/chain_inner.txt [lmap node $inner {string cat v( $node )}]"
    }
    return [join [list \
        "vcc vcc 0 $vcc" "vddl vddl 0 [sim::vddl]" "ven en 0 $vcc" \
        "xbias vcc 0 en vbn vcc vmid bias" \
        [blocks::bit_sources d $dac 6] \
        "xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac" \
        "vsp sp 0 sin($cm 0.275 $fvco)" \
        "vsn sn 0 sin($cm -0.275 $fvco)" \
        "rsp sp inp 50" "rsn sn inn 50" \
        "xdiv vcc 0 inp inn vg vbn ip_drive in_drive qp qn div2iq" \
        "xbufi vcc 0 ip in vbn bip_drive bin_drive iqbuf" \
        "xbufq vcc 0 qp qn vbn bqp bqn iqbuf" \
        "csip bip 0 150f" "csin bin 0 150f" "csqp bqp 0 150f" "csqn bqn 0 150f" \
        "xdummy vcc 0 qp qn vbn dummyp dummyn cmldiv2" \
        "xdiv2 vcc 0 ip in vbn d2p_drive d2n_drive cmldiv2" \
        "xdiv3 vcc 0 d2p d2n vbn d3p_drive d3n_drive cmldiv2_low" \
        "xdiv4 vcc 0 d3p d3n vbn d4p_drive d4n_drive cmldiv2_low" \
        "xc2c vcc vddl 0 d4p d4n c1g_drive c2c" \
        "xfbdiv vddl 0 c1g fb_drive tspc2" \
        {*}$sensor_lines \
        "xcntdiv1 vddl 0 fb fb2 tspc2" \
        "xpfdload vddl 0 0 fb upload dnload pfd" \
        "ikick ip 0 pulse(0 50u 20p 10p 10p 50p 1)" \
        ".nodeset v(fb)=0 v(c1g)=0" \
        ".options @options@" \
        ".control" \
        "tran 1.25p $stop 0 1.25p" \
        {*}$writes \
        ".endc"] \n]
}

# The chain's operating point is found by gmin stepping, which fails on small changes (at the
# fast_hot_low crossing it fails while gmin stepping from the start or 1 Tohm shunts converge),
# so the run falls back to those in turn. returns the run's ports as waves.
proc loopgain::chain_run {dac stop {inner {}}} {
    variable chain_nodes
    variable chain_sensors
    set dir [sim::workdir]
    sim::run_options chain {"method=trap" "method=trap noopiter" "method=trap rshunt=1e12"} [chain_deck $dac $stop $inner]
    set wave [waves $dir/chain.txt [concat $chain_nodes [lmap node $chain_sensors {string cat i_ $node}]]]
    if {[llength $inner]} {
        set wave [dict merge $wave [waves $dir/chain_inner.txt $inner]]
    }
    return $wave
}

proc loopgain::differential {wave p n} {
    lmap a [dict get $wave $p] b [dict get $wave $n] {expr {$a - $b}}
}

# crossings of each stage that lead to a rising edge of fb, counted back from the last (back 0)
# or an earlier one, as a dict of fb, c1g, d4, d3, d2, div1 and source times
proc loopgain::chain_crossings {wave {back 0}} {
    set level [expr {[sim::vddl] / 2.0}]
    set times [dict get $wave time]
    set fb_rises [measure::crossings $times [dict get $wave fb] $level rise]
    if {[llength $fb_rises] < 2 + $back} {
        error "chain: the TSPC stage gave [llength $fb_rises] rising edges in [lindex $times end] s"
    }
    set t_fb [lindex $fb_rises end-$back]
    set t_c1g [timing::crossing_before $times [dict get $wave c1g] $level $t_fb]
    set t_d4 [timing::crossing_before $times [differential $wave d4p d4n] 0.0 $t_c1g]
    set t_d3 [timing::crossing_before $times [differential $wave d3p d3n] 0.0 $t_d4]
    set t_d2 [timing::crossing_before $times [differential $wave d2p d2n] 0.0 $t_d3]
    set t_div1 [timing::crossing_before $times [differential $wave ip in] 0.0 $t_d2]
    set t_source [timing::crossing_before $times [differential $wave inp inn] 0.0 $t_div1]
    return [dict create fb $t_fb c1g $t_c1g d4 $t_d4 d3 $t_d3 d2 $t_d2 div1 $t_div1 source $t_source]
}

# impedance at vtune: the filter with the pump's output (off) and the muted oscillator's
# tuning port, and the filter cell alone. a 1 MH choke holds each node's DC level. returns the
# frequencies and the real and imaginary parts of both.
proc loopgain::filter {vlock} {
    variable coil
    set dir [sim::workdir]
    set vcc [sim::vdd]
    sim::run filter [join [list \
        ".include $coil" \
        "vcc vcc 0 $vcc" "ven en 0 $vcc" \
        "xbias vcc 0 en vbn iref vmid bias" \
        "vmute mute 0 $vcc" \
        "xvco vcc 0 vtune vmid 0 0 0 0 mute vbn tp tn outp outn vco" \
        "xcoil tp tn vcc 0 coil" \
        "cloadp outp 0 40f" "cloadn outn 0 40f" \
        "vupn up_h 0 0" "vupb up_hb 0 $vcc" "vdnn dn_h 0 0" "vdnb dn_hb 0 $vcc" "vholdn hold_h 0 0" \
        "xcp vcc 0 up_h up_hb dn_h dn_hb iref vmid hold_h vtune cp" \
        "xlpf vtune 0 lpf" \
        "vlock lock 0 $vlock" \
        "ltune lock vtune 1e6" \
        "itune 0 vtune dc 0 ac 1" \
        "xlpfcell cell 0 lpf" \
        "lcell lock cell 1e6" \
        "icell 0 cell dc 0 ac 1" \
        ".control" \
        "ac dec 10 1e4 1e9" \
        "let tune_re = real(v(vtune))" "let tune_im = imag(v(vtune))" \
        "let cell_re = real(v(cell))" "let cell_im = imag(v(cell))" \
        "wrdata $dir/filter.txt tune_re tune_im cell_re cell_im" \
        ".endc"] \n]
    return [sim::wrdata $dir/filter.txt 4]
}

# figures that both benches give the model, as JSON members
proc loopgain::figure_members {dac references chosen held filter delays} {
    variable divide
    lassign $filter frequencies tune_re tune_im cell_re cell_im
    set held_text {}
    dict for {reference points} $held {
        lappend held_text [format "\{\"reference_hz\": %s, \"band\": %d, \"points\": \[%s\]\}" [number $reference] \
            [dict get $chosen $reference] [join [lmap point $points {json_list $point}] {, }]]
    }
    return [list \
        "\"corner\": \"[sim::corner]\"" \
        "\"vcc_v\": [number [sim::vdd]]" \
        "\"temperature_c\": [number [sim::temp]]" \
        "\"divide\": $divide" \
        "\"trim_code\": $dac" \
        "\"references_hz\": [json_list $references]" \
        "\"bands\": [json_list [lmap reference $references {dict get $chosen $reference}]]" \
        "\"held\": \[[join $held_text {, }]\]" \
        "\"filter\": \{\"frequency_hz\": [json_list $frequencies],\
            \"tune_re\": [json_list $tune_re], \"tune_im\": [json_list $tune_im],\
            \"cell_re\": [json_list $cell_re], \"cell_im\": [json_list $cell_im]\}" \
        "\"delay_s\": \{\"chain\": [number [lindex $delays 0]], \"pump\": [number [lindex $delays 1]]\}"]
}
