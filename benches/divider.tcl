set here [file dirname [info script]]
source $here/lib/corners.tcl
source $here/lib/sim.tcl
source $here/lib/measure.tcl
source $here/lib/search.tcl
source $here/lib/blocks.tcl

set fref 500e6
set vcc [sim::vdd]
set input_cm [blocks::input_cm]
set input_vpp_diff 0.3
set source_ohm 50
set swing_min_v 0.08
set period_tolerance 0.03

# A sweep run settles and is then judged over sweep_window input cycles. The band edges settle
# for 16 cycles and print the margin: how many cycles before the settle ends the last of their
# dividing runs locked (settle_margin_cycles), and the fewest bad periods that a failing run
# showed in its judged cycles (miss_periods_min). The sensitivity curves settle for 24, since a
# drive near the threshold can lock later.
set sweep_window 16
set edge_settle 16
set curve_settle 24

# Division holds when every output period after settling is within 3 % of 2/fin and every
# cycle swings at least swing_min_v differentially; a beat or a missed edge fails both.
proc divides_ok {times values fin} {
    global swing_min_v period_tolerance
    set edges [measure::crossings $times $values 0.0 rise]
    if {[llength $edges] < 4} {
        return 0
    }
    set period [expr {2.0 / $fin}]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {abs(($b - $a) - $period) > $period_tolerance * $period} {
            return 0
        }
    }
    set index 0
    set count [llength $times]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set high -1e9
        set low 1e9
        while {$index < $count && [lindex $times $index] < $b} {
            if {[lindex $times $index] >= $a} {
                set v [lindex $values $index]
                if {$v > $high} { set high $v }
                if {$v < $low} { set low $v }
            }
            incr index
        }
        if {($high - $low) / 2.0 < $swing_min_v} {
            return 0
        }
    }
    return 1
}

# end of each output period off by more than the tolerance, in input cycles from the start
proc bad_periods {times values fin} {
    global period_tolerance
    set period [expr {2.0 / $fin}]
    set ends {}
    set edges [measure::crossings $times $values 0.0 rise]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {abs(($b - $a) - $period) > $period_tolerance * $period} {
            lappend ends [expr {$b * $fin}]
        }
    }
    return $ends
}

# DIV1 driven by a differential sine of vpp through source_ohm a side: the deck's name, its body
# and the file its output is written to
proc sweep_deck {code fin vpp settle} {
    global input_cm source_ohm sweep_window
    set amplitude [expr {$vpp / 4.0}]
    set cycles [expr {$settle + $sweep_window}]
    set step [expr {1.0 / (50.0 * $fin)}]
    set stop [expr {$cycles / $fin}]
    set name [format "sweep_%d_%.3f_%.4f" $code [expr {$fin / 1e9}] $vpp]
    set wave [file join [sim::workdir] $name.txt]
    set body [join [list [blocks::div1_text $code] \
        "vsp sp 0 sin($input_cm $amplitude $fin)" \
        "vsn sn 0 sin($input_cm [expr {-$amplitude}] $fin)" \
        "rsp sp inp $source_ohm" \
        "rsn sn inn $source_ohm" \
        ".control" \
        "tran $step $stop 0 $step" \
        "wrdata $wave v(ip)-v(in)" \
        ".endc"] \n]
    return [list $name $body $wave]
}

# whether the run's output divides by two after settle input cycles; the end of its last bad
# period over the whole run (0 if none), and the number of bad periods after settling
proc sweep_reading {wave fin settle} {
    lassign [sim::wrdata $wave 1] times values
    set bad [bad_periods $times $values $fin]
    set lock [expr {[llength $bad] ? [lindex $bad end] : 0.0}]
    lassign [blocks::after_time $times $values [expr {$settle / $fin}]] times values
    set judged [llength [bad_periods $times $values $fin]]
    return [list [divides_ok $times $values $fin] $lock $judged]
}

proc divides_at {code fin {vpp ""}} {
    global input_vpp_diff curve_settle
    if {$vpp eq ""} {
        set vpp $input_vpp_diff
    }
    lassign [sweep_deck $code $fin $vpp $curve_settle] name body wave
    sim::run $name $body
    return [lindex [sweep_reading $wave $fin $curve_settle] 0]
}

# An edge search walks a grid of input frequencies from fso towards the floor or the ceiling:
# coarse 4 GHz steps, clamped at the limit, each split in eight (three halvings, 0.5 GHz). A
# limit that divides is reported as the edge. At a fixed drive the divided band is one interval
# around fso (the sensitivity curve has one minimum), so the edge is the last grid point that
# divides, and any search order that brackets it on the grid gives the edge the coarse walk and
# its halvings from fso would give.
set search_floor 6e9
set search_ceiling 40e9
set search_coarse 4e9

proc edge_grid {fso direction} {
    global search_floor search_ceiling search_coarse
    foreach value [list $fso $direction] {
        if {![string is double -strict $value]} {
            error "edge_grid: '$value' is not a number"
        }
    }
    if {$direction ni {-1 1}} {
        error "edge_grid: direction must be -1 or 1, not $direction"
    }
    if {$fso <= $search_floor || $fso >= $search_ceiling} {
        error "edge_grid: fso [format %.3f [expr {$fso / 1e9}]] GHz is outside the search's\
            [expr {$search_floor / 1e9}] to [expr {$search_ceiling / 1e9}] GHz"
    }
    set limit [expr {$direction > 0 ? $search_ceiling : $search_floor}]
    set grid [list $fso]
    set from $fso
    while {($limit - $from) * $direction > 0} {
        set to [expr {$from + $direction * $search_coarse}]
        if {($to - $limit) * $direction > 0} {
            set to $limit
        }
        for {set j 1} {$j <= 8} {incr j} {
            lappend grid [expr {$from + ($to - $from) * $j / 8.0}]
        }
        set from $to
    }
    return $grid
}

# A search holds its grid, the highest index found to divide (pass) and the lowest found not to
# (fail), -1 while unknown. It starts at index guess and, while the edge is on one side only, moves
# by stride, which grows by growth after each such step; once bracketed it halves. A search with a
# leader waits for the leader's edge and takes its guess from it.
proc edge_search {code fso direction guess stride growth {leader ""}} {
    set grid [edge_grid $fso $direction]
    if {$guess eq "last"} {
        set guess [expr {[llength $grid] - 1}]
    }
    return [dict create code $code fso $fso direction $direction grid $grid guess \
        [expr {min($guess, [llength $grid] - 1)}] stride $stride growth $growth leader $leader \
        pass -1 fail -1 trials 0]
}

# next grid index to try, or "" once the edge is found
proc edge_trial {search} {
    set grid [dict get $search grid]
    set last [expr {[llength $grid] - 1}]
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    set stride [dict get $search stride]
    if {$pass >= 0 && $fail >= 0} {
        return [expr {$fail - $pass == 1 ? "" : ($pass + $fail) / 2}]
    }
    if {$pass >= 0} {
        return [expr {$pass == $last ? "" : min($pass + $stride, $last)}]
    }
    if {$fail == 0} {
        error "DIV1 at code [dict get $search code] does not divide at its own fso\
            [format %.2f [expr {[dict get $search fso] / 1e9}]] GHz"
    }
    if {$fail > 0} {
        return [expr {max($fail - $stride, 0)}]
    }
    return [dict get $search guess]
}

proc edge_step {search index ok} {
    if {$ok} {
        dict set search pass [expr {max($index, [dict get $search pass])}]
    } elseif {[dict get $search fail] < 0 || $index < [dict get $search fail]} {
        dict set search fail $index
    }
    dict incr search trials
    if {[dict get $search trials] > 1 && ([dict get $search pass] < 0 || [dict get $search fail] < 0)} {
        dict set search stride [expr {[dict get $search stride] * [dict get $search growth]}]
    }
    return $search
}

proc edge_of {search} {
    set pass [dict get $search pass]
    if {$pass < 0 || [edge_trial $search] ne ""} {
        error "the edge search of code [dict get $search code] has not ended"
    }
    return [lindex [dict get $search grid] $pass]
}

# A follower's first guess is the leader's edge moved by the difference of their fso, or the
# follower's own limit where the leader reached its limit.
proc edge_follow {search leader} {
    set grid [dict get $search grid]
    set last [expr {[llength $grid] - 1}]
    if {[dict get $leader pass] == [llength [dict get $leader grid]] - 1} {
        return [dict set search guess $last]
    }
    set target [expr {[edge_of $leader] - [dict get $leader fso] + [dict get $search fso]}]
    set best 0
    for {set i 1} {$i <= $last} {incr i} {
        if {abs([lindex $grid $i] - $target) < abs([lindex $grid $best] - $target)} {
            set best $i
        }
    }
    return [dict set search guess $best]
}

# Runs searches side by side: each round runs the next trial of every open search whose leader
# has ended (one deck for searches that share a trial). verdict_cmd takes a list of code and
# frequency pairs and returns their verdicts. Returns the searches as they ended.
proc edge_rounds {searches verdict_cmd} {
    while 1 {
        set trials {}
        set asked {}
        foreach search $searches {
            set leader [dict get $search leader]
            set index ""
            if {$leader eq "" || [edge_trial [lindex $searches $leader]] eq ""} {
                set index [edge_trial $search]
            }
            lappend trials $index
            if {$index ne ""} {
                lappend asked [list [dict get $search code] [lindex [dict get $search grid] $index]]
            }
        }
        if {![llength $asked]} {
            break
        }
        set verdicts [{*}$verdict_cmd [lsort -unique $asked]]
        set moved {}
        foreach search $searches index $trials {
            if {$index ne ""} {
                set key [list [dict get $search code] [lindex [dict get $search grid] $index]]
                set search [edge_step $search $index [dict get $verdicts $key]]
            }
            lappend moved $search
        }

        # followers whose leader ended this round take their guess
        set searches {}
        foreach search $moved {
            set leader [dict get $search leader]
            if {$leader ne "" && [dict get $search trials] == 0
                    && [edge_trial [lindex $moved $leader]] eq ""} {
                set search [edge_follow $search [lindex $moved $leader]]
            }
            lappend searches $search
        }
    }
    return $searches
}

# The trimmed code's searches come first: towards the floor from the floor itself, which
# divides at most corners, and towards the ceiling in coarse steps from fso. Each neighbour
# follows the trimmed code's search in the same direction, stepping one grid point and then
# doubling from its guess.
proc band_searches {code neighbours fsos} {
    set coarse 8
    set fso [dict get $fsos $code]
    set searches [list [edge_search $code $fso -1 last $coarse 1] \
        [edge_search $code $fso 1 $coarse $coarse 1]]
    foreach c $neighbours {
        foreach direction {-1 1} leader {0 1} {
            lappend searches [edge_search $c [dict get $fsos $c] $direction 0 1 2 $leader]
        }
    }
    return $searches
}

# verdicts of DIV1 at each code and input frequency, one deck each, run at once; the lock of
# every run that divides is kept in edge_locks, the bad periods of every other in edge_misses
set edge_locks {}
set edge_misses {}
proc sweep_verdicts {points} {
    global input_vpp_diff edge_settle edge_locks edge_misses
    set decks {}
    set waves {}
    foreach point $points {
        lassign $point code fin
        lassign [sweep_deck $code $fin $input_vpp_diff $edge_settle] name body wave
        dict set decks $name $body
        lappend waves $wave
    }
    sim::run_parallel $decks
    set verdicts {}
    foreach point $points wave $waves {
        lassign [sweep_reading $wave [lindex $point 1] $edge_settle] ok lock judged
        dict set verdicts $point $ok
        if {$ok} {
            lappend edge_locks $lock
        } else {
            lappend edge_misses $judged
        }
    }
    return $verdicts
}

proc supply_currents {code} {
    global input_cm source_ohm
    set body [join [list [blocks::div1_text $code] \
        "vcm icm 0 $input_cm" \
        "rsp icm inp $source_ohm" \
        "rsn icm inn $source_ohm" \
        ".control" \
        "op" \
        "let idiv = -i(vccd)" \
        "let idac = -i(vccr)" \
        "print idiv idac" \
        ".endc"] \n]
    set log [sim::run currents $body]
    set div [sim::value $log idiv]
    set dac [sim::value $log idac]
    return [list $div $dac]
}

# make-target mode: fso and the load-gate voltage against code at every corner, and the input
# sensitivity at the trimmed code at tt, written as CSV for benches/plot_divider.py with a
# note of the run that made them
proc curves {folder} {
    global fref argv0 argv
    file mkdir $folder
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- cells spice benches layout] ne ""} {
        append commit " with local changes"
    }
    set handle [open [file join $folder run.txt] w]
    puts $handle "commit $commit"
    puts $handle "command tclsh $argv0 [join $argv]"
    puts $handle "netlist DIV1 extracted from layout/div2iq.tcl, load DAC from cells/loaddac.sch"
    close $handle

    set handle [open [file join $folder fso.csv] w]
    puts $handle "corner,code,vg_v,fso_ghz"
    foreach corner {tt slow fast} {
        set ::env(SIGNOFF_CORNER) $corner
        foreach code {0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63} {
            lassign [blocks::fso_point $code] fso vg
            puts $handle [format "%s,%d,%.4f,%.3f" $corner $code $vg [expr {$fso / 1e9}]]
            flush $handle
        }
    }
    close $handle

    set ::env(SIGNOFF_CORNER) tt
    set code [dict get [search::trim blocks::fso $fref] code]
    set handle [open [file join $folder sensitivity.csv] w]
    puts $handle "code,fin_ghz,vpp_min_v"
    for {set fin 4e9} {$fin <= 36.1e9} {set fin [expr {$fin + 4e9}]} {
        set high 1.2
        if {![divides_at $code $fin $high]} {
            continue
        }
        set low 0.02
        for {set i 0} {$i < 4} {incr i} {
            set trial [expr {sqrt($low * $high)}]
            if {[divides_at $code $fin $trial]} {
                set high $trial
            } else {
                set low $trial
            }
        }
        puts $handle [format "%d,%.1f,%.4f" $code [expr {$fin / 1e9}] $high]
        flush $handle
    }
    close $handle
}

if {[info exists divider_procedures_only]} return

if {[lindex $argv 0] eq "curves"} {
    if {[catch {curves [lindex $argv 1]} message]} {
        puts stderr "divider curves failed: $message"
        exit 1
    }
    sim::report divider_curves
    exit 0
}

# fso of each code measured in this run, so that the band edges reuse the trim's runs
set fsos {}
proc fso_kept {code} {
    global fsos
    if {![dict exists $fsos $code]} {
        dict set fsos $code [blocks::fso $code]
    }
    return [dict get $fsos $code]
}

# the fso of codes the trim did not measure, run at once
proc fso_all {codes} {
    global fsos
    set missing {}
    set decks {}
    foreach c $codes {
        if {![dict exists $fsos $c] && $c ni $missing} {
            lappend missing $c
            dict set decks fso_$c [blocks::fso_deck $c]
        }
    }
    sim::run_parallel $decks
    foreach c $missing {
        dict set fsos $c [lindex [blocks::fso_reading $c] 0]
    }
}

# end codes that a row judges at each sign-off corner; other corners run both
set end_codes [dict create tt {} slow {63} fast {0}]
set corner [sim::corner]
set ends [expr {[dict exists $end_codes $corner] ? [dict get $end_codes $corner] : {0 63}}]

if {[catch {
    set trim [search::trim fso_kept $fref]
    set code [dict get $trim code]
    puts "# trim steps (code count): [dict get $trim steps]"
    if {![dict get $trim ok]} {
        puts "# trim did not reach its tolerance"
    }
    set neighbours {}
    foreach c [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$c >= 0 && $c <= 63} {
            lappend neighbours $c
        }
    }
    fso_all [concat $neighbours $ends]
    set fso [dict get $fsos $code]
    set searches [edge_rounds [band_searches $code $neighbours $fsos] sweep_verdicts]
    set minima {}
    set maxima {}
    foreach c [concat $code $neighbours] {
        set edges {}
        set trials 0
        foreach search $searches {
            if {[dict get $search code] == $c} {
                dict set edges [dict get $search direction] [edge_of $search]
                incr trials [dict get $search trials]
            }
        }
        set low [dict get $edges -1]
        set high [dict get $edges 1]
        puts [format "# code %d: fso %.2f GHz, divides %.2f to %.2f GHz (%d trials)" $c \
            [expr {[dict get $fsos $c] / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}] $trials]
        lappend minima $low
        lappend maxima $high
    }
    set latest [measure::worst $edge_locks max]
    puts [format "# %d band-edge runs divided, the last locked at %.1f input cycles, judged after %d" \
        [llength $edge_locks] $latest $edge_settle]
    if {[llength $edge_misses]} {
        puts "# [llength $edge_misses] did not, each with at least [measure::worst $edge_misses min]\
            bad periods in the judged cycles"
    }
    lassign [supply_currents $code] div_current dac_current
} message]} {
    puts stderr "divider bench failed: $message"
    exit 1
}

puts "trim_code = $code"
puts "trim_ok = [dict get $trim ok]"
puts [format "fso_ghz = %.3f" [expr {$fso / 1e9}]]
foreach c $ends {
    puts [format "fso_code%d_ghz = %.3f" $c [expr {[dict get $fsos $c] / 1e9}]]
}
puts [format "fin_min_ghz = %.3f" [expr {[measure::worst $minima max] / 1e9}]]
puts [format "fin_max_ghz = %.3f" [expr {[measure::worst $maxima min] / 1e9}]]
puts [format "settle_margin_cycles = %.1f" [expr {$edge_settle - $latest}]]
if {[llength $edge_misses]} {
    puts "miss_periods_min = [measure::worst $edge_misses min]"
}
puts [format "current_ma = %.3f" [expr {$div_current * 1e3}]]
puts [format "dac_current_ma = %.3f" [expr {$dac_current * 1e3}]]
sim::report divider
