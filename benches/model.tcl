set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib search.tcl]
source [file join $here lib blocks.tcl]
source [file join $here lib timing.tcl]
source [file join $here lib loopgain.tcl]
source [file join $here lib edges.tcl]

set root [file dirname $here]
set python [sim::env_or PYTHON python3]
set dir [sim::workdir]
set vcc [sim::vdd]
set vddl [sim::vddl]
set vmid [expr {$vcc / 2.0}]
set fref 500e6
set fvco [expr {32.0 * $fref}]
set coil [file join $root spice coil.sp]

set references [loopgain::references]

set netlist_text [loopgain::netlist_text]

interp alias {} number {} loopgain::number
interp alias {} json_list {} loopgain::json_list

set handle [open [lindex [sim::stdcells] 1]]
set subcircuits [read_subcircuits [list $netlist_text [read $handle]]]
close $handle

# values of named vectors of a wrdata file at one time, interpolated between the rows around it.
# the files of inner nodes are large, so each is read once and only those two rows are parsed.
set row_cache {}
proc values_at {path names when} {
    global row_cache
    if {![dict exists $row_cache $path]} {
        if {![file readable $path]} {
            error "waveform file $path is missing"
        }
        set handle [open $path]
        set rows [split [string trim [read $handle]] \n]
        close $handle
        dict set row_cache $path [list $rows [lmap row $rows {lindex $row 0}]]
    }
    lassign [dict get $row_cache $path] rows times
    set index [timing::index_of $times $when $path]
    set pair {}
    foreach row [lrange $rows $index $index+1] {
        if {[llength $row] != 2 * [llength $names]} {
            error "$path: a row holds [llength $row] numbers, [expr {2 * [llength $names]}] expected"
        }
        measure::numbers $path $row
        lappend pair $row
    }
    lassign $pair before after
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    set share [expr {$t1 > $t0 ? ($when - $t0) / ($t1 - $t0) : 1.0}]
    set result {}
    set column 1
    foreach name $names {
        set v0 [lindex $before $column]
        dict set result $name [expr {$v0 + ([lindex $after $column] - $v0) * $share}]
        incr column 2
    }
    return $result
}

# calibration as the logic does it
set dac [loopgain::trim]
set chosen [loopgain::bands $references $dac]

# tuning curve of each chosen band around its lock points
proc targets_of {band} {
    global chosen
    set result {}
    dict for {reference code} $chosen {
        if {$code == $band} {
            lappend result [expr {32.0 * $reference}]
        }
    }
    return $result
}

proc covered {points targets} {
    set frequencies [lmap point $points {lindex $point 1}]
    set low [tcl::mathfunc::min {*}$frequencies]
    set high [tcl::mathfunc::max {*}$frequencies]
    foreach target $targets {
        if {$target < $low} { return low }
        if {$target > $high} { return high }
    }
    return ok
}

# the oscillator as blocks::fvco runs it, with vtune held for 2 ns, ramped over 8 ns and held for
# 1.5 ns
set ramp_hold 2e-9
set ramp_length 8e-9
set ramp_stop [expr {$ramp_hold + $ramp_length + 1.5e-9}]

proc ramp_name {band start end} {
    return [format "ramp_%d_%.3f_%.3f" $band $start $end]
}

proc ramp_deck {band start end} {
    global dac coil dir ramp_hold ramp_length ramp_stop
    set name [ramp_name $band $start $end]
    return [join [list \
        ".include $coil" \
        "vcc vcc 0 {vdd}" "ven en 0 {vdd}" "vmute mute 0 0" \
        "xbias vcc 0 en vbn vcc vmid bias" \
        [blocks::bit_sources b $band 4] \
        [blocks::bit_sources d $dac 6] \
        "vtune vtune 0 pwl(0 $start $ramp_hold $start [expr {$ramp_hold + $ramp_length}] $end $ramp_stop $end)" \
        "xvco vcc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn inp inn vco" \
        "xcoil tp tn vcc 0 coil" \
        "xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac" \
        "xdiv vcc 0 inp inn vg vbn ip in qp qn div2iq" \
        [blocks::div1_loads] \
        "ikick tp 0 pulse(0 200u 0 10p 10p 20p 1)" \
        ".options method=trap" \
        ".control" \
        "tran 1.25p $ramp_stop 0 1.25p" \
        "wrdata $dir/$name.txt v(inp)-v(inn)" \
        ".endc"] \n]
}

# the frequency of every eight cycles of a finished ramp, paired with vtune at their middle
proc ramp_reading {band start end} {
    global dir ramp_hold ramp_length
    set name [ramp_name $band $start $end]
    set hold $ramp_hold
    set ramp $ramp_length
    lassign [sim::wrdata $dir/$name.txt 1] times values
    set edges [measure::crossings $times $values 0.0 rise]
    set ramp_edges [lmap t $edges {expr {$t >= 1.5e-9 && $t <= $hold + $ramp ? $t : [continue]}}]
    set points {}
    for {set k 0} {$k + 8 < [llength $ramp_edges]} {incr k 4} {
        set first [lindex $ramp_edges $k]
        set last [lindex $ramp_edges $k+8]
        set middle [expr {($first + $last) / 2.0}]
        set share [expr {max(0.0, ($middle - $hold) / $ramp)}]
        lappend points [list [expr {$start + ($end - $start) * $share}] [expr {8.0 / ($last - $first)}]]
    }
    if {[llength $points] < 20} {
        error "$name: the oscillator gave [llength $edges] cycles"
    }

    # the varactor follows a ramp of vtune with a lag, which puts the ramp's frequencies below the
    # held ones. the held end gives the lag as a shift in vtune, and every point is moved back by it.
    set end_edges [lmap t $edges {expr {$t >= $hold + $ramp + 0.5e-9 ? $t : [continue]}}]
    if {[llength $end_edges] < 9} {
        error "$name: [llength $end_edges] cycles in the held end"
    }
    set f_end [expr {([llength $end_edges] - 1) / ([lindex $end_edges end] - [lindex $end_edges 0])}]
    set last [lrange $points end-5 end]
    lassign [timing::line_fit [lmap p $last {lindex $p 0}] [lmap p $last {lindex $p 1}]] slope intercept
    set shift ""
    if {$slope >= 50e6} {
        set shift [expr {($f_end - $intercept - $slope * $end) / $slope}]
        if {$shift < -0.02 || $shift > 0.25} {
            error "$name: the held end lies [format %.3f $shift] V from the ramp, beyond a lag"
        }
    }
    return [dict create name $name points $points shift $shift slope $slope]
}

# lags by each ramp's place in band order, the first ramp of the k-th band at 2k and its second
# at 2k + 1. a ramp whose curve is flat at its end takes the median lag of the ramps before it,
# so all of those must be read first.
set lags {}
proc ramp_points {reading place} {
    global lags
    set name [dict get $reading name]
    set shift [dict get $reading shift]
    if {$shift ne ""} {
        dict set lags $place $shift
    } else {
        set earlier {}
        dict for {before lag} $lags {
            if {$before < $place} {
                lappend earlier $lag
            }
        }
        if {![llength $earlier]} {
            error "$name: the curve is too flat at its end ([format %.0f [expr {[dict get $reading slope] / 1e6}]] MHz/V) to read the lag"
        }
        set shift [lindex [lsort -real $earlier] [expr {[llength $earlier] / 2}]]
        puts "# $name ends where the curve is flat, so it takes the median lag of the earlier ramps"
    }
    return [lmap p [dict get $reading points] {list [expr {[lindex $p 0] - $shift}] [lindex $p 1]}]
}

# run and read the second ramps waiting, and add them to their bands' curves
set second_ramps {}
proc run_second_ramps {} {
    global second_ramps curves
    set decks {}
    dict for {band ramp} $second_ramps {
        lassign $ramp place side start end
        dict set decks [ramp_name $band $start $end] [ramp_deck $band $start $end]
    }
    sim::run_parallel $decks
    dict for {band ramp} $second_ramps {
        lassign $ramp place side start end
        set points [ramp_points [ramp_reading $band $start $end] $place]
        if {$side eq "low"} {
            dict set curves $band [concat $points [dict get $curves $band]]
        } else {
            dict set curves $band [concat [dict get $curves $band] $points]
        }
    }
    set second_ramps {}
}

set bands [lsort -integer -unique [dict values $chosen]]
set ranges {}
foreach band $bands {
    set f_centre [loopgain::centre_frequency $band]

    # the varactor's gain is near 150 MHz/V below vmid and 380 MHz/V above
    set estimates {}
    foreach target [targets_of $band] {
        set gain [expr {$target < $f_centre ? 150e6 : 380e6}]
        lappend estimates [expr {$vmid + ($target - $f_centre) / $gain}]
    }
    set low [expr {[tcl::mathfunc::min {*}$estimates] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$estimates] + 0.25}]
    if {$high - $low < 0.8} {
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {$middle - 0.4}]
        set high [expr {$middle + 0.4}]
    }

    # every ramp ends above vmid, where the curve is steep enough to read the varactor's lag
    set high [expr {max($high, $vmid + 0.25)}]
    set low [expr {max($low, 0.3)}]
    set high [expr {min($high, $vcc - 0.3)}]
    dict set ranges $band [list $low $high]
}

# first ramps of all bands
set decks {}
dict for {band range} $ranges {
    dict set decks [ramp_name $band {*}$range] [ramp_deck $band {*}$range]
}
sim::run_parallel $decks

# a second ramp where a lock point lies beyond the first
set curves {}
set place 0
foreach band $bands {
    lassign [dict get $ranges $band] low high
    set reading [ramp_reading $band $low $high]
    if {[dict get $reading shift] eq ""} {
        run_second_ramps
    }
    set points [ramp_points $reading $place]
    dict set curves $band $points
    set side [covered $points [targets_of $band]]
    if {$side eq "low" && $low > 0.3} {
        dict set second_ramps $band [list [expr {$place + 1}] low [expr {max($low - 0.6, 0.05)}] [expr {$low + 0.2}]]
    } elseif {$side eq "high" && $high < $vcc - 0.3} {
        dict set second_ramps $band [list [expr {$place + 1}] high $high [expr {min($high + 0.6, $vcc - 0.05)}]]
    }
    incr place 2
}
run_second_ramps
dict for {band points} $curves {
    dict set curves $band [lsort -real -index 0 $points]
}
set ramp_shifts [lmap place [lsort -integer [dict keys $lags]] {dict get $lags $place}]

# lock point of every reference on its band's ramped curve, then the gain there from held-vtune
# runs either side of it. the varactor is still settling at the ramp's held end, so the ramp reads
# 5 to 40 MHz low, its lock points lie 0.02 to 0.11 V high and its slope a few percent low; the
# model takes both from the held runs, whose first pair straddles the point 50 mV below the ramp's.
proc curve_crossing {band target} {
    global curves
    set points [dict get $curves $band]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a v0 f0
        lassign $b v1 f1
        if {($f0 - $target) * ($f1 - $target) <= 0 && $f1 != $f0} {
            return [expr {$v0 + ($v1 - $v0) * ($target - $f0) / ($f1 - $f0)}]
        }
    }
    error "band $band does not reach [format %.4f [expr {$target / 1e9}]] GHz over its measured points"
}

# the held pairs stay where the ramps place them. placed from each band's vmid run instead, as in
# the dynamics bench, the pairs of 500 and 512.5 MHz sit 40 and 55 mV higher at tt and read gains
# 2.7 and 5.1 % lower, beyond the 0.75 % to which a 2 ns held pair gives a gain.
set estimates {}
set centres {}
foreach reference $references {
    set estimate [curve_crossing [dict get $chosen $reference] [expr {32.0 * $reference}]]
    dict set estimates $reference $estimate
    dict set centres $reference [expr {$estimate - 0.05}]
}
set held [loopgain::held_runs $chosen $dac $centres]

# lock point of the 500 MHz band, for the oscillator noise runs
set band_nominal [dict get $chosen [lindex $references 5]]
set vlock [lindex [loopgain::held_lock [dict get $held [lindex $references 5]] $fvco] 0]

# oscillator impulse sensitivity: 16 differential charge kicks of 1 fC, one every five cycles
# and a 16th of a cycle later each time, against an unkicked run of the same deck, on the
# 500 MHz band at its lock point with DIV1 on 20 fF stand-ins. the longest run of the bench, it
# goes in the background here and the runs below take their turns beside it.
set kicks 16
set kick_current 1e-3
set kick_charge [expr {$kick_current * 1e-12}]
set oscillator_period [expr {1.0 / $fvco}]
set kick_start 2e-9
set kick_times {}
for {set j 0} {$j < $kicks} {incr j} {
    lappend kick_times [expr {$kick_start + $j * (5.0 + 1.0 / $kicks) * $oscillator_period}]
}
set stop [expr {[lindex $kick_times end] + 5.5 * $oscillator_period}]
set step [expr {$oscillator_period / 200.0}]
set sources {}
set j 0
foreach when $kick_times {
    lappend sources [format "ikick%d tn tp pulse(0 {charge} %.6e 0.5p 0.5p 0.5p 1)" $j $when]
    incr j
}

# the oscillator's output path: every node reached from the followers' emitters and the cell's
# outputs without passing the tank, a supply or a bias port
proc output_path {cell} {
    global subcircuits
    lassign [dict get $subcircuits $cell] ports elements
    set stops [concat 0 [lmap port $ports {expr {$port in {outp outn} ? [continue] : $port}}]]
    set reached {outp outn}
    foreach element $elements {
        lassign $element instance pins model
        if {$model eq "npn13g2" && [lindex $pins 1] in {tp tn}} {
            lappend reached [lindex $pins 2]
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach element $elements {
            lassign $element instance pins model
            set touched 0
            foreach pin $pins {
                if {$pin in $reached} { set touched 1 }
            }
            if {!$touched} continue
            foreach pin $pins {
                if {$pin ni $stops && $pin ni $reached} {
                    lappend reached $pin
                    set grown 1
                }
            }
        }
    }
    return [lsort -unique $reached]
}

# every node of the oscillator in the unkicked run, for the noise points to hold. the output path
# stays free: it reaches the tank only through the followers' base currents, and held where the
# followers slew it carries their load's charging current as DC, at which the operating point did
# not converge.
set oscillator_free [output_path vco]
set oscillator_held [lmap node [inner_nodes vco] {expr {$node in $oscillator_free ? [continue] : $node}}]
set oscillator_nodes [concat [lmap node $oscillator_held {string cat xvco. $node}] outp outn vbn vmid]
# the oscillator with its bias cell, bank, DAC and DIV1 at the lock point, started by a pulse
proc oscillator_circuit {} {
    global vcc band_nominal dac vlock
    return [join [list \
        "vcc vcc 0 $vcc" "ven en 0 $vcc" "vmute mute 0 0" \
        "xbias vcc 0 en vbn vcc vmid bias" \
        [blocks::bit_sources b $band_nominal 4] \
        [blocks::bit_sources d $dac 6] \
        "vtune vtune 0 $vlock" \
        "xvco vcc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn outp outn vco" \
        "xcoil tp tn vcc 0 coil" \
        "xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac" \
        "xdiv vcc 0 outp outn vg vbn ip in qp qn div2iq" \
        "cip ip 0 20f" "cin in 0 20f" "cqp qp 0 20f" "cqn qn 0 20f" \
        "istart tp 0 pulse(0 200u 0 10p 10p 20p 1)"] \n]
}
set oscillator_deck [join [list \
    ".include $coil" \
    ".param charge=0" \
    [oscillator_circuit] \
    {*}$sources \
    ".options method=trap" \
    ".control" \
    "tran $step $stop 0 $step" \
    "wrdata $dir/unkicked.txt v(tp)-v(tn) v(tp) v(tn)" \
    "wrdata $dir/unkicked_nodes.txt [lmap node $oscillator_nodes {string cat v( $node )}]" \
    "destroy all" \
    "alterparam charge=$kick_current" \
    "reset" \
    "tran $step $stop 0 $step" \
    "wrdata $dir/kicked.txt v(tp)-v(tn)" \
    ".endc"] \n]
set oscillator [sim::start oscillator $oscillator_deck]

# bias lines of the oscillator and the group each belongs to. each line's frequency sensitivity
# comes from 2 ns runs of the deck above without kicks, counted from 1 ns: one with a DC current
# into the line's node, against one with none. the currents move each node by 10 to 60 mV.
set bias_lines {vbt tail tap1 well tap2 well tap3 well tap4 well vbb base}
set bias_currents {vbt 10e-6 tap1 0.5e-6 tap2 0.5e-6 tap3 0.5e-6 tap4 0.5e-6 vbb 1e-6}
proc push_deck {name node current} {
    global coil dir bias_lines
    return [join [list \
        ".include $coil" \
        [oscillator_circuit] \
        "ipush 0 xvco.$node $current" \
        ".options method=trap" \
        ".control" \
        "tran 1.25p 2n 0 1.25p" \
        "wrdata $dir/$name.txt v(tp)-v(tn) [lmap line [dict keys $bias_lines] {string cat v(xvco. $line )}]" \
        ".endc"] \n]
}
set decks [dict create push_none [push_deck push_none vbt 0]]
dict for {line current} $bias_currents {
    dict set decks push_$line [push_deck push_$line $line $current]
}
sim::run_parallel $decks
proc push_reading {name} {
    global dir bias_lines
    set columns [sim::wrdata $dir/$name.txt [expr {1 + [dict size $bias_lines]}]]
    set times [lindex $columns 0]
    lassign [blocks::after_time $times [lindex $columns 1] 1e-9] kept values
    set reading [dict create frequency [measure::frequency $kept $values 0.0]]
    set k 2
    foreach line [dict keys $bias_lines] {
        lassign [blocks::after_time $times [lindex $columns $k] 1e-9] - values
        dict set reading $line [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        incr k
    }
    return $reading
}
set unpushed [push_reading push_none]
set line_gain {}
set pushed_by {}
dict for {line current} $bias_currents {
    set reading [push_reading push_$line]
    set moved [expr {[dict get $reading $line] - [dict get $unpushed $line]}]
    if {abs($moved) < 2e-3} {
        error "bias line $line moved by [format %.2f [expr {$moved * 1e3}]] mV under [expr {$current * 1e6}] uA"
    }
    dict set pushed_by $line $moved
    dict set line_gain $line [expr {([dict get $reading frequency] - [dict get $unpushed frequency]) / $moved}]
}

# inner nodes of the stages whose edges are read, for the edge noise decks to hold
proc instance_nodes {instances} {
    set result {}
    foreach {instance cell} $instances {
        foreach node [inner_nodes $cell] {
            lappend result $instance.$node
        }
    }
    return $result
}
set pump_inner [instance_nodes {xrefbuf1 sg13g2_inv_2 xrefbuf2 sg13g2_inv_4 xpfd pfd xlsup lvlshift_fast xlsdn lvlshift_fast}]

# pump charge per lead with the chip's edges
set sweep [loopgain::pump_sweep $pump_inner]
set wave [dict get $sweep wave]
set gain [dict get $sweep gain]
set offset_lock [dict get $sweep offset]
set on_time [dict get $sweep on_time]
set delay_pump [dict get $sweep delay]
set lock_charge [dict get $sweep fit_error]
set settled_edges [dict get $sweep edges]
set settled_errors [dict get $sweep errors]

# stage edges in the last settled cycle before the offsets move
set t_ref ""
foreach edge $settled_edges error $settled_errors {
    if {abs($error) < 5e-12} { set t_ref $edge }
}
if {$t_ref eq ""} {
    error "pump_sweep: no settled cycle at zero offset"
}

set constants [dict create vddl $vddl vcc $vcc 0 0.0]
set edges {}
set from [expr {$t_ref - 0.4e-9}]
set stage_refbuf1 {refbuf1 reference sg13g2_inv_2 {refn refin vddl 0} {refn} xrefbuf1}
set stage_refbuf2 {refbuf2 reference sg13g2_inv_4 {refb refn vddl 0} {refb} xrefbuf2}
set stage_pfd_up {pfd_up pfd pfd {vddl 0 refb fb up dn} {up} xpfd}
set stage_pfd_dn {pfd_dn pfd pfd {vddl 0 refb fb up dn} {dn} xpfd}
set stage_shift_up {shifter_up shifters lvlshift_fast {vddl vcc 0 up up_h up_hb} {up_h} xlsup}
set stage_shift_dn {shifter_dn shifters lvlshift_fast {vddl vcc 0 dn dn_h dn_hb} {dn_h} xlsdn}
lappend edges {*}[cell_edges $wave $stage_refbuf1 $from fall $constants]
lappend edges {*}[cell_edges $wave $stage_refbuf2 $from rise $constants]
lappend edges {*}[cell_edges $wave $stage_pfd_up $from rise $constants]
lappend edges {*}[cell_edges $wave $stage_pfd_dn $from rise $constants]
lappend edges {*}[cell_edges $wave $stage_shift_up $from rise $constants]
lappend edges {*}[cell_edges $wave $stage_shift_dn $from rise $constants]

# ends of the pump pulses, each through its own path
foreach stage [list $stage_pfd_up $stage_pfd_dn $stage_shift_up $stage_shift_dn] {
    lappend edges {*}[cell_edges $wave [lreplace $stage 0 0 [lindex $stage 0]_end] $from fall $constants end]
}

# static currents of the pump at vmid and its noise with UP and DN both on
set log [sim::run pump_static [join [list \
    [loopgain::pump_core] \
    "vupin up 0 0" "vdnin dn 0 0" \
    "vout vtune 0 $vmid ac 1" \
    "hsense sense 0 vout 1" \
    ".control" \
    "alter vupin $vddl" "alter vdnin 0" "op" "let iup = i(vout)" "print iup" \
    "alter vupin 0" "alter vdnin $vddl" "op" "let idn = -i(vout)" "print idn" \
    "alter vupin $vddl" "alter vdnin $vddl" "op" \
    "noise v(sense) vout dec 5 1e4 1e8" \
    "setplot previous" \
    "wrdata $dir/pump_noise.txt onoise_spectrum" \
    ".endc"] \n]]
set iup [sim::value $log iup]
set idn [sim::value $log idn]
set icp [expr {($iup + $idn) / 2.0}]
lassign [sim::wrdata $dir/pump_noise.txt 1] noise_frequencies noise_density

# feedback chain and I/Q path, and its delay from the 16 GHz source to fb
set chain_inner [instance_nodes {xdiv div2iq xbufi iqbuf xdiv2 cmldiv2 xdiv3 cmldiv2_low xdiv4 cmldiv2_low xc2c c2c xfbdiv tspc2}]
set wave [loopgain::chain_run $dac 8e-9 $chain_inner]
set times [dict get $wave time]
set crossings [loopgain::chain_crossings $wave]
foreach key {fb c1g d4 d3 d2 div1 source} {
    set t_$key [dict get $crossings $key]
}
set delay_chain [expr {$t_fb - $t_source}]
interp alias {} differential {} loopgain::differential

proc direction_at {times values when} {
    expr {[timing::slope_at $times $values $when] > 0 ? "rise" : "fall"}
}
set chain_constants [dict create vddl $vddl vcc $vcc 0 0.0]
set chain_stages [list \
    [list div2 chain cmldiv2 {vcc 0 ip in vbn d2p d2n} {d2p d2n} xdiv2 $t_d2] \
    [list div3 chain cmldiv2_low {vcc 0 d2p d2n vbn d3p d3n} {d3p d3n} xdiv3 $t_d3] \
    [list div4 chain cmldiv2_low {vcc 0 d3p d3n vbn d4p d4n} {d4p d4n} xdiv4 $t_d4] \
    [list c2c chain c2c {vcc vddl 0 d4p d4n c1g} {c1g} xc2c $t_c1g] \
    [list tspc chain tspc2 {vddl 0 c1g fb} {fb} xfbdiv $t_fb] \
    [list div1 output div2iq {vcc 0 inp inn vg vbn ip in qp qn} {ip in} xdiv $t_div1]]
foreach stage $chain_stages {
    set when [lindex $stage 6]
    set outputs [lindex $stage 4]
    if {[llength $outputs] == 2} {
        set values [differential $wave {*}$outputs]
    } else {
        set values [dict get $wave [lindex $outputs 0]]
    }
    lappend edges {*}[cell_edges $wave [lrange $stage 0 5] [expr {$when - 1e-12}] \
        [direction_at $times $values $when] $chain_constants]
}
set buffer_values [differential $wave bip bin]
set t_buffer ""
foreach t [concat [measure::crossings $times $buffer_values 0.0 rise] [measure::crossings $times $buffer_values 0.0 fall]] {
    if {$t > $t_div1 && ($t_buffer eq "" || $t < $t_buffer)} {
        set t_buffer $t
    }
}
if {$t_buffer eq ""} {
    error "chain: the I buffer does not follow DIV1's last edge"
}
lappend edges {*}[cell_edges $wave {iqbuf output iqbuf {vcc 0 ip in vbn bip bin} {bip bin} xbufi} \
    [expr {$t_buffer - 1e-12}] [direction_at $times $buffer_values $t_buffer] $chain_constants]

# a CML stage's master latch must hold its state at the slave's crossing. read at its balance
# point, its noise current is about 3.5 times the latched one, so a stage under 100 mV fails.
proc master_apart {edge} {
    set levels [dict create]
    foreach node [dict get $edge inner] level [dict get $edge inner_levels] {
        dict set levels $node $level
    }
    return [expr {abs([dict get $levels masterp] - [dict get $levels mastern])}]
}
foreach edge $edges {
    if {![string match cmldiv2* [dict get $edge cell]]} continue
    set apart [master_apart $edge]
    puts [format "# edge %s: master latch held %.0f mV apart" [dict get $edge name] [expr {1000.0 * $apart}]]
    if {$apart < 0.1} {
        error "chain: the master latch of [dict get $edge name] is [format %.0f [expr {1000.0 * $apart}]] mV from balance at the crossing"
    }
}

# impedance at vtune
set filter [loopgain::filter $vlock]

# edge noise of every stage, the decks of each cell edge side by side
set edges [edge_readings $edges [sim::run_parallel [edge_decks $edges]]]
set edge_records {}
foreach edge $edges {
    puts [format "# edge %s: %d inner nodes held, %.3g A/rtHz, %.3g F own, %.3g S, %.3g A into the load, %.4g V at %.4g V/s, %.2f fs" \
        [dict get $edge name] [expr {[llength [dict get $edge inner]] - [llength [dict get $edge held]]}] \
        [dict get $edge density] [dict get $edge self_capacitance] [dict get $edge conductance] [dict get $edge drive] [dict get $edge swing] \
        [dict get $edge slope] [expr {[edge_sigma $edge] * 1e15}]]
    set rate [expr {[dict get $edge group] eq "output" ? $fvco / 2.0 : $fref}]
    lappend edge_records [format "{\"name\": \"%s\", \"group\": \"%s\", \"stage\": \"%s\", \"kind\": \"%s\", \"noise_a2_hz\": %s, \"load_current_a\": %s, \"self_capacitance_f\": %s, \"conductance_s\": %s, \"swing_v\": %s, \"slope_v_s\": %s, \"rate_hz\": %s}" \
        [dict get $edge name] [dict get $edge group] [dict get $edge stage] [dict get $edge kind] \
        [number [expr {[dict get $edge density] ** 2}]] [number [dict get $edge drive]] \
        [number [dict get $edge self_capacitance]] [number [dict get $edge conductance]] [number [dict get $edge swing]] [number [dict get $edge slope]] \
        [number $rate]]
}

sim::finish $oscillator
set columns [sim::wrdata $dir/unkicked.txt 3]
lassign $columns osc_times osc_diff osc_tp osc_tn

# frequency noise of the bias lines: each line's node through its measured sensitivity, summed
# by controlled sources so that lines fed from one source add with their correlation. the noise
# runs from 10 kHz to 100 MHz at the same held points as the tank noise. the low-frequency noise
# of the core pair itself reaches the frequency through no bias line and is not counted here.
proc line_sum {name lines} {
    global line_gain
    set nodes {}
    set gains {}
    foreach line $lines {
        append nodes " xvco.$line 0"
        lappend gains [format %.6e [dict get $line_gain $line]]
    }
    return "e$name $name 0 poly([llength $lines])$nodes 0 [join $gains]"
}
set bias_decade 5
set bias_sums [list [line_sum fm_bias [dict keys $bias_lines]]]
foreach group [lsort -unique [dict values $bias_lines]] {
    lappend bias_sums [line_sum fm_$group [lmap {line owner} $bias_lines {expr {$owner eq $group ? $line : [continue]}}]]
}

# tank noise at the cycle's bias points: tp and tn held by sources and the other nodes of the
# oscillator by chokes at their values at each kick, the differential current into tp and tn read
# at 16 GHz. the pair's bases, coupled through C1 and C2, would balance the pair at every point if
# left at their DC bias.
set checked_nodes {xvco.bp xvco.bn xvco.ecore outp outn vbn}
set transient {}
set control {}
set j 0
foreach when $kick_times {
    set values [values_at $dir/unkicked_nodes.txt $oscillator_nodes [expr {$when + 0.75e-12}]]
    lappend transient $values
    lappend control \
        "alter vtp [format %.6f [timing::value_at $osc_times $osc_tp [expr {$when + 0.75e-12}]]]" \
        "alter vtn [format %.6f [timing::value_at $osc_times $osc_tn [expr {$when + 0.75e-12}]]]"
    set k 0
    foreach node $oscillator_held {
        lappend control [format "alter vhold%d %.6f" $k [dict get $values xvco.$node]]
        incr k
    }
    lappend control "op"
    set k 0
    foreach node $checked_nodes {
        lappend control "let node_${j}_$k = v($node)" "print node_${j}_$k >> $dir/oscillator_noise.txt"
        incr k
    }
    lappend control \
        "noise v(sense) vtp lin 1 $fvco $fvco" \
        "let tank_$j = onoise_spectrum" \
        "print tank_$j >> $dir/oscillator_noise.txt" \
        "destroy all"
    foreach output [concat bias [lsort -unique [dict values $bias_lines]]] {
        lappend control \
            "noise v(fm_$output) vtp dec $bias_decade 1e4 1e8" \
            "setplot previous" \
            "wrdata $dir/fm_${output}_$j.txt onoise_spectrum" \
            "destroy all"
    }
    incr j
}
file delete $dir/oscillator_noise.txt
set log [sim::run oscillator_noise [join [list \
    ".include $coil" \
    "vcc vcc 0 $vcc" "ven en 0 $vcc" "vmute mute 0 0" \
    "xbias vcc 0 en vbn vcc vmid bias" \
    [blocks::bit_sources b $band_nominal 4] \
    "vtune vtune 0 $vlock" \
    "xvco vcc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn outp outn vco" \
    "xcoil tp tn vcc 0 coil" \
    "cloadp outp 0 40f" "cloadn outn 0 40f" \
    "vtp tp 0 $vcc ac 1" "vtn tn 0 $vcc" \
    {*}[choke_holds xvco $oscillator_held [lrepeat [llength $oscillator_held] 0.0] hold] \
    "hsense sense 0 poly(2) vtp vtn 0 0.5 -0.5" \
    {*}$bias_sums \
    ".control" {*}$control ".endc"] \n]]

# the printed points, written to a file of their own since ngspice's notes can split a line of
# its log, and the held and free nodes of each against the transient
set handle [open $dir/oscillator_noise.txt]
set printed [read $handle]
close $handle
set tank_noise {}
set offsets {}
for {set j 0} {$j < $kicks} {incr j} {
    set density [sim::value $printed tank_$j]
    lappend tank_noise [expr {$density * $density}]
    set k 0
    foreach node $checked_nodes {
        dict lappend offsets $node [expr {[sim::value $printed node_${j}_$k] - [dict get [lindex $transient $j] $node]}]
        incr k
    }
}

# bias lines' frequency noise, its power averaged over the points
set bias_spectra {}
foreach output [concat bias [lsort -unique [dict values $bias_lines]]] {
    set sum {}
    for {set j 0} {$j < $kicks} {incr j} {
        lassign [sim::wrdata $dir/fm_${output}_$j.txt 1] bias_frequencies density
        if {![llength $sum]} {
            set sum [lrepeat [llength $density] 0.0]
        }
        set sum [lmap total $sum value $density {expr {$total + $value * $value / $kicks}}]
    }
    dict set bias_spectra $output $sum
}

# block figures for the model
set curve_text {}
dict for {band points} $curves {
    lappend curve_text [format "\"%d\": \[%s\]" $band [join [lmap point $points {json_list $point}] {, }]]
}
set figures [file join $dir figures.json]
set handle [open $figures w]
puts $handle "\{\n  [join [list \
    {*}[loopgain::figure_members $dac $references $chosen $held $filter [list $delay_chain $delay_pump]] \
    "\"curves\": \{[join $curve_text {, }]\}" \
    "\"pump\": \{\"icp_a\": [number $icp], \"iup_a\": [number $iup], \"idn_a\": [number $idn],\
        \"offset_s\": [number $offset_lock], \"on_time_s\": [number $on_time], \"charge_gain_a\": [number $gain],\
        \"charge_fit_error_c\": [number $lock_charge], \"noise_hz\": [json_list $noise_frequencies],\
        \"noise_a_rthz\": [json_list $noise_density]\}" \
    "\"oscillator\": \{\"band\": $band_nominal, \"vtune_v\": [number $vlock],\
        \"kick_charge_c\": [number $kick_charge], \"kick_times_s\": [json_list $kick_times],\
        \"kick_width_s\": 1.5e-12, \"tank_noise_a2_hz\": [json_list $tank_noise],\
        \"bias_noise_hz\": [json_list $bias_frequencies], \"bias_fm_hz2_hz\": [json_list [dict get $bias_spectra bias]],\
        \"unkicked\": \"[file normalize $dir/unkicked.txt]\", \"kicked\": \"[file normalize $dir/kicked.txt]\"\}" \
    "\"edges\": \[[join $edge_records {, }]\]"] ",\n  "]\n\}"
close $handle

puts "trim_code = $dac"
dict for {reference code} $chosen {
    puts [format "# band %d at reference %.1f MHz" $code [expr {$reference / 1e6}]]
}
puts [format "icp_ua = %.2f" [expr {$icp * 1e6}]]
puts [format "offset_ps = %.2f" [expr {$offset_lock * 1e12}]]
puts [format "on_time_ps = %.1f" [expr {$on_time * 1e12}]]
puts [format "delay_chain_ps = %.1f" [expr {$delay_chain * 1e12}]]
puts [format "delay_pump_ps = %.1f" [expr {$delay_pump * 1e12}]]
puts [format "ramp_lag_mv_max = %.1f" [expr {[measure::worst $ramp_shifts max] * 1e3}]]
puts [format "ramp_lag_mv_min = %.1f" [expr {[measure::worst $ramp_shifts min] * 1e3}]]
puts [format "charge_fit_error_fc = %.3f" [expr {$lock_charge * 1e15}]]
puts [format "charge_gain_ua = %.1f" [expr {$gain * 1e6}]]
puts [format "# tank noise %.3g to %.3g A2/Hz over the %d points, %d inner nodes of the oscillator held" \
    [measure::worst $tank_noise min] [measure::worst $tank_noise max] $kicks [llength $oscillator_held]]
dict for {node errors} $offsets {
    set worst 0.0
    foreach error $errors {
        if {abs($error) > abs($worst)} { set worst $error }
    }
    puts [format "# %s at the noise points less the transient, worst of %d: %.2f mV%s" $node $kicks [expr {$worst * 1e3}] \
        [expr {$node in {outp outn vbn} ? " (free)" : " (held)"}]]
}
dict for {line group} $bias_lines {
    puts [format "# bias line %s (%s): %.1f MHz/V, moved %.1f mV by its push" $line $group \
        [expr {[dict get $line_gain $line] / 1e6}] [expr {[dict get $pushed_by $line] * 1e3}]]
}
set index 0
foreach frequency $bias_frequencies {
    if {$index % $bias_decade == 0} {
        puts [format "# bias lines' frequency noise at %.3g Hz, Hz/rtHz: %s" $frequency \
            [join [lmap {output spectrum} $bias_spectra {format "%s %.3g" $output [expr {sqrt([lindex $spectrum $index])}]}] {, }]]
    }
    incr index
}
dict for {reference points} $held {
    puts [format "# reference %.1f MHz band %d held at %s, ramp lock point %.3f V" \
        [expr {$reference / 1e6}] [dict get $chosen $reference] \
        [join [lmap point $points {format "%.3f V %.4f GHz" {*}[list [lindex $point 0] [expr {[lindex $point 1] / 1e9}]]}] {, }] \
        [dict get $estimates $reference]]
}

# power at tt for the figure of merit, recorded from the loop and flow benches
package require json
set handle [open [file join $root model power.json]]
set power_record [json::json2dict [read $handle]]
close $handle
set power_mw [expr {[dict get $power_record analog_mw] + [dict get $power_record logic_mw]}]
puts [format "# figure of merit at %.3f mW at tt, recorded from %s" $power_mw [dict get $power_record runs]]

# the model
set spectrum [file join $dir phase_noise.csv]
if {[catch {exec $python [file join $root model pll_model.py] $figures \
        --package [file join $root rtl pll_ctrl_pkg.sv] --spectrum $spectrum --power-mw $power_mw 2>@1} output]} {
    puts stderr $output
    error "the phase-domain model failed"
}
puts $output
sim::report model
