package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cpu_procedures_only 1
source [file join $root benches cpu_table.tcl]

# a made-up run folder: bench logs at corners, a mismatch sample and a fault's rerun
set base [tcltest::makeDirectory cpu_runs]
proc run_folder {logs} {
    set folder [file join $::base run[incr ::folders]]
    dict for {path text} $logs {
        set file [file join $folder $path command.log]
        file mkdir [file dirname $file]
        set handle [open $file w]
        puts $handle $text
        close $handle
    }
    return $folder
}
set folders 0

set normal [run_folder {
    spec/vco/tt {f_low_ghz = 14.3
cpu_seconds = 300.5}
    spec/vco/slow {cpu_seconds = 400}
    spec/iq/tt_sample_3 {cpu_seconds = 90}
    spec/iq/tt {cpu_seconds = 100}
    faults/lpf_narrow/spec/dynamics/fast {cpu_seconds = 50}
}]

test cputable-1 {every run is found with its group, bench and corner} -body {
    lsort [lmap run [cpu::runs $normal] {lrange $run 0 2}]
} -result {{lpf_narrow dynamics fast} {spec iq tt} {spec iq tt_sample_3} {spec vco slow} {spec vco tt}}

test cputable-2 {the sum counts samples under their corner and the fault's rerun} -body {
    lassign [cpu::table [cpu::runs $normal]] sums total
    list [dict get $sums spec iq tt] [dict get $sums spec vco slow] [dict get $sums lpf_narrow dynamics fast] $total
} -result {190.0 400.0 50.0 940.5}

test cputable-3 {the table gives the sum in CPU-minutes} -body {
    lindex [split [cpu::rst [cpu::runs $normal] "a test run"] \n] end
} -result {Sum: 940 CPU-seconds, 15.7 CPU-minutes.}

test cputable-4 {a bench that printed no CPU time fails} -body {
    cpu::runs [run_folder {spec/loop/tt {lock_ps = 19.8}}]
} -returnCodes error -match glob -result {*printed no cpu_seconds}

test cputable-5 {a garbled CPU time fails} -body {
    cpu::runs [run_folder {spec/loop/tt {cpu_seconds = 12,5}}]
} -returnCodes error -match glob -result {*cpu_seconds is '12,5'}

test cputable-6 {an empty run folder fails} -body {
    file mkdir [file join $base empty]
    cpu::runs [file join $base empty]
} -returnCodes error -match glob -result {no bench run below *}

test cputable-8 {a folder that names no corner fails} -body {
    cpu::rst [cpu::runs [run_folder {spec/iq/typical {cpu_seconds = 10}}]] "a test run"
} -returnCodes error -match glob -result {*a run at corner 'typical'}

test cputable-7 {the last CPU line of a log counts, where a bench printed two} -body {
    lassign [cpu::table [cpu::runs [run_folder {spec/pump/fast {cpu_seconds = 10
cpu_seconds = 12}}]]] - total
    set total
} -result 12.0

cleanupTests
