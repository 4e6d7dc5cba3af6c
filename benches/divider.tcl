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

# Division holds when every output period after settling is within 3 % of 2/fin and every
# cycle swings at least swing_min_v differentially; a beat or a missed edge fails both.
proc divides_ok {times values fin} {
    global swing_min_v
    set edges [measure::crossings $times $values 0.0 rise]
    if {[llength $edges] < 4} {
        return 0
    }
    set period [expr {2.0 / $fin}]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {abs(($b - $a) - $period) > 0.03 * $period} {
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

# DIV1 driven by a differential sine of vpp through source_ohm a side: the deck's name, its body
# and the file its output is written to
proc sweep_deck {code fin vpp} {
    global input_cm source_ohm
    set amplitude [expr {$vpp / 4.0}]
    set cycles 40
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

# whether the run's output divides by two after 24 input cycles of settling
proc sweep_divides {wave fin} {
    set settle 24
    lassign [sim::wrdata $wave 1] times values
    lassign [blocks::after_time $times $values [expr {$settle / $fin}]] times values
    return [divides_ok $times $values $fin]
}

proc divides_at {code fin {vpp ""}} {
    global input_vpp_diff
    if {$vpp eq ""} {
        set vpp $input_vpp_diff
    }
    lassign [sweep_deck $code $fin $vpp] name body wave
    sim::run $name $body
    return [sweep_divides $wave $fin]
}

# A band-edge search starts at the code's fso, which must divide, takes coarse 4 GHz steps away
# from it, then three halvings (0.5 GHz); it stops at search_floor and search_ceiling, which are
# then reported as the edge. edge_trial gives a search's next input frequency, or "" once it has
# ended; edge_step moves it on by that trial's verdict.
set search_floor 6e9
set search_ceiling 40e9

proc edge_trial {search} {
    global search_floor search_ceiling
    set coarse 4e9
    dict with search {
        switch $stage {
            check {
                return $fso
            }
            coarse {
                set trial [expr {$pass + $direction * $coarse}]
                set trial [expr {min(max($trial, $search_floor), $search_ceiling)}]
                return [expr {$trial == $pass ? "" : $trial}]
            }
            halve {
                return [expr {$halvings < 3 ? ($pass + $fail) / 2.0 : ""}]
            }
        }
    }
}

proc edge_step {search trial ok} {
    dict with search {
        switch $stage {
            check {
                if {!$ok} {
                    error "DIV1 at code $code does not divide at its own fso [format %.2f [expr {$fso / 1e9}]] GHz"
                }
                set stage coarse
            }
            coarse {
                if {$ok} {
                    set pass $trial
                } else {
                    set fail $trial
                    set stage halve
                }
            }
            halve {
                if {$ok} {
                    set pass $trial
                } else {
                    set fail $trial
                }
                incr halvings
            }
        }
    }
    return $search
}

# The searches of every code and direction run side by side: each round runs the next trial of
# every search still open at once (one deck for searches that share a trial) and returns each
# search's edge, in the order given. A code and direction a pair in pairs, fso a code in fsos.
proc band_edges {pairs fsos} {
    global input_vpp_diff
    set searches {}
    foreach {code direction} $pairs {
        set fso [dict get $fsos $code]
        lappend searches [dict create code $code fso $fso direction $direction stage check \
            pass $fso fail "" halvings 0]
    }
    while 1 {
        set decks {}
        set trials {}
        set waves {}
        foreach search $searches {
            set trial [edge_trial $search]
            set wave ""
            if {$trial ne ""} {
                lassign [sweep_deck [dict get $search code] $trial $input_vpp_diff] name body wave
                dict set decks $name $body
            }
            lappend trials $trial
            lappend waves $wave
        }
        if {![dict size $decks]} {
            break
        }
        sim::run_parallel $decks
        set moved {}
        foreach search $searches trial $trials wave $waves {
            if {$trial ne ""} {
                set search [edge_step $search $trial [sweep_divides $wave $trial]]
            }
            lappend moved $search
        }
        set searches $moved
    }
    set edges {}
    foreach search $searches {
        lappend edges [dict get $search pass]
    }
    return $edges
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

if {[catch {
    set trim [search::trim fso_kept $fref]
    set code [dict get $trim code]
    puts "# trim steps (code count): [dict get $trim steps]"
    if {![dict get $trim ok]} {
        puts "# trim did not reach its tolerance"
    }
    set neighbours {}
    foreach c [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$c >= 0 && $c <= 63} {
            lappend neighbours $c
        }
    }
    fso_all [concat $neighbours 0 63]
    set fso [dict get $fsos $code]
    set pairs {}
    foreach c $neighbours {
        lappend pairs $c -1 $c 1
    }
    set edges [band_edges $pairs $fsos]
    set minima {}
    set maxima {}
    foreach {c direction} $pairs edge $edges {
        if {$direction < 0} {
            set low $edge
            continue
        }
        set f [dict get $fsos $c]
        puts [format "# code %d: fso %.2f GHz, divides %.2f to %.2f GHz" $c [expr {$f / 1e9}] \
            [expr {$low / 1e9}] [expr {$edge / 1e9}]]
        lappend minima $low
        lappend maxima $edge
    }
    set fso_bottom [dict get $fsos 0]
    set fso_top [dict get $fsos 63]
    lassign [supply_currents $code] div_current dac_current
} message]} {
    puts stderr "divider bench failed: $message"
    exit 1
}

puts "trim_code = $code"
puts "trim_ok = [dict get $trim ok]"
puts [format "fso_ghz = %.3f" [expr {$fso / 1e9}]]
puts [format "fso_code0_ghz = %.3f" [expr {$fso_bottom / 1e9}]]
puts [format "fso_code63_ghz = %.3f" [expr {$fso_top / 1e9}]]
puts [format "fin_min_ghz = %.3f" [expr {[measure::worst $minima max] / 1e9}]]
puts [format "fin_max_ghz = %.3f" [expr {[measure::worst $maxima min] / 1e9}]]
puts [format "current_ma = %.3f" [expr {$div_current * 1e3}]]
puts [format "dac_current_ma = %.3f" [expr {$dac_current * 1e3}]]
sim::report divider
