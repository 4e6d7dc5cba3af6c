set here [file dirname [file normalize [info script]]]

# listed misses: a test name, then the reason it still fails
set misses {}
set path [file join $here misses]
if {[file exists $path]} {
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "misses line $number gives no reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $handle
}

set passed {}
set failed {}

# Each file runs in its own tclsh, so one that dies is reported and the rest still run.
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set label [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose bpse {*}$argv 2>@1} output]
    set file_passed {}
    set file_failed {}
    set total {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend file_passed $name
            continue
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend file_failed $name
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> all pass skip fail]} {
            set total [list $pass $fail]
        }
        if {![regexp {^\+\+\+\+ \S+ SKIPPED} $line]} {
            puts $line
        }
    }
    set file_failed [lsort -unique $file_failed]
    if {$status || $total ne [list [llength $file_passed] [llength $file_failed]]} {
        puts "$label did not finish or its totals do not match its test lines"
        lappend file_failed $label
    }
    lappend passed {*}$file_passed
    lappend failed {*}$file_failed
}

if {[llength $passed] + [llength $failed] == 0} {
    puts "no tests ran"
    puts "0 passed, 1 failed"
    exit 1
}

# judge failures against the list
set unlisted 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "FAILED: $name"
        incr unlisted
    }
}
foreach name [dict keys $misses] {
    if {$name in $passed} {
        puts "listed miss now passes: $name"
    } elseif {$name ni $failed} {
        puts "listed miss did not run: $name"
    }
}

puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unlisted > 0}]
