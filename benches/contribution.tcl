set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib search.tcl]
source [file join $here lib blocks.tcl]

set fref 500e6
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# the kit draws one area factor a npn13G2 instance with a sigma of 10 %, so an HBT is moved by
# a copy of the kit's subcircuit at area 1.1. A PMOS is moved either by a gate source of one
# sigma of the kit's threshold mismatch, 4.5 mV um over the root of its area, or by its channel
# length's sigma of 3 nm, which the kit draws once an instance whatever its fingers.
set area_sigma 0.1
set pmos_vth_um 0.0045
set pmos_length_um 0.003

proc kit_npn_moved {models area} {
    set handle [open [file join $models sg13g2_hbt_mod.lib]]
    set text [read $handle]
    close $handle
    if {![regexp {(?s)\.subckt npn13G2 c b e bn.*?\.ends npn13G2\n} $text body]} {
        error "no npn13G2 subcircuit in the kit's HBT library"
    }
    set body [string map [list ".subckt npn13G2 " ".subckt npn13G2_moved " \
        ".ends npn13G2\n" ".ends npn13G2_moved\n" \
        "npn13G2_NX_vbic dtemp=dtemp m=1" "npn13G2_NX_vbic dtemp=dtemp m=1 area=$area"] $body]
    return $body
}

# netlist with one instance moved: an HBT gets the moved subcircuit, a PMOS a gate source or
# a longer channel
proc moved_netlist {text cell instance kind sigma} {
    set out {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt $cell\\s" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {$inside && [string equal -nocase [lindex $line 0] $instance]} {
            set found 1
            if {$kind eq "npn"} {
                set line [regsub {\mnpn13G2\M} $line npn13G2_moved]
            } elseif {$kind eq "length"} {
                if {![regexp {\ml=([0-9.]+)u\M} $line -> length]} {
                    error "$instance has no length in um"
                }
                set line [regsub {\ml=[0-9.]+u\M} $line "l=[expr {$length + $sigma}]u"]
            } else {
                set gate [lindex $line 2]
                set line [lreplace $line 2 2 ${gate}_moved]
                lappend out "vmoved ${gate}_moved $gate dc $sigma"
            }
        }
        lappend out $line
    }
    if {!$found} {
        error "no instance $instance in $cell"
    }
    return [join $out \n]
}

# mean signed deviation of the I-to-Q delay from 90 degrees
proc skew_deg {times vi vq} {
    set edges_i [measure::crossings $times $vi 0 rise]
    set edges_q [measure::crossings $times $vq 0 rise]
    set sum 0.0
    set count 0
    set j 0
    for {set k 0} {$k < [llength $edges_i] - 1} {incr k} {
        set start [lindex $edges_i $k]
        set period [expr {[lindex $edges_i $k+1] - $start}]
        while {$j < [llength $edges_q] && [lindex $edges_q $j] < $start} {
            incr j
        }
        if {$j >= [llength $edges_q]} break
        set sum [expr {$sum + ([lindex $edges_q $j] - $start) / $period * 360.0 - 90.0}]
        incr count
    }
    if {$count == 0} {
        error "skew_deg: no I cycle with a Q crossing"
    }
    return [expr {$sum / $count}]
}

# fso at the code, then DIV1 at 16 GHz from the oscillator at the band
proc case_run {name netlist code band} {
    set saved [sim::netlist]
    set ::env(SIGNOFF_NETLIST) $netlist
    set waves [file join [sim::workdir] $name.txt]
    set body [join [list \
        ".param code=$code band=$band mute=1 vco_kick=0 div1_kick=1m" \
        [blocks::oscillator_div1_text] \
        ".options method=trap" \
        ".control" \
        "let fout = 0" \
        "tran $blocks::trim_step $blocks::trim_stop 0 $blocks::trim_step" \
        [blocks::frequency_lines "v(ip) - v(in)" $blocks::trim_skip fout] \
        "let fso = 2 * fout" \
        "print fso" \
        "destroy all" \
        "alterparam mute = 0" \
        "alterparam vco_kick = 200u" \
        "alterparam div1_kick = 0" \
        "reset" \
        "tran 1.25p 3n 0 1.25p" \
        "let di = v(ip) - v(in)" \
        "let dq = v(qp) - v(qn)" \
        "wrdata $waves di dq" \
        ".endc"] \n]
    set log [sim::run $name $body]
    set ::env(SIGNOFF_NETLIST) $saved
    lassign [sim::wrdata $waves 2] times di dq
    lassign [blocks::after_time $times $di 2e-9] kept di
    lassign [blocks::after_time $times $dq 2e-9] - dq
    return [list [sim::value $log fso] [skew_deg $kept $di $dq]]
}

set handle [open [sim::netlist]]
set base [read $handle]
close $handle
set moved_npn [kit_npn_moved $models [expr {1 + $area_sigma}]]

# one unit of each matched group: cell, instance, kind, gate area (um2), label
set cases {
    div2iq XQ5A  npn  -    "master clock pair"
    div2iq XQ1A  npn  -    "master data pair"
    div2iq XQ3A  npn  -    "master latch pair"
    div2iq XQ7A  npn  -    "master tail"
    div2iq XQ13A npn  -    "slave clock pair"
    div2iq XQ9A  npn  -    "slave data pair"
    div2iq XQ11A npn  -    "slave latch pair"
    div2iq XQ15A npn  -    "slave tail"
    div2iq XM1   pmos 38.4 "I load, threshold"
    div2iq XM3   pmos 38.4 "Q load, threshold"
    div2iq XM1   length -  "I load, length"
    div2iq XM3   length -  "Q load, length"
    loaddac XM1  pmos 1.6  "DAC replica, threshold"
    loaddac XM1  length -  "DAC replica, length"
}
if {[llength $argv] != 2} {
    puts stderr "usage: contribution.tcl CODE BAND"
    exit 1
}
lassign $argv code band

set netlist [file join [sim::workdir] nominal.spice]
set handle [open $netlist w]
puts $handle $base
close $handle
lassign [case_run nominal $netlist $code $band] fso0 skew0
puts [format "nominal: fso %.3f GHz, skew %+.3f deg" [expr {$fso0 / 1e9}] $skew0]

foreach {cell instance kind area label} $cases {
    if {$kind eq "npn"} {
        set text "$moved_npn\n[moved_netlist $base $cell $instance npn 0]"
    } elseif {$kind eq "length"} {
        set text [moved_netlist $base $cell $instance length $pmos_length_um]
    } else {
        set sigma [expr {$pmos_vth_um / sqrt($area)}]
        set text [moved_netlist $base $cell $instance pmos $sigma]
    }
    set name [string tolower ${cell}_${instance}_$kind]
    set netlist [file join [sim::workdir] $name.spice]
    set handle [open $netlist w]
    puts $handle $text
    close $handle
    lassign [case_run $name $netlist $code $band] fso skew
    puts [format "%-18s %-8s %-6s fso %+8.1f MHz  skew %+.3f deg" $label $cell $instance \
        [expr {($fso - $fso0) / 1e6}] [expr {$skew - $skew0}]]
}
sim::report contribution
