#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib detect.tcl]

set vcc [sim::vdd]
set vddl [sim::vddl]
set level [expr {$vddl / 2.0}]

# each threshold is crossed up and down at 15 mV/us, slow beside the comparators' delay
set span 0.15
set ramp 20e-6
set settle 2e-6
set low_target 0.6
set high_target [expr {$vcc - 0.6}]

# vtune about each target in turn; the jump between them is not used
set points {}
set segments {}
set t 0.0
foreach target [list $low_target $high_target] {
    set bottom [expr {$target - $span}]
    set top [expr {$target + $span}]
    if {$t > 0} {
        set t [expr {$t + $settle}]
    }
    lappend points $t $bottom
    set t [expr {$t + $settle}]
    lappend points $t $bottom
    set t [expr {$t + $ramp}]
    lappend points $t $top
    set t [expr {$t + $ramp}]
    lappend points $t $bottom
    lappend segments [expr {$t - 2 * $ramp - $settle}] $t
}
set stop $t
set wave [file join [sim::workdir] vtwin.txt]

# vmid from the bias cell; vtune through the filter's 9 kOhm; each output into a kit inverter
set log [sim::run vtwin [join [list \
    "vvcc vcc 0 $vcc" \
    "vvddl vddl 0 $vddl" \
    "vwin vccwin 0 $vcc" \
    "vwinl vddlwin 0 $vddl" \
    "ven en 0 $vcc" \
    "xbias vcc 0 en vbn vcc vmid bias" \
    "vtune tunesrc 0 pwl([join [lmap x $points {format %.6g $x}]])" \
    "rtune tunesrc vtune 9k" \
    "xwin vccwin vddlwin 0 vtune vmid low high vtwin" \
    "xlow lowb low vddl 0 sg13g2_inv_1" \
    "xhigh highb high vddl 0 sg13g2_inv_1" \
    ".options method=trap" \
    ".control" \
    "tran 10n $stop 0 20n" \
    "meas tran icc avg i(vwin) from=$settle to=$stop" \
    "meas tran iddl avg i(vwinl) from=$settle to=$stop" \
    "meas tran vmid_v avg v(vmid) from=$settle to=$stop" \
    "print icc iddl vmid_v" \
    "wrdata $wave v(vtune) v(low) v(high)" \
    ".endc"] \n]]

lassign [sim::wrdata $wave 3] times vtune low high
set results {}
foreach {from to} $segments output {low high} {
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    set part_times [lrange $times $first+1 $last]
    set part_tune [lrange $vtune $first+1 $last]
    set part_out [lrange [set $output] $first+1 $last]
    lappend results [detect::threshold $part_times $part_tune $part_out $level]
}
lassign $results vlow vhigh

set icc [expr {-1e6 * [sim::value $log icc]}]
set iddl [expr {-1e6 * [sim::value $log iddl]}]
puts [format "vlow_v = %.4f" $vlow]
puts [format "vhigh_v = %.4f" $vhigh]
puts [format "vhigh_drop_v = %.4f" [expr {$vcc - $vhigh}]]
puts [format "vmid_v = %.4f" [sim::value $log vmid_v]]
puts [format "icc_ua = %.2f" $icc]
puts [format "iddl_ua = %.2f" $iddl]
puts [format "current_ua = %.2f" [expr {$icc + $iddl}]]
sim::report vtwin
