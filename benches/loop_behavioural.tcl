set here [file dirname [info script]]
source $here/lib/corners.tcl
source $here/lib/sim.tcl
source $here/lib/measure.tcl

file mkdir build/run/loop_behavioural
if {[catch {exec ngspice -b $here/loop_behavioural.sp 2>@1} log]} {
    puts stderr $log
    exit 1
}
lassign [sim::wrdata build/run/loop_behavioural/loop.dat 3] times ref fb vtune
set errors [measure::phase_errors [measure::crossings $times $ref 0.6 rise] [measure::crossings $times $fb 0.6 rise]]
set figures [measure::lock_settle $errors 20]
puts [format "initial_error_ps = %.1f" [expr {[lindex $errors 0] * 1e12}]]
puts [format "lock_ps = %.3f" [expr {[dict get $figures lock] * 1e12}]]
puts [format "settle_ps = %.3f" [expr {[dict get $figures settle] * 1e12}]]
