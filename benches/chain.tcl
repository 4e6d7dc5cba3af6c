#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib blocks.tcl]

# DIV2's fastest input is 11 GHz, met while DIV1 free-runs during the trim
set fin_nominal 11e9
set fin_ceiling 35e9
# six halvings resolve 0.375 GHz, 3 % of the 11 GHz input, under the 10 % that the margin row holds
set halvings 6

# drive like DIV1's outputs: 200 mV a side around vcc - 0.3 V through 50 Ohm
set amplitude 0.2
set common_drop 0.3
set source_ohm 50

# the chain takes up to 2 ns to lock onto its input at slow
set settle 2.5e-9
set periods 4
set tolerance 0.005

proc duty_pct {times values level t0} {
    set rises {}
    foreach t [measure::crossings $times $values $level rise] {
        if {$t >= $t0} { lappend rises $t }
    }
    set falls [measure::crossings $times $values $level fall]
    if {[llength $rises] < 3} {
        error "duty_pct: [llength $rises] rising crossings after $t0, 3 needed"
    }
    set high 0.0
    set count 0
    foreach start [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        foreach t $falls {
            if {$t > $start && $t < $next} {
                set high [expr {$high + ($t - $start) / ($next - $start)}]
                incr count
                break
            }
        }
    }
    if {$count == 0} {
        error "duty_pct: no falling crossing between rising ones"
    }
    return [expr {100.0 * $high / $count}]
}

proc chain_body {fin periods} {
    global amplitude common_drop source_ohm settle
    set period [expr {1.0 / $fin}]
    set stop [expr {$settle + $periods * 16.0 * $period}]
    set wave [file join [sim::workdir] chain_out.txt]
    return [join [list \
        "vcc vcc 0 {vdd}" \
        "vccbias vccbias 0 {vdd}" \
        "vddl vddl 0 {vddl}" \
        "vddload vddload 0 {vddl}" \
        "ven en 0 {vdd}" \
        "xbias vccbias 0 en vbn vccbias vmid bias" \
        "" \
        "* I and Q of DIV1, a quarter period apart" \
        "vip srcip 0 dc {vdd-$common_drop} sin({vdd-$common_drop} $amplitude $fin 0 0 0)" \
        "vin srcin 0 dc {vdd-$common_drop} sin({vdd-$common_drop} $amplitude $fin 0 0 180)" \
        "vqp srcqp 0 dc {vdd-$common_drop} sin({vdd-$common_drop} $amplitude $fin 0 0 90)" \
        "vqn srcqn 0 dc {vdd-$common_drop} sin({vdd-$common_drop} $amplitude $fin 0 0 270)" \
        "rip srcip ip $source_ohm" \
        "rin srcin in $source_ohm" \
        "rqp srcqp qp $source_ohm" \
        "rqn srcqn qn $source_ohm" \
        "" \
        "xdiv2 vcc 0 ip in vbn d2p d2n cmldiv2" \
        "xdiv3 vcc 0 d2p d2n vbn d3p d3n cmldiv2_low" \
        "xdiv4 vcc 0 d3p d3n vbn d4p d4n cmldiv2_low" \
        "xdummy vcc 0 qp qn vbn dummyp dummyn cmldiv2" \
        "xc2c vcc vddl 0 d4p d4n clk c2c" \
        "xtspc vddl 0 clk fb tspc2" \
        "" \
        "* next stages: the first fb/4 stage and the PFD's fb input (5 fF stand-in)" \
        "xcount vddload 0 fb cnt tspc2" \
        "cpfd fb 0 5f" \
        "" \
        ".options method=trap" \
        ".tran [expr {$period / 50}] $stop" \
        ".control" \
        "run" \
        "meas tran icc avg i(vcc) from=$settle to=$stop" \
        "meas tran iddl avg i(vddl) from=$settle to=$stop" \
        "meas tran vbn_v avg v(vbn) from=$settle to=$stop" \
        "print icc iddl vbn_v" \
        "wrdata $wave v(fb)" \
        ".endc"] \n]
}

# one transient at fin: ratio of fb to fin/16, duty of fb and supply currents
proc run_chain {name fin periods} {
    global settle
    set log [sim::run $name [chain_body $fin $periods]]
    lassign [sim::wrdata [file join [sim::workdir] chain_out.txt]] times values
    set result [dict create \
        icc [expr {-1000.0 * [sim::value $log icc]}] \
        iddl [expr {-1000.0 * [sim::value $log iddl]}] \
        vbn [sim::value $log vbn_v] \
        ratio 0.0]

    # fb periods alternate by a few ps with the state of the next stage, so the
    # waveform is cut to an even number of periods after settling
    set level [expr {[sim::vddl] / 2.0}]
    set skip 0
    set kept {}
    foreach t [measure::crossings $times $values $level rise] {
        if {$t < $settle} {
            incr skip
        } else {
            lappend kept $t
        }
    }
    if {[llength $kept] < 3} {
        dict set result failure "[llength $kept] rising edges of fb after $settle s"
        return $result
    }
    if {[llength $kept] % 2 == 0} {
        set last [lindex $kept end]
        set cut [lsearch -bisect -real $times $last]
        set times [lrange $times 0 $cut]
        set values [lrange $values 0 $cut]
    }

    set fout [measure::frequency $times $values $level $skip]
    dict set result ratio [expr {$fout * 16.0 / $fin}]
    dict set result duty [duty_pct $times $values $level $settle]
    return $result
}

proc divides {result} {
    global tolerance
    expr {abs([dict get $result ratio] - 1.0) <= $tolerance}
}

set nominal [run_chain chain_nominal $fin_nominal $periods]
if {[dict exists $nominal failure]} {
    error "no divided output at [expr {$fin_nominal / 1e9}] GHz: [dict get $nominal failure]"
}
puts [format "fout_ratio = %.5f" [dict get $nominal ratio]]
puts [format "duty_pct = %.2f" [dict get $nominal duty]]
puts [format "icc_ma = %.3f" [dict get $nominal icc]]
puts [format "iddl_ma = %.3f" [dict get $nominal iddl]]
puts [format "vbn_v = %.4f" [dict get $nominal vbn]]

# bisection above the nominal input; the ceiling itself is not run, so a chain that
# divides at every step reports the last step, a lower bound
set fin_max 0.0
if {[divides $nominal]} {
    set low $fin_nominal
    set high $fin_ceiling
    for {set step 1} {$step <= $halvings} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[divides [run_chain chain_step$step $middle $periods]]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fin_max $low
}
puts [format "fin_max_ghz = %.2f" [expr {$fin_max / 1e9}]]

# the trim drives DIV2 at half of DIV1's fso, highest at code 63
set div1_top [expr {[blocks::fso 63] / 2.0}]
if {$div1_top <= 0} {
    error "DIV1 does not free-run at code 63"
}
puts [format "div1_top_ghz = %.2f" [expr {$div1_top / 1e9}]]
puts [format "top_margin = %.3f" [expr {$fin_max / $div1_top}]]

sim::report chain
