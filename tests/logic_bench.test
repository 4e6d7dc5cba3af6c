package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root build logic bench Vpll_ctrl]
set reset [file join $root build logic reset reset_tb]
set scratch [file join $root build logic tests]
set sample7 [file join $root tests cases trim_sample7.txt]
file mkdir $scratch

proc figure {output name} {
    if {![regexp -line "^$name = (\\d+)$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

# a copy of the committed tables with one corner replaced
proc tables_with {corner text} {
    set folder [file join $::scratch tables]
    file delete -force $folder
    file copy [file join $::root tb tables] $folder
    set handle [open [file join $folder $corner.txt] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

# reset test
test reset-1 {outputs are known after reset} -body {
    figure [exec vvp -n $reset] reset_unknowns
} -result 0

test reset-2 {with no reset every output bit is unknown} -body {
    figure [exec vvp -n $reset +skip_reset] reset_unknowns
} -result 23

# logic bench
test bench-1 {the committed tables give no failure} -body {
    figure [exec $bench [file join $root tb tables] $sample7] failures
} -result 0

test bench-2 {a missing table fails} -body {
    exec $bench [file join $scratch nowhere] $sample7
} -returnCodes error -match glob -result {*cannot read*nowhere/tt.txt*}

test bench-3 {a garbled table fails} -body {
    exec $bench [tables_with slow "vcc 3.135\nlate_ps wide\n"] $sample7
} -returnCodes error -match glob -result {*unreadable line 'late_ps wide'*}

test bench-4 {a table short of bands fails} -body {
    exec $bench [tables_with fast "vcc 3.465\nlate_ps 250\nvlow_v 0.6\nvhigh_v 2.865\nfso 0 13\nfso 63 28\nvco 0 0.6 15\nvco 0 2.9 16\n"] $sample7
} -returnCodes error -match glob -result {*fast.txt is incomplete*}

test bench-6 {a missing table of sample 7 fails} -body {
    exec $bench [file join $root tb tables] [file join $scratch nowhere.txt]
} -returnCodes error -match glob -result {*cannot read*nowhere.txt*}

test bench-7 {a table of sample 7 short of codes fails} -body {
    set path [file join $scratch short_sample.txt]
    set handle [open $path w]
    puts $handle "0 0\n1 2.3e9"
    close $handle
    exec $bench [file join $root tb tables] $path
} -returnCodes error -match glob -result {*holds 2 codes, not 64*}

# every finished search is printed with the counts the logic read
test bench-8 {the searches of the normal cases are printed} -body {
    set output [exec $bench [file join $root tb tables] $sample7]
    set found {}
    foreach line [split $output \n] {
        if {[string match "search *" $line] && [string match "lock *" [lindex $line 1]]} {
            lappend found [lindex $line 2]
        }
    }
    list [llength $found] [llength [lsearch -all $found trim]] [figure $output searches]
} -match glob -result {18 9 *}

test bench-9 {the stopped code reads 0 and the trim carries on} -body {
    set output [exec $bench [file join $root tb tables] $sample7]
    set line [lsearch -inline -glob [split $output \n] "search {code 8 stopped*} trim *"]
    lassign $line - - - ok - - - - readings
    list $ok [lrange $readings 6 8]
} -result {1 {8 64 0}}

test bench-5 {an oscillator that never reaches the target counts failures} -body {
    set handle [open [file join $root tb tables tt.txt]]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "vco"} {
            lset line 3 [expr {[lindex $line 3] * 0.9}]
        }
        lappend lines $line
    }
    expr {[figure [exec $bench [tables_with tt [join $lines \n]] $sample7] failures] > 0}
} -result 1

# bench script
test script-1 {a missing tool fails the bench} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    exec env PATH=$empty [info nameofexecutable] [file join $root benches logic.tcl]
} -returnCodes error -match glob -result {*verilator is not installed*}

test script-2 {the bench script replays every search through the search procedure} -body {
    set output [exec env SIGNOFF_DIR=[file join $scratch script] [info nameofexecutable] \
        [file join $root benches logic.tcl]]
    list [regexp {# search procedure on the logic's own counts: (\d+) searches, 0 differ} $output -> searches] \
        [expr {$searches > 100}] [figure $output failures]
} -result {1 1 0}

cleanupTests
