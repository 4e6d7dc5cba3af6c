package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib sim.tcl]
source [file join $root benches lib soa.tcl]

set limits {
    sg13g2_hv_pmos_psp {vgs 3.0 vgd 3.0 vgb 3.0 vds 3.0 vdb 1.6 vsb 1.6}
    sg13g2_lv_nmos_psp {vgs 1.6 vgd 1.6 vgb 1.6 vds 1.6 vdb 1.6 vsb 1.6}
    npn13g2_nx_vbic {vbe 1.6 vbc 5.1 vce 1.6}
}

test soa-1 {the listing gives each MOS and HBT with its kind, model and nodes, and nothing else} -body {
    soa::devices [file join $cases soa_listing.txt]
} -result {{xcore.xcp.xm3 sg13_hv_pmos sg13g2_hv_pmos_psp {d out g bias s vcc b vcc}} {xcore.xpfd.xn1 sg13_lv_nmos sg13g2_lv_nmos_psp {d up g clk s 0 b 0}} {xcore.xvco.xq1 npn13g2 npn13g2_nx_vbic {c tank b base e tail}}}

test soa-2 {a name written twice keeps its first column} -body {
    set columns [soa::vectors [file join $cases soa_vectors.txt]]
    list [llength [dict get $columns time]] [dict get $columns out]
} -result {3 {1.0e+00 -0.5e+00 0.5e+00}}

test soa-3 {the worst is the largest magnitude over the run, ground included} -body {
    set found [soa::worst [soa::devices [file join $cases soa_listing.txt]] \
        [soa::vectors [file join $cases soa_vectors.txt]] $limits]
    list [dict get $found {xcore.xcp.xm3 sg13_hv_pmos vds}] [dict get $found {xcore.xvco.xq1 npn13g2 vce}] \
        [dict get $found {xcore.xpfd.xn1 sg13_lv_nmos vgd}] [dict size $found]
} -result {{3.8 3.0} {2.2 1.6} {1.2 1.6} 15}

test soa-4 {only the entries over their limit are excesses} -body {
    set found [soa::worst [soa::devices [file join $cases soa_listing.txt]] \
        [soa::vectors [file join $cases soa_vectors.txt]] $limits]
    lsort [dict keys [soa::excesses $found]]
} -result {{xcore.xcp.xm3 sg13_hv_pmos vdb} {xcore.xcp.xm3 sg13_hv_pmos vds} {xcore.xvco.xq1 npn13g2 vce}}

test soa-11 {the operating point is the first row of every column} -body {
    set columns [soa::first [soa::vectors [file join $cases soa_vectors.txt]]]
    list [dict get $columns out] [dict get $columns tank]
} -result {1.0e+00 3.3e+00}

test soa-5 {a device node that was not written fails the check} -body {
    soa::worst {{x1 npn13g2 npn13g2_nx_vbic {c tank b nowhere e tail}}} \
        [soa::vectors [file join $cases soa_vectors.txt]] $limits
} -returnCodes error -result {soa: node nowhere of x1 was not written}

test soa-6 {a model without limits fails the check} -body {
    soa::worst {{x1 npn13g2 nokit_vbic {c tank b base e tail}}} \
        [soa::vectors [file join $cases soa_vectors.txt]] $limits
} -returnCodes error -result {soa: no limits for model nokit_vbic of x1}

test soa-7 {a listing with no device fails the check} -body {
    soa::devices [file join $cases garbled.txt]
} -returnCodes error -match glob -result {soa: no device in the listing of *}

test soa-8 {a short row fails the check} -body {
    soa::vectors [file join $cases short_row.txt]
} -returnCodes error -match glob -result {soa: a row of * has * values for * names}

test soa-9 {the table lists the largest share of the limit first} -body {
    set found [soa::worst [soa::devices [file join $cases soa_listing.txt]] \
        [soa::vectors [file join $cases soa_vectors.txt]] $limits]
    set path [file join [makeDirectory soa] worst.csv]
    soa::write $path $found
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lrange $lines 0 1
} -result {device,kind,quantity,worst_v,limit_v xcore.xcp.xm3,sg13_hv_pmos,vdb,3.8000,1.6000}

test soa-10 {the kit's libraries give the HBT and sg13_hv limits} -body {
    set kit [soa::kit_limits]
    list [dict get $kit npn13g2_nx_vbic] [dict get $kit sg13g2_hv_nmos_psp vds]
} -result {{vbe 1.6 vbc 5.1 vce 1.6} 3.0}

cleanupTests
