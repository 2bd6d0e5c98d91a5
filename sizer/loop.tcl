namespace eval ::sizer::loop {
    namespace path ::sizer

    # LO amplitudes per side at which the loop is shown, off to compression drive
    variable amplitudes {0 0.1 0.2 0.6}

    # the project's least acceptable margins of the VBIAS loop at any corner and LO drive
    variable least_phase_margin_deg 60
    variable least_gain_margin_db 10

    variable figures {vbias_v loop_dc_db unity_crossings phase_crossings unity_hz pm_deg gain_margin_db}
    variable table_columns {corner lo_v vbias_v loop_dc_db unity_hz pm_deg gain_margin_db}
}

proc ::sizer::loop::deck {sizes} {
    lassign [::sizer::cells::ring_load $sizes 12] load mean
    return "core_bias loop gain, broken at the sense gate, with the ring's quasi-static load
* [made_by]
.include corner.inc
.include core_bias_break.spice
.param lo_amp=0.2 extra_decap=0
xbias VBIAS VDD 0 fb core_bias_break
Vsupply VDD 0 {vdd}
Cextra VBIAS 0 {extra_decap}

* the break closes at DC and opens at every analysis frequency
* core_bias_break is core_bias with the gate of XMN4 moved from VBIAS to the port fb
Lbreak VBIAS fb 1g
Cinject fb inject 1
Vinject inject 0 dc 0 ac 1

* mean base current of the ring over the LO phase
$load

.control
set num_threads=1
op
let vbias_v = v(VBIAS)
print vbias_v

ac dec 40 1k 10g
let loop = -v(VBIAS)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_dc_db = loop_db\[0\]
print loop_dc_db

* A loop that starts near 180 degrees feeds back positively.
let phase_start = loop_deg\[0\]
if abs(phase_start) > 90
  echo \"Error: loop: the loop phase at 1 kHz is $&phase_start degrees, so the feedback is positive\"
end

* crossings of 0 dB and of -180 degrees, counted over the sweep
let last = length(loop_db) - 1
let before = last - 1
let flips = abs((loop_db\[1,$&last\] gt 0) - (loop_db\[0,$&before\] gt 0))
let unity_crossings = mean(flips)*length(flips)
let flips = abs((loop_deg\[1,$&last\] lt -180) - (loop_deg\[0,$&before\] lt -180))
let phase_crossings = mean(flips)*length(flips)
print unity_crossings phase_crossings

if unity_crossings > 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let pm_deg = 180 + unity_deg
  print pm_deg
end
if phase_crossings > 0
  meas ac phase_hz when loop_deg=-180 fall=1
  meas ac phase_db find loop_db at=phase_hz
  let gain_margin_db = -phase_db
  print gain_margin_db
end
.endc
.end
"
}

proc ::sizer::loop::views {sizes} {
    return [list benches/loop_break.sp [deck $sizes]]
}
::sizer::writer ::sizer::loop::views

# core_bias with the gate of XMN4 on its own port
proc ::sizer::loop::break_netlist {text} {
    set replaced 0
    incr replaced [regsub -line {^\.subckt core_bias VBIAS VDD VSS$} $text {.subckt core_bias_break VBIAS VDD VSS fb} text]
    incr replaced [regsub -line {^(XMN4 sense) VBIAS (tail .*)$} $text {\1 fb \2} text]
    incr replaced [regsub -line {^\.ends core_bias$} $text {.ends core_bias_break} text]
    if {$replaced != 3} {
        fail "loop: core_bias is not drawn as the loop break expects (the sense device XMN4 with its gate on VBIAS)"
    }
    return $text
}

proc ::sizer::loop::header {corner} {
    set lines [list ".lib cornerMOSlv.lib mos_[dict get $corner process]"]
    foreach {library part} {cornerHBT.lib hbt cornerRES.lib res cornerCAP.lib cap} {
        lappend lines ".lib $library ${part}_[dict get $corner $part]"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".option seed=1"
    return [join $lines \n]
}

# figures of one point; a missing or garbled figure or an error line stops the reading
proc ::sizer::loop::read {output where} {
    variable figures
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp -- $::sizer::gummel::error_pattern $line]} {
            fail "$where: ngspice reported '[string trim $line]'"
        }
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S+)} $line -> name text]} { continue }
        if {$name ni $figures} { continue }
        if {![string is double -strict $text] || [catch {expr {double($text)}} number] || abs($number) > 1e300} {
            fail "$where: line '[string trim $line]' holds no number"
        }
        if {[dict exists $found $name]} {
            fail "$where: $name is printed more than once"
        }
        dict set found $name $number
    }

    set wanted {vbias_v loop_dc_db unity_crossings phase_crossings}
    if {[dict exists $found unity_crossings] && [dict get $found unity_crossings] > 0} {
        lappend wanted unity_hz pm_deg
    }
    if {[dict exists $found phase_crossings] && [dict get $found phase_crossings] > 0} {
        lappend wanted gain_margin_db
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            fail "$where: no value for $name"
        }
    }
    return $found
}

# the reasons a point falls short of the least margins, empty when it holds
proc ::sizer::loop::shortfall {point} {
    variable least_phase_margin_deg
    variable least_gain_margin_db
    set reasons {}
    set crossings [dict get $point unity_crossings]
    if {$crossings > 1} {
        lappend reasons "the loop gain crosses 0 dB [expr {int($crossings)}] times"
    } elseif {$crossings == 1 && [dict get $point pm_deg] < $least_phase_margin_deg} {
        lappend reasons "phase margin [format %.1f [dict get $point pm_deg]] degrees"
    } elseif {$crossings == 0 && [dict get $point loop_dc_db] > 0} {
        lappend reasons "the loop gain stays above 0 dB to the end of the sweep"
    }
    if {[dict get $point phase_crossings] > 0 && [dict get $point gain_margin_db] < $least_gain_margin_db} {
        lappend reasons "gain margin [format %.1f [dict get $point gain_margin_db]] dB"
    }
    return $reasons
}

# the point of least phase margin among those that cross 0 dB
proc ::sizer::loop::least {rows} {
    set worst ""
    foreach row $rows {
        set point [lindex $row 2]
        if {[dict get $point unity_crossings] == 0} { continue }
        if {$worst eq "" || [dict get $point pm_deg] < [dict get [lindex $worst 2] pm_deg]} {
            set worst $row
        }
    }
    return $worst
}

proc ::sizer::loop::jobs {sizes spec folder bias} {
    variable amplitudes
    set inputs [file join $folder inputs]
    file mkdir $inputs
    lassign [::sizer::cells::ring_load $sizes 12] load
    emit [file join $inputs core_bias_break.spice] [break_netlist $bias]\n
    emit [file join $inputs ring_load.inc] $load\n
    set text [deck $sizes]

    set jobs {}
    foreach corner [::sizer::spec::corners $spec] {
        set name [dict get $corner name]
        emit [file join $inputs $name corner.inc] [header $corner]\n
        foreach amplitude $amplitudes {
            set point_text [string map [list "lo_amp=0.2 " "lo_amp=$amplitude "] $text]
            lappend jobs [file join $folder ${name}_lo$amplitude] $point_text \
                [list [file join $inputs $name corner.inc] [file join $inputs core_bias_break.spice] \
                    [file join $inputs ring_load.inc]]
        }
    }
    return $jobs
}

# one row per corner and LO amplitude, in the limits file's corner order
proc ::sizer::loop::run {sizes spec folder {workers 4} {bias ""}} {
    variable amplitudes
    if {$bias eq ""} {
        set bias [::sizer::cells::core_bias $sizes]
    }
    file delete -force $folder
    set outputs [::sizer::gummel::run [jobs $sizes $spec $folder $bias] $workers]
    set rows {}
    foreach corner [::sizer::spec::corners $spec] {
        set name [dict get $corner name]
        foreach amplitude $amplitudes {
            set point_folder [file join $folder ${name}_lo$amplitude]
            set point [read [dict get $outputs $point_folder] "loop: run in $point_folder"]
            lappend rows [list $name $amplitude $point]
        }
    }
    return $rows
}

proc ::sizer::loop::cell {point name} {
    if {![dict exists $point $name]} { return - }
    set value [dict get $point $name]
    switch -- $name {
        vbias_v { return [format %.4f $value] }
        unity_hz { return [format %.2f [expr {$value / 1e6}]] }
        default { return [format %.1f $value] }
    }
}

proc ::sizer::loop::table {rows} {
    set lines [list [format "%-10s  %-5s  %-8s  %-11s  %-14s  %-12s  %s" \
        corner "LO V" "VBIAS V" "loop dB" "unity MHz" "phase deg" "gain dB"]]
    foreach row $rows {
        lassign $row corner amplitude point
        set cells [lmap name {vbias_v loop_dc_db unity_hz pm_deg gain_margin_db} { cell $point $name }]
        lappend lines [format "%-10s  %-5s  %-8s  %-11s  %-14s  %-12s  %s" $corner $amplitude {*}$cells]
    }
    return [join $lines \n]
}

# the committed table file, as bin/sizer loop writes it and the sizing log reads it
proc ::sizer::loop::table_text {rows} {
    return "# [made_by]\n[table $rows]\n"
}
