#!/usr/bin/env tclsh
# writes trim_sample7.txt: fso of every DAC code of mismatch sample 7 at tt, from the iq deck
# of release 86a2185 with its trim loop replaced by a sweep of all 64 codes
# run from a checkout of that release after make netlists headers build/spiceinit/.spiceinit
set root [pwd]
set handle [open benches/iq.tcl]
set text [read $handle]
close $handle

set text [string map [list {[file dirname [file normalize [info script]]]} "$root/benches"] $text]
set start [string first "* binary search of the DAC" $text]
set stop [string first "let final_count" $text]
set sweep {let trial = 0
while trial le 63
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
  echo sweep $&trial $&fso
  let trial = trial + 1
end
quit
}
set text [string replace $text $start [expr {$stop - 1}] $sweep]
set cut [string first "# trim steps as the deck saw them" $text]
set text [string range $text 0 [expr {$cut - 1}]]
append text {
set out [open [file join [file dirname [info script]] trim_sample7.txt] w]
puts $out "# code, fso in Hz: mismatch sample 7 at tt, written by trim_sample7.tcl"
foreach line [split $log \n] {
    if {[regexp {^sweep\s+(\S+)\s+(\S+)} $line -> code fso]} {
        puts $out [format "%d %.6e" [expr {int($code)}] $fso]
    }
}
close $out
}

# the sample's header: mismatch sections, seed 7
source benches/lib/corners.tcl
set header [file join [pwd] build header tt_sample7.spice]
set handle [open $header w]
puts -nonewline $handle [string map {seed=1 seed=7} [corners::header_text tt 1]]
close $handle

set script [file join [file dirname [file normalize [info script]]] trim_sample7_run.tcl]
set handle [open $script w]
puts $handle $text
close $handle
set env(SIGNOFF_CORNER) tt
set env(SIGNOFF_HEADER) $header
set env(SPICE_USERINIT_DIR) [file join [pwd] build spiceinit]
exec tclsh $script >@stdout 2>@stderr
file delete $script
