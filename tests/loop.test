package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set loop_procedures_only 1
source [file join $root benches loop.tcl]

proc near {expected actual} {
    if {[llength $expected] != 3 * [llength $actual]} {
        return 0
    }
    foreach {value kind tolerance} $expected number $actual {
        if {![string is double -strict $number]} {
            return 0
        }
        set limit [expr {$kind eq "rel" ? $tolerance * abs($value) : $tolerance}]
        if {abs($number - $value) > $limit} {
            return 0
        }
    }
    return 1
}
customMatch near near

# the recorded run as a dict: scalars by name, edges and errors in seconds, vtune times and values,
# and the settling run's last errors in seconds
proc recorded {name} {
    set handle [open [file join $::cases $name]]
    set record [dict create edges {} errors {} times {} vtune {} settled {}]
    foreach line [split [read $handle] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line key first second
        switch -- $key {
            edge {
                dict lappend record edges [expr {$first * 1e-9}]
                dict lappend record errors [expr {$second * 1e-12}]
            }
            vtune {
                dict lappend record times $first
                dict lappend record vtune $second
            }
            settled {
                dict lappend record settled [expr {$second * 1e-12}]
            }
            default {
                dict set record $key $first
            }
        }
    }
    close $handle
    return $record
}

proc correction {record {offset ""}} {
    if {$offset eq ""} {
        set offset [settled_offset [dict get $record settled]]
    }
    dict with record {
        return [transistor_correction $times $vtune $edges $errors $offset $icp_a $r_ohm $c1_f $c2_f]
    }
}

test offset-1 {the settled offset is the mean of the last 20 errors} -body {
    settled_offset [dict get [recorded loop_correction_slow.txt] settled]
} -match near -result {-20.637365e-12 rel 1e-6}

test offset-2 {the recorded bench took the same offset} -body {
    set record [recorded loop_correction_slow.txt]
    expr {[settled_offset [dict get $record settled]] - [dict get $record offset_s]}
} -match near -result {0 abs 1e-17}

test offset-3 {fewer than 20 cycles fail} -body {
    settled_offset [lrepeat 19 1e-12]
} -returnCodes error -result {settled_offset: 19 cycles, 20 needed}

# Slow corner, settled offset -20.637 ps. Read at 3.0222 and 9.0217 ns: 1.351661 - 1.278214 V = 73.447 mV.
# Charges 233.66 uA (e - offset) at the first three edges: 27.438, 26.802 and 27.144 fC. Each lifts
# vtune by 1 / Ct + (1 / C2 - 1 / Ct) exp(-(9.0220 ns - t) / tau), with Ct = 20.735 pF and
# tau = R C1 C2 / Ct = 11.243 ns: 0.50845, 0.59803 and 0.70510 V/pC, so 49.118 mV in all.
# Ratio 73.447 / 49.118 = 1.4953 and gain 233.66 uA * 1.4953 = 349.39 uA. Without the offset the
# ratio is 1.8188, with its sign swapped 2.3208, and with the charge doubled 0.7477.
test correction-1 {the rise on the recorded slow run} -body {
    dict get [correction [recorded loop_correction_slow.txt]] correction
} -match near -result {73.447e-3 rel 1e-6}

test correction-2 {the predicted rise counts each lead past the offset} -body {
    dict get [correction [recorded loop_correction_slow.txt]] predicted
} -match near -result {49.118e-3 rel 1e-4}

test correction-3 {measured over predicted, and the detector gain} -body {
    set found [correction [recorded loop_correction_slow.txt]]
    list [dict get $found ratio] [dict get $found gain]
} -match near -result {1.4953 rel 1e-4 349.39e-6 rel 1e-4}

test correction-4 {with the offset taken as zero the release's figure returns} -body {
    dict get [correction [recorded loop_correction_slow.txt] 0.0] ratio
} -match near -result {1.8188 rel 1e-4}

test correction-5 {leads that do not pass the offset fail} -body {
    correction [recorded loop_correction_slow.txt] 100e-12
} -returnCodes error -result {transistor_correction: the leads do not pass the offset, so no rise is predicted}

test correction-6 {fewer than four reference edges fail} -body {
    transistor_correction {0 1e-9} {1.0 1.1} {2e-9 4e-9 6e-9} {100e-12 90e-12 80e-12} 0 2e-4 9e3 17e-12 1e-12
} -returnCodes error -result {transistor_correction: 3 reference edges and 3 errors, 4 and 3 needed}

cleanupTests
