#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]

set vdd [sim::vdd]
set vddl [sim::vddl]

proc fail {message} {
    puts stderr "bias bench: $message"
    exit 1
}

# bias into 60 unit tails and a pump-like iref load; tail collectors sit where a CML pair's emitters would
set loads [subst -nocommands {
xbias vcc 0 en vbn iref vmid bias
xunit cunit vbn eunit 0 npn13G2 Nx=1
xrunit eunit 0 0 rppd w=1e-6 l=4e-6 b=0 m=1
vpair pair 0 1.5
vunit pair cunit 0
vtails pair ctail 0
xpump pgate pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=1
viref pgate iref 0
}]
for {set i 0} {$i < 6} {incr i} {
    append loads "xtail$i ctail vbn etail$i 0 npn13G2 Nx=10\n"
    append loads "xrtail$i etail$i 0 0 rppd w=10e-6 l=4e-6 b=0 m=1\n"
}
set log [sim::run bias_dc [subst -nocommands {
vcc vcc 0 $vdd
ven en 0 $vdd
$loads
.control
op
let vbn_v = v(vbn)
let unit_tail_ua = i(vunit) * 1e6
let iref_ua = i(viref) * 1e6
let vmid_v = v(vmid)
let icc_ma = -i(vcc) * 1e3
let iref_node_v = v(iref)
let xq4_vce_v = v(xbias.c4) - v(vbn)
print vbn_v unit_tail_ua iref_ua vmid_v icc_ma iref_node_v xq4_vce_v
.endc
}]]
foreach name {vbn_v unit_tail_ua iref_ua vmid_v icc_ma xq4_vce_v} {
    set figure($name) [sim::value $log $name]
}

# Start-up, from enable rising at 100 ns with vcc up and from vcc ramping over 1 us with enable on
# it. vbn and vmid must come within 5 mV of the operating point and iref within 1 %, and stay
# there. XQ4's base sits on ncr, which only the replica loop holds, so its largest VCE is reported
# over the whole run and over the points where its base current is reversed.
set stop 3e-6
set starts [dict create \
    en "vcc vcc 0 $vdd\nven en 0 pwl(0 0 100n 0 101n $vdd)" \
    vcc "vcc vcc 0 pwl(0 0 100n 0 1.1u $vdd)\nven en vcc 0"]
dict for {start sources} $starts {
    set path [file join [sim::workdir] startup_$start.txt]
    sim::run startup_$start [subst -nocommands {
$sources
$loads
.options method=trap
.control
save v(vbn) v(vmid) i(viref) v(xbias.c4) @q.xbias.xq4.qnpn13g2[ib]
tran 0.2n $stop 0 0.2n
let vce = v(xbias.c4) - v(vbn)
wrdata $path v(vbn) v(vmid) i(viref) vce @q.xbias.xq4.qnpn13g2[ib]
.endc
}]
    lassign [sim::wrdata $path 5] times vbn vmid iref vce base
    set settled 0.0
    foreach time $times a $vbn b $vmid c $iref {
        if {abs($a - $figure(vbn_v)) > 5e-3 || abs($b - $figure(vmid_v)) > 5e-3
                || abs($c * 1e6 - $figure(iref_ua)) > 0.01 * $figure(iref_ua)} {
            set settled $time
        }
    }
    if {$settled > 0.9 * $stop} {
        fail "start-up from $start: vbn, vmid or iref not settled [expr {$stop * 1e6}] us after the start"
    }
    set figure(startup_${start}_us) [expr {($settled - 100e-9) * 1e6}]
    set figure(startup_${start}_vbn_v) [lindex $vbn end]
    set figure(startup_${start}_iref_ua) [expr {[lindex $iref end] * 1e6}]
    set figure(startup_${start}_vmid_v) [lindex $vmid end]
    set figure(startup_${start}_xq4_vce_v) [tcl::mathfunc::max {*}$vce]
    set reversed 0.0
    foreach value $vce current $base {
        if {$current < 0 && $value > $reversed} {
            set reversed $value
        }
    }
    set figure(startup_${start}_xq4_vce_reversed_v) $reversed
}

# level shifter: pulses of growing width through two kit inverters, 20 fF pump-like load
set widths {30 40 50 60 70 80 90 100 110 120 140 160 180 200 250 300 400 500 600}
set half [expr {$vdd / 2.0}]
set halfl [expr {$vddl / 2.0}]
set deck "vcc vcc 0 $vdd\nvddl vddl 0 $vddl\n"
set measures ""
set index 0
foreach width $widths {
    set t1 [expr {1.03 + $width / 1000.0}]
    set t2 [expr {$t1 + 0.03}]
    append deck "vsrc$index src$index 0 pwl(0 0 1n 0 1.03n $vddl ${t1}n $vddl ${t2}n 0 4n 0 4.03n $vddl 6n $vddl 6.03n 0)\n"
    append deck "xdrv${index}a mid$index src$index vddl 0 sg13g2_inv_1\n"
    append deck "xdrv${index}b in$index mid$index vddl 0 sg13g2_inv_1\n"
    append deck "xshift$index vddl vcc 0 in$index out$index outb$index lvlshift\n"
    append deck "cout$index out$index 0 20f\ncoutb$index outb$index 0 20f\n"
    append measures "meas tran wi$index trig v(in$index) val=$halfl rise=1 targ v(in$index) val=$halfl fall=1\n"
    append measures "meas tran pk$index max v(out$index) from=1n to=3.5n\n"
    append measures "print wi$index pk$index\n"
    incr index
}
set last [expr {$index - 1}]
set log [sim::run lvlshift_tran [subst -nocommands {
$deck
.options method=trap
.control
tran 1p 8n
$measures
meas tran tin_rise when v(in$last)=$halfl rise=1 from=3.5n
meas tran tout_rise when v(out$last)=$half rise=1 from=3.5n
meas tran tin_fall when v(in$last)=$halfl fall=1 from=5.5n
meas tran tout_fall when v(out$last)=$half fall=1 from=5.5n
let lvl_rise_ps = (tout_rise - tin_rise) * 1e12
let lvl_fall_ps = (tout_fall - tin_fall) * 1e12
print lvl_rise_ps lvl_fall_ps
.endc
}]]
set rise [sim::value $log lvl_rise_ps]
set fall [sim::value $log lvl_fall_ps]
set figure(lvl_delay_ps) [expr {max($rise, $fall)}]

# narrowest input pulse, measured at the shifter input, that still reaches 90 % of vcc
set narrowest ""
for {set i 0} {$i < $index} {incr i} {
    set width [sim::value $log wi$i]
    set peak [sim::value $log pk$i]
    if {$peak >= 0.9 * $vdd && ($narrowest eq "" || $width < $narrowest)} {
        set narrowest $width
    }
}
if {$narrowest eq ""} {
    fail "no pulse up to [lindex $widths end] ps reached a full output swing"
}
set figure(lvl_min_pulse_ps) [expr {$narrowest * 1e12}]

# loop filter zero from the ratio across the zero resistor
set log [sim::run lpf_ac {
iin 0 out dc 0 ac 1
rleak out 0 1e12
xfilter out 0 lpf
.control
ac dec 200 1e4 1e9
let ratio = abs(v(xfilter.nz) / v(out))
meas ac fzero when ratio=0.70710678 fall=1
let lpf_zero_mhz = fzero / 1e6
print lpf_zero_mhz
.endc
}]
set figure(lpf_zero_mhz) [sim::value $log lpf_zero_mhz]

foreach name {vbn_v unit_tail_ua iref_ua vmid_v icc_ma xq4_vce_v lvl_delay_ps lvl_min_pulse_ps lpf_zero_mhz} {
    puts [format "%s = %.4g" $name $figure($name)]
}
foreach start {en vcc} {
    foreach name {us vbn_v iref_ua vmid_v xq4_vce_v xq4_vce_reversed_v} {
        puts [format "startup_%s_%s = %.4g" $start $name $figure(startup_${start}_$name)]
    }
}
puts [format "lvl_rise_ps = %.4g" $rise]
puts [format "lvl_fall_ps = %.4g" $fall]
sim::report bias
