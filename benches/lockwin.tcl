#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib detect.tcl]

set fref 500e6
set period [expr {1.0 / $fref}]
set vcc [sim::vdd]
set vddl [sim::vddl]
set level [expr {$vddl / 2.0}]

# the pump's static phase offset is 30 to 41 ps, so the lock cycles sit at its top
set lock_offset 41e-12
set lock_cycles 8
set coarse_step 25e-12
set coarse_cycles 44
set fine_step 2.5e-12
set start 4e-9
set edge 30e-12

# ref and fb through 50 Ohm and a kit buffer each, as the reference buffer drives the PFD;
# fb is offset from ref by the phase of its cycle, a later fb being a positive phase
proc clocks {phases} {
    global vddl period start edge
    set half [expr {$period / 2.0 - $edge}]
    set points {0 0}
    set k 0
    foreach phase $phases {
        set rise [expr {$start + $k * $period + $phase}]
        foreach {time value} [list $rise 0 [expr {$rise + $edge}] $vddl \
                [expr {$rise + $edge + $half}] $vddl [expr {$rise + 2 * $edge + $half}] 0] {
            lappend points [format %.6e $time] $value
        }
        incr k
    }
    return [join [list \
        "vref refsrc 0 pulse(0 $vddl $start $edge $edge $half $period)" \
        "vfb fbsrc 0 pwl($points)" \
        "rref refsrc refin 50" \
        "rfb fbsrc fbin 50" \
        "xbufref ref refin vddl 0 sg13g2_buf_2" \
        "xbuffb fb fbin vddl 0 sg13g2_buf_2"] \n]
}

# lock cycles at the static offset, then the listed phases, one a cycle
proc phases {sign count steps} {
    global lock_offset
    set list [lrepeat $count [expr {$sign * $lock_offset}]]
    foreach phase $steps {
        lappend list [expr {$sign * $phase}]
    }
    return $list
}

# PFD with its level shifters as the pump's switches load them, and the detector on its own
# supply; clr is high until the first cycle and the PFD starts with both halves clear, since both
# can power up in no defined state. With no clear time given, the run stops once late is set, as
# the cycles after it tell nothing.
proc run_phase {name phase_list {clear_at {}}} {
    global vcc vddl period start edge
    set stop [expr {$start + ([llength $phase_list] + 1) * $period}]
    set wave [file join [sim::workdir] $name.txt]
    set clear [list 0 $vddl [expr {$start - 1e-9}] $vddl [expr {$start - 1e-9 + $edge}] 0]
    set halt "stop when v(late) > [expr {$vddl / 2.0}]"
    if {$clear_at ne ""} {
        lappend clear $clear_at 0 [expr {$clear_at + $edge}] $vddl \
            [expr {$clear_at + $period / 4}] $vddl [expr {$clear_at + $period / 4 + $edge}] 0
        set halt ""
    }
    set log [sim::run $name [join [list \
        "vvcc vcc 0 $vcc" \
        "vvddl vddl 0 $vddl" \
        "vwin vddlwin 0 $vddl" \
        [clocks $phase_list] \
        "xpfd vddl 0 ref fb up dn pfd" \
        "xlsup vddl vcc 0 up up_h up_hb lvlshift_fast" \
        "xlsdn vddl vcc 0 dn dn_h dn_hb lvlshift_fast" \
        "* each UP output drives three 10u switch gates and each DN output three 6u ones" \
        "cuph up_h 0 75f" "cupb up_hb 0 75f" "cdnh dn_h 0 45f" "cdnb dn_hb 0 45f" \
        "vclr clrsrc 0 pwl([join [lmap x $clear {format %.6e $x}]])" \
        "rclr clrsrc clrin 50" \
        "xbufclr clr clrin vddl 0 sg13g2_buf_1" \
        "xwin vddlwin 0 ref up dn clr late lockwin" \
        "xlogic lateb late vddl 0 sg13g2_inv_1" \
        ".ic v(xpfd.ub)=$vddl v(xpfd.db)=$vddl" \
        ".options method=trap" \
        ".control" \
        $halt \
        "tran 10p $stop 0 10p" \
        "meas tran iwin avg i(vwin) from=$start" \
        "print iwin" \
        "wrdata $wave v(up) v(dn) v(late)" \
        ".endc"] \n]]
    lassign [sim::wrdata $wave 3] times up dn late
    return [list [sim::value $log iwin] $times $up $dn $late]
}

# pulse widths of a run and the cycle whose pulse set late
proc scan {name phase_list} {
    global level start period
    lassign [run_phase $name $phase_list] iwin times up dn late
    set pulses [detect::pulses $times $up $dn $level]
    set cycles [expr {int(([lindex $times end] - $start) / $period)}]
    if {[llength $pulses] < $cycles} {
        error "$name: [llength $pulses] pulses in $cycles cycles"
    }
    set t_set [detect::first_rise $times $late $level [expr {$start - 0.5e-9}]]
    set widths [detect::widths $pulses]

    # late set by the first pulse, at the lock offset: the window lies below the in-lock pulse
    if {[lindex $pulses 0 1] < $t_set && ([llength $pulses] < 2 || [lindex $pulses 1 1] >= $t_set)} {
        return [list $widths 0 [expr {-1e6 * $iwin}]]
    }
    return [list $widths [detect::setting_pulse $pulses $t_set] [expr {-1e6 * $iwin}]]
}

# a coarse scan brackets the threshold and a fine one resolves it, each from lock cycles
foreach {side sign} {up 1 dn -1} {
    set steps {}
    for {set k 1} {$k <= $coarse_cycles} {incr k} {
        lappend steps [expr {$lock_offset + $k * $coarse_step}]
    }
    set phase_list [phases $sign $lock_cycles $steps]
    lassign [scan lockwin_${side}_coarse $phase_list] widths k current_coarse
    if {$k == 0} {
        # the first pulse's width bounds the window from above
        set late_in_lock($side) 1
        set lock_pulse($side) [lindex $widths 0]
        set window($side) [lindex $widths 0]
        set detect($side) 0.0
        set current($side) $current_coarse
    } else {
        set late_in_lock($side) [expr {$k < $lock_cycles}]
        set lock_pulse($side) [measure::worst [lrange $widths 1 $lock_cycles-1] max]

        set low [expr {abs([lindex $phase_list $k-1])}]
        set steps {}
        set high [expr {$low + $coarse_step + 2 * $fine_step}]
        for {set phase $low} {$phase <= $high + $fine_step / 2} {set phase [expr {$phase + $fine_step}]} {
            lappend steps $phase
        }
        set fine_lock 4
        set phase_list [phases $sign $fine_lock $steps]
        lassign [scan lockwin_${side}_fine $phase_list] widths k current_fine
        if {$k < $fine_lock} {
            set late_in_lock($side) 1
            set k $fine_lock
        }
        set window($side) [expr {([lindex $widths $k-1] + [lindex $widths $k]) / 2.0}]
        set detect($side) [expr {abs([lindex $phase_list $k-1] + [lindex $phase_list $k]) / 2.0}]
        set current($side) [expr {max($current_coarse, $current_fine)}]
    }

    puts [format "window_%s_ps = %.1f" $side [expr {$window($side) * 1e12}]]
    puts [format "detect_%s_ps = %.1f" $side [expr {$detect($side) * 1e12}]]
    puts [format "lock_pulse_%s_ps = %.1f" $side [expr {$lock_pulse($side) * 1e12}]]
}

# one long pulse among lock cycles must hold late until a clear, and the clear must drop it for
# the five lock cycles after that. late follows at the first or the second ref edge after the
# pulse began, since a sample taken near a ref edge reaches the flag only at the next one.
set long_phase 1e-9
set phase_list [concat [phases 1 5 {}] [list $long_phase] [phases 1 9 {}]]
set clear_at [expr {$start + 10.25 * $period}]
lassign [run_phase lockwin_clear $phase_list $clear_at] iwin times up dn late
lassign [detect::extremes $times $late [expr {$start + 7.6 * $period}] [expr {$start + 10 * $period}]] held
lassign [detect::extremes $times $late [expr {$start + 11 * $period}] [lindex $times end]] - cleared
puts [format "held = %d" [expr {$held > $level}]]
puts [format "cleared = %d" [expr {$cleared < $level}]]

set window_min [measure::worst [list $window(up) $window(dn)] min]
set lock_pulse_max [measure::worst [list $lock_pulse(up) $lock_pulse(dn)] max]
puts [format "window_ps = %.1f" [expr {$window_min * 1e12}]]
puts [format "lock_pulse_ps = %.1f" [expr {$lock_pulse_max * 1e12}]]
puts [format "margin_ps = %.1f" [expr {($window_min - $lock_pulse_max) * 1e12}]]
puts [format "detect_ps = %.1f" [expr {[measure::worst [list $detect(up) $detect(dn)] max] * 1e12}]]
puts [format "lock_late = %d" [expr {max($late_in_lock(up), $late_in_lock(dn))}]]
puts [format "iddl_ua = %.1f" [measure::worst [list $current(up) $current(dn)] max]]
sim::report lockwin
