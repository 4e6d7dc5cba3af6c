# CPU seconds of a whole sign-off run, from the cpu_seconds line that each bench prints in its
# command.log: tclsh benches/cpu_table.tcl RUN_FOLDER ?RUN_NAME?
namespace eval cpu {}

# every command.log below the folder, as {group bench where seconds}: group is "spec" or the
# fault's name, where is the corner or sample folder below the bench's
proc cpu::runs {folder} {
    set found {}
    foreach path [cpu::logs $folder] {
        set parts [file split [string range $path [string length $folder] end]]
        set parts [lrange [lmap part $parts {expr {$part eq "/" ? [continue] : $part}}] 0 end-1]
        set fault [lsearch -exact $parts faults]
        if {$fault >= 0} {
            set group [lindex $parts $fault+1]
            set parts [lrange $parts $fault+2 end]
        } else {
            set group spec
        }
        set spec [lsearch -exact $parts spec]
        if {$spec < 0 || [llength $parts] < $spec + 3} {
            error "$path: not a bench run below a spec folder"
        }
        set bench [lindex $parts $spec+1]
        set where [join [lrange $parts $spec+2 end] /]
        lappend found [list $group $bench $where [cpu::seconds $path]]
    }
    if {![llength $found]} {
        error "no bench run below $folder"
    }
    return $found
}

proc cpu::logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[cpu::logs $path]
        } elseif {[file tail $path] eq "command.log"} {
            lappend found $path
        }
    }
    return [lsort $found]
}

# the last cpu_seconds line of a bench's log; a bench that printed none has failed
proc cpu::seconds {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line {^(?:\S+\.)?cpu_seconds\s*=\s*(\S+)\s*$} $text]
    if {![llength $values]} {
        error "$path: the bench printed no cpu_seconds"
    }
    set value [lindex $values end]
    if {![string is double -strict $value] || $value < 0} {
        error "$path: cpu_seconds is '$value'"
    }
    return $value
}

# seconds by group and bench, each with its corners' share, and the whole sum
proc cpu::table {runs} {
    set sums {}
    set total 0.0
    foreach run $runs {
        lassign $run group bench where seconds
        # a mismatch sample's folder is CORNER_sample_N
        regsub {_sample_[0-9]+$} [lindex [split $where /] 0] "" corner
        dict incr count [list $group $bench]
        if {![dict exists $sums $group $bench $corner]} {
            dict set sums $group $bench $corner 0.0
        }
        dict set sums $group $bench $corner [expr {[dict get $sums $group $bench $corner] + $seconds}]
        set total [expr {$total + $seconds}]
    }
    return [list $sums $total]
}

proc cpu::rst {runs label} {
    lassign [cpu::table $runs] sums total
    set lines [list ".. list-table:: CPU seconds of $label" "   :header-rows: 1" "" \
        "   * - Group" "     - Bench" "     - tt" "     - slow" "     - fast" "     - Total"]
    foreach group [lsort [dict keys $sums]] {
        foreach bench [lsort [dict keys [dict get $sums $group]]] {
            set corners [dict get $sums $group $bench]
            set sum 0.0
            set cells {}
            foreach corner {tt slow fast} {
                if {[dict exists $corners $corner]} {
                    lappend cells [format %.0f [dict get $corners $corner]]
                } else {
                    lappend cells ""
                }
            }
            dict for {corner seconds} $corners {
                if {$corner ni {tt slow fast}} {
                    error "$group $bench: a run at corner '$corner'"
                }
                set sum [expr {$sum + $seconds}]
            }
            lappend lines "   * - [expr {$group eq "spec" ? "sign-off" : "fault $group"}]" "     - $bench"
            foreach cell $cells {
                lappend lines [string trimright "     - $cell"]
            }
            lappend lines [format "     - %.0f" $sum]
        }
    }
    lappend lines "" [format "Sum: %.0f CPU-seconds, %.1f CPU-minutes." $total [expr {$total / 60.0}]]
    return [join $lines \n]
}

if {[info exists cpu_procedures_only]} return

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/cpu_table.tcl RUN_FOLDER ?RUN_NAME?"
    exit 2
}
lassign $argv folder label
if {$label eq ""} {
    set label "the run in $folder"
}
if {[catch {puts [cpu::rst [cpu::runs [file normalize $folder]] $label]} message]} {
    puts stderr "cpu_table: $message"
    exit 1
}
