package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib sim.tcl]
source [file join $root benches lib soa.tcl]

set ratings [soa::kit_limits]

proc core {} {
    global cases
    return [list [soa::devices [file join $cases soa_core_listing.txt]] \
        [soa::vectors [file join $cases soa_core_vectors.txt]]]
}

proc core_found {} {
    global ratings
    lassign [core] devices columns
    return [soa::worst $devices $columns $ratings 27]
}

test soa-1 {the listing gives each MOS with its length, each npn, and the resistors} -body {
    soa::devices [file join $cases soa_listing.txt]
} -result {{xcore.xcp.xm3 sg13_hv_pmos sg13g2_hv_pmos_psp {d out g bias s vcc b vcc} 4.5e-7} {xcore.xpfd.xn1 sg13_lv_nmos sg13g2_lv_nmos_psp {d up g clk s 0 b 0} 1.3e-7} {xcore.xvco.xq1 npn13g2 npn13g2_nx_vbic {c tank b base e tail} {}} {r.xcore.xvco.xq1.rsub resistor {} {a xcore.xvco.xq1.s1 b 0} 400.0}}

test soa-2 {a name written twice keeps its first column} -body {
    set columns [soa::vectors [file join $cases soa_vectors.txt]]
    list [llength [dict get $columns time]] [dict get $columns out]
} -result {3 {1.0e+00 -0.5e+00 0.5e+00}}

test soa-3 {kit resistors are rsh L / W and two contacts, others their value with its suffix} -body {
    lassign [core] devices
    lmap entry $devices {
        if {[lindex $entry 1] ni {resistor inductor}} continue
        list [lindex $entry 0] [format %.1f [lindex $entry 4]]
    }
} -result {{r.xq1.rsub 400.0} {rbx 2000.0} {r.xsub.rby 2000.0} {l.xcoil.l1 0.0} {n.xr1.nr1 1000.0} {n.xr2.nr1 1000.0}}

test soa-4 {each base node takes its least resistance to a driven node, whichever side is lower} -body {
    lassign [core] devices columns
    set paths [soa::network $devices $columns]
    lmap node {bx by bs ncr tk pg nb} {
        lassign [dict get $paths $node] ohms driver
        list $node [format %.0f $ohms] $driver
    }
} -result {{bx 1000 {source vvcc}} {by 1000 ground} {bs 1000 {emitter of xfol}} {ncr 1000000 {source vvcc}} {tk 0 {source vvcc}} {pg 0 {diode-connected xmp1}} {nb 0 {diode-connected xq1}}}

test soa-5 {the worst of a quantity is taken over the run, whether it comes first or last} -body {
    set found [core_found]
    lmap key {{xfol npn13g2 vce} {xrep npn13g2 vce} {xmn2 sg13_hv_nmos vgs} {xsw npn13g2 veb} {xtank npn13g2 vcb}} {
        format %.3f [lindex [dict get $found $key] 0]
    }
} -result {2.250 1.700 3.400 0.550 0.300}

test soa-6 {oxide ratings hold from their length on; a shorter MOS is unrated, its drain still rated} -body {
    set found [core_found]
    lmap key {{xmn2 sg13_hv_nmos vgs} {xmn2 sg13_hv_nmos vgd} {xmn4 sg13_hv_nmos vgs} {xmn4 sg13_hv_nmos vgb}
            {xmn4 sg13_hv_nmos vds} {xmsw sg13_hv_nmos vgb} {xmp5 sg13_hv_pmos vgs} {xmlv sg13_lv_nmos vds}} {
        lrange [dict get $found $key] 0 2
    }
} -result {{3.4000000000000004 3.3 over} {3.7 3.3 over} {3.0 3.3 unrated} {0.5 3.3 unrated} {1.2 5.3 within} {-3.3 3.3 within} {3.5 3.3 over} {2.1 2.0 over}}

test soa-7 {gate to bulk counts in accumulation only, and junctions in reverse only, for either polarity} -body {
    set found [core_found]
    lmap key {{xmp5 sg13_hv_pmos vgb} {xmn2 sg13_hv_nmos vgb} {xmp5 sg13_hv_pmos vdb} {xmsw sg13_hv_nmos vsb}} {
        lrange [dict get $found $key] 0 2
    }
} -result {{-3.5 3.3 within} {-3.0 3.3 within} {2.3 12 within} {1.15 12 within}}

test soa-8 {the mean base current is flagged when reversed, with its base node's impedance} -body {
    set found [core_found]
    lmap device {xfol xtwo xthree xsw} {
        lassign [dict get $found [list $device npn13g2 ib]] current - status note
        list $device [format %.2f [expr {$current * 1e6}]] $status $note
    }
} -result {{xfol -3.00 reversed {base high-impedance: 1000000 ohm to source vvcc (bound 1552 ohm)}} {xtwo -1.00 reversed {base low-impedance: 1000 ohm to source vvcc (bound 7759 ohm)}} {xthree 1.00 forward {base high-impedance: 1000 ohm to ground (bound 776 ohm)}} {xsw -0.50 reversed {base low-impedance: 1000 ohm to emitter of xfol (bound 7759 ohm)}}}

test soa-9 {an open base is a reversed base current on a base that is not low-impedance} -body {
    dict keys [soa::open_bases [core_found]]
} -result {{xfol npn13g2 ib}}

test soa-10 {the summary names each group's worst device, first or last in the listing} -body {
    soa::summary [core_found]
} -result {{npn13g2 vce over 1.4 V on 5 devices, worst 2.250 V (xfol)} {sg13_hv_nmos vgb unrated (short channel) on 1 devices, worst 0.500 V (xmn4)} {sg13_hv_nmos vgd over 3.3 V on 1 devices, worst 3.700 V (xmn2)} {sg13_hv_nmos vgd unrated (short channel) on 2 devices, worst 2.250 V (xmsw)} {sg13_hv_nmos vgs over 3.3 V on 1 devices, worst 3.400 V (xmn2)} {sg13_hv_nmos vgs unrated (short channel) on 2 devices, worst 3.000 V (xmn4)} {sg13_hv_pmos vgs over 3.3 V on 1 devices, worst 3.500 V (xmp5)} {sg13_lv_nmos vds over 2.0 V on 1 devices, worst 2.100 V (xmlv)} {reversed base current -3.000 uA, vce 2.250 V, vcb 1.400 V: xfol, base high-impedance: 1000000 ohm to source vvcc (bound 1552 ohm)} {reversed base current -0.500 uA, vce 1.700 V, vcb 2.250 V: xsw, base low-impedance: 1000 ohm to emitter of xfol (bound 7759 ohm)} {reversed base current -1.000 uA, vce 1.900 V, vcb 1.100 V: xtwo, base low-impedance: 1000 ohm to source vvcc (bound 7759 ohm)}}

test soa-11 {the operating point is the first row of every column} -body {
    set columns [soa::first [soa::vectors [file join $cases soa_vectors.txt]]]
    list [dict get $columns out] [dict get $columns tank]
} -result {1.0e+00 3.3e+00}

test soa-12 {at the operating point the base current is the first row's} -body {
    global ratings
    lassign [core] devices columns
    set found [soa::worst $devices [soa::first $columns] $ratings 27]
    list [lindex [dict get $found {xfol npn13g2 ib}] 0] [format %.3f [lindex [dict get $found {xrep npn13g2 vce}] 0]]
} -result {-2e-6 1.600}

test soa-13 {only the voltages over their rating are excesses} -body {
    lsort [dict keys [soa::excesses [core_found]]]
} -result {{xfol npn13g2 vce} {xmlv sg13_lv_nmos vds} {xmn2 sg13_hv_nmos vgd} {xmn2 sg13_hv_nmos vgs} {xmp5 sg13_hv_pmos vgs} {xrep npn13g2 vce} {xsw npn13g2 vce} {xthree npn13g2 vce} {xtwo npn13g2 vce}}

test soa-14 {the table lists the largest share of the rating first, base currents last} -body {
    set path [file join [makeDirectory soa] worst.csv]
    soa::write $path [core_found]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $lines 0] [lrange [split [lindex $lines 1] ,] 0 2] [lindex [split [lindex $lines end] ,] 2]
} -result {device,kind,quantity,worst,limit,status,note {xfol npn13g2 vce} ib}

test soa-15 {the ratings are the process specification's} -body {
    list [lrange [dict get $ratings sg13_hv_nmos oxide] 0 2] [lrange [dict get $ratings sg13_hv_pmos oxide] 0 2] \
        [lrange [dict get $ratings npn13g2 bvceo] 0 1] [lrange [dict get $ratings npn13g2 bvcbo] 0 1] \
        [lrange [dict get $ratings sg13_hv_nmos drain] 0 1]
} -result {{3.3 0.6e-6 {2.4 HV-NMOS: VGS at most 3.3 V for L of at least 0.6 um}} {3.3 0.5e-6 {2.5 HV-PMOS: VGS at most 3.3 V for L of at least 0.5 um}} {1.4 0} {3.8 0} {5.3 0.45e-6}}

test soa-16 {the transient saves every terminal current, and the run adds each MOS's gds} -body {
    set body "x1 a 0 r\n.control\n[join [soa::control /tmp/soa.txt 3n] \n]\n.endc"
    list [lsearch [soa::control /tmp/soa.txt 3n] "save all alli"] \
        [soa::listing_only $body] [string first "save all alli\nsave @n.x1.nsg13_hv_nmos\[gds\]\ntran" \
            [soa::with_saves $body {@n.x1.nsg13_hv_nmos[gds]}]]
} -result {3 {x1 a 0 r
.control
listing e
quit
.endc
} 63}

test soa-17 {a node that was not written fails the check} -body {
    soa::worst {{x1 npn13g2 npn13g2_nx_vbic {c vcc b nowhere e out} {}}} \
        [soa::vectors [file join $cases soa_core_vectors.txt]] $ratings 27
} -returnCodes error -result {soa: node nowhere of x1 was not written}

test soa-18 {a kind without a rating fails the check} -body {
    soa::worst {{x1 nokit npn13g2_nx_vbic {c vcc b ncr e out} {}}} \
        [soa::vectors [file join $cases soa_core_vectors.txt]] $ratings 27
} -returnCodes error -result {soa: no rating for nokit (x1)}

test soa-19 {a run that wrote no gds and no base current fails the check} -body {
    soa::worst [soa::devices [file join $cases soa_listing.txt]] \
        [soa::vectors [file join $cases soa_vectors.txt]] $ratings 27
} -returnCodes error -result {soa: node @n.xcore.xcp.xm3.nsg13_hv_pmos[gds] of xcore.xcp.xm3 was not written}

test soa-20 {a listing with no device fails the check} -body {
    soa::devices [file join $cases garbled.txt]
} -returnCodes error -match glob -result {soa: no device in the listing of *}

test soa-21 {a kit resistor whose model lost its sheet resistance fails the check} -body {
    soa::devices [file join $cases soa_garbled_listing.txt]
} -returnCodes error -match glob -result {soa: no rsh in resistor model xr1:res_rppd of *}

test soa-22 {a short row fails the check} -body {
    soa::vectors [file join $cases short_row.txt]
} -returnCodes error -match glob -result {soa: a row of * has * values for * names}

test soa-23 {a value that is not a number fails the check} -body {
    soa::vectors [file join $cases soa_garbled_vectors.txt]
} -returnCodes error -match glob -result {soa: '\*\*\*' in a row of * is not a number}

test soa-24 {SPICE numbers take their suffix; anything else fails} -body {
    list [soa::number 2k] [soa::number 155p] [soa::number 1.5meg] [soa::number 4.0e+02] [catch {soa::number 2x} message] $message
} -result {2000.0 1.55e-10 1500000.0 400.0 1 {soa: '2x' is not a number}}

test soa-25 {a deck without the control lines of soa::control cannot be run} -body {
    soa::with_saves "x1 a 0 r\n.control\ntran 1p 1n\n.endc" {}
} -returnCodes error -result {soa: the deck has 0 'save all alli' lines, not one (soa::control)}

cleanupTests
