set root [pwd]
source [file join $root benches lib search.tcl]
set rtl {}
foreach name {pll_ctrl_pkg regs sequencer freqcount lockdet refwatch pll_ctrl} {
    lappend rtl [file join $root rtl $name.sv]
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build run logic]
}
file mkdir $dir

foreach tool {verilator iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic bench: $tool is not installed"
        exit 1
    }
}

# each step under /usr/bin/time, whose user and system seconds add up to the bench's CPU time
set cpu 0.0
proc step {what args} {
    global cpu dir
    set times [file join $dir step.time]
    file delete $times
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times {*}$args 2>@1} output]} {
        puts stderr "logic bench: $what failed\n$output"
        exit 1
    }
    set handle [open $times]
    set words [read $handle]
    close $handle
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
        puts stderr "logic bench: no CPU time for $what ('$words')"
        exit 1
    }
    set cpu [expr {$cpu + [lindex $words 0] + [lindex $words 1]}]
    return $output
}

# the value that a run printed as "name = number", exactly once
proc figure {output name what} {
    set values [regexp -all -inline -line "^$name = (-?\\d+)$" $output]
    if {[llength $values] != 2} {
        puts stderr "logic bench: $what printed [expr {[llength $values] / 2}] lines of $name\n$output"
        exit 1
    }
    return [lindex $values 1]
}

# self-checking bench around the analog model
set bench_dir [file join $dir bench]
file delete -force $bench_dir
step "the Verilator build" verilator --cc --exe --build -j 2 -Wall -Wno-UNUSEDPARAM --top-module pll_ctrl \
    -Mdir $bench_dir {*}$rtl [file join $root tb logic_tb.cpp] -o Vpll_ctrl -CFLAGS -std=c++17
set output [step "the logic bench" [file join $bench_dir Vpll_ctrl] [file join $root tb tables] \
    [file join $root tests cases trim_sample7.txt]]
foreach line [split $output \n] {
    if {[string match "# *" $line]} {
        puts $line
    }
}
set failures [figure $output failures "the logic bench"]

# every search the logic finished, against the search procedure on the counts it read
set searches 0
set differences 0
foreach line [split $output \n] {
    if {![string match "search *" $line]} continue
    if {[catch {lassign $line - name kind ok code count step final readings}] || [llength $line] != 9
            || [catch {search::check_logic $kind $ok $code $count $step $final $readings} difference]} {
        puts stderr "logic bench: unreadable search line '$line'"
        exit 1
    }
    incr searches
    if {$difference ne ""} {
        puts "# FAIL $name: $difference"
        incr differences
    }
}
set printed [figure $output searches "the logic bench"]
if {$searches != $printed || $searches == 0} {
    puts stderr "logic bench: read $searches search lines of the $printed printed"
    exit 1
}
puts "# search procedure on the logic's own counts: $searches searches, $differences differ"
incr failures $differences

# unknown outputs after reset
set reset_dir [file join $dir reset]
file mkdir $reset_dir
set image [file join $reset_dir reset_tb]
file delete -force $image
step "the Icarus build" iverilog -g2012 -o $image {*}$rtl [file join $root tb reset_tb.sv]
set output [step "the reset test" vvp -n $image]
foreach line [split $output \n] {
    if {[string match "# *" $line]} {
        puts $line
    }
}
set unknowns [figure $output reset_unknowns "the reset test"]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
puts [format "cpu_seconds = %.1f" $cpu]
