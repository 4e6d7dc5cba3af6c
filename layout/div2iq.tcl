set root [file normalize [file join [file dirname [info script]] ..]]
set pdk $::env(PDK_ROOT)/ihp-sg13g2

gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $root/build/gds/div2iq_devices.gds
load div2iq -silent
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# via stacks, 0.4 um square unless given
proc via {layers x y {w 0.4} {h 0.4}} {
    foreach layer $layers {
        rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
}

proc vline {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hline {layer y x1 x2 {w 0.6}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

proc pin {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name center $layer
}

# floorplan
set pitch 7.5
set inner 4.75
set outer [expr {$inner + 7 * $pitch}]
set busend [expr {$outer + 2.2}]

set rowA 0.0
set rowB -21.0
set rowD1 -35.5
set rowD2 -43.4
set yRE -29.6
set yRT -55.4
set yP 9.0

# channel tracks (M4)
set trackO {out1 4.8 out2 6.0}
set trackS {ms1 -4.4 ms2 -5.6 shield1 -6.8 in -8.0 shield2 -9.2 qn -10.4 shield3 -11.6
    ip -12.8 shield4 -14.0 qp -15.2 shield5 -16.4}
set trackK {inp -25.0 inn -26.2}
set trackU {vbn -47.5 me1 -48.7 me2 -49.9}
set ymt -30.9
set ygnd [expr {$yRT - 1.3}]
set yvcc [expr {$yP + 6.6}]
set yvg [expr {$yP + 4.7}]
set ytop [expr {$yP + 8.0}]

# per latch nets, master first
set latches {
    -1 {out1 in out2 ip ms1 ms1 ms2 ms2 me1 me1 me2 me2 ckd inp ckl inn
        dA in dB ip lA in lB ip bdA qn bdB qp blA ip blB in}
    1  {out1 qn out2 qp ms1 ss1 ms2 ss2 me1 se1 me2 se2 ckd inn ckl inp
        dA qn dB qp lA qn lB qp bdA ip bdB in blA qp blB qn}
}

proc column {side i} { return [expr {$side * ($::inner + $::pitch * $i)}] }

proc track {list name} { return [dict get $list $name] }

# npn13G2 with its terminals brought out: collector up in M2, base down in M2, emitter down in M3
proc npn {side x y} {
    place npn13G2 $x $y
    set c [expr {$x + 1.65 * $side}]
    set b [expr {$x - 1.65 * $side}]
    rect metal1 [expr {$x + 0.6 * $side}] [expr {$y + 1.01}] [expr {$x + 1.95 * $side}] [expr {$y + 1.48}]
    via via1 $c [expr {$y + 1.245}]
    rect metal1 [expr {$x - 0.6 * $side}] [expr {$y - 1.48}] [expr {$x - 1.95 * $side}] [expr {$y - 1.02}]
    via via1 $b [expr {$y - 1.245}]
    via via2 $x $y
}

proc m2tap {x y} { via {via2 via3} $x $y }
proc m3tap {x y} { via via3 $x $y }

foreach {side names} $latches {
    set net [dict create {*}$names]

    # switching quad, pairs centred on the middle of the row
    set quad {dA lA lB dB dB lB lA dA}
    set bases {bdA blA blB bdB bdB blB blA bdA}
    set emitters {ms1 ms2 ms2 ms1 ms1 ms2 ms2 ms1}
    for {set i 0} {$i < 8} {incr i} {
        set x [column $side $i]
        npn $side $x $rowA
        set c [expr {$x + 1.65 * $side}]
        set b [expr {$x - 1.65 * $side}]
        set cnet [dict get $net [lindex $quad $i]]
        set o [expr {$cnet eq [dict get $net out1] ? "out1" : "out2"}]
        vline metal2 $c [expr {$rowA + 1.03}] [expr {[track $trackO $o] + 0.2}]
        m2tap $c [track $trackO $o]
        set bnet [dict get $net [lindex $bases $i]]
        vline metal2 $b [expr {$rowA - 1.05}] [expr {[track $trackS $bnet] - 0.2}]
        m2tap $b [track $trackS $bnet]
        set e [lindex $emitters $i]
        vline metal3 $x $rowA [expr {[track $trackS $e] - 0.2}]
        m3tap $x [track $trackS $e]
    }

    # clock pairs, ABBA twice, each over its own emitter resistor
    set clocks {ckd ckl ckl ckd ckd ckl ckl ckd}
    for {set i 0} {$i < 8} {incr i} {
        set x [column $side $i]
        npn $side $x $rowB
        set c [expr {$x + 1.65 * $side}]
        set b [expr {$x - 1.65 * $side}]
        set e [expr {[lindex $clocks $i] eq "ckd" ? "ms1" : "ms2"}]
        vline metal2 $c [expr {$rowB + 1.03}] [expr {[track $trackS $e] - 0.2}]
        m2tap $c [track $trackS $e]
        set bnet [dict get $net [lindex $clocks $i]]
        vline metal2 $b [expr {$rowB - 1.05}] [expr {[track $trackK $bnet] - 0.2}]
        m2tap $b [track $trackK $bnet]
        place div2iq_remit [expr {$x - 2.0}] $yRE
        set head [expr {$yRE + 2.18}]
        vline metal3 $x $rowB $head
        via {via1 via2} $x $head 0.5 0.36
        rect metal1 [expr {$x - 1.8}] [expr {$yRE - 0.3}] [expr {$x + 1.8}] [expr {$ymt + 0.3}]
    }
    hline metal1 $ymt [column $side -0.3] [column $side 7.3]

    # tails, two rows of six columns, each column one tail of two units
    for {set i 1} {$i < 7} {incr i} {
        set x [column $side $i]
        npn $side $x $rowD1
        npn $side $x $rowD2
        set c [expr {$x + 1.65 * $side}]
        set b [expr {$x - 1.65 * $side}]
        vline metal2 $c [expr {$rowD2 + 1.03}] $ymt
        via via1 $c $ymt
        vline metal2 $b [expr {$rowD1 - 1.05}] [expr {[track $trackU vbn] - 0.2}]
        m2tap $b [track $trackU vbn]
        set e [expr {$i % 2 ? "me1" : "me2"}]
        vline metal3 $x $rowD1 [expr {[track $trackU $e] - 0.2}]
        m3tap $x [track $trackU $e]
    }

    # tail resistors
    foreach {i e} {2 me1 5 me2} {
        set x [column $side $i]
        place div2iq_rtail [expr {$x - 3.0}] $yRT
        set head [expr {$yRT + 4.28}]
        set tap [expr {$x + 1.2 * $side}]
        via {via1 via2} $tap $head 0.5 0.36
        vline metal3 $tap $head [track $trackU $e]
        m3tap $tap [track $trackU $e]
        rect metal1 [expr {$x - 3.0}] [expr {$yRT - 0.3}] [expr {$x + 3.0}] $ygnd
    }

    # latch buses
    set near [expr {$side * ($inner - 2.2)}]
    set far [expr {$side * $busend}]
    foreach name {out1 out2} { hline metal4 [track $trackO $name] $near $far }
    foreach name {ms1 ms2} { hline metal4 [track $trackS $name] $near $far }
    foreach name {me1 me2} { hline metal4 [track $trackU $name] $near $far }

    # loads, inner one on out1
    foreach {start o} {1.5 out1 23.52 out2} {
        set x0 [expr {$side > 0 ? $start : -$start - 19.02}]
        place div2iq_load $x0 $yP
        rect poly [expr {$x0 + 0.34}] [expr {$yP + 4.1}] [expr {$x0 + 18.68}] [expr {$yP + 5.1}]
        rect metal1 [expr {$x0 + 0.34}] [expr {$yP + 4.45}] [expr {$x0 + 18.68}] [expr {$yP + 4.95}]
        rect metal2 [expr {$x0 - 0.3}] [expr {$yP + 0.4}] [expr {$x0 + 19.32}] [expr {$yP + 1.4}]
        rect metal2 [expr {$x0 - 0.3}] [expr {$yP + 2.6}] [expr {$x0 + 19.32}] [expr {$yP + 3.6}]
        for {set k 0} {$k < 24} {incr k 3} {
            via pc [expr {$x0 + 0.54 + 0.78 * $k}] [expr {$yP + 4.7}]
        }
        for {set k 1} {$k < 24} {incr k 3} {
            via via1 [expr {$x0 + 0.54 + 0.78 * $k}] $yvg
        }
        for {set k 0} {$k < 25} {incr k} {
            set xf [expr {$x0 + 0.15 + 0.78 * $k}]
            via via1 $xf [expr {$yP + ($k % 2 ? 0.9 : 3.1)}] 0.36 0.6
        }
        foreach dx {2.5 9.5 16.5} {
            set xs [expr {$side > 0 ? $x0 + $dx : $x0 + 19.02 - $dx}]
            vline metal2 $xs [expr {$yP + 0.4}] [expr {[track $trackO $o] - 0.2}]
            m2tap $xs [track $trackO $o]
            set xv [expr {$xs + 1.5 * $side}]
            via via2 $xv [expr {$yP + 3.1}]
            vline metal3 $xv [expr {$yP + 3.1}] $yvcc
            m3tap $xv $yvcc
        }
    }

    # outputs down to the base tracks, out to the top edge
    # every strap runs down to the lowest output track, so the four are of one length
    foreach {o dx} {out1 1 out2 2} {
        set x [expr {$side * ($inner + $pitch * $dx - 3.75)}]
        set name [dict get $net $o]
        vline metal5 $x [expr {[track $trackS qp] - 0.3}] $ytop 0.6
        via via4 $x [track $trackO $o]
        via via4 $x [track $trackS $name]
        pin $name metal5 $x [expr {$ytop - 0.3}]
    }
}

# shared buses
foreach name {in ip qn qp shield1 shield2 shield3 shield4 shield5} {
    hline metal4 [track $trackS $name] -$busend $busend
}
foreach name {inp inn} { hline metal4 [track $trackK $name] -$busend $busend }
hline metal4 [track $trackU vbn] -$busend $busend

# vcc shields between the output tracks
foreach side {-1 1} {
    set x [expr {$side * ($busend - 0.5)}]
    vline metal5 $x [expr {[track $trackS shield5] - 0.3}] $yvcc 0.6
    via via4 $x $yvcc
    foreach name {shield1 shield2 shield3 shield4 shield5} { via via4 $x [track $trackS $name] }
}
hline metal2 $yvg -45.0 45.0
hline metal4 $yvcc -$busend $busend 2.0
hline metal1 $ygnd -$busend $busend 1.0

# wells and taps
rect nwell -45.6 [expr {$yP - 1.0}] 45.6 [expr {$yP + 4.62}]
foreach xt {-44.04 -22.02 0.0 22.02 44.04} {
    rect ntapc [expr {$xt - 0.5}] [expr {$yP + 0.3}] [expr {$xt + 0.5}] [expr {$yP + 3.7}]
}
foreach {xa xb} {-44.04 -42.39 -23.67 -20.37 -1.65 1.65 20.37 23.67 42.39 44.04} {
    rect metal1 $xa [expr {$yP + 1.8}] $xb [expr {$yP + 2.2}]
}
rect ptap -$busend [expr {$ygnd - 0.45}] $busend [expr {$ygnd + 0.45}]
rect ptapc [expr {0.2 - $busend}] [expr {$ygnd - 0.2}] [expr {$busend - 0.2}] [expr {$ygnd + 0.2}]

# ports
pin vcc metal4 0 $yvcc
pin vg metal2 0 $yvg
pin gnd metal1 0 $ygnd
pin inp metal4 0 [track $trackK inp]
pin inn metal4 0 [track $trackK inn]
pin vbn metal4 0 [track $trackU vbn]

select top cell
puts "div2iq bbox [box values]"
gds write $root/build/gds/div2iq.gds
quit -noprompt
