# decks of the blocks that the calibration measures, shared by the divider and loop benches
namespace eval blocks {
    variable source_ohm 50
    variable kick "pulse(0 1m 10p 10p 10p 50p)"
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
proc blocks::div1_loads {} {
    return [join [list \
        "xdiv2 vcc 0 ip in vbn d2p d2n cmldiv2" \
        "cdiv3p d2p 0 10f" "cdiv3n d2n 0 10f" \
        "xdummy vcc 0 qp qn vbn dummyp dummyn cmldiv2" \
        "xbufi vcc 0 ip in vbn bip bin iqbuf" \
        "xbufq vcc 0 qp qn vbn bqp bqn iqbuf" \
        "csip bip 0 150f" "csin bin 0 150f" "csqp bqp 0 150f" "csqn bqn 0 150f"] \n]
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
# source resistance, and a 50 ps current kick to start it; fso = 2 x output frequency
proc blocks::fso {code} {
    variable source_ohm
    variable kick
    set wave [file join [sim::workdir] fso_$code.txt]
    set body [join [list [div1_text $code] \
        "vcm icm 0 [input_cm]" \
        "rsp icm inp $source_ohm" \
        "rsn icm inn $source_ohm" \
        "ikick 0 ip $kick" \
        ".control" \
        "tran 1.5p 3n 0 1.5p" \
        "wrdata $wave v(ip)-v(in)" \
        ".endc"] \n]
    sim::run fso_$code $body
    lassign [sim::wrdata $wave 1] times values
    lassign [after_time $times $values 1e-9] times values
    if {[catch {measure::frequency $times $values 0.0} fout]} {
        return 0.0
    }
    return [expr {2.0 * $fout}]
}

# oscillator with its coil, bias and DIV1 load; vtune is tied to vmid as the hold switch
# does, unless a voltage is given
proc blocks::fvco {band dac {vtune ""}} {
    set name [format "vco_%d_%s" $band [expr {$vtune eq "" ? "vmid" : [format %.3f $vtune]}]]
    set wave [file join [sim::workdir] $name.txt]
    if {$vtune eq ""} {
        set tuning "rtune vmid vtune 1k"
    } else {
        set tuning "vtune vtune 0 $vtune"
    }
    set body [join [list \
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
        "tran 1.25p 4n 0 1.25p" \
        "wrdata $wave v(inp)-v(inn)" \
        ".endc"] \n]
    sim::run $name $body
    lassign [sim::wrdata $wave 1] times values
    lassign [after_time $times $values 2e-9] times values
    return [measure::frequency $times $values 0.0]
}
