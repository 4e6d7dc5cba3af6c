# voltages come from the converged solution and the devices' nodes from ngspice's expanded
# listing, because the models' own limit messages also fire on Newton iterates
namespace eval soa {
    variable quantities {
        mos {vgs {g s} vgd {g d} vgb {g b} vds {d s} vdb {d b} vsb {s b}}
        hbt {vbe {b e} vbc {b c} vce {c e}}
    }
}

# model name (lower case) -> {quantity volts ...} from the kit's model libraries
proc soa::kit_limits {} {
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set limits {}
    foreach name {sg13g2_hbt_mod.lib sg13g2_moshv_parm.lib sg13g2_moslv_parm.lib} {
        set handle [open [file join $folder $name]]
        set model ""
        while {[gets $handle line] >= 0} {
            if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> model]} {
                set model [string tolower $model]
            }
            foreach {- quantity value} [regexp -all -inline -nocase {\y(v[a-z]{2})_max\s*=\s*([0-9.]+)} $line] {
                if {$model eq ""} {
                    close $handle
                    error "soa: a limit before any model in $name: $line"
                }
                dict set limits $model [string tolower $quantity] $value
            }
        }
        close $handle
    }
    return $limits
}

# the deck's control lines: the expanded listing that names each device's nodes, and a transient
# with every vector written on a 2.5 ps grid. Its first row is the operating point, found with the
# deck's .ic lines as the loop bench's runs find it (an op analysis ignores them).
proc soa::control {path stop} {
    return [list \
        "set wr_vecnames" "set wr_singlescale" "listing e" \
        "tran 2.5p $stop 0 1.25p" "linearize" "wrdata $path all"]
}

# the first row of every column: the operating point of a transient
proc soa::first {columns} {
    return [dict map {name values} $columns {lrange $values 0 0}]
}

# devices of an expanded listing: a list of {device kind model {terminal node ...}}
proc soa::devices {path} {
    set found {}
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*\d+ : n\.(\S+)\.n(sg13_[hl]v_[np]mos) (\S+) (\S+) (\S+) (\S+) (\S+)} $line \
                -> device kind d g s b model]} {
            lappend found [list $device $kind [lindex [split $model :] end] [list d $d g $g s $s b $b]]
        } elseif {[regexp {^\s*\d+ : q\.(\S+)\.q(npn13g2\w*) (\S+) (\S+) (\S+) \S+ \S+ (\S+)} $line \
                -> device kind c b e model]} {
            lappend found [list $device $kind [lindex [split $model :] end] [list c $c b $b e $e]]
        }
    }
    close $handle
    if {![llength $found]} {
        error "soa: no device in the listing of $path"
    }
    return $found
}

# a wrdata file with vector names: a dict of lower-case name -> column of values. A name written
# twice (the scale before each group of vectors) keeps its first column.
proc soa::vectors {path} {
    set handle [open $path]
    set names [string tolower [gets $handle]]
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
# which would break lines if joined, so the two go to NAME.out and NAME.log.
proc soa::run {name body} {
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

# the worst magnitude of every quantity of every device: a dict of "device kind quantity" ->
# {worst_v limit_v}
proc soa::worst {devices columns limits} {
    variable quantities
    set length [llength [lindex [dict values $columns] 0]]
    set zero [lrepeat $length 0.0]
    set found {}
    foreach entry $devices {
        lassign $entry device kind model terminals
        set class [expr {[string match npn* $kind] ? "hbt" : "mos"}]
        if {![dict exists $limits $model]} {
            error "soa: no limits for model $model of $device"
        }
        set nodes {}
        dict for {terminal node} $terminals {
            if {$node eq "0"} {
                dict set nodes $terminal $zero
            } elseif {[dict exists $columns [string tolower $node]]} {
                dict set nodes $terminal [dict get $columns [string tolower $node]]
            } else {
                error "soa: node $node of $device was not written"
            }
        }
        dict for {quantity pair} [dict get $quantities $class] {
            lassign $pair plus minus
            set worst 0.0
            foreach a [dict get $nodes $plus] b [dict get $nodes $minus] {
                set worst [expr {max($worst, abs($a - $b))}]
            }
            dict set found [list $device $kind $quantity] \
                [list $worst [dict get $limits $model $quantity]]
        }
    }
    return $found
}

# the entries over their limit
proc soa::excesses {found} {
    return [dict filter $found script {key value} {expr {[lindex $value 0] > [lindex $value 1]}}]
}

# write every entry as CSV (device, kind, quantity, worst, limit), worst share of the limit first
proc soa::write {path found} {
    set rows [lmap key [dict keys $found] {
        lassign [dict get $found $key] worst limit
        list {*}$key $worst $limit [expr {$worst / $limit}]
    }]
    set handle [open $path w]
    puts $handle "device,kind,quantity,worst_v,limit_v"
    foreach row [lsort -real -decreasing -index 5 $rows] {
        lassign $row device kind quantity worst limit
        puts $handle [format "%s,%s,%s,%.4f,%.4f" $device $kind $quantity $worst $limit]
    }
    close $handle
}
