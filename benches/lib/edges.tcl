# subcircuits of the netlist and of the kit's standard cells, each as its ports and its elements,
# for the inner nodes that the noise decks hold. ngspice keeps a subcircuit's first definition,
# and so does this.
proc read_subcircuits {texts} {
    set found {}
    foreach text $texts {
        regsub -all {\n\+} [string tolower $text] { } text
        set name ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [lindex $words 0]
            if {$first eq "" || [string index $first 0] eq "*"} continue
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {expr {[string first = $word] < 0 ? $word : [break]}}]
                set elements {}
                continue
            }
            if {$name eq ""} continue
            if {$first eq ".ends"} {
                if {![dict exists $found $name]} {
                    dict set found $name [list $ports $elements]
                }
                set name ""
                continue
            }
            set model ""
            switch -- [string index $first 0] {
                x {
                    set pins [lmap word [lrange $words 1 end] {expr {[string first = $word] < 0 ? $word : [break]}}]
                    set model [lindex $pins end]
                    set pins [lrange $pins 0 end-1]
                }
                r - c - l - d - v - i { set pins [lrange $words 1 2] }
                m { set pins [lrange $words 1 4] }
                . { continue }
                default { error "subcircuit $name: element $first is of a kind the node reader does not know" }
            }
            lappend elements [list $first $pins $model]
        }
    }
    return $found
}

# nodes inside a cell, by their names below its instance (xlatch.net3 for a node of instance
# xlatch), the kit's devices taken as leaves
proc inner_nodes {cell} {
    global subcircuits
    lassign [dict get $subcircuits $cell] ports elements
    set nodes {}
    foreach element $elements {
        lassign $element instance pins model
        foreach pin $pins {
            if {$pin ni $ports && $pin ne "0" && $pin ni $nodes} {
                lappend nodes $pin
            }
        }
        if {[dict exists $subcircuits $model]} {
            foreach node [inner_nodes $model] {
                lappend nodes $instance.$node
            }
        }
    }
    return $nodes
}

# every inner node of an instance held at a value through a 1 MH choke, which pins its operating
# point and leaves it free at the noise frequency
proc choke_holds {instance nodes values prefix} {
    set lines {}
    set k 0
    foreach node $nodes value $values {
        lappend lines [format "v%s%d %s%d 0 %.6f" $prefix $k $prefix $k $value] \
            "l$prefix$k $prefix$k $instance.$node 1e6"
        incr k
    }
    return $lines
}

# edge of one stage: crossing time, slope, swing and every port's value at the crossing
proc stage_edge {wave stage when direction constants} {
    lassign $stage name group cell ports outputs instance
    set times [dict get $wave time]
    if {[llength $outputs] == 2} {
        set values [lmap p [dict get $wave [lindex $outputs 0]] q [dict get $wave [lindex $outputs 1]] {expr {$p - $q}}]
        set cross 0.0
    } else {
        set values [dict get $wave [lindex $outputs 0]]
        set cross [expr {([measure::worst $values max] + [measure::worst $values min]) / 2.0}]
    }
    set found ""
    foreach t [measure::crossings $times $values $cross $direction] {
        if {$t >= $when} { set found $t; break }
    }
    if {$found eq ""} {
        error "stage $name: no $direction crossing after $when"
    }
    set levels {}
    foreach port $ports {
        if {[dict exists $constants $port]} {
            lappend levels [dict get $constants $port]
        } else {
            lappend levels [timing::value_at $times [dict get $wave $port] $found]
        }
    }
    set inner [inner_nodes $cell]
    set inner_levels [lmap node $inner {timing::value_at $times [dict get $wave $instance.$node] $found}]
    if {[llength $outputs] == 2} {
        set drive [expr {[timing::value_at $times [dict get $wave i_[lindex $outputs 0]] $found]
            - [timing::value_at $times [dict get $wave i_[lindex $outputs 1]] $found]}]
    } else {
        set drive [timing::value_at $times [dict get $wave i_[lindex $outputs 0]] $found]
    }
    return [dict create name $name group $group cell $cell ports $ports outputs $outputs levels $levels \
        inner $inner inner_levels $inner_levels time $found slope [timing::slope_at $times $values $found] drive $drive \
        swing [expr {[measure::worst $values max] - [measure::worst $values min]}] held {} direction $direction]
}

# inner switching stages of the multi-stage cells, each a list of output port, direction and the
# inner nodes that switch on the way to that edge, in path order (a pair for a differential node).
# a cell listed with no stages is read at its output alone; a cell with inner nodes must be listed.
# the PFD's reset and stretch path (rst, ramp, stretch, holdb) is shared by the ends of UP and DN
# and moves both alike, so it moves no net charge and is left out of the ends.
set inner_stages {
    pfd {
        {up rise {ub}}
        {dn rise {db}}
        {up fall {}}
        {dn fall {}}
    }
    lvlshift_fast {
        {out rise {xa s sd}}
        {out fall {inb xb xa s sd}}
    }
    c2c {
        {out rise {{gatep gaten} ampout inverted}}
        {out fall {{gatep gaten} ampout inverted}}
    }
    tspc2 {
        {out rise {q}}
        {out fall {second q}}
    }
    cmldiv2 {}
    cmldiv2_low {}
    div2iq {}
    iqbuf {}
}

# inner stage nodes of a cell's edge at the output port that the net of the stage entry connects to
proc stage_nodes {cell ports output direction} {
    global inner_stages subcircuits
    if {![dict exists $inner_stages $cell]} {
        if {[llength [inner_nodes $cell]]} {
            error "cell $cell has inner nodes but no entry in the inner stage list"
        }
        return {}
    }
    set plan [dict get $inner_stages $cell]
    if {![llength $plan]} {
        return {}
    }
    set port [lindex [lindex [dict get $subcircuits $cell] 0] [lsearch -exact $ports $output]]
    foreach entry $plan {
        lassign $entry name way nodes
        if {$name eq $port && $way eq $direction} {
            return $nodes
        }
    }
    error "cell $cell has no inner stage list for the $direction edge of $port"
}

proc node_values {wave instance node} {
    if {[llength $node] == 2} {
        return [lmap p [dict get $wave $instance.[lindex $node 0]] q [dict get $wave $instance.[lindex $node 1]] {expr {$p - $q}}]
    }
    return [dict get $wave $instance.$node]
}

# one edge of a cell and the inner stages that lead to it, each at its own crossing: found back
# from the output, every stage at the last crossing of its node within half a nanosecond before
# the next stage's. an inner stage drives only its own node's capacitance, which its deck reads.
# kind is start or end (the end of a pump pulse).
proc cell_edges {wave stage when direction constants {kind start}} {
    lassign $stage name group cell ports outputs instance
    set output [stage_edge $wave $stage $when $direction $constants]
    set nodes [stage_nodes $cell $ports [lindex $outputs 0] $direction]
    set path [concat {*}$nodes]
    dict set output kind $kind
    dict set output stage output
    dict set output deck $name
    dict set output path $path
    set result [list $output]
    set times [dict get $wave time]
    set next [dict get $output time]
    foreach node [lreverse $nodes] {
        set values [node_values $wave $instance $node]
        set first [lsearch -real -bisect $times [expr {$next - 2e-9}]]
        set last [lsearch -real -bisect $times [expr {$next + 0.2e-9}]]
        set window [lrange $values [expr {max($first, 0)}] $last]
        set high [measure::worst $window max]
        set low [measure::worst $window min]
        set level [expr {[llength $node] == 2 ? 0.0 : ($high + $low) / 2.0}]
        if {[catch {timing::crossing_before $times $values $level $next} found] || $next - $found > 0.5e-9} {
            error "stage $name: node [join $node /] of $instance does not cross within 0.5 ns before the next stage"
        }
        set levels {}
        foreach port $ports {
            if {[dict exists $constants $port]} {
                lappend levels [dict get $constants $port]
            } else {
                lappend levels [timing::value_at $times [dict get $wave $port] $found]
            }
        }
        set inner [inner_nodes $cell]
        set inner_levels [lmap n $inner {timing::value_at $times [dict get $wave $instance.$n] $found}]
        set slope [timing::slope_at $times $values $found]
        lappend result [dict create name $name.[join $node _] group $group cell $cell ports $ports outputs $outputs \
            levels $levels inner $inner inner_levels $inner_levels time $found slope $slope drive 0.0 \
            swing [expr {$high - $low}] held $node direction [expr {$slope > 0 ? "rise" : "fall"}] \
            kind $kind stage [join $node _] deck $name path $path]
        set next $found
    }
    return $result
}

# edge noise of every stage: its ports held by sources and its inner nodes by chokes at their
# values at the crossing, the noise current into the switching node (the output, or the inner
# node held by a source) read at 1 GHz. left to its own operating point, a CML latch that holds
# its state sits balanced there. the other stage nodes of the same edge are held by sources, so
# that each stage's devices are counted at their own node only.
proc stage_lines {edge k} {
    set lines {}
    set nets {}
    set outputs [dict get $edge outputs]
    set held [dict get $edge held]
    foreach port [dict get $edge ports] value [dict get $edge levels] {
        if {$port in {0 vcc vddl}} {
            lappend nets $port
            continue
        }
        lappend nets s${k}_$port
        set ac [expr {$held eq "" && $port eq [lindex $outputs 0] ? " ac 1" : ""}]
        lappend lines [format "vh%d_%s s%d_%s 0 %.6f%s" $k $port $k $port $value $ac]
    }
    lappend lines "xstage$k [join $nets] [dict get $edge cell]"
    set sources [expr {$held eq "" ? [lmap port $outputs {string cat vh$k _ $port}] : {}}]
    set fixed [lmap node [dict get $edge path] {expr {$node in $held ? [continue] : $node}}]
    set free {}
    set free_levels {}
    set j 0
    foreach node [dict get $edge inner] level [dict get $edge inner_levels] {
        set place [lsearch -exact $held $node]
        if {$place >= 0} {
            lappend lines [format "vn%d_%d xstage%d.%s 0 %.6f%s" $k $place $k $node $level [expr {$place == 0 ? " ac 1" : ""}]]
            lappend sources vn${k}_$place
        } elseif {$node in $fixed} {
            lappend lines [format "vf%d_%d xstage%d.%s 0 %.6f" $k $j $k $node $level]
            incr j
        } else {
            lappend free $node
            lappend free_levels $level
        }
    }
    if {$held ne ""} {
        set sources [lsort $sources]
    }
    if {[llength $sources] != [llength [expr {$held eq "" ? $outputs : $held}]] || $j != [llength $fixed]} {
        error "stage [dict get $edge name]: a stage node is not an inner node of [dict get $edge cell]"
    }
    lappend lines {*}[choke_holds xstage$k $free $free_levels keep${k}_]
    if {[llength $sources] == 2} {
        lappend lines "hsense$k sense$k 0 poly(2) [join $sources] 0 1 -1"
    } else {
        lappend lines "hsense$k sense$k 0 [lindex $sources 0] 1"
    }
    return [list $lines [lindex $sources 0]]
}

# one deck for the stages of each cell edge, the stages as copies of the cell side by side. the
# figures go to a file of the deck's own, since the notes of a later analysis can split a line of
# its log.
proc edge_decks {edges} {
    set groups {}
    foreach edge $edges {
        dict lappend groups [dict get $edge deck] $edge
    }
    set decks {}
    dict for {group members} $groups {
        set lines [list "vvcc vcc 0 [sim::vdd]" "vvddl vddl 0 [sim::vddl]"]
        set measures {"op" "ac lin 1 1e9 1e9"}
        set noises {}
        set values [file join [sim::workdir] edge_${group}_values.txt]
        file delete $values
        set k 0
        foreach edge $members {
            lassign [stage_lines $edge $k] stage source
            lappend lines {*}$stage
            lappend measures "let self_capacitance_$k = abs(imag(i($source))) / (2 * pi * 1e9)" \
                "print self_capacitance_$k >> $values" "let conductance_$k = -real(i($source))" "print conductance_$k >> $values"
            lappend noises "noise v(sense$k) $source lin 1 1e9 1e9" "let edge_noise_$k = onoise_spectrum" \
                "print edge_noise_$k >> $values"
            incr k
        }
        dict set decks edge_$group [join [list {*}$lines ".options rshunt=1e9" ".control" {*}$measures {*}$noises ".endc"] \n]
    }
    return $decks
}

# every edge with its noise current density, own capacitance and conductance from its deck's file
proc edge_readings {edges logs} {
    set counts {}
    set result {}
    foreach edge $edges {
        set deck [dict get $edge deck]
        set k [expr {[dict exists $counts $deck] ? [dict get $counts $deck] : 0}]
        dict set counts $deck [expr {$k + 1}]
        if {![dict exists $logs edge_$deck]} {
            error "edge $deck: its deck did not run"
        }
        set handle [open [file join [sim::workdir] edge_${deck}_values.txt]]
        set printed [read $handle]
        close $handle
        dict set edge density [sim::value $printed edge_noise_$k]
        dict set edge self_capacitance [sim::value $printed self_capacitance_$k]
        dict set edge conductance [sim::value $printed conductance_$k]
        lappend result $edge
    }
    return $result
}

# jitter of one edge by the model's edge formula, for the bench's own lines: the noise gathered
# over the edge, leaking through the stage's own conductance
proc edge_sigma {edge} {
    set slope [expr {abs([dict get $edge slope])}]
    set current [expr {abs([dict get $edge drive]) + [dict get $edge self_capacitance] * $slope}]
    set duration [expr {[dict get $edge swing] / $slope}]
    set leak [expr {2.0 * $duration * [dict get $edge conductance] * $slope / $current}]
    if {$leak != 0.0} {
        set duration [expr {$duration * (1.0 - exp(-$leak)) / $leak}]
    }
    return [expr {[dict get $edge density] * sqrt($duration / 2.0) / $current}]
}
