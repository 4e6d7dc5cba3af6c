# corner table for runs outside signoff (make targets and plots); signoff's own runs use $SIGNOFF_HEADER
namespace eval corners {
    variable table {
        tt   {process tt vdd 3.3   vddl 1.2  temp 27  res typ cap typ hbt typ}
        slow {process ss vdd 3.135 vddl 1.14 temp 105 res wcs cap wcs hbt wcs}
        fast {process ff vdd 3.465 vddl 1.26 temp -40 res bcs cap bcs hbt bcs}
        slow_cold     {process ss vdd 3.135 vddl 1.14 temp -40 res wcs cap wcs hbt wcs}
        fast_hot_low  {process ff vdd 3.135 vddl 1.14 temp 105 res bcs cap bcs hbt bcs}
        fast_wcs_cold {process ff vdd 3.465 vddl 1.26 temp -40 res wcs cap wcs hbt wcs}
        slow_bcs_hot  {process ss vdd 3.135 vddl 1.14 temp 105 res bcs cap bcs hbt bcs}
    }
}

proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner '$name' (one of [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

proc corners::header_text {name {mismatch 0}} {
    set corner [get $name]
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set end [expr {$mismatch ? "_mismatch" : ""}]
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end \
            RES res_[dict get $corner res]$end CAP cap_[dict get $corner cap]$end \
            HBT hbt_[dict get $corner hbt]$end DIO dio_$diode] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines ".option seed=1" ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]" ".param vddl=[dict get $corner vddl]"
    return [join $lines \n]\n
}
