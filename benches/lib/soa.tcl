# Devices are held to the ratings of the kit's process specification (SG13G2 Process Specification,
# Rev. 1.2), not to the vce_max and vgs_max on the model cards, which are the simulator's generic
# warnings. Voltages come from the converged solution and the devices' nodes from ngspice's
# expanded listing, because the models' own limit messages also fire on Newton iterates.
namespace eval soa {
    # kind -> rating -> {volts, least drawn length it holds for (m), where the specification gives it}
    variable ratings {
        sg13_hv_nmos {
            oxide {3.3 0.6e-6 "2.4 HV-NMOS: VGS at most 3.3 V for L of at least 0.6 um"}
            drain {5.3 0.45e-6 "2.4 HV-NMOS: BVDSSNHV045, 5.3 V least, W/L 10/0.45 um"}
            junction {12 0 "2.4 HV-NMOS: BVNPWhv, 12 V"}
        }
        sg13_hv_pmos {
            oxide {3.3 0.5e-6 "2.5 HV-PMOS: VGS at most 3.3 V for L of at least 0.5 um"}
            drain {5.3 0.4e-6 "2.5 HV-PMOS: BVDSSPHV04, -5.3 V least, W/L 10/0.4 um"}
            junction {12 0 "2.5 HV-PMOS: BVPNWhv, -12 V"}
        }
        sg13_lv_nmos {
            oxide {1.65 0 "2.1 NMOS: VGS at most 1.65 V at 125 C"}
            drain {2.0 0.13e-6 "2.1 NMOS: BVDSSN013, 2.0 V least, W/L 10/0.13 um"}
            junction {12 0 "2.1 NMOS: BVNPW, 12 V"}
        }
        sg13_lv_pmos {
            oxide {1.65 0 "2.2 PMOS: VGS at most 1.65 V at 125 C"}
            drain {2.2 0.13e-6 "2.2 PMOS: BVDSSP013, -2.2 V least, W/L 10/0.13 um"}
            junction {12 0 "2.2 PMOS: BVPNW, -12 V"}
        }
        npn13g2 {
            bvceo {1.4 0 "3.1 npn13g2: NPN13G2_BVCEO, 1.4 V least"}
            bvcbo {3.8 0 "3.1 npn13g2: NPN13G2_BVCBO, 3.8 V least"}
            bvebo {1.0 0 "3.1 npn13g2: NPN13G2_BVEBO, 1.0 V least"}
        }
        npn13g2l {
            bvceo {1.4 0 "3.2 npn13g2l: NPN13G2L_BVCEO, 1.4 V least"}
            bvcbo {3.8 0 "3.2 npn13g2l: NPN13G2L_BVCBO, 3.8 V least"}
            bvebo {1.0 0 "3.2 npn13g2l: NPN13G2L_BVEBO, 1.0 V least"}
        }
        npn13g2v {
            bvceo {2.2 0 "3.3 npn13g2v: NPN13G2V_BVCEO, 2.2 V least"}
            bvcbo {7.0 0 "3.3 npn13g2v: NPN13G2V_BVCBO, 7 V least"}
            bvebo {1.0 0 "3.3 npn13g2v: NPN13G2V_BVEBO, 1.0 V least"}
        }
    }

    # The specification rates the gate oxide by VGS. Source and drain are the same diffusion, so VGD
    # is held to it too, and VGB only with the gate driven into accumulation (an NMOS gate below its
    # bulk, a PMOS gate above its well): in inversion the channel, not the bulk, faces the gate.
    # Junctions are held in reverse only. Each quantity: rating, then the terminals (plus minus) for
    # an NMOS or npn; a PMOS takes them swapped where the sign matters.
    variable quantities {
        mos {
            vgs {oxide g s abs} vgd {oxide g d abs} vgb {oxide b g signed}
            vds {drain d s abs} vdb {junction d b signed} vsb {junction s b signed}
        }
        hbt {vce {bvceo c e signed} vcb {bvcbo c b signed} veb {bvebo e b signed}}
    }

    # least current gain of every npn13G2 variant (3.1 to 3.3, NPN13G2_BETA)
    variable beta_least 300
}

# the ratings table: kind -> rating -> {volts least_length section}
proc soa::kit_limits {} {
    variable ratings
    return $ratings
}

# The deck's control lines: the expanded listing that names each device's nodes, and a transient
# with every node and every HBT terminal current written on a 2.5 ps grid. Its first row is the
# operating point, found with the deck's .ic lines as the loop bench's runs find it (an op analysis
# ignores them).
proc soa::control {path stop} {
    return [list \
        "set wr_vecnames" "set wr_singlescale" "listing e" "save all alli" \
        "tran 2.5p $stop 0 1.25p" "linearize" "wrdata $path all"]
}

# the first row of every column: the operating point of a transient
proc soa::first {columns} {
    return [dict map {name values} $columns {lrange $values 0 0}]
}

# a SPICE number with its scale suffix
proc soa::number {text} {
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])[a-z]*$} $text -> value suffix]} {
        return [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    error "soa: '$text' is not a number"
}

# Devices of an expanded listing: a list of {device kind model terminals extra}. A MOS carries its
# drawn length as extra. The listing's resistors (extra: ohms), inductors and voltage sources come
# as kinds resistor, inductor and source, for the base-node rule of soa::worst.
proc soa::devices {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found {}
    set models {}
    set others {}
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+ : (\S+)(.*)$} $line -> name rest]} continue
        set name [string tolower $name]
        set words [regexp -all -inline {\S+} $rest]
        if {[regexp {^n\.(\S+)\.n(sg13_[hl]v_[np]mos)$} $name -> device kind]} {
            lassign $words d g s b model
            if {![regexp {\yl=\s*(\S+)} $rest -> length]} {
                error "soa: no length for $device in $path"
            }
            lappend found [list $device $kind [lindex [split $model :] end] [list d $d g $g s $s b $b] \
                [number $length]]
        } elseif {[regexp {^q\.(\S+)\.q(npn13g2\w*)$} $name -> device kind]} {
            lassign $words c b e - - model
            lappend found [list $device $kind [lindex [split $model :] end] [list c $c b $b e $e] {}]
        } elseif {$name eq ".model" && [lindex $words 1] eq "r3_cmc"} {
            foreach key {rsh rc} {
                if {![regexp "\\y$key=\\s*(\\S+)" $rest -> value]} {
                    error "soa: no $key in resistor model [lindex $words 0] of $path"
                }
                dict set models [lindex $words 0] $key [number $value]
            }
        } elseif {[string match n.* $name]} {
            lappend others [list $name $words $rest]
        } elseif {[regexp {^(?:r\.\S+\.)?r[^.]*$} $name]} {
            set value [lindex $words 2]
            if {$value eq "r="} {
                set value [lindex $words 3]
            }
            regexp {^r=(.+)$} $value -> value
            lappend found [list $name resistor "" [list a [lindex $words 0] b [lindex $words 1]] [number $value]]
        } elseif {[regexp {^(?:l\.\S+\.)?l[^.]*$} $name]} {
            lappend found [list $name inductor "" [list a [lindex $words 0] b [lindex $words 1]] 0.0]
        } elseif {[regexp {^(?:v\.\S+\.)?v[^.]*$} $name]} {
            lappend found [list $name source "" [list p [lindex $words 0] n [lindex $words 1]] {}]
        }
    }
    if {![llength [lsearch -all -regexp -index 1 $found {mos|npn}]]} {
        error "soa: no device in the listing of $path"
    }

    # kit resistors are r3_cmc devices: rsh L / W and a contact at each end
    foreach entry $others {
        lassign $entry name words rest
        lassign $words one - two - model
        if {![dict exists $models $model]} continue
        foreach key {l w} {
            if {![regexp "\\y$key=\\s*(\\S+)" $rest -> $key]} {
                error "soa: no $key for resistor $name in $path"
            }
        }
        set multiple 1.0
        regexp {\ym=\s*(\S+)} $rest -> multiple
        set ohms [expr {([dict get $models $model rsh] * [number $l] / [number $w] \
            + 2 * [dict get $models $model rc]) / [number $multiple]}]
        lappend found [list $name resistor "" [list a $one b $two] $ohms]
    }
    return $found
}

# Least resistance from every node to a driven node, and the driver it reaches: a dict of node ->
# {ohms driver}. Links are a list of {node node ohms}; driven a dict of node -> driver.
proc soa::distances {links driven} {
    set neighbours {}
    foreach link $links {
        lassign $link one two ohms
        dict lappend neighbours $one [list $two $ohms]
        dict lappend neighbours $two [list $one $ohms]
    }
    set best {}
    set frontier {}
    dict for {node driver} $driven {
        lappend frontier [list 0.0 $node $driver]
    }
    while {[llength $frontier]} {
        set frontier [lsort -real -index 0 $frontier]
        set frontier [lassign $frontier head]
        lassign $head ohms node driver
        if {[dict exists $best $node]} continue
        dict set best $node [list $ohms $driver]
        if {![dict exists $neighbours $node]} continue
        foreach next [dict get $neighbours $node] {
            lassign $next other step
            if {![dict exists $best $other]} {
                lappend frontier [list [expr {$ohms + $step}] $other $driver]
            }
        }
    }
    return $best
}

# A wrdata file with vector names: a dict of lower-case name -> column of values. Leading lines
# that start with # are notes. A name written twice (the scale before each group of vectors)
# keeps its first column.
proc soa::vectors {path} {
    set handle [open $path]
    while {[gets $handle header] >= 0 && [string index [string trimleft $header] 0] eq "#"} {}
    set names [string tolower $header]
    if {![llength $names]} {
        close $handle
        error "soa: $path has no vector names"
    }
    set keep {}
    set index 0
    foreach name $names {
        if {![dict exists $keep $name]} {
            dict set keep $name $index
        }
        incr index
    }
    set columns [dict map {name index} $keep {list}]
    set rows 0
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            close $handle
            error "soa: a row of $path has [llength $line] values for [llength $names] names"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                error "soa: '$value' in a row of $path is not a number"
            }
        }
        dict for {name index} $keep {
            dict lappend columns $name [lindex $line $index]
        }
        incr rows
    }
    close $handle
    if {!$rows} {
        error "soa: $path has no rows"
    }
    return $columns
}

# Run a deck. ngspice prints the listing on standard output and its notes on standard error,
# which would break lines if joined, so the two go to NAME.out and NAME.log. A first run of the
# deck prints the listing alone, so that the transient can save every MOS's gds by name.
proc soa::run {name body} {
    set saves {}
    foreach entry [devices [spice ${name}_listing [listing_only $body]]] {
        lassign $entry device kind
        if {[string match sg13_* $kind]} {
            lappend saves "@n.$device.n$kind\[gds\]"
        }
    }
    return [spice $name [with_saves $body $saves]]
}

# the deck with its control lines replaced by the expanded listing; quit, because ngspice in
# batch mode calls a run without an analysis an error
proc soa::listing_only {body} {
    if {![regsub {\n\.control\n.*\n\.endc(\n|$)} "\n$body" "\n.control\nlisting e\nquit\n.endc\n" deck]} {
        error "soa: the deck has no control lines"
    }
    return [string range $deck 1 end]
}

# the deck with save lines for the vectors, after the "save all alli" of soa::control
proc soa::with_saves {body vectors} {
    set lines [list "save all alli"]
    for {set first 0} {$first < [llength $vectors]} {incr first 40} {
        lappend lines "save [join [lrange $vectors $first [expr {$first + 39}]]]"
    }
    set count [regsub -all -line {^save all alli$} $body [join $lines \n] deck]
    if {$count != 1} {
        error "soa: the deck has $count 'save all alli' lines, not one (soa::control)"
    }
    return $deck
}

proc soa::spice {name body} {
    set deck [sim::deck $name $body]
    set dir [file dirname $deck]
    set out [file join $dir $name.out]
    set err [file join $dir $name.log]
    set status [catch {exec ngspice -b $deck > $out 2> $err}]
    foreach path [list $err $out] {
        set handle [open $path]
        set failure [sim::failure [read $handle]]
        close $handle
        if {$failure ne ""} {
            error "ngspice run $name failed: $failure (see $path)"
        }
    }
    if {$status} {
        error "ngspice run $name ended with an error (see $err)"
    }
    return $out
}

proc soa::column {columns node device} {
    if {$node eq "0"} {
        return [lrepeat [llength [lindex [dict values $columns] 0]] 0.0]
    }
    set name [string tolower $node]
    if {![dict exists $columns $name]} {
        error "soa: node $node of $device was not written"
    }
    return [dict get $columns $name]
}

proc soa::mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# The small-signal network that decides whether a base node is low-impedance: links are the
# listing's resistors and inductors and every MOS channel at 1 / gds (its mean over the columns);
# driven nodes are ground, voltage sources, npn emitters and diode-connected npns and MOS. A node's
# driver counts as 0 ohm.
proc soa::network {devices columns} {
    set links {}
    set driven [dict create 0 ground]
    set emitters {}
    foreach entry $devices {
        lassign $entry device kind model terminals extra
        switch -glob $kind {
            resistor - inductor {
                lappend links [list [dict get $terminals a] [dict get $terminals b] $extra]
            }
            source {
                foreach node [dict values $terminals] {
                    if {![dict exists $driven $node]} {
                        dict set driven $node "source $device"
                    }
                }
            }
            sg13_* {
                set gds [mean [column $columns "@n.$device.n$kind\[gds\]" $device]]
                if {$gds > 0} {
                    lappend links [list [dict get $terminals d] [dict get $terminals s] [expr {1.0 / $gds}]]
                }
                if {[dict get $terminals g] eq [dict get $terminals d] && ![dict exists $driven [dict get $terminals d]]} {
                    dict set driven [dict get $terminals d] "diode-connected $device"
                }
            }
            npn* {
                if {[dict get $terminals b] eq [dict get $terminals c] && ![dict exists $driven [dict get $terminals b]]} {
                    dict set driven [dict get $terminals b] "diode-connected $device"
                }
                lappend emitters [dict get $terminals e] $device
            }
        }
    }
    foreach {node device} $emitters {
        if {![dict exists $driven $node]} {
            dict set driven $node "emitter of $device"
        }
    }
    return [distances $links $driven]
}

# Every rated quantity of every MOS and npn, and every npn's mean base current: a dict of
# "device kind quantity" -> {worst limit status note}. Status is over, within, unrated (a MOS
# shorter than the length its rating holds for, stressed in that quantity at all) or, for an npn's
# base current (quantity ib, in A),
# reversed or forward. A base node is low-impedance when its resistance to a driven node
# (soa::network) is at most a tenth of the npn's r_pi at the least current gain and its mean
# collector current, 300 VT / (10 Ic): then at most a tenth of the holes that avalanche makes in
# the collector junction reach the emitter junction, and the npn breaks down well above BVceo.
proc soa::worst {devices columns limits {celsius ""}} {
    variable quantities
    variable beta_least
    if {$celsius eq ""} {
        set celsius [expr {[llength [info commands sim::temp]] ? [sim::temp] : 27}]
    }
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set paths [network $devices $columns]
    set found {}
    foreach entry $devices {
        lassign $entry device kind model terminals extra
        if {$kind in {resistor inductor source}} continue
        set class [expr {[string match npn* $kind] ? "hbt" : "mos"}]
        if {![dict exists $limits $kind]} {
            error "soa: no rating for $kind ($device)"
        }
        set nodes {}
        dict for {terminal node} $terminals {
            dict set nodes $terminal [column $columns $node $device]
        }
        set flip [string match *pmos $kind]
        dict for {quantity spec} [dict get $quantities $class] {
            lassign $spec rating plus minus sense
            lassign [dict get $limits $kind $rating] volts shortest section
            if {$flip && $sense eq "signed"} {
                lassign [list $minus $plus] plus minus
            }
            set worst -Inf
            foreach a [dict get $nodes $plus] b [dict get $nodes $minus] {
                set value [expr {$a - $b}]
                if {$sense eq "abs"} {
                    set value [expr {abs($value)}]
                }
                if {$value > $worst} {
                    set worst $value
                }
            }
            if {$class eq "mos" && $extra < $shortest - 1e-12 && $worst > 0} {
                set status unrated
                set note [format "L %.2f um is under the %.2f um that %s holds for" \
                    [expr {$extra * 1e6}] [expr {$shortest * 1e6}] $section]
            } else {
                set status [expr {$worst > $volts ? "over" : "within"}]
                set note $section
            }
            dict set found [list $device $kind $quantity] [list $worst $volts $status $note]
        }
        if {$class ne "hbt"} continue

        # base current and base node
        set instance "@q.$device.q$kind"
        set base [mean [column $columns "$instance\[ib\]" $device]]
        set collector [mean [column $columns "$instance\[ic\]" $device]]
        set bound [expr {$collector > 0 ? $beta_least * $thermal / (10 * $collector) : Inf}]
        set node [dict get $terminals b]
        if {![dict exists $paths $node]} {
            set note [format "base high-impedance: no path to a driven node (bound %.0f ohm)" $bound]
        } else {
            lassign [dict get $paths $node] ohms driver
            set impedance [expr {$ohms <= $bound ? "low" : "high"}]
            set note [format "base %s-impedance: %.0f ohm to %s (bound %.0f ohm)" $impedance $ohms $driver $bound]
        }
        dict set found [list $device $kind ib] [list $base 0 [expr {$base < 0 ? "reversed" : "forward"}] $note]
        foreach quantity [dict keys [dict get $quantities hbt]] {
            set key [list $device $kind $quantity]
            dict set found $key [lreplace [dict get $found $key] 3 3 "[lindex [dict get $found $key] 3]; $note"]
        }
    }
    return $found
}

# the voltage entries over their rating
proc soa::excesses {found} {
    return [dict filter $found script {key value} {expr {[lindex $value 2] eq "over"}}]
}

# the npns whose mean base current is reversed and whose base node is not low-impedance
proc soa::open_bases {found} {
    return [dict filter $found script {key value} {
        expr {[lindex $value 2] eq "reversed" && ![string match "base low-*" [lindex $value 3]]}
    }]
}

# Lines for the log: each rated quantity over its rating or unrated, by kind, with its worst
# device, then every npn with a reversed base current.
proc soa::summary {found} {
    set groups {}
    dict for {key value} $found {
        lassign $key device kind quantity
        lassign $value worst limit status
        if {$status in {over unrated}} {
            dict lappend groups [list $kind $quantity $status] [list $worst $device $limit]
        }
    }
    set lines {}
    foreach group [lsort [dict keys $groups]] {
        lassign $group kind quantity status
        set members [lsort -real -decreasing -index 0 [dict get $groups $group]]
        lassign [lindex $members 0] worst device limit
        set what [expr {$status eq "over" ? "over $limit V" : "unrated (short channel)"}]
        lappend lines [format "%s %s %s on %d devices, worst %.3f V (%s)" \
            $kind $quantity $what [llength $members] $worst $device]
    }
    set reversed [dict filter $found script {key value} {expr {[lindex $value 2] eq "reversed"}}]
    foreach key [lsort -index 0 [dict keys $reversed]] {
        lassign $key device kind
        lassign [dict get $found $key] current - - note
        lappend lines [format "reversed base current %.3f uA, vce %.3f V, vcb %.3f V: %s, %s" \
            [expr {$current * 1e6}] [lindex [dict get $found [list $device $kind vce]] 0] \
            [lindex [dict get $found [list $device $kind vcb]] 0] $device $note]
    }
    return $lines
}

# every entry as CSV, worst share of the limit first among the voltages, then the base currents
proc soa::write {path found} {
    set rows {}
    dict for {key value} $found {
        lassign $value worst limit status note
        set share [expr {$limit > 0 ? $worst / $limit : -Inf}]
        lappend rows [list {*}$key $worst $limit $status $note $share]
    }
    set handle [open $path w]
    puts $handle "device,kind,quantity,worst,limit,status,note"
    foreach row [lsort -real -decreasing -index 7 $rows] {
        lassign $row device kind quantity worst limit status note
        puts $handle [format "%s,%s,%s,%.6g,%s,%s,\"%s\"" $device $kind $quantity $worst $limit $status \
            [string map {\" '} $note]]
    }
    close $handle
}
