# ngspice runs for the benches, under signoff or from make
namespace eval sim {
    variable cpu 0.0
    variable runs 0
}

proc sim::env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc sim::corner {} { env_or SIGNOFF_CORNER tt }
proc sim::header {} { env_or SIGNOFF_HEADER build/header/[corner].spice }
proc sim::netlist {} { env_or SIGNOFF_NETLIST build/netlist/cells.spice }
proc sim::seed {} { env_or SIGNOFF_SEED "" }

proc sim::workdir {} {
    set dir [env_or SIGNOFF_DIR build/run/[file rootname [file tail $::argv0]]/[corner]]
    file mkdir $dir
    return $dir
}

proc sim::vdd {} {
    if {[info exists ::env(SIGNOFF_VDD)]} { return $::env(SIGNOFF_VDD) }
    return [dict get [corners::get [corner]] vdd]
}

proc sim::vddl {} {
    if {[info exists ::env(SIGNOFF_VDDL)]} { return $::env(SIGNOFF_VDDL) }
    return [dict get [corners::get [corner]] vddl]
}

proc sim::temp {} {
    if {[info exists ::env(SIGNOFF_TEMP)]} { return $::env(SIGNOFF_TEMP) }
    return [dict get [corners::get [corner]] temp]
}

# the kit's standard cells; signoff's netlist carries only those its cells use, and
# ngspice keeps the first definition of a subcircuit, so the netlist's copies stand
proc sim::stdcells {} {
    return ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
}

# first line of an ngspice log that voids the run, or an empty string
proc sim::failure {log} {
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|simulation\(s\) aborted|Timestep too small|no such command|Unable to open} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# write NAME.sp in the work folder and return its path; the body is everything between the
# includes and .end
proc sim::deck {name body} {
    set deck [file join [workdir] $name.sp]
    set handle [open $deck w]
    puts $handle "$name"
    puts $handle ".include [file normalize [header]]"
    puts $handle ".include [file normalize [netlist]]"
    puts $handle [stdcells]
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $deck
}

# write NAME.sp in the work folder and run it
proc sim::run {name body} {
    set dir [workdir]
    set deck [deck $name $body]

    set status [catch {exec /usr/bin/time -f "cpu_seconds %U %S" ngspice -b $deck 2>@1} log]
    set log [string map {"\r" ""} $log]
    set handle [open [file join $dir $name.log] w]
    puts -nonewline $handle $log
    close $handle
    return [checked $name $log]
}

# account a finished run's CPU time and raise its failure, if any
proc sim::checked {name log} {
    variable cpu
    variable runs
    set finished [regexp -line {^cpu_seconds ([0-9.]+) ([0-9.]+)$} $log -> user system]
    if {$finished} {
        set cpu [expr {$cpu + $user + $system}]
    }
    incr runs
    set failure [failure $log]
    if {$failure ne ""} {
        error "ngspice run $name failed: $failure (see [workdir]/$name.log)"
    }
    if {!$finished} {
        error "ngspice run $name did not finish (see [workdir]/$name.log)"
    }
    return $log
}

# write NAME.sp and start it in the background; sim::finish waits for the returned run
proc sim::start {name body} {
    set deck [deck $name $body]
    set path [file join [workdir] $name.log]
    set pid [exec /usr/bin/time -f "cpu_seconds %U %S" ngspice -b $deck >& $path &]
    return [list $name $pid $path]
}

# a finished child stays a zombie until reaped, which Tcl does only on its next exec
proc sim::running {started} {
    set pid [lindex $started 1]
    if {[catch {open /proc/$pid/stat} handle]} {
        return 0
    }
    set stat [read $handle]
    close $handle
    if {[regexp {\) Z } $stat]} {
        catch {exec kill -0 $pid}
        return 0
    }
    return 1
}

# ngspice runs under /usr/bin/time, so its child is stopped first; stopping time alone leaves it running
proc sim::stop {started} {
    set pid [lindex $started 1]
    catch {exec pkill -P $pid}
    catch {exec kill $pid}
}

proc sim::finish {started} {
    lassign $started name pid path
    while {[running $started]} {
        after 200
    }
    set handle [open $path]
    set log [string map {"\r" ""} [read $handle]]
    close $handle
    return [checked $name $log]
}

# independent decks, a dict of name and body, at most BENCH_JOBS (4) at a time; returns the logs
proc sim::run_parallel {decks} {
    set jobs [env_or BENCH_JOBS 4]
    set queue [dict keys $decks]
    set running {}
    set logs {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set queue [lassign $queue name]
            lappend running [start $name [dict get $decks $name]]
        }
        after 200
        set still {}
        foreach started $running {
            if {[running $started]} {
                lappend still $started
            } elseif {[catch {finish $started} log]} {
                foreach other $running {
                    stop $other
                }
                error $log
            } else {
                dict set logs [lindex $started 0] $log
            }
        }
        set running $still
    }
    return $logs
}

# Run a deck whose ".options @options@" line takes each option set in turn, until one finds the
# operating point. Gmin stepping on a large deck fails on small changes of bias or corner, and
# another option set (gmin stepping from the start, 1 Tohm shunts) then converges. Any other
# failure ends the search. Returns the option set used and the log.
proc sim::run_options {name option_sets deck} {
    set log "no option set given"
    foreach options $option_sets {
        if {![catch {run $name [string map [list @options@ $options] $deck]} log]} {
            puts "# $name: operating point found with .options $options"
            return [list $options $log]
        }
        if {![regexp -nocase {transient op failed|operating point|timestep too small} $log]} {
            error $log
        }
        puts "# $name: operating point not found with .options $options: $log"
    }
    error "$name: no option set found the operating point: $log"
}

# "name = number" lines of a log, the last value of each name
proc sim::values {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set found [string tolower $key] $value
        }
    }
    return $found
}

proc sim::value {log name} {
    set found [values $log]
    if {![dict exists $found [string tolower $name]]} {
        error "no value '$name' in the ngspice log"
    }
    return [dict get $found [string tolower $name]]
}

# columns of a wrdata file: {x1 y1 x2 y2 ...} a line, x repeated for each vector
proc sim::wrdata {path {vectors 1}} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    for {set i 0} {$i <= $vectors} {incr i} {
        set column($i) {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $vectors} {
            error "$path line $number: expected [expr {2 * $vectors}] numbers, found [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {abs(double($word)) < 1e300}} finite] || !$finite} {
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend column(0) [lindex $words 0]
        for {set i 0} {$i < $vectors} {incr i} {
            lappend column([expr {$i + 1}]) [lindex $words [expr {2 * $i + 1}]]
        }
    }
    set columns {}
    for {set i 0} {$i <= $vectors} {incr i} {
        lappend columns $column($i)
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "waveform file $path holds no data"
    }
    return $columns
}

proc sim::report {bench} {
    variable cpu
    variable runs
    puts [format "cpu_seconds = %.1f" $cpu]
    puts "# $bench: $runs ngspice runs at corner [corner]"
}
