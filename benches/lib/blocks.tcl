# decks of the blocks that the calibration measures, shared by the divider and loop benches
namespace eval blocks {
    variable source_ohm 50
    variable kick "pulse(0 1m 10p 10p 10p 50p)"
    variable bit_ohm 1k
}

# DIV1 input common mode, the oscillator's emitter followers
proc blocks::input_cm {} {
    return [expr {[sim::vdd] - 0.85}]
}

# control bits, by default at 3.3 V levels as the level shifters give them
proc blocks::bit_sources {prefix value width {high "{vdd}"}} {
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? $high : "0"}]
        lappend lines "v$prefix$bit $prefix$bit 0 $level"
    }
    return [join $lines \n]
}

# DIV1 loads: DIV2 and an iqbuf on I, the dummy cmldiv2 and an iqbuf on Q
proc blocks::div1_loads {{buffer_supply vcc}} {
    return [join [list \
        "xdiv2 vcc 0 ip in vbn d2p d2n cmldiv2" \
        "cdiv3p d2p 0 10f" "cdiv3n d2n 0 10f" \
        "xdummy vcc 0 qp qn vbn dummyp dummyn cmldiv2" \
        "xbufi $buffer_supply 0 ip in vbn bip bin iqbuf" \
        "xbufq $buffer_supply 0 qp qn vbn bqp bqn iqbuf" \
        "csip bip 0 150f" "csin bin 0 150f" "csqp bqp 0 150f" "csqn bqn 0 150f"] \n]
}

# control bits that follow a deck parameter, each through the driving gate's output resistance
proc blocks::parameter_bits {prefix parameter width} {
    variable bit_ohm
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "v${prefix}s$bit ${prefix}s$bit 0\
            {vdd*(floor($parameter/$weight)-2*floor($parameter/[expr {2 * $weight}]))}"
        lappend lines "r${prefix}$bit ${prefix}s$bit $prefix$bit $bit_ohm"
    }
    return [join $lines \n]
}

# oscillator with its coil and bias driving DIV1 and its loads as on the chip, set by the deck's
# parameters code, band, mute (1 mutes), vco_kick and div1_kick
proc blocks::oscillator_div1_text {{buffer_supply vcc}} {
    variable bit_ohm
    return [join [list \
        ".include [file join [pwd] spice coil.sp]" \
        "vcc vcc 0 {vdd}" \
        "ven en 0 {vdd}" \
        "xbias vcc 0 en vbn vcc vmid bias" \
        [parameter_bits d code 6] \
        [parameter_bits b band 4] \
        "vmutes mutes 0 {vdd*mute}" \
        "rmute mutes mute $bit_ohm" \
        "rtune vmid vtune 1k" \
        "xvco vcc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn inp inn vco" \
        "xcoil tp tn vcc 0 coil" \
        "ivcokick tp 0 pulse(0 {vco_kick} 0 10p 10p 20p 1)" \
        "xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac" \
        "xdiv vcc 0 inp inn vg vbn ip in qp qn div2iq" \
        "idivkick 0 ip pulse(0 {div1_kick} 10p 10p 10p 50p)" \
        [div1_loads $buffer_supply]] \n]
}

# bias, load DAC and DIV1 with its loads; DIV1 and the DAC have supplies of their own so
# their currents can be read
proc blocks::div1_text {code} {
    return [join [list \
        "vcc vcc 0 {vdd}" \
        "vccd vccd 0 {vdd}" \
        "vccr vccr 0 {vdd}" \
        "ven en 0 {vdd}" \
        "xbias vcc 0 en vbn vcc vmid bias" \
        [bit_sources d $code 6] \
        "xdac vccr 0 d0 d1 d2 d3 d4 d5 vg loaddac" \
        "xdiv vccd 0 inp inn vg vbn ip in qp qn div2iq" \
        [div1_loads] \
        ".options method=trap"] \n]
}

proc blocks::after_time {times values t0} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $t0} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    return [list $kept_times $kept_values]
}

# free-running DIV1 with the oscillator muted: both inputs at the common mode through the
# source resistance, and a 50 ps current kick to start it; fso = 2 x output frequency.
# fso_point also gives the load-gate voltage vg over the same window.
proc blocks::fso_deck {code {stop 3n}} {
    variable source_ohm
    variable kick
    set wave [file join [sim::workdir] fso_$code.txt]
    return [join [list [div1_text $code] \
        "vcm icm 0 [input_cm]" \
        "rsp icm inp $source_ohm" \
        "rsn icm inn $source_ohm" \
        "ikick 0 ip $kick" \
        ".control" \
        "tran 1.5p $stop 0 1.5p" \
        "wrdata $wave v(ip)-v(in) v(vg)" \
        ".endc"] \n]
}

# fso and vg from the waveform of a finished run of fso_deck
proc blocks::fso_reading {code} {
    set wave [file join [sim::workdir] fso_$code.txt]
    lassign [sim::wrdata $wave 2] times values gate
    lassign [after_time $times $gate 1e-9] - gate
    set vg [expr {[tcl::mathop::+ {*}$gate] / [llength $gate]}]
    lassign [after_time $times $values 1e-9] times values
    if {[catch {measure::frequency $times $values 0.0} fout]} {
        return [list 0.0 $vg]
    }
    return [list [expr {2.0 * $fout}] $vg]
}

proc blocks::fso_point {code {stop 3n}} {
    sim::run fso_$code [fso_deck $code $stop]
    return [fso_reading $code]
}

proc blocks::fso {code {stop 3n}} {
    return [lindex [fso_point $code $stop] 0]
}

# oscillator with its coil, bias and DIV1 load; vtune is tied to vmid as the hold switch
# does, unless a voltage is given
proc blocks::fvco {band dac {vtune ""} {stop 4e-9} {skip 2e-9}} {
    set name [fvco_name $band $vtune]
    sim::run $name [fvco_deck $band $dac $vtune $stop]
    return [fvco_reading $name $skip]
}

proc blocks::fvco_name {band {vtune ""}} {
    return [format "vco_%d_%s" $band [expr {$vtune eq "" ? "vmid" : [format %.3f $vtune]}]]
}

proc blocks::fvco_deck {band dac {vtune ""} {stop 4e-9}} {
    set wave [file join [sim::workdir] [fvco_name $band $vtune].txt]
    if {$vtune eq ""} {
        set tuning "rtune vmid vtune 1k"
    } else {
        set tuning "vtune vtune 0 $vtune"
    }
    return [join [list \
        ".include [file join [pwd] spice coil.sp]" \
        "vcc vcc 0 {vdd}" \
        "ven en 0 {vdd}" \
        "vmute mute 0 0" \
        "xbias vcc 0 en vbn vcc vmid bias" \
        [bit_sources b $band 4] \
        [bit_sources d $dac 6] \
        $tuning \
        "xvco vcc 0 vtune vmid b0 b1 b2 b3 mute vbn tp tn inp inn vco" \
        "xcoil tp tn vcc 0 coil" \
        "xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac" \
        "xdiv vcc 0 inp inn vg vbn ip in qp qn div2iq" \
        [div1_loads] \
        "ikick tp 0 pulse(0 200u 0 10p 10p 20p 1)" \
        ".options method=trap" \
        ".control" \
        "tran 1.25p $stop 0 1.25p" \
        "wrdata $wave v(inp)-v(inn)" \
        ".endc"] \n]
}

# frequency of a finished fvco deck, counted after the start-up
proc blocks::fvco_reading {name {skip 2e-9}} {
    lassign [sim::wrdata [file join [sim::workdir] $name.txt] 1] times values
    lassign [after_time $times $values $skip] times values
    return [measure::frequency $times $values 0.0]
}

# oscillator frequency with vtune held at each of the given voltages, as decks to run side by side
# and then as a list of {vtune frequency}, for the gain at a lock point. 2 ns runs counted from
# 1 ns give the gain within 0.75 % of 3 ns runs counted from 1.5 ns, and those within 0.5 % of 4 ns
# runs counted from 2 ns (model bench at tt, DIV1 extracted, 11 lock points).
proc blocks::held_decks {band dac tunes} {
    set decks {}
    foreach tune $tunes {
        dict set decks [fvco_name $band $tune] [fvco_deck $band $dac $tune 2e-9]
    }
    return $decks
}

proc blocks::held_points {band tunes} {
    return [lmap tune $tunes {list $tune [fvco_reading [fvco_name $band $tune] 1e-9]}]
}

# vtune 50 mV either side of a voltage, rounded to the millivolt that names the run
proc blocks::gain_tunes {vtune {step 0.05}} {
    return [list [format %.3f [expr {$vtune - $step}]] [format %.3f [expr {$vtune + $step}]]]
}

# nutmeg lines that set RESULT to the mean frequency of the rising zero crossings of
# EXPRESSION after SKIP, and up to STOP if one is given, or 0 with fewer than three crossings
proc blocks::frequency_lines {expression skip result {stop ""}} {
    set window "(t1 gt $skip)"
    if {$stop ne ""} {
        append window " and (t1 le $stop)"
    }
    return [join [list \
        "let $result = 0" \
        "let d = $expression" \
        "let last = length(d) - 1" \
        "let prev = length(d) - 2" \
        "let d0 = d\[0,\$&prev\]" \
        "let d1 = d\[1,\$&last\]" \
        "let t0 = time\[0,\$&prev\]" \
        "let t1 = time\[1,\$&last\]" \
        "let edge = (d0 lt 0) and (d1 ge 0) and $window" \
        "let cross = t0 + (t1 - t0) * (0 - d0) / (d1 - d0 + 1 - edge)" \
        "let edges = mean(edge) * length(edge)" \
        "if edges ge 3" \
        "  let $result = (edges - 1) / (vecmax(cross * edge) - vecmin(cross * edge + 1 - edge))" \
        "end"] \n]
}

# divider trim with the oscillator muted, then the bank search at the trimmed code, in nutmeg so
# that both keep the run's mismatch sample; every count is printed with its frequency so that the
# bench can check the codes against search::trim and search::band
namespace eval blocks {
    variable trim_step 2.5e-12
    variable trim_stop 3.0e-9
    variable trim_skip 1.0e-9
    variable band_step 1.25e-12
    variable band_stop 2.5e-9
    variable band_skip 1.5e-9

    # Trim runs of 1.5 ns counted from 0.5 ns and bank runs of 2 ns counted from 1.25 ns, for the iq and
    # div1 benches. Against the defaults they kept every step count and code of the 20 mismatch samples
    # at tt and of the nominal iq decks at tt, slow and fast, with fso moved by -0.8 to +6.4 MHz and the
    # oscillator by -0.5 to +0.2 MHz, against 250 MHz and 125 MHz a count in the step windows.
    variable short_counts {trim_stop 1.5e-9 trim_skip 0.5e-9 band_stop 2.0e-9 band_skip 1.25e-9 drift 1}
}

# SETTINGS may replace trim_stop, trim_skip, band_stop and band_skip, and with drift 1 the deck
# also counts each code's frequency over the two halves of its window and prints the difference
# for the kept codes (trim_fso_drift, band_fosc_drift)
proc blocks::calibration_control {fref {settings {}}} {
    variable trim_step
    variable band_step
    set drift 0
    foreach name {trim_stop trim_skip band_stop band_skip} {
        set $name [set [namespace current]::$name]
    }
    dict for {name value} $settings {
        if {$name ni {trim_stop trim_skip band_stop band_skip drift}} {
            error "calibration_control: unknown setting '$name'"
        }
        set $name $value
    }
    set trim_middle [expr {($trim_skip + $trim_stop) / 2.0}]
    set band_middle [expr {($band_skip + $band_stop) / 2.0}]
    set trim_window $search::trim_step_window
    set trim_final $search::trim_final_window
    set band_window $search::band_step_window
    set band_final $search::band_final_window
    set trim_bits $search::trim_bits
    set band_bits $search::band_bits
    set band_top [expr {(1 << $band_bits) - 1}]

    set lines [list \
        "set numdgt=12" \
        "let fref = $fref" \
        "let fband = vector([expr {$band_top + 1}]) * 0 - 1" \
        "let fso = 0" \
        "let fosc = 0" \
        "let fout = 0" \
        "let count = 0" \
        "let trial = 0" \
        "let trim_count = 0" \
        "let band = 0" \
        "let chosen_count = 0" \
        "let neighbour = 0" \
        "let kept = 0" \
        "let kept_count = 0" \
        "let stage = 0" \
        {*}[if {$drift} {list \
            "let fband_early = vector([expr {$band_top + 1}]) * 0 - 1" \
            "let fband_late = vector([expr {$band_top + 1}]) * 0 - 1" \
            "let fout_early = 0" \
            "let fout_late = 0" \
            "let fosc_early = 0" \
            "let fosc_late = 0" \
            "let code_early = 0" \
            "let code_late = 0"}] \
        "" \
        "* divider trim, top bit first, then code 0 if every bit was cleared" \
        "alterparam mute = 1" \
        "alterparam vco_kick = 0" \
        "alterparam div1_kick = 1m" \
        "let code = 0" \
        "let code_fso = 0" \
        "let bit = [expr {1 << ($trim_bits - 1)}]" \
        "let pass = 0" \
        "while pass le $trim_bits" \
        "  let trial = code + bit" \
        "  if pass eq $trim_bits" \
        "    if code ne 0" \
        "      break" \
        "    end" \
        "    let trial = 0" \
        "  end" \
        "  alterparam code = \$&trial" \
        "  reset" \
        "  tran $trim_step $trim_stop 0 $trim_step" \
        [frequency_lines "v(ip) - v(in)" $trim_skip fout] \
        {*}[if {$drift} {list \
            [frequency_lines "v(ip) - v(in)" $trim_skip fout_early $trim_middle] \
            [frequency_lines "v(ip) - v(in)" $trim_middle fout_late]}] \
        "  let fso = 2 * fout" \
        "  let count = floor($trim_window * fso / (32 * fref))" \
        "  echo trim_step \$&trial \$&count" \
        "  print fso" \
        "  destroy all" \
        "  if count le $trim_window" \
        "    let code = trial" \
        "    let code_fso = fso" \
        {*}[if {$drift} {list \
            "    let code_early = 2 * fout_early" \
            "    let code_late = 2 * fout_late"}] \
        "  end" \
        "  let bit = floor(bit / 2)" \
        "  let pass = pass + 1" \
        "end" \
        "let trim_count = floor($trim_final * code_fso / (32 * fref))" \
        "echo trim_result \$&code \$&trim_count" \
        {*}[if {$drift} {list \
            "let trim_fso_drift = code_late - code_early" \
            "print trim_fso_drift"}] \
        "" \
        "* bank search at the trimmed code: binary steps, the chosen band, then its neighbour" \
        "alterparam code = \$&code" \
        "alterparam mute = 0" \
        "alterparam vco_kick = 200u" \
        "alterparam div1_kick = 0" \
        "let bit = [expr {1 << ($band_bits - 1)}]" \
        "while stage le [expr {$band_bits + 1}]" \
        "  let trial = band + bit" \
        "  if stage eq $band_bits" \
        "    let trial = band" \
        "  end" \
        "  if stage eq [expr {$band_bits + 1}]" \
        "    let trial = neighbour" \
        "  end" \
        "  if fband\[\$&trial\] lt 0" \
        "    alterparam band = \$&trial" \
        "    reset" \
        "    tran $band_step $band_stop 0 $band_step" \
        [frequency_lines "v(inp) - v(inn)" $band_skip fosc] \
        "    let fband\[\$&trial\] = fosc" \
        {*}[if {$drift} {list \
            [frequency_lines "v(inp) - v(inn)" $band_skip fosc_early $band_middle] \
            [frequency_lines "v(inp) - v(inn)" $band_middle fosc_late] \
            "    let fband_early\[\$&trial\] = fosc_early" \
            "    let fband_late\[\$&trial\] = fosc_late"}] \
        "    destroy all" \
        "  end" \
        "  let fosc = fband\[\$&trial\]" \
        "  if stage lt $band_bits" \
        "    let count = floor($band_window * fosc / (32 * fref))" \
        "    echo band_step \$&trial \$&count" \
        "    print fosc" \
        "    if count le $band_window" \
        "      let band = trial" \
        "    end" \
        "    let bit = floor(bit / 2)" \
        "  end" \
        "  if stage eq $band_bits" \
        "    let chosen_count = floor($band_final * fosc / (32 * fref))" \
        "    echo band_step \$&trial \$&chosen_count" \
        "    print fosc" \
        "    let kept = band" \
        "    let kept_count = chosen_count" \
        "    let neighbour = band" \
        "    if chosen_count gt $band_final" \
        "      let neighbour = band - 1" \
        "    end" \
        "    if chosen_count lt $band_final" \
        "      let neighbour = band + 1" \
        "    end" \
        "    let neighbour = neighbour * (neighbour ge 0)" \
        "    let neighbour = neighbour - (neighbour - $band_top) * (neighbour gt $band_top)" \
        "    if neighbour eq band" \
        "      break" \
        "    end" \
        "  end" \
        "  if stage eq [expr {$band_bits + 1}]" \
        "    let count = floor($band_final * fosc / (32 * fref))" \
        "    echo band_step \$&trial \$&count" \
        "    print fosc" \
        "    if abs(count - $band_final) lt abs(chosen_count - $band_final)" \
        "      let kept = neighbour" \
        "      let kept_count = count" \
        "    end" \
        "  end" \
        "  let stage = stage + 1" \
        "end" \
        "echo band_result \$&kept \$&kept_count" \
        {*}[if {$drift} {list \
            "let band_fosc_drift = fband_late\[\$&kept\] - fband_early\[\$&kept\]" \
            "print band_fosc_drift"}] \
        "alterparam band = \$&kept"]
    return [join $lines \n]
}

# codes and frequencies that the calibration deck printed, checked against search::trim and
# search::band on the same counts
proc blocks::table_frequency {table code} {
    if {![dict exists $table $code]} {
        error "the search asked for code $code, which the deck never measured"
    }
    return [dict get $table $code]
}

proc blocks::calibration_result {log fref} {
    set tables {trim {} band {}}
    set kind ""
    set code ""
    foreach line [split $log \n] {
        if {[regexp {^(trim|band)_step\s+(\S+)\s+(\S+)\s*$} $line -> kind code count]} {
            set code [expr {int(round($code))}]
        } elseif {$kind ne "" && [regexp {^(fso|fosc)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "calibration: '$line' holds no frequency"
            }
            dict set tables $kind $code $value
            set kind ""
        } elseif {[regexp {^(trim|band)_result\s+(\S+)\s+(\S+)\s*$} $line -> which code count]} {
            dict set deck $which [list [expr {int(round($code))}] [expr {int(round($count))}]]
        }
    }
    foreach which {trim band} {
        if {![info exists deck] || ![dict exists $deck $which]} {
            error "calibration: the deck printed no $which result"
        }
    }

    set result {}
    foreach which {trim band} {
        set table [dict get $tables $which]
        set reference [search::$which [list blocks::table_frequency $table] $fref]
        lassign [dict get $deck $which] code count
        if {[dict get $reference code] != $code || [dict get $reference count] != $count} {
            error "calibration: the deck kept $which code $code (count $count), search::$which\
                keeps [dict get $reference code] (count [dict get $reference count])"
        }
        dict set result $which $reference
    }
    return $result
}
