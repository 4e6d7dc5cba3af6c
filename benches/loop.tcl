set here [file dirname [info script]]
source $here/lib/corners.tcl
source $here/lib/sim.tcl
source $here/lib/measure.tcl
source $here/lib/search.tcl
source $here/lib/blocks.tcl
source $here/lib/timing.tcl
source $here/lib/loopgain.tcl

proc value_at {times values when} {
    set index [lsearch -sorted -real -bisect $times $when]
    return [lindex $values [expr {max($index, 0)}]]
}

# the static offset is where the loop settles, the mean error over the last 20 cycles
proc settled_offset {errors} {
    if {[llength $errors] < 20} {
        error "settled_offset: [llength $errors] cycles, 20 needed"
    }
    return [expr {[tcl::mathop::+ {*}[lrange $errors end-19 end]] / 20.0}]
}

# Rise of vtune, read 0.3 ns before the first and fourth reference edges, against the rise that
# three charges of Icp times each cycle's lead past the static offset give on R, C1 and C2. The
# pump is balanced at the offset, not at zero lead, and the step model takes the offset apart,
# so the offset's own charge must stay out of the detector gain.
proc transistor_correction {times vtune ref_edges errors offset icp r c1 c2} {
    if {[llength $ref_edges] < 4 || [llength $errors] < 3} {
        error "transistor_correction: [llength $ref_edges] reference edges and [llength $errors] errors, 4 and 3 needed"
    }
    set reads [lmap k {0 3} {expr {[lindex $ref_edges $k] - 0.3e-9}}]
    set start [value_at $times $vtune [lindex $reads 0]]
    set correction [expr {[value_at $times $vtune [lindex $reads 1]] - $start}]
    set charges [lmap error [lrange $errors 0 2] {expr {$icp * ($error - $offset)}}]
    set predicted [measure::filter_response [lrange $ref_edges 0 2] $charges $r $c1 $c2 {*}$reads]
    if {$predicted <= 0} {
        error "transistor_correction: the leads do not pass the offset, so no rise is predicted"
    }
    set ratio [expr {$correction / $predicted}]
    return [dict create start $start correction $correction predicted $predicted ratio $ratio \
        gain [expr {$icp * $ratio}]]
}

# the tests take the procedures above alone
if {[info exists loop_procedures_only]} return

set fref 500e6
set period [expr {1.0 / $fref}]
set target [expr {32 * $fref}]
set vcc [sim::vdd]
set vddl [sim::vddl]
set vmid [expr {$vcc / 2.0}]
set level [expr {$vddl / 2.0}]
set root [pwd]
set lead 100e-12

# "full" runs the whole transistor loop for 0.6 us in place of ten cycles; "soa" checks the
# devices against the process specification's ratings and stops
set full [expr {[lindex $argv 0] eq "full"}]
set soa [expr {[lindex $argv 0] eq "soa"}]

# reference through 50 ohm with 30 ps edges; the listed rising edges come first, then one
# every period until stop
proc ref_source {edges stop} {
    global vddl period
    set edges [lsort -real $edges]
    while {[lindex $edges end] < $stop} {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    set points {0 0}
    foreach edge $edges next [lrange $edges 1 end] {
        set gap [expr {$next eq "" ? $period : $next - $edge}]
        set high [expr {min($gap, $period) / 2.0 - 30e-12}]
        foreach {time value} [list $edge 0 [expr {$edge + 30e-12}] $vddl \
                [expr {$edge + 30e-12 + $high}] $vddl [expr {$edge + 60e-12 + $high}] 0] {
            lappend points [format %.6e $time] $value
        }
    }
    return "vref refsrc 0 pwl($points)\nrref refsrc refin 50"
}

proc quiet_reference {} {
    return "vref refsrc 0 0\nrref refsrc refin 50"
}

proc edges_of {path vectors} {
    global level
    set columns [sim::wrdata $path $vectors]
    set times [lindex $columns 0]
    return [lmap column [lrange $columns 1 end] {measure::crossings $times $column $level rise}]
}

proc after_edge {edges start} {
    return [lmap edge $edges {expr {$edge > $start ? $edge : [continue]}}]
}

# Calibration, as the logic does it. The searches take 2 ns runs counted from 1 ns: against the
# 3 ns divider runs and 4 ns oscillator runs counted from 1 ns and 2 ns, fso moved by at most
# 2.8 MHz and the oscillator by 1.7 MHz, against counts 125 MHz and 62.5 MHz wide in the final
# windows, and no count of either search changed (loop bench at tt, slow and fast). The tuning
# curve keeps its 4 ns runs, since the lock point would move with them.
set trim [search::trim {apply {{code} {blocks::fso $code 2n}}} $fref]
set dac [dict get $trim code]
set band [search::band [list apply {{dac band} {blocks::fvco $band $dac "" 2e-9 1e-9}} $dac] $fref]
set band_code [dict get $band code]
puts "trim_code = $dac"
puts "trim_ok = [dict get $trim ok]"
puts "band_code = $band_code"
puts "band_ok = [dict get $band ok]"
if {![dict get $trim ok] || ![dict get $band ok]} {
    puts stderr "calibration failed: trim $trim band $band"
    exit 1
}

# tuning curve of the chosen band through the lock point
set window_low 0.6
set window_high [expr {$vcc - 0.6}]
set curve [dict create]
proc tune {voltage} {
    global curve band_code dac
    set voltage [format %.4f $voltage]
    if {![dict exists $curve $voltage]} {
        dict set curve $voltage [blocks::fvco $band_code $dac $voltage]
    }
    return [dict get $curve $voltage]
}

# lock point by secant steps from vmid
set v_a $vmid
set f_a [tune $v_a]
set v_b [expr {min(max($vmid + ($target - $f_a) / 300e6, $window_low), $window_high)}]
for {set step 0} {$step < 4} {incr step} {
    set f_b [tune $v_b]
    if {abs($f_b - $target) < 2e6 || $f_b == $f_a} break
    set v_next [expr {$v_b + ($target - $f_b) * ($v_b - $v_a) / ($f_b - $f_a)}]
    set v_next [expr {min(max($v_next, $window_low), $window_high)}]
    set v_a $v_b
    set f_a $f_b
    set v_b $v_next
}
set voltages [lsort -real [dict keys $curve]]
set vlock [measure::level_crossing $voltages [lmap v $voltages {dict get $curve $v}] $target]

# the points either side set the gain at the lock point and keep the curve straight there
set kvco_delta 0.05
set flanks [lmap voltage [list [expr {$vlock - $kvco_delta}] [expr {$vlock + $kvco_delta}]] {
    format %.4f $voltage
}]
set decks {}
foreach voltage $flanks {
    if {![dict exists $curve $voltage]} {
        dict set decks [blocks::fvco_name $band_code $voltage] [blocks::fvco_deck $band_code $dac $voltage]
    }
}
sim::run_parallel $decks
foreach voltage $flanks {
    if {![dict exists $curve $voltage]} {
        dict set curve $voltage [blocks::fvco_reading [blocks::fvco_name $band_code $voltage]]
    }
}
lassign [lmap voltage $flanks {dict get $curve $voltage}] f_below f_above
set kvco [expr {($f_above - $f_below) / (2 * $kvco_delta)}]
set voltages [lsort -real [dict keys $curve]]
set frequencies [lmap v $voltages {dict get $curve $v}]
set vlock [measure::level_crossing $voltages $frequencies $target]
set vstart [expr {$vlock + 0.02}]
puts [format "kvco_mhz_v = %.1f" [expr {$kvco / 1e6}]]
puts [format "vlock_v = %.4f" $vlock]
puts "# tuning curve of band $band_code: [join [lmap v $voltages f $frequencies {format {%s V %.4f GHz} $v [expr {$f / 1e9}]}] {, }]"

# pump current at the lock point; the 100 MOhm shunts let the bias and shifters converge
set log [sim::run pump_current [join [list \
    ".options rshunt=1e8" \
    "vvcc vcc 0 $vcc" "vvddl vddl 0 $vddl" \
    "ven en_h 0 $vcc" "vhold hold 0 0" \
    "xlshold vddl vcc 0 hold hold_h hold_hb lvlshift" \
    "xbias vcc 0 en_h vbn iref vmid bias" \
    "vupin up 0 0" "vdnin dn 0 0" \
    "xlsup vddl vcc 0 up up_h up_hb lvlshift_fast" \
    "xlsdn vddl vcc 0 dn dn_h dn_hb lvlshift_fast" \
    "xcp vcc 0 up_h up_hb dn_h dn_hb iref vmid hold_h vtune cp" \
    "vout vtune 0 $vlock" \
    ".control" \
    "alter vupin $vddl" "op" "let i_up = i(vout)" "print i_up" \
    "alter vupin 0" "alter vdnin $vddl" "op" "let i_dn = -i(vout)" "print i_dn" ".endc"] \n]]
set icp [expr {([sim::value $log i_up] + [sim::value $log i_dn]) / 2.0}]
puts [format "icp_ua = %.2f" [expr {$icp * 1e6}]]

# R, C1 and C2 fitted to the impedance at vtune from 10 kHz to 1 GHz, as the model bench fits its
# own, with vtune held at the lock point by a 1 MH choke and the pump off, vtwin and the
# oscillator's stand-in as the settling run has them. Read at single frequencies instead, R came
# out 15 % low at 1 GHz and 9 % high at 100 MHz at tt, where the pump and vtwin move the real part.
sim::run filter [join [list \
    [loopgain::pump_core] \
    "vupin up 0 0" "vdnin dn 0 0" \
    "xlpf vtune 0 lpf" \
    "cvaractor vtune 0 0.3p" \
    "xvtwin vcc vddl 0 vtune vmid vlow vhigh vtwin" \
    "vlock lock 0 $vlock" "ltune lock vtune 1e6" \
    "iin 0 vtune dc 0 ac 1" \
    ".control" \
    "ac dec 10 1e4 1e9" \
    "let tune_re = real(v(vtune))" "let tune_im = imag(v(vtune))" \
    "wrdata [sim::workdir]/filter.txt tune_re tune_im" \
    ".endc"] \n]
if {[catch {exec python3 [file join $root model fit_filter.py] [file join [sim::workdir] filter.txt] 2>@1} fitted]} {
    error "filter: $fitted"
}
set r [sim::value $fitted r_ohm]
set c1 [sim::value $fitted c1_f]
set c2 [sim::value $fitted c2_f]
puts [format "# filter fit's worst error %.2f %%" [expr {[sim::value $fitted fit_error] * 100}]]
puts [format "# filter at vtune: R %.0f ohm, C1 %.2f pF, C2 %.3f pF" $r [expr {$c1 * 1e12}] [expr {$c2 * 1e12}]]
puts [format "filter_c2_pf = %.3f" [expr {$c2 * 1e12}]]

# the pump's charge per lead, its zero-charge offset and its delay from refb to up_h, with vtune
# held at the lock point
set sweep [loopgain::pump_sweep {} $vlock]
set charge_gain [dict get $sweep gain]
puts [format "charge_gain_ua = %.1f" [expr {$charge_gain * 1e6}]]
puts [format "pump_offset_ps = %.2f" [expr {[dict get $sweep offset] * 1e12}]]
puts [format "pump_delay_ps = %.1f" [expr {[dict get $sweep delay] * 1e12}]]

# delay from the reference source's edge to refb, with the buffer's real loads
proc refbuf_delay {} {
    global vddl level
    set name refbuf
    sim::run $name [join [list \
        "vvddl vddl 0 $vddl" \
        [ref_source 1e-9 1e-9] \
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

# transistor run: the whole core from the calibration's codes
proc core_deck {reference control vtune} {
    global vcc vddl root band_code dac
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
        "* Either half of the phase detector can power up set, and the TSPC stage's storage" \
        "* node floats with its clock low, so both are forced at the operating point. The" \
        "* dividers' balanced start would leave the feedback clock at mid-rail." \
        [format ".ic v(xcore.vtune)=%.6f v(xcore.xlpf.nz)=%.6f v(xcore.xpfd.ub)=%.4f v(xcore.xpfd.db)=%.4f v(xcore.xfbdiv.q)=%.4f" \
            $vtune $vtune $vddl $vddl $vddl] \
        ".nodeset v(xcore.fb)=0 v(xcore.c1g)=0" \
        "* option set of the first run of the core that found its operating point (core_run)" \
        ".options @options@" \
        ".control" {*}$control ".endc"] \n]
}

# The whole core's operating point (balanced CML latches, the bias cell's start-up, the
# oscillator's HBTs) is found by gmin stepping, and whether it converges turns on small changes:
# at fast with vtune at 1.61 V it fails while 1.65 V converges. Gmin stepping from the start
# (noopiter) is tried first, because the first Newton iterations drive the oscillator's HBTs out
# of range at fast. The first run of the core tries these option sets in order, and every later
# run keeps the one that converged, so all runs start from the same operating point. rshunt=1e12
# puts 1 Tohm from every node to ground, about 3 pA at vcc.
set core_option_sets {
    "method=trap noopiter"
    "method=trap noopiter rshunt=1e12"
    "method=trap"
    "method=trap rshunt=1e12"
}
set core_options ""

proc core_run {name command} {
    global core_options core_option_sets
    set deck [{*}$command]
    if {$core_options ne ""} {
        return [sim::run $name [string map [list @options@ $core_options] $deck]]
    }
    lassign [sim::run_options $name $core_option_sets $deck] core_options log
    return $log
}

# The chain starts by self-oscillation, so its first feedback cycle is irregular. One run with a
# quiet reference finds the first feedback edge, and a second with a reference edge on it, which
# leaves the pump's charge near zero, finds the second. The measured run puts the reference 100 ps
# ahead of that one.
proc first_edges {name deck fb extra} {
    global ref_delay period level
    # The run stops at the first rise through the level, and its steps up to there are those of
    # the whole 2.5 ns. A feedback that starts above the level stops it at once, and then the
    # whole window is run again. A time condition on the stop must not be added: it places a
    # breakpoint, which moved the first edge by 4 fs at fast.
    set path [file join [sim::workdir] ${name}_first.txt]
    foreach stop [list [list "stop when v($fb) > $level"] {}] {
        core_run ${name}_first [list {*}$deck [quiet_reference] [list \
            "save v($fb)" {*}$stop "tran 1p 2.5n 0 1.25p" "wrdata $path v($fb)"]]
        if {$stop ne "" && [catch {sim::wrdata $path 1} columns]} continue
        set first [lindex [lindex [edges_of $path 1] 0] 0]
        if {$first ne "" || [lindex [sim::wrdata $path 1] 0 end] > 2.4e-9} break
    }
    if {$first eq ""} {
        error "$name: the feedback gave no edge in 2.5 ns"
    }

    set path [file join [sim::workdir] ${name}_second.txt]
    set vectors [concat [list v($fb)] $extra]
    core_run ${name}_second [list {*}$deck [ref_source [expr {$first - $ref_delay}] 0] [list \
        "save [join $vectors]" "tran 1p [expr {$first + 2.6e-9}] 0 1.25p" "wrdata $path [join $vectors]"]]
    set columns [sim::wrdata $path [llength $vectors]]
    set edges [measure::crossings [lindex $columns 0] [lindex $columns 1] $level rise]
    set second [lindex [after_edge $edges [expr {$first + $period / 4}]] 0]
    if {$second eq ""} {
        error "$name: the feedback gave no second edge within 2.6 ns of its first"
    }
    return [list $first $second $columns]
}

# Settling run: transistor bias, reference buffer, PFD, shifters, pump and filter, and the
# converter and TSPC stage that drive the phase detector's feedback on the chip. The oscillator
# and DIV1 to DIV4 are behavioural, along the tuning curve measured above, and DIV4's output
# takes the levels of the core's first-edge runs.
proc settle_deck {reference control} {
    global vcc vddl vmid vstart voltages frequencies d4_high d4_low level
    set table [join [lmap v $voltages f $frequencies {format "%s,%.6e" $v $f}] ,]
    set middle [expr {($d4_high + $d4_low) / 2.0}]
    set swing [expr {($d4_high - $d4_low) / 2.0}]
    set f_start [measure::curve_at $voltages $frequencies $vstart]
    return [join [list \
        "vvcc vcc 0 $vcc" "vvddl vddl 0 $vddl" \
        $reference \
        "ven en 0 $vddl" "vhold hold 0 0" \
        "xrefbuf1 refn refin vddl 0 sg13g2_inv_2" \
        "xrefbuf2 refb refn vddl 0 sg13g2_inv_4" \
        "cw_refb refb 0 8f" \
        "xrefdiv1 vddl 0 refb ref2 tspc2" \
        "xlsen vddl vcc 0 en en_h en_hb lvlshift" \
        "xlshold vddl vcc 0 hold hold_h hold_hb lvlshift" \
        "xbias vcc 0 en_h vbn iref vmid bias" \
        "xpfd vddl 0 refb fb up dn pfd" \
        "xlsup vddl vcc 0 up up_h up_hb lvlshift_fast" \
        "xlsdn vddl vcc 0 dn dn_h dn_hb lvlshift_fast" \
        "xcp vcc 0 up_h up_hb dn_h dn_hb iref vmid hold_h vtune cp" \
        "xlpf vtune 0 lpf" \
        "* oscillator's load on vtune" \
        "cvaractor vtune 0 0.3p" \
        "xvtwin vcc vddl 0 vtune vmid vlow vhigh vtwin" \
        "* oscillator phase in radians on a 1 F integrator" \
        "gphase 0 phase value={2*pi*pwl(v(vtune),$table)}" \
        "cphase phase 0 1" \
        "* DIV4 output at 1 GHz through its load resistance" \
        [format "bd4p d4sp 0 v=%.4f+%.4f*tanh(4*sin(v(phase)/16))" $middle $swing] \
        [format "bd4n d4sn 0 v=%.4f-%.4f*tanh(4*sin(v(phase)/16))" $middle $swing] \
        "rd4p d4sp d4_p 610" "rd4n d4sn d4_n 610" \
        "xc2c vcc vddl 0 d4_p d4_n c1g c2c" \
        "xfbdiv vddl 0 c1g fb tspc2" \
        "xcntdiv1 vddl 0 fb fb2 tspc2" \
        "* the first rising edge of DIV4's output at 0.4 ns" \
        [format ".ic v(phase)=%.6e v(vtune)=%.6f v(xlpf.nz)=%.6f v(xpfd.ub)=%.4f v(xpfd.db)=%.4f v(xfbdiv.q)=%.4f" \
            [expr {-2 * acos(-1) * $f_start * 0.4e-9}] $vstart $vstart $vddl $vddl $vddl] \
        ".nodeset v(fb)=0 v(c1g)=0" \
        ".options method=trap" \
        ".control" {*}$control ".endc"] \n]
}

# Settling runs from the same first edges: the reference 100 ps ahead of the second feedback
# edge, the step that the model predicts, and 750 ps either way, since the close state lets go
# of hold at any phase. Returns each run's time from which its reference edges count.
set settle_leads [dict create settle $lead settle_m750 -750e-12 settle_p750 750e-12]

proc settle_runs {} {
    global settle_leads ref_delay
    lassign [first_edges settle settle_deck fb {}] settle_first settle_second
    set stop 600e-9
    set decks {}
    set starts {}
    dict for {name start_lead} $settle_leads {
        set first [expr {$settle_second - $start_lead}]
        set reference [ref_source [list [expr {$settle_first - $ref_delay}] [expr {$first - $ref_delay}]] $stop]
        dict set decks $name [settle_deck $reference [list \
            "save v(refb) v(fb) v(vtune) v(up_h)" "tran 1p $stop 0 5p" \
            "wrdata [sim::workdir]/$name.txt v(refb) v(fb) v(up_h)"]]
        dict set starts $name $first
    }
    sim::run_parallel $decks
    return $starts
}

# a settling run's reference edges and phase errors, from its first counted edge
proc settle_errors {name first} {
    global level period
    lassign [sim::wrdata [sim::workdir]/$name.txt 3] times ref fb
    set ref_edges [after_edge [measure::crossings $times $ref $level rise] [expr {$first - $period / 4}]]
    set fb_edges [after_edge [measure::crossings $times $fb $level rise] [expr {$first - $period / 2}]]
    set errors [measure::phase_errors $ref_edges $fb_edges]
    if {[llength $errors] < 250 || [catch {measure::lock_settle $errors 20} figures]} {
        puts stderr "settling run $name: [llength $errors] reference cycles, some with no feedback edge at the end"
        exit 1
    }
    return [list $ref_edges $errors $figures]
}

# Safe operating area (benches/lib/soa.tcl): the whole core at its operating point with vtune
# at lock, and over 3 ns in which the oscillator starts and the dividers run, with a quiet
# reference. The first run finds the option set.
if {$soa} {
    source $here/lib/soa.tcl
    core_run soa_find [list core_deck [quiet_reference] {"tran 2.5p 5p 0 1.25p"} $vlock]
    set dir [sim::workdir]
    set waves [file join $dir soa.txt]
    set deck [core_deck [quiet_reference] [soa::control $waves 3n] $vlock]
    set out [soa::run soa [string map [list @options@ $core_options] $deck]]
    set devices [soa::devices $out]
    set limits [soa::kit_limits]
    set columns [soa::vectors $waves]
    puts "# soa: [llength [lsearch -all -regexp -index 1 $devices {^(sg13|npn)}]] devices"
    foreach run {op tran} {
        set found [soa::worst $devices [expr {$run eq "op" ? [soa::first $columns] : $columns}] $limits]
        soa::write [file join $dir soa_$run.csv] $found
        foreach line [soa::summary $found] {
            puts "# soa $run: $line"
        }
        puts "soa_${run}_excesses = [dict size [soa::excesses $found]]"
        puts "soa_${run}_open_bases = [dict size [soa::open_bases $found]]"
    }
    exit 0
}

set vtune_start [expr {$full ? $vstart : $vlock}]
lassign [first_edges start [list apply {{reference control} {core_deck $reference $control $::vtune_start}}] \
    xcore.fb {v(xcore.d4_p) v(xcore.d4_n)}] fb_first fb_second columns
lassign [blocks::after_time [lindex $columns 0] [lindex $columns 2] [expr {$fb_first + 0.5e-9}]] - d4p
set d4_high [measure::worst $d4p max]
set d4_low [measure::worst $d4p min]
puts [format "# first feedback edges at %.1f and %.1f ps, DIV4 output %.3f to %.3f V" \
    [expr {$fb_first * 1e12}] [expr {$fb_second * 1e12}] $d4_low $d4_high]

set first [expr {$fb_second - $lead}]
set cycles [expr {$full ? 300 : 10}]
set stop [expr {$first + ($cycles + 0.5) * $period}]
set reference [ref_source [list [expr {$fb_first - $ref_delay}] [expr {$first - $ref_delay}]] $stop]
set name [expr {$full ? "transistor_full" : "transistor"}]
set command [list core_deck $reference [list \
    "save v(xcore.refb) v(xcore.fb) v(xcore.vcop) v(xcore.vcon) v(xcore.vtune) vvcc#branch vvddl#branch" \
    "tran 1p $stop 0 1.25p" \
    "meas tran icc avg i(vvcc) from=[expr {$stop - 4 * $period}] to=$stop" \
    "meas tran iddl avg i(vvddl) from=[expr {$stop - 4 * $period}] to=$stop" \
    "print icc iddl" \
    "wrdata [sim::workdir]/$name.txt v(xcore.refb) v(xcore.fb) v(xcore.vcop)-v(xcore.vcon)+$level v(xcore.vtune)"] $vtune_start]
if {$full} {
    set log [core_run $name $command]
} else {
    # The settling chain takes nothing from the transistor run, so its decks run while the
    # transistor run goes in the background. The first-edge runs have fixed core_options, so
    # this deck needs no fallback.
    set transistor [sim::start $name [string map [list @options@ $core_options] [{*}$command]]]
    if {[catch settle_runs settle_starts]} {
        set info $::errorInfo
        sim::stop $transistor
        error $settle_starts $info
    }
    set log [sim::finish $transistor]
}
lassign [sim::wrdata [sim::workdir]/$name.txt 4] times ref fb vco vtune
set ref_edges [after_edge [measure::crossings $times $ref $level rise] [expr {$first - $period / 4}]]
set fb_edges [after_edge [measure::crossings $times $fb $level rise] [expr {$first - $period / 2}]]
set vco_edges [measure::crossings $times $vco $level rise]
set errors [measure::phase_errors $ref_edges $fb_edges]
if {[llength $errors] < $cycles || "" in $errors} {
    puts stderr "transistor run: a reference cycle has no feedback edge ([llength $errors] cycles)"
    exit 1
}

set handle [open [file join [sim::workdir] $name.csv] w]
puts $handle "time_ns,error_ps"
foreach edge $ref_edges error $errors {
    puts $handle [format "%.4f,%.4f" [expr {$edge * 1e9}] [expr {$error * 1e12}]]
}
close $handle

if {$full} {
    set figures [measure::lock_settle $errors 20]
    puts [format "full_initial_error_ps = %.1f" [expr {[lindex $errors 0] * 1e12}]]
    puts [format "full_lock_ps = %.3f" [expr {[dict get $figures lock] * 1e12}]]
    puts [format "full_settle_ps = %.3f" [expr {[dict get $figures settle] * 1e12}]]
    puts [format "full_vtune_v = %.4f" [value_at $times $vtune [expr {[lindex $ref_edges end] - 0.3e-9}]]]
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

set transistor_run [list $times $vtune $ref_edges $errors]

set power [expr {-([sim::value $log icc] * $vcc + [sim::value $log iddl] * $vddl)}]
puts [format "icc_ma = %.3f" [expr {-[sim::value $log icc] * 1e3}]]
puts [format "iddl_ma = %.3f" [expr {-[sim::value $log iddl] * 1e3}]]
puts [format "power_mw = %.2f" [expr {$power * 1e3}]]

# the figure of merit takes the power at tt from this record
package require json
set handle [open [file join $root model power.json]]
set power_record [json::json2dict [read $handle]]
close $handle
puts [format "power_record_ratio = %.4f" [expr {[format %.2f [expr {$power * 1e3}]] / [dict get $power_record analog_mw]}]]

# the rise of vtune over the first three cycles of the transistor run against the pump sweep's
# charge gain on the filter at vtune; the reference leads, so the pump must raise vtune. the gain
# that the rise implies is printed beside it.
proc report_correction {offset} {
    global transistor_run charge_gain r c1 c2
    set found [transistor_correction {*}$transistor_run $offset $charge_gain $r $c1 $c2]
    puts [format "transistor_start_vtune_v = %.4f" [dict get $found start]]
    puts [format "transistor_correction_mv = %.2f" [expr {[dict get $found correction] * 1e3}]]
    puts [format "transistor_predicted_mv = %.2f" [expr {[dict get $found predicted] * 1e3}]]
    puts [format "transistor_correction_ratio = %.3f" [dict get $found ratio]]
    puts [format "detector_gain_ua = %.2f" [expr {[dict get $found gain] * 1e6}]]
    puts [format "# leads counted from the settled offset, %.2f ps" [expr {$offset * 1e12}]]
    return [dict get $found gain]
}

if {$full} {
    report_correction [settled_offset $errors]
    sim::report loop
    exit 0
}

# each settling run's figures and its phase error by reference edge
proc report_settle {name tag} {
    global settle_starts
    lassign [settle_errors $name [dict get $settle_starts $name]] ref_edges errors figures
    puts [format "initial_error${tag}_ps = %.1f" [expr {[lindex $errors 0] * 1e12}]]
    puts [format "lock${tag}_ps = %.3f" [expr {[dict get $figures lock] * 1e12}]]
    puts [format "settle${tag}_ps = %.3f" [expr {[dict get $figures settle] * 1e12}]]
    set handle [open [file join [sim::workdir] phase_error${tag}.csv] w]
    puts $handle "time_ns,error_ps"
    foreach edge $ref_edges error $errors {
        if {$error ne ""} {
            puts $handle [format "%.4f,%.4f" [expr {$edge * 1e9}] [expr {$error * 1e12}]]
        }
    }
    close $handle
    return [list $ref_edges $errors]
}
report_settle settle_m750 _m750
report_settle settle_p750 _p750
lassign [report_settle settle ""] ref_edges errors

# Model of the same start, from the block runs at the lock point alone: the sweep's charge gain,
# offset and delay and the filter at vtune. The settling run gives it only its start.
set offset [settled_offset $errors]
report_correction $offset
set delay [dict get $sweep delay]
set parameters [file join [sim::workdir] model_parameters.json]
set prediction [file join [sim::workdir] model_prediction.csv]
set handle [open $parameters w]
puts $handle [format {{"kvco_hz_per_v": %.6e, "icp_a": %.6e, "r_ohm": %.6e, "c1_f": %.6e, "c2_f": %.6e, "n": 32, "fref_hz": %.6e, "delay_s": %.6e, "offset_s": %.6e, "phase0_s": %.6e, "dv0_v": %.6e, "cycles": %d}} \
    $kvco $charge_gain $r $c1 $c2 $fref $delay [dict get $sweep offset] [lindex $errors 0] [expr {$vstart - $vlock}] [llength $errors]]
close $handle
puts [format "# model parameters: delay %.1f ps, offset %.2f ps; the settling run settles at %.2f ps" \
    [expr {$delay * 1e12}] [expr {[dict get $sweep offset] * 1e12}] [expr {$offset * 1e12}]]

set model [file join $root model step.py]
if {[catch {exec python3 $model $parameters $prediction 2>@1} message]} {
    puts stderr "the model gave no prediction: $message"
    sim::report loop
    exit 1
}
puts [format "model_error_pct = %.2f" [measure::model_error_pct $errors [measure::read_prediction $prediction]]]
sim::report loop
