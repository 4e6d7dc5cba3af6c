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

set rowQuad 0.0
set rowClock -22.6
set rowTail1 -37.1
set rowTail2 -45.0
set yEmitter -31.2
set yTail -57.0
set yLoad 9.0

# load finger width (fw) and tail resistor length (rtailLength), as the device script drew them
source $root/build/gds/div2iq_devices.tcl

# Metal4 tracks between the rows
set loadTracks {out1 4.8 out2 6.0}
set quadTracks {ms1 -4.4 ms2 -5.6 shield1 -6.8 qn -8.2 shield2 -9.6 in -11.0 shield3 -12.4
    ip -13.8 shield4 -15.2 qp -16.6 shield5 -18.0}
set clockTracks {inp -26.6 inn -27.8}
set tailTracks {vbn -49.1 me1 -50.3 me2 -51.5}
set ymt -32.5
set ygnd [expr {$yTail - 1.3}]
set yvcc [expr {$yLoad + $fw + 2.6}]
set yvg [expr {$yLoad + $fw + 0.7}]
set ytop [expr {$yLoad + $fw + 4.0}]

# per latch nets, master first
set latches {
    -1 {out1 in out2 ip clockData inp clockLatch inn
        dataA in dataB ip latchA in latchB ip baseDataA qn baseDataB qp baseLatchA ip baseLatchB in}
    1  {out1 qn out2 qp clockData inn clockLatch inp
        dataA qn dataB qp latchA qn latchB qp baseDataA ip baseDataB in baseLatchA qp baseLatchB qn}
}

proc column {side i} { return [expr {$side * ($::inner + $::pitch * $i)}] }

proc track {list name} { return [dict get $list $name] }

# npn13G2 with its collector brought up and its base down on Metal2, its emitter on Metal3
proc npn {side x y} {
    place npn13G2 $x $y
    set c [expr {$x + 1.65 * $side}]
    set b [expr {$x - 1.65 * $side}]
    rect metal1 [expr {$x + 0.6 * $side}] [expr {$y + 1.01}] [expr {$x + 1.95 * $side}] [expr {$y + 1.48}]
    via via1 $c [expr {$y + 1.245}]
    rect metal1 [expr {$x - 0.6 * $side}] [expr {$y - 1.48}] [expr {$x - 1.95 * $side}] [expr {$y - 1.02}]
    via via1 $b [expr {$y - 1.245}]
    via via2 $x $y
    return [list $c $b]
}

proc m2tap {x y} { via {via2 via3} $x $y }
proc m3tap {x y} { via via3 $x $y }

foreach {side names} $latches {
    set net [dict create {*}$names]

    # switching quad, pairs centred on the middle of the row
    set quad {dataA latchA latchB dataB dataB latchB latchA dataA}
    set bases {baseDataA baseLatchA baseLatchB baseDataB baseDataB baseLatchB baseLatchA baseDataA}
    set emitters {ms1 ms2 ms2 ms1 ms1 ms2 ms2 ms1}
    for {set i 0} {$i < 8} {incr i} {
        set x [column $side $i]
        lassign [npn $side $x $rowQuad] c b
        set cnet [dict get $net [lindex $quad $i]]
        set o [expr {$cnet eq [dict get $net out1] ? "out1" : "out2"}]
        vline metal2 $c [expr {$rowQuad + 1.03}] [expr {[track $loadTracks $o] + 0.2}]
        m2tap $c [track $loadTracks $o]
        set bnet [dict get $net [lindex $bases $i]]
        vline metal2 $b [expr {$rowQuad - 1.05}] [expr {[track $quadTracks $bnet] - 0.2}]
        m2tap $b [track $quadTracks $bnet]
        set e [lindex $emitters $i]
        vline metal3 $x $rowQuad [expr {[track $quadTracks $e] - 0.2}]
        m3tap $x [track $quadTracks $e]
    }

    # clock pairs, ABBA twice, each over its own emitter resistor
    set clocks {clockData clockLatch clockLatch clockData clockData clockLatch clockLatch clockData}
    for {set i 0} {$i < 8} {incr i} {
        set x [column $side $i]
        lassign [npn $side $x $rowClock] c b
        set e [expr {[lindex $clocks $i] eq "clockData" ? "ms1" : "ms2"}]
        vline metal2 $c [expr {$rowClock + 1.03}] [expr {[track $quadTracks $e] - 0.2}]
        m2tap $c [track $quadTracks $e]
        set bnet [dict get $net [lindex $clocks $i]]
        vline metal2 $b [expr {$rowClock - 1.05}] [expr {[track $clockTracks $bnet] - 0.2}]
        m2tap $b [track $clockTracks $bnet]
        place div2iq_remit [expr {$x - 2.0}] $yEmitter
        set head [expr {$yEmitter + 2.18}]
        vline metal3 $x $rowClock $head
        via {via1 via2} $x $head 0.5 0.36
        rect metal1 [expr {$x - 1.8}] [expr {$yEmitter - 0.3}] [expr {$x + 1.8}] [expr {$ymt + 0.3}]
    }
    hline metal1 $ymt [column $side -0.3] [column $side 7.3] 1.0

    # tails, two rows of six columns, each column one tail of two units
    for {set i 1} {$i < 7} {incr i} {
        set x [column $side $i]
        npn $side $x $rowTail1
        lassign [npn $side $x $rowTail2] c b
        vline metal2 $c [expr {$rowTail2 + 1.03}] $ymt
        via via1 $c $ymt
        vline metal2 $b [expr {$rowTail1 - 1.05}] [expr {[track $tailTracks vbn] - 0.2}]
        m2tap $b [track $tailTracks vbn]
        set e [expr {$i % 2 ? "me1" : "me2"}]
        vline metal3 $x $rowTail1 [expr {[track $tailTracks $e] - 0.2}]
        m3tap $x [track $tailTracks $e]
    }

    # tail resistors
    foreach {i e} {2 me1 5 me2} {
        set x [column $side $i]
        place div2iq_rtail [expr {$x - 3.0}] $yTail
        set head [expr {$yTail + $rtailLength + 0.28}]
        set tap [expr {$x + 1.2 * $side}]
        via {via1 via2} $tap $head 0.5 0.36
        vline metal3 $tap $head [track $tailTracks $e]
        m3tap $tap [track $tailTracks $e]
        rect metal1 [expr {$x - 3.0}] [expr {$yTail - 0.3}] [expr {$x + 3.0}] $ygnd
    }

    # latch buses
    set near [expr {$side * ($inner - 2.2)}]
    set far [expr {$side * $busend}]
    foreach name {out1 out2} { hline metal4 [track $loadTracks $name] $near $far }
    foreach name {ms1 ms2} { hline metal4 [track $quadTracks $name] $near $far }
    foreach name {me1 me2} { hline metal4 [track $tailTracks $name] $near $far }

    # loads, inner one on out1
    foreach {start o} {1.5 out1 23.52 out2} {
        set x0 [expr {$side > 0 ? $start : -$start - 19.02}]
        place div2iq_load $x0 $yLoad
        # the PCell leaves its 24 gates apart, so a poly bar above the fingers ties them
        rect poly [expr {$x0 + 0.34}] [expr {$yLoad + $::fw + 0.1}] [expr {$x0 + 18.68}] [expr {$yLoad + $::fw + 1.1}]
        rect metal1 [expr {$x0 + 0.34}] [expr {$yLoad + $::fw + 0.45}] [expr {$x0 + 18.68}] [expr {$yLoad + $::fw + 0.95}]
        rect metal2 [expr {$x0 - 0.3}] [expr {$yLoad + 0.4}] [expr {$x0 + 19.32}] [expr {$yLoad + 1.4}]
        rect metal2 [expr {$x0 - 0.3}] [expr {$yLoad + $::fw - 1.4}] [expr {$x0 + 19.32}] [expr {$yLoad + $::fw - 0.4}]
        for {set k 0} {$k < 24} {incr k 3} {
            via pc [expr {$x0 + 0.54 + 0.78 * $k}] [expr {$yLoad + $::fw + 0.7}]
        }
        for {set k 1} {$k < 24} {incr k 3} {
            via via1 [expr {$x0 + 0.54 + 0.78 * $k}] $yvg
        }
        for {set k 0} {$k < 25} {incr k} {
            set xf [expr {$x0 + 0.15 + 0.78 * $k}]
            via via1 $xf [expr {$yLoad + ($k % 2 ? 0.9 : $::fw - 0.9)}] 0.36 0.6
        }
        foreach dx {2.5 9.5 16.5} {
            set xs [expr {$side > 0 ? $x0 + $dx : $x0 + 19.02 - $dx}]
            vline metal2 $xs [expr {$yLoad + 0.4}] [expr {[track $loadTracks $o] - 0.2}]
            m2tap $xs [track $loadTracks $o]
            set xv [expr {$xs + 1.5 * $side}]
            via via2 $xv [expr {$yLoad + $::fw - 0.9}]
            vline metal3 $xv [expr {$yLoad + $::fw - 0.9}] $yvcc
            m3tap $xv $yvcc
        }
    }

    # outputs down to the base tracks, out to the top edge
    # every strap runs down to the lowest output track, so the four are of one length
    foreach {o dx} {out1 1 out2 2} {
        set x [expr {$side * ($inner + $pitch * $dx - 3.75)}]
        set name [dict get $net $o]
        vline metal5 $x [expr {[track $quadTracks qp] - 0.2}] $ytop
        via via4 $x [track $loadTracks $o]
        via via4 $x [track $quadTracks $name]
        pin $name metal5 $x [expr {$ytop - 0.3}]
    }
}

# shared buses
foreach name {in ip qn qp} { hline metal4 [track $quadTracks $name] -$busend $busend 0.4 }
foreach name {shield1 shield2 shield3 shield4 shield5} {
    hline metal4 [track $quadTracks $name] -$busend $busend 0.3
}
foreach name {inp inn} { hline metal4 [track $clockTracks $name] -$busend $busend }
hline metal4 [track $tailTracks vbn] -$busend $busend

# vcc shields between the output tracks
foreach side {-1 1} {
    set x [expr {$side * ($busend - 0.5)}]
    vline metal5 $x [expr {[track $quadTracks shield5] - 0.3}] $yvcc 0.6
    via via4 $x $yvcc
    foreach name {shield1 shield2 shield3 shield4 shield5} { via via4 $x [track $quadTracks $name] }
}
hline metal2 $yvg -45.0 45.0
hline metal4 $yvcc -$busend $busend 2.0
hline metal1 $ygnd -$busend $busend 2.0

# wells and taps
rect nwell -45.6 [expr {$yLoad - 1.0}] 45.6 [expr {$yLoad + $fw + 0.62}]
foreach xt {-44.04 -22.02 0.0 22.02 44.04} {
    rect ntapc [expr {$xt - 0.5}] [expr {$yLoad + 0.3}] [expr {$xt + 0.5}] [expr {$yLoad + $fw - 0.3}]
}
foreach {xa xb} {-44.04 -42.39 -23.67 -20.37 -1.65 1.65 20.37 23.67 42.39 44.04} {
    rect metal1 $xa [expr {$yLoad + $fw / 2 - 0.2}] $xb [expr {$yLoad + $fw / 2 + 0.2}]
}
# Magic draws Activ on the contact type's own area, so the diffusion is painted around it
rect ptap -$busend [expr {$ygnd - 0.45}] $busend [expr {$ygnd + 0.45}]
rect ptapc [expr {0.2 - $busend}] [expr {$ygnd - 0.2}] [expr {$busend - 0.2}] [expr {$ygnd + 0.2}]

# ports
pin vcc metal4 0 $yvcc
pin vg metal2 0 $yvg
pin gnd metal1 0 $ygnd
pin inp metal4 0 [track $clockTracks inp]
pin inn metal4 0 [track $clockTracks inn]
pin vbn metal4 0 [track $tailTracks vbn]

select top cell
puts "div2iq bbox [box values]"
gds write $root/build/gds/div2iq.gds
quit -noprompt
