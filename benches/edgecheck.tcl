set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib timing.tcl]
source [file join $here lib loopgain.tcl]
source [file join $here lib edges.tcl]

set dir [sim::workdir]
set vddl [sim::vddl]
set level [expr {$vddl / 2.0}]
set period 1e-9
set cycles [sim::env_or EDGE_CHECK_CYCLES 420]
set seed [sim::env_or EDGE_CHECK_SEED 7]
set hold 1e-12

set handle [open [lindex [sim::stdcells] 1]]
set subcircuits [read_subcircuits [list [loopgain::netlist_text] [read $handle]]]
close $handle

# the converter and the feedback TSPC stage as the chain has them, DIV4's output at 1 GHz through
# its load resistance at the levels of the model bench's chain run at tt (2.98 to 3.31 V)
set middle 3.145
set swing 0.167
set cells {c2c {c2c chain c2c {vcc vddl 0 d4p d4n c1g} {c1g} xc2c} tspc {tspc chain tspc2 {vddl 0 c1g fb} {fb} xfbdiv}}
set inner [concat [lmap node [inner_nodes c2c] {string cat xc2c. $node}] [lmap node [inner_nodes tspc2] {string cat xfbdiv. $node}]]
proc circuit {noise} {
    global vddl middle swing
    return [join [list \
        "vvcc vcc 0 [sim::vdd]" "vvddl vddl 0 $vddl" \
        [format "bd4p d4sp 0 v=%.4f+%.4f*tanh(4*sin(2*pi*1e9*time))" $middle $swing] \
        [format "bd4n d4sn 0 v=%.4f-%.4f*tanh(4*sin(2*pi*1e9*time))" $middle $swing] \
        "rd4p d4sp d4p 610" "rd4n d4sn d4n 610" \
        "xc2c vcc vddl 0 d4p d4n c1g_drive c2c" \
        "vs_c1g c1g_drive c1g 0" \
        "xfbdiv vddl 0 c1g fb_drive tspc2" \
        "vs_fb fb_drive fb 0" \
        "xcntdiv1 vddl 0 fb fb2 tspc2" \
        "xpfdload vddl 0 0 fb upload dnload pfd" \
        {*}$noise \
        ".ic v(xfbdiv.q)=$vddl" \
        ".nodeset v(fb)=0 v(c1g)=0"] \n]
}

# each cell's stages from a quiet run, and their noise as the model bench reads it
sim::run quiet [join [list [circuit {}] ".options method=trap" ".control" \
    "tran 1p 12n 0 1p" \
    "wrdata $dir/quiet.txt v(d4p) v(d4n) v(c1g) v(fb) vs_c1g#branch vs_fb#branch" \
    "wrdata $dir/quiet_inner.txt [lmap node $inner {string cat v( $node )}]" \
    ".endc"] \n]
set wave [dict merge [loopgain::waves $dir/quiet.txt {d4p d4n c1g fb i_c1g i_fb}] [loopgain::waves $dir/quiet_inner.txt $inner]]
set constants [dict create vcc [sim::vdd] vddl $vddl 0 0.0]
set tspc [cell_edges $wave [dict get $cells tspc] 8e-9 rise $constants]
set c2c [cell_edges $wave [dict get $cells c2c] [expr {[dict get [lindex $tspc 0] time] - 0.6e-9}] rise $constants]
set stages [edge_readings [concat $c2c $tspc] [sim::run_parallel [edge_decks [concat $c2c $tspc]]]]

# one held Gaussian current a picosecond into each stage's node (the true side of a pair), sized
# from its .noise: 2 sigma^2 hold is the one-sided density below 1 / (2 hold)
set totals {c2c 0.0 tspc 0.0}
set noise {}
set k 0
foreach stage $stages {
    set sigma [edge_sigma $stage]
    dict set totals [dict get $stage deck] [expr {[dict get $totals [dict get $stage deck]] + $sigma * $sigma}]
    set instance [lindex [dict get $cells [dict get $stage deck]] 5]
    set node [expr {[dict get $stage held] eq "" ? [lindex [dict get $stage outputs] 0] : "$instance.[lindex [dict get $stage held] 0]"}]
    set current [expr {[dict get $stage density] / sqrt(2.0 * $hold)}]
    lappend noise [format "inoise%d 0 %s dc 0 trrandom(2 %g 0 %.6e 0)" $k $node $hold $current]
    puts [format "# stage %s: %.3g A/rtHz, %.3g F own, %.3g S, %.3g A into the load, %.4g V at %.4g V/s, %.2f fs by the edge formula" \
        [dict get $stage name] [dict get $stage density] [dict get $stage self_capacitance] \
        [dict get $stage conductance] [dict get $stage drive] \
        [dict get $stage swing] [dict get $stage slope] [expr {$sigma * 1e15}]]
    incr k
}
set predicted_c1g [expr {sqrt([dict get $totals c2c])}]
set predicted_fb [expr {sqrt([dict get $totals c2c] + [dict get $totals tspc])}]

# the noisy run and the same run with the sources at zero, whose breakpoints are the same
set stop [expr {0.5e-9 + $cycles * $period}]
proc transient {name noise} {
    global dir stop seed
    return [join [list [circuit $noise] ".options method=trap seed=$seed" ".control" \
        "save v(c1g) v(fb)" "tran 1p $stop 0 1p" "wrdata $dir/$name.txt v(c1g) v(fb)" ".endc"] \n]
}
set zero [lmap line $noise {regsub {trrandom\(2 (\S+) 0 \S+ 0\)} $line {trrandom(2 \1 0 0 0)}}]
sim::run_parallel [dict create noisy [transient noisy $noise] zero [transient zero $zero]]

# rising edges after 20 ns against their own phase class: the converter's input and the two TSPC
# stages repeat every 4 ns, and the loads pull alternate edges apart by a few picoseconds
proc spread {name column step} {
    global dir level
    set columns [sim::wrdata $dir/$name.txt 2]
    set edges [lmap t [measure::crossings [lindex $columns 0] [lindex $columns $column] $level rise] {expr {$t > 20e-9 ? $t : [continue]}}]
    set count [llength $edges]
    set first [lindex $edges 0]
    set classes [expr {round(4e-9 / $step)}]
    set residuals {}
    foreach t $edges {
        set k [expr {round(($t - $first) / $step)}]
        dict lappend residuals [expr {$k % $classes}] [expr {$t - $first - $k * $step}]
    }
    set sum 0.0
    dict for {class values} $residuals {
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        foreach r $values {
            set sum [expr {$sum + ($r - $mean) ** 2}]
        }
    }
    return [list $count [expr {sqrt($sum / ($count - $classes))}]]
}

foreach {node column step predicted} [list c1g 1 $period $predicted_c1g fb 2 [expr {2 * $period}] $predicted_fb] {
    lassign [spread noisy $column $step] count measured
    lassign [spread zero $column $step] - floor
    if {$count < 150} {
        error "edge check: $count edges of $node, 150 needed"
    }
    puts "edge_check_${node}_edges = $count"
    puts [format "edge_check_%s_model_fs = %.2f" $node [expr {$predicted * 1e15}]]
    puts [format "edge_check_%s_transient_fs = %.2f" $node [expr {$measured * 1e15}]]
    puts [format "edge_check_%s_floor_fs = %.2f" $node [expr {$floor * 1e15}]]
    puts [format "edge_check_%s_ratio = %.3f" $node [expr {$measured / $predicted}]]
    puts [format "# %s: 95 %% interval of the transient's sigma over %d edges, %.2f to %.2f fs" $node $count \
        [expr {$measured / (1 + 1.96 / sqrt(2.0 * $count)) * 1e15}] [expr {$measured / (1 - 1.96 / sqrt(2.0 * $count)) * 1e15}]]
}
sim::report edgecheck
