set here [file dirname [file normalize [info script]]]
source [file join $here lib corners.tcl]
source [file join $here lib sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib search.tcl]

set fref 500e6
set fin 16e9
source [file join $here lib blocks.tcl]
set input_pp 0.4
set input_drop [expr {[sim::vdd] - [blocks::input_cm]}]
set source_ohm 50
set sampler_cap 150f

# 50 steps a cycle of the input; the trim runs take the step, length and loads of
# blocks::fso, so this bench picks the code that the divider and loop benches pick
set step [expr {1.0 / (50 * $fin)}]
set trim_step 1.5e-12
set trim_stop 3.0e-9
set trim_skip 1.0e-9
set run_stop 1.5e-9
set run_skip 0.5e-9

# The trim below is the control logic's DIV1 trim written in nutmeg, so that the trim and the
# 16 GHz run share one mismatch sample. search::trim stays the reference: its windows, count
# and too-fast rule are copied here, and the result is checked against it after the run.
set waves [file join [sim::workdir] waves.txt]
set body [string map [list @FIN@ $fin @AMP@ [expr {$input_pp / 4.0}] @DROP@ $input_drop \
    @RS@ $source_ohm @CS@ $sampler_cap @STEP@ $step @RUNSTOP@ $run_stop @RUNSKIP@ $run_skip \
    @TRIMSTEP@ $trim_step @TRIMSTOP@ $trim_stop @TRIMSKIP@ $trim_skip @FREF@ $fref \
    @STEPW@ $search::trim_step_window @FINALW@ $search::trim_final_window \
    @BITS@ $search::trim_bits @TOPBIT@ [expr {1 << ($search::trim_bits - 1)}] @WAVES@ $waves] {
.param code=32 amp=0 kick=0.05
.options method=trap klu

* supplies and bias
vcc vcc 0 {vdd}
vbuf vcc vccbuf 0
ven en 0 {vdd}
xbias vcc 0 en vbn iref vmid bias
viref iref 0 {vdd}

* load DAC code
vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
xdac vcc 0 d0 d1 d2 d3 d4 d5 vg loaddac

* 16 GHz drive through the oscillator follower's output impedance
* a short differential kick starts the free-running divider during the trim
vsp sp 0 dc 0 sin({vdd-@DROP@} {amp} @FIN@ 0 0 0)
vsn sn 0 dc 0 sin({vdd-@DROP@} {-amp} @FIN@ 0 0 0)
vkp kp sp dc 0 pulse(0 {kick} 0 5p 5p 20p 1)
vkn kn sn dc 0 pulse(0 {-kick} 0 5p 5p 20p 1)
rsp kp inp @RS@
rsn kn inn @RS@

* DIV1 with equal loads on I and Q
xdiv vcc 0 inp inn vg vbn ip in qp qn div2iq
xdiv2 vcc 0 ip in vbn div2p div2n cmldiv2
cdiv3p div2p 0 10f
cdiv3n div2n 0 10f
xdummy vcc 0 qp qn vbn dummyp dummyn cmldiv2
xbufi vccbuf 0 ip in vbn oip oin iqbuf
xbufq vccbuf 0 qp qn vbn oqp oqn iqbuf

* sampler
csip oip 0 @CS@
csin oin 0 @CS@
csqp oqp 0 @CS@
csqn oqn 0 @CS@

.control
set numdgt=12
let fref = @FREF@
let window = @STEPW@
let final_window = @FINALW@
let code = 0
let code_fso = 0
let bit = @TOPBIT@
let pass = 0

* binary search of the DAC, top bit first, then code 0 if every bit was cleared
while pass le @BITS@
  let trial = code + bit
  if pass eq @BITS@
    if code ne 0
      break
    end
    let trial = 0
  end
  alterparam code = $&trial
  reset
  tran @TRIMSTEP@ @TRIMSTOP@ 0 @TRIMSTEP@
  let fso = 0
  let d = v(ip) - v(in)
  let last = length(d) - 1
  let prev = length(d) - 2
  let d0 = d[0,$&prev]
  let d1 = d[1,$&last]
  let t0 = time[0,$&prev]
  let t1 = time[1,$&last]
  let edge = (d0 lt 0) and (d1 ge 0) and (t1 gt @TRIMSKIP@)
  let cross = t0 + (t1 - t0) * (0 - d0) / (d1 - d0 + 1 - edge)
  let edges = mean(edge) * length(edge)
  if edges ge 3
    let fso = 2 * (edges - 1) / (vecmax(cross * edge) - vecmin(cross * edge + 1 - edge))
  end
  let count = floor(window * fso / (32 * fref))
  echo trim_step $&trial $&count
  print fso
  if (count le window) and (8 * count ge 5 * window)
    let code = trial
    let code_fso = fso
  end
  let bit = bit / 2
  let pass = pass + 1
end
let final_count = floor(final_window * code_fso / (32 * fref))
echo trim_result $&code $&final_count

* 16 GHz drive at the kept code
alterparam code = $&code
alterparam amp = @AMP@
alterparam kick = 0
reset
tran @STEP@ @RUNSTOP@ 0 @STEP@
meas tran buffer_current avg i(vbuf) from=@RUNSKIP@ to=@RUNSTOP@
print buffer_current
let vi = v(oip) - v(oin)
let vq = v(oqp) - v(oqn)
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
wrdata @WAVES@ vi vq di dq
.endc
}]

if {[catch {sim::run iq $body} log]} {
    puts stderr $log
    exit 1
}

# trim steps as the deck saw them, each code's fso on the line after it
set table {}
set pending {}
foreach line [split $log \n] {
    if {[regexp {^trim_step\s+(\S+)\s+(\S+)\s*$} $line -> code count]} {
        set pending [expr {int(round($code))}]
    } elseif {$pending ne "" && [regexp {^fso\s*=\s*(\S+)\s*$} $line -> fso]} {
        dict set table $pending $fso
        set pending {}
    } elseif {[regexp {^trim_result\s+(\S+)\s+(\S+)\s*$} $line -> code count]} {
        set trim_code [expr {int(round($code))}]
        set trim_count [expr {int(round($count))}]
    }
}
if {![info exists trim_code] || [dict size $table] == 0} {
    puts stderr "iq: the deck printed no trim result (see [sim::workdir]/iq.log)"
    exit 1
}

# same table through search::trim, which must keep the same code
proc table_fso {table code} {
    if {![dict exists $table $code]} {
        error "search::trim asked for code $code, which the deck never measured"
    }
    return [dict get $table $code]
}
if {[catch {search::trim [list table_fso $table] $fref} reference]} {
    puts stderr "iq: $reference"
    exit 1
}
if {[dict get $reference code] != $trim_code || [dict get $reference count] != $trim_count} {
    puts stderr "iq: deck kept code $trim_code (count $trim_count), search::trim keeps\
        [dict get $reference code] (count [dict get $reference count])"
    exit 1
}

# mean slope over the samples that hold a rising zero crossing
proc rising_slope {times values} {
    set slopes {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [lindex $values $k-1]
        set after [lindex $values $k]
        if {$before < 0 && $after >= 0} {
            lappend slopes [expr {($after - $before) / ([lindex $times $k] - [lindex $times $k-1])}]
        }
    }
    if {[llength $slopes] == 0} {
        error "rising_slope: no rising crossing"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# buffer outputs, and DIV1's own outputs to show what the buffers add
lassign [sim::wrdata $waves 4] times output_i output_q div1_i div1_q
set first [lsearch -sorted -real -bisect $times $run_skip]
foreach name {times output_i output_q div1_i div1_q} {
    set $name [lrange [set $name] [expr {$first + 1}] end]
}
set phase [measure::phase_error_deg $times $output_i $times $output_q]
set div1_phase [measure::phase_error_deg $times $div1_i $times $div1_q]
set swing [expr {[tcl::mathfunc::max {*}$output_i] - [tcl::mathfunc::min {*}$output_i]}]

puts "trim_code = $trim_code"
puts "trim_count = $trim_count"
puts "trim_ok = [dict get $reference ok]"
puts [format "phase_error_deg = %.4f" $phase]
puts [format "div1_phase_error_deg = %.4f" $div1_phase]
puts [format "swing_mv = %.1f" [expr {1e3 * $swing}]]
puts [format "edge_mv_per_ps = %.2f" [expr {1e-9 * [rising_slope $times $output_i]}]]
puts [format "current_ma = %.4f" [expr {1e3 * abs([sim::value $log buffer_current])}]]
sim::report iq
