package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build gds div2iq.gds]
set extracted [file join $root build extracted div2iq.spice]

# structure references (SREF) to a cell in a GDS stream; an array reference fails, since
# its units would need its column and row counts
proc gds_references {path cell} {
    if {![file readable $path]} {
        error "gds_references: $path is missing"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set count 0
    set kind ""
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length record
        if {$length < 4 || $offset + $length > $size} {
            error "gds_references: $path has a record of $length bytes at byte $offset"
        }
        switch $record {
            10 { set kind sref }
            11 { set kind aref }
            18 {
                set name [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] "\0"]
                if {$name eq $cell} {
                    if {$kind eq "aref"} {
                        error "gds_references: $path places $cell as an array"
                    }
                    incr count
                }
            }
            4 { return $count }
        }
        incr offset $length
    }
    error "gds_references: $path ends before its ENDLIB record"
}

# nx of every npn13G2 instance of a subcircuit of a SPICE netlist
proc npn_instances {path cell} {
    if {![file readable $path]} {
        error "npn_instances: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    set found 0
    set sizes {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x\S*(\s+\S+){4}\s+npn13g2\M(.*)$} $line -> - parameters]} {
            if {![regexp -nocase {\mnx=([0-9]+)\M} $parameters -> nx]} {
                error "npn_instances: '$line' has no nx"
            }
            lappend sizes $nx
        }
    }
    if {!$found} {
        error "npn_instances: $path has no subcircuit $cell"
    }
    return $sizes
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# GDS records: a length of two bytes, the record type and the data type, then the data
proc gds_record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc small_gds {cells} {
    set stream [gds_record 0 2 [binary format S 600]]
    append stream [gds_record 1 2 [binary format S12 [lrepeat 12 0]]]
    append stream [gds_record 2 6 lib0]
    append stream [gds_record 5 2 [binary format S12 [lrepeat 12 0]]]
    append stream [gds_record 6 6 top0]
    foreach {kind name} $cells {
        append stream [gds_record [expr {$kind eq "aref" ? 11 : 10}] 0]
        set padded [expr {[string length $name] % 2 ? "$name\0" : $name}]
        append stream [gds_record 18 6 $padded]
        append stream [gds_record 17 0]
    }
    append stream [gds_record 7 0]
    append stream [gds_record 4 0]
    return $stream
}

set scratch [file join $root build tests extraction]
file mkdir $scratch

test gds-1 {references are counted by cell name, odd names padded} -body {
    set path [file join $scratch three.gds]
    set handle [open $path wb]
    puts -nonewline $handle [small_gds {sref npn13G2 sref load sref npn13G2 sref abc}]
    close $handle
    list [gds_references $path npn13G2] [gds_references $path abc] [gds_references $path none]
} -result {2 1 0}

test gds-2 {an array reference fails} -body {
    set path [file join $scratch array.gds]
    set handle [open $path wb]
    puts -nonewline $handle [small_gds {aref npn13G2}]
    close $handle
    gds_references $path npn13G2
} -returnCodes error -match glob -result {*places npn13G2 as an array}

test gds-3 {a stream cut short fails} -body {
    set path [file join $scratch cut.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range [small_gds {sref npn13G2}] 0 end-4]
    close $handle
    gds_references $path npn13G2
} -returnCodes error -match glob -result {*ends before its ENDLIB record}

test gds-4 {a missing stream fails} -body {
    gds_references [file join $scratch none.gds] npn13G2
} -returnCodes error -match glob -result {*none.gds is missing}

test netlist-1 {npn13G2 instances of one subcircuit with their nx} -body {
    npn_instances [write_file [file join $scratch two.spice] [join {
        ".subckt other a b c"
        "X1 a b c gnd npn13g2 nx=4"
        ".ends"
        ".subckt div2iq a b c"
        "X1 a b c gnd npn13g2 nx=2"
        "XQ2 a b c gnd npn13G2 Nx=1"
        "X3 a b gnd rppd l=1u w=1u"
        ".ends"} \n]] div2iq
} -result {2 1}

test netlist-2 {an instance with no nx fails} -body {
    npn_instances [write_file [file join $scratch nonx.spice] ".subckt div2iq a b c\nX1 a b c gnd npn13g2\n.ends\n"] div2iq
} -returnCodes error -match glob -result {*has no nx}

test netlist-3 {a netlist without the cell fails} -body {
    npn_instances [write_file [file join $scratch other.spice] ".subckt other a\n.ends\n"] div2iq
} -returnCodes error -result "npn_instances: [file join $scratch other.spice] has no subcircuit div2iq"

# The kit draws npn13G2 mismatch once an instance, so every unit drawn in DIV1's layout must
# reach the simulated netlist as an instance of its own.
test div1-1 {the extracted DIV1 holds the emitters that its layout draws} -body {
    set sizes [npn_instances $extracted div2iq]
    expr {[tcl::mathop::+ {*}$sizes] == [gds_references $gds npn13G2]}
} -result 1

test div1-2 {the extracted DIV1 holds each drawn npn13G2 unit as an instance of its own} -body {
    set instances [llength [npn_instances $extracted div2iq]]
    set units [gds_references $gds npn13G2]
    expr {$instances == $units ? "equal" : "$instances instances for $units drawn units"}
} -result equal

cleanupTests
