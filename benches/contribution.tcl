set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib search.tcl]
source [file join $here lib blocks.tcl]

set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# The kit draws one area factor a npn13G2 instance with a sigma of 10 %, so an HBT is moved by a
# copy of the kit's subcircuit at area 1.1. A PMOS is moved either by a gate source of one sigma
# of the kit's threshold mismatch, 4.5 mV um over the root of its area, or by its channel length's
# sigma of 3 nm, which the kit draws once an instance whatever its fingers. An rppd is moved by
# lengthening its body by one sigma of the kit's r3_cmc mismatch (smm_rsh 1.5 %um, smm_w and smm_l
# 0.01 um^1.5); the contact resistance is moved with it, which overstates the move a little.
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

# relative sigma of an rppd body of w and l in um
proc rppd_sigma {w l} {
    return [expr {sqrt(pow(0.015 / sqrt($w * $l), 2) + pow(0.01 / ($w * sqrt($l)), 2)
        + pow(0.01 / ($l * sqrt($w)), 2))}]
}

proc size_um {line key} {
    if {![regexp -nocase "\\m$key=(\[0-9.eE+-\]+)(u?)\\M" $line -> value micro]} {
        error "no $key in '$line'"
    }
    return [expr {$micro eq "" ? $value * 1e6 : $value}]
}

# text of one subcircuit, from .subckt to .ends
proc subcircuit {text cell} {
    if {![regexp -nocase -line -indices "^\\.subckt\\s+$cell\\s.*$" $text head]} {
        error "no subcircuit $cell in the netlist"
    }
    set from [lindex $head 0]
    if {![regexp -nocase -line -indices -start $from {^\.ends\M.*$} $text tail]} {
        error "subcircuit $cell has no .ends"
    }
    return [string range $text $from [lindex $tail 1]]
}

# Instances of a cell whose first nodes match one of the patterns (glob, any case) and whose
# model is the given one, a MOS with its drain and source either way round. The extracted DIV1
# renames its devices, so they are found by their nets.
proc matching {body model patterns} {
    set found {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || ![string match -nocase x* [lindex $words 0]]} continue
        set index [lsearch -nocase -glob $words $model]
        if {$index < 0} continue
        set nodes [lrange $words 1 [expr {$index - 1}]]
        set orders [list $nodes]
        if {[string match -nocase *mos* $model]} {
            lappend orders [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
        }
        foreach pattern $patterns {
            foreach order $orders {
                if {[matches $pattern $order]} {
                    lappend found $line
                    break
                }
            }
            if {[lindex $found end] eq $line} break
        }
    }
    return $found
}

proc matches {pattern nodes} {
    if {[llength $nodes] < [llength $pattern]} {
        return 0
    }
    foreach want $pattern node [lrange $nodes 0 [llength $pattern]-1] {
        if {![string match -nocase $want $node]} {
            return 0
        }
    }
    return 1
}

# lines that replace a line moved by one sigma
proc moved_line {line kind} {
    global pmos_vth_um pmos_length_um
    switch $kind {
        npn {
            return [list [regsub -nocase {\mnpn13G2\M} $line npn13G2_moved]]
        }
        length {
            set length [size_um $line l]
            return [list [regsub -nocase {\ml=[0-9.eE+-]+u?\M} $line "l=[expr {$length + $pmos_length_um}]u"]]
        }
        vth {
            set area [expr {[size_um $line w] * [size_um $line l]}]
            set sigma [expr {$pmos_vth_um / sqrt($area)}]
            set gate [lindex $line 2]
            return [list "vmoved ${gate}_moved $gate dc $sigma" [lreplace $line 2 2 ${gate}_moved]]
        }
        res {
            set w [size_um $line w]
            set length [size_um $line l]
            set moved [expr {$length * (1 + [rppd_sigma $w $length])}]
            return [list [regsub -nocase {\ml=[0-9.eE+-]+u?\M} $line "l=${moved}u"]]
        }
    }
    error "unknown kind $kind"
}

# the cell copied as CELL_moved with its first matching instance moved
proc moved_cell {text cell kind model patterns} {
    set body [subcircuit $text $cell]
    set lines [matching $body $model $patterns]
    if {[llength $lines] == 0} {
        error "no $model instance of $cell on the nets $patterns"
    }
    set target [lindex $lines 0]
    set out {}
    foreach line [split $body \n] {
        if {$line eq $target} {
            lappend out {*}[moved_line $line $kind]
        } else {
            lappend out $line
        }
    }
    set out [join $out \n]
    regsub -nocase -line "^(\\.subckt\\s+)$cell\\M" $out "\\1${cell}_moved" out
    return [list $out [llength $lines] [lindex $target 0]]
}

# fso at the code, then 16 GHz from the oscillator at the band, read at the sampler and at DIV1
proc case_body {name code band instance cell} {
    set deck [blocks::oscillator_div1_text]
    if {$instance ne ""} {
        if {![regsub -nocase -line "^($instance\\s.*\\s)$cell\\s*$" $deck "\\1${cell}_moved" deck]} {
            error "the deck has no instance $instance of $cell"
        }
    }
    set waves [file join [sim::workdir] $name.txt]
    return [join [list \
        ".param code=$code band=$band mute=1 vco_kick=0 div1_kick=1m" \
        $deck \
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
        "let vi = v(bip) - v(bin)" \
        "let vq = v(bqp) - v(bqn)" \
        "let di = v(ip) - v(in)" \
        "let dq = v(qp) - v(qn)" \
        "wrdata $waves vi vq di dq" \
        ".endc"] \n]
}

proc case_result {name log} {
    lassign [sim::wrdata [file join [sim::workdir] $name.txt] 4] times vi vq di dq
    foreach wave {vi vq di dq} {
        lassign [blocks::after_time $times [set $wave] 2e-9] kept $wave
    }
    return [list [sim::value $log fso] [measure::skew_deg $kept $vi $kept $vq] \
        [measure::skew_deg $kept $di $kept $dq]]
}

if {[llength $argv] != 2} {
    puts stderr "usage: contribution.tcl CODE BAND"
    exit 1
}
lassign $argv code band

set handle [open [sim::netlist]]
set base [read $handle]
close $handle
set moved_npn [kit_npn_moved $models [expr {1 + $area_sigma}]]

# One instance of each side of each matched group: group, cell, deck instance, kind, model, nets.
# The iqbuf and cmldiv2 cells have two instances in the deck, so only the named one is moved.
set cases {
    "oscillator followers"     vco     xvco   npn    npn13g2      {{vcc tp} {vcc tn}}
    "oscillator pull-downs"    vco     xvco   npn    npn13g2      {{folp vbn} {foln vbn}}
    "pull-down resistors"      vco     xvco   res    rppd         {{eop*} {eon*}}
    "coupling resistors"       vco     xvco   res    rppd         {{outp vref} {outn vref}}
    "DIV1 master clock pair"   div2iq  xdiv   npn    npn13g2      {{ms1 inp} {ms2 inn}}
    "DIV1 slave clock pair"    div2iq  xdiv   npn    npn13g2      {{ss1 inn} {ss2 inp}}
    "DIV1 clock resistors"     div2iq  xdiv   res    rppd         {{* mt} {* st}}
    "DIV1 master data pair"    div2iq  xdiv   npn    npn13g2      {{in qn ms1} {ip qp ms1}}
    "DIV1 master latch pair"   div2iq  xdiv   npn    npn13g2      {{in ip ms2} {ip in ms2}}
    "DIV1 slave data pair"     div2iq  xdiv   npn    npn13g2      {{qn ip ss1} {qp in ss1}}
    "DIV1 slave latch pair"    div2iq  xdiv   npn    npn13g2      {{qn qp ss2} {qp qn ss2}}
    "DIV1 tails"               div2iq  xdiv   npn    npn13g2      {{mt vbn} {st vbn}}
    "DIV1 load threshold"      div2iq  xdiv   vth    sg13_hv_pmos {{ip vg} {in vg} {qp vg} {qn vg}}
    "DIV1 load length"         div2iq  xdiv   length sg13_hv_pmos {{ip vg} {in vg} {qp vg} {qn vg}}
    "I buffer input units"     iqbuf   xbufi  npn    npn13g2      {{outn inp} {outp inn}}
    "I buffer tails"           iqbuf   xbufi  npn    npn13g2      {{tail vbn}}
    "I buffer loads"           iqbuf   xbufi  res    rppd         {{vcc outn} {vcc outp}}
    "Q buffer input units"     iqbuf   xbufq  npn    npn13g2      {{outn inp} {outp inn}}
    "Q buffer tails"           iqbuf   xbufq  npn    npn13g2      {{tail vbn}}
    "Q buffer loads"           iqbuf   xbufq  res    rppd         {{vcc outn} {vcc outp}}
    "DIV2 input followers"     cmldiv2 xdiv2  npn    npn13g2      {{vcc inp} {vcc inn}}
    "dummy input followers"    cmldiv2 xdummy npn    npn13g2      {{vcc inp} {vcc inn}}
}

# Every side of a group is its own run, on a copy of the cell named CELL_moved that the deck's
# instance is pointed at. The group's variance is the sum over its sides of the side's instance
# count times the square of one instance's skew.
set bodies [dict create nominal [case_body nominal $code $band "" ""]]
set runs {}
set index 0
foreach {group cell instance kind model sides} $cases {
    foreach side $sides {
        incr index
        set name case$index
        lassign [moved_cell $base $cell $kind $model [list $side]] text count device
        set path [file normalize [file join [sim::workdir] $name.spice]]
        set handle [open $path w]
        if {$kind eq "npn"} {
            puts $handle $moved_npn
        }
        puts $handle $text
        close $handle
        dict set bodies $name [join [list ".include $path" [case_body $name $code $band $instance $cell]] \n]
        lappend runs [list $name $group $cell $device $count $side]
    }
}

if {[catch {
    set logs [sim::run_parallel $bodies]
    lassign [case_result nominal [dict get $logs nominal]] fso0 sampler0 div0
} message]} {
    puts stderr "contribution bench failed: $message"
    exit 1
}
puts [format "code %d, band %d, corner %s: fso %.3f GHz, skew %.3f deg at the sampler, %.3f deg at DIV1" \
    $code $band [sim::corner] [expr {$fso0 / 1e9}] $sampler0 $div0]
puts [format "%-26s %-8s %-6s %-24s %5s %9s %9s %9s %8s" group cell device nets count \
    "fso MHz" "sampler" "DIV1" "rms deg"]

set variance [dict create]
foreach run $runs {
    lassign $run name group cell device count side
    if {[catch {case_result $name [dict get $logs $name]} result]} {
        puts stderr "contribution bench failed on $group ($side): $result"
        exit 1
    }
    lassign $result fso sampler div
    set shift [expr {$sampler - $sampler0}]
    set rms [expr {sqrt($count) * abs($shift)}]
    if {![dict exists $variance $group]} {
        dict set variance $group 0.0
    }
    dict set variance $group [expr {[dict get $variance $group] + $rms * $rms}]
    puts [format "%-26s %-8s %-6s %-24s %5d %+9.1f %+9.3f %+9.3f %8.3f" $group $cell $device \
        [join $side " "] $count [expr {($fso - $fso0) / 1e6}] $shift [expr {$div - $div0}] $rms]
}

set total [tcl::mathop::+ {*}[dict values $variance]]
puts ""
puts [format "%-26s %8s %7s" group "rms deg" "share %"]
foreach group [dict keys $variance] {
    set part [dict get $variance $group]
    puts [format "%-26s %8.3f %7.1f" $group [expr {sqrt($part)}] [expr {100.0 * $part / $total}]]
}
puts [format "%-26s %8.3f" "sum of the groups" [expr {sqrt($total)}]]
sim::report contribution
