package require json

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build run flow]
}
set work [file join $dir flow]
file delete -force $work
file mkdir $work

foreach tool {make openroad yosys iverilog vvp sta} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "flow bench: $tool is not installed"
        exit 1
    }
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow bench: FLOW_HOME does not name the flow scripts"
    exit 1
}

proc read_file_words {path} {
    if {![file exists $path]} {
        return {}
    }
    set handle [open $path]
    set words [read $handle]
    close $handle
    return $words
}

set log [file join $dir flow.log]
set times [file join $dir flow.time]
file delete $times
if {[catch {exec /usr/bin/time -f "%U %S" -o $times make -C $root flow FLOW_WORK=$work >& $log}]} {
    set f [open $log]
    set lines [split [read $f] \n]
    close $f
    puts stderr "flow bench: make flow failed, last lines of $log:"
    puts stderr [join [lrange $lines end-30 end] \n]
    exit 1
}

# user and system seconds of make and every tool it waited for
set words [read_file_words $times]
if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
    puts stderr "flow bench: no CPU time in $times ('$words')"
    exit 1
}
set cpu [expr {[lindex $words 0] + [lindex $words 1]}]

set logs [file join $work logs ihp-sg13g2 pll_ctrl base]
set reports [file join $work reports ihp-sg13g2 pll_ctrl base]

proc read_text {path} {
    if {![file exists $path]} {
        puts stderr "flow bench: report $path is missing"
        exit 1
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# one metric of a stage's JSON report, which must be a number
proc metric {path key} {
    set metrics [json::json2dict [read_text $path]]
    if {![dict exists $metrics $key]} {
        puts stderr "flow bench: $path has no $key"
        exit 1
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        puts stderr "flow bench: $key in $path is '$value', not a number"
        exit 1
    }
    return $value
}

# both corners timed in the final report
set finish [read_text [file join $reports 6_finish.rpt]]
foreach corner {slow fast} {
    if {![regexp "Corner: $corner" $finish]} {
        puts stderr "flow bench: the final report has no path at the $corner corner"
        exit 1
    }
}

# worst slack over the slow and fast corners, with the derate of the constraints
set final [file join $logs 6_report.json]
set setup [metric $final finish__timing__setup__ws]
set hold [metric $final finish__timing__hold__ws]

# violations left after detailed routing: the router's count and its report must agree
set route [file join $logs 5_2_route.json]
set violations [metric $route detailedroute__route__drc_errors]
set listed [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {$listed != $violations} {
    puts stderr "flow bench: the router counted $violations violations and its report lists $listed"
    exit 1
}
set antenna [metric $route detailedroute__antenna__violating__nets]

# area without fill, and the power in lock at the typical corner
set area [metric $final finish__design__instance__area__stdcell]
set cells [metric $final finish__design__instance__count__stdcell]
set die [metric $final finish__design__die__area]
set power_report [read_text [file join $work power power.rpt]]
if {![regexp -line {^unannotated\s+(\d+)$} $power_report -> unannotated] || $unannotated != 0} {
    puts stderr "flow bench: the power run left pins without activity\n$power_report"
    exit 1
}
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $power_report -> \
        internal switching leakage total] || ![string is double -strict $total]} {
    puts stderr "flow bench: no total in the power report\n$power_report"
    exit 1
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "route_violations = [expr {int($violations)}]"
puts "antenna_nets = [expr {int($antenna)}]"
puts "logic_cells = [expr {int($cells)}]"
puts [format "logic_area_um2 = %.1f" $area]
puts [format "logic_die_area_um2 = %.1f" $die]
puts [format "logic_power_mw = %.3f" [expr {$total * 1e3}]]

# the figure of merit takes the logic's power from this record
set record [json::json2dict [read_text [file join $root model power.json]]]
puts [format "logic_power_record_ratio = %.4f" [expr {[format %.3f [expr {$total * 1e3}]] / [dict get $record logic_mw]}]]
puts [format "cpu_seconds = %.1f" $cpu]
