package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib search.tcl]

set fref 500e6

# code -> frequency table, comment lines start with #
proc load_table {name} {
    set handle [open [file join $::cases $name.txt]]
    set table {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line code f
        dict set table $code $f
    }
    close $handle
    return $table
}

proc from_table {table code} {
    lappend ::measured $code
    if {![dict exists $table $code]} {
        error "code $code is not in the table"
    }
    return [dict get $table $code]
}

proc linear {start step code} {
    lappend ::measured $code
    expr {$start + $code * $step}
}

proc search_table {kind name} {
    set ::measured {}
    search::$kind [list from_table [load_table $name]] $::fref
}

proc pick {result} {
    list [dict get $result code] [dict get $result count] [dict get $result ok]
}

# windows
test windows-1 {windows follow the logic} -body {
    list $search::trim_step_window $search::trim_final_window \
        $search::band_step_window $search::band_final_window
} -result {64 128 128 256}

# count
test count-1 {16 GHz fills a 64 cycle window exactly} -body {
    search::count 16e9 $fref 64
} -result 64

test count-2 {just below the target floors one count down} -body {
    list [search::count 15.99e9 $fref 64] [search::count 15.99e9 $fref 128]
} -result {63 127}

test count-3 {an exact ratio is not floored low} -body {
    list [search::count 16.25e9 $fref 64] [search::count 16.125e9 $fref 128] \
        [search::count 16.0625e9 $fref 256]
} -result {65 129 257}

test count-4 {the count scales with the reference} -body {
    search::count 16e9 250e6 128
} -result 256

test count-5 {a dead chain counts zero} -body {
    search::count 0 $fref 64
} -result 0

test count-6 {a non-number fails} -body {
    search::count fast $fref 64
} -returnCodes error -result {count: 'fast' is not a finite number}

# divider trim from tables
test trim-1 {the final code is judged on its own count, with no neighbour measured} -body {
    set result [search_table trim trim_neighbour]
    list {*}[pick $result] [dict get $result steps]
} -result {32 129 1 {32 64 48 76 40 70 36 67 34 66 33 65 32 129}}

test trim-2 {target between codes keeps the binary search's code} -body {
    set result [search_table trim trim_tie]
    list {*}[pick $result] [dict get $result steps]
} -result {32 129 1 {32 64 48 76 40 70 36 67 34 66 33 65 32 129}}

# a chain that fails above a speed reads as a slow divider, so the trim climbs and is not ok;
# the chain margin row keeps every fso the DAC reaches inside the chain's range
test trim-3 {a chain failing at high codes climbs to the top and is not ok} -body {
    set result [search_table trim trim_chain_fails]
    list {*}[pick $result] [dict get $result steps]
} -result {63 58 0 {32 64 48 25 56 27 60 28 62 29 63 29 63 58}}

test trim-4 {a DAC that ends below 15 GHz is not ok} -body {
    set result [search_table trim trim_short]
    list {*}[pick $result] [dict get $result steps]
} -result {63 119 0 {32 47 48 53 56 57 60 58 62 59 63 59 63 119}}

test trim-5 {every code is measured once} -body {
    search_table trim trim_neighbour
    list [llength $measured] [llength [lsort -unique $measured]]
} -result {6 6}

# divider trim tolerance, both sides
test trim-6 {8 counts short is ok} -body {
    pick [search::trim {linear 8.70e9 0.1e9} $fref]
} -result {63 120 1}

test trim-7 {9 counts short is not ok} -body {
    pick [search::trim {linear 8.69e9 0.1e9} $fref]
} -result {63 119 0}

test trim-8 {8 counts over at code 0 is ok} -body {
    pick [search::trim {linear 17.0e9 0.19e9} $fref]
} -result {0 136 1}

test trim-9 {9 counts over at code 0 is not ok} -body {
    pick [search::trim {linear 17.2e9 0.19e9} $fref]
} -result {0 137 0}

test trim-10 {a dead chain climbs to the top and is not ok} -body {
    set result [search::trim {linear 0 0} $fref]
    list {*}[pick $result] [dict get $result steps]
} -result {63 0 0 {32 0 48 0 56 0 60 0 62 0 63 0 63 0}}

test trim-11 {a failing measurement stops the search} -body {
    search::trim {error "no oscillation"} $fref
} -returnCodes error -result {measuring code 32 failed: no oscillation}

# mismatch sample 7 at tt: code 32 gives 9.7 GHz, far below 16 GHz, and only a count above W is too fast
test trim-12 {a mismatch sample slow at mid codes trims near code 60} -body {
    set result [search_table trim trim_sample7]
    list {*}[pick $result] [dict get $result steps]
} -result {60 129 1 {32 38 48 53 56 61 60 64 62 66 61 65 60 129}}

test trim-13 {a measurement that is not a number stops the search} -body {
    search::trim {apply {code {return fast}}} $fref
} -returnCodes error -result {measuring code 32 returned 'fast', not a frequency}

# a stopped divider measures 0 Hz and counts 0, so the search keeps the bit and carries on
test trim-14 {a step onto a stopped code carries on upwards} -body {
    set result [search_table trim trim_stopped_step]
    list {*}[pick $result] [dict get $result steps]
} -result {21 128 1 {32 72 16 0 24 66 20 63 22 65 21 64 21 128}}

test trim-15 {a trim that ends on a stopped code is not ok} -body {
    set result [search_table trim trim_ends_stopped]
    list {*}[pick $result] [dict get $result steps]
} -result {8 0 0 {32 110 16 97 8 0 12 94 10 92 9 91 8 0}}

# bank search from tables
test band-1 {target between two bands keeps the neighbour} -body {
    set result [search_table band band_neighbour]
    list {*}[pick $result] [dict get $result steps]
} -result {9 258 1 {8 126 12 135 10 131 9 129 8 253 9 258}}

test band-2 {every band too fast is not ok} -body {
    set result [search_table band band_high]
    list {*}[pick $result] [dict get $result steps]
} -result {0 265 0 {8 144 4 138 2 135 1 134 0 265}}

test band-3 {4 counts short is ok} -body {
    pick [search::band {linear 7.75e9 1.0e9} $fref]
} -result {8 252 1}

test band-4 {5 counts short is not ok} -body {
    pick [search::band {linear 7.74e9 1.0e9} $fref]
} -result {8 251 0}

test band-5 {a missing code in the table stops the search} -body {
    search::band [list from_table {0 14e9 1 14.2e9}] $fref
} -returnCodes error -result {measuring code 8 failed: code 8 is not in the table}

test band-6 {a stopped band is left for its neighbour} -body {
    set result [search_table band band_stopped]
    list {*}[pick $result] [dict get $result steps]
} -result {9 258 1 {8 0 12 135 10 131 9 129 8 0 9 258}}

# searches on recorded counts, as the logic bench replays them
proc readings {kind table} {
    set result [search::$kind [list from_table [load_table $table]] $::fref]
    set windows [expr {$kind eq "trim" ? {64 128} : {128 256}}]
    set bits [expr {$kind eq "trim" ? 6 : 4}]
    set triples {}
    set index 0
    foreach {code count} [dict get $result steps] {
        lappend triples $code [lindex $windows [expr {$index >= $bits}]] $count
        incr index
    }
    return [list $result $triples]
}

test counts-1 {recorded counts give the same search as the frequencies} -body {
    lassign [readings trim trim_sample7] result triples
    set counts {}
    foreach {code window count} $triples {
        dict set counts [list $code $window] $count
    }
    expr {[search::trim_counts [list search::recorded_count $counts]] eq $result}
} -result 1

test counts-2 {a count the search needs but nobody read stops it} -body {
    search::trim_counts [list search::recorded_count {{32 64} 64}]
} -returnCodes error -result {no count of code 48 in a window of 64}

test counts-3 {windows set in place of the package's} -body {
    set counts {}
    foreach code {32 48 40 36 38 37} count {250 260 257 255 257 256} {
        dict set counts [list $code 256] $count
    }
    dict set counts {37 512} 511
    pick [search::trim_counts [list search::recorded_count $counts] 256 512]
} -result {37 511 1}

test logic-1 {the logic's trim on sample 7's counts agrees} -body {
    lassign [readings trim trim_sample7] result triples
    search::check_logic trim 1 60 129 64 128 $triples
} -result {}

test logic-2 {the logic's band with a stopped band agrees} -body {
    lassign [readings band band_stopped] result triples
    search::check_logic band 1 9 258 128 256 $triples
} -result {}

test logic-3 {a kept code one off is a difference} -body {
    lassign [readings trim trim_sample7] result triples
    search::check_logic trim 1 59 129 64 128 $triples
} -match glob -result {the logic's trim kept code 59 *procedure on its counts keeps 60 (count 129, ok 1)*}

test logic-4 {a step the procedure would not take is a difference} -body {
    search::check_logic trim 1 16 128 64 128 {32 64 70 16 64 64 24 64 66 20 64 65 18 64 64 19 64 66 17 128 128}
} -match glob -result {the logic's trim kept code 16 *stops: no count of code 18 in a window of 128}

test logic-5 {a stopped result judged ok is a difference} -body {
    lassign [readings trim trim_ends_stopped] result triples
    search::check_logic trim 1 8 0 64 128 $triples
} -match glob -result {*keeps 8 (count 0, ok 0)*}

test logic-6 {readings that are not triples fail} -body {
    search::check_logic band 1 9 258 128 256 {8 128}
} -returnCodes error -result {check_logic: readings of band are not code, window and count triples}

cleanupTests
