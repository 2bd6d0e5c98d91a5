namespace eval ::sizer {
    # halves of the pvt bench, the run's own conditions first
    variable pvt_halves {run reference}
    # The probes are read at an operating point, where an ideal source's node
    # carries its value to rounding, so a microvolt or a microdegree is a real offset.
    variable pvt_probe_tolerance 1e-6
}

# the probe of the simulator's temperature, in C on its own node
proc ::sizer::pvt_probe {} {
    return {
* temperature probe
btemperature temperature_probe 0 v = temper
}
}

# temperature and supply read at the half's operating point, into the const plot
proc ::sizer::pvt_probes {half} {
    return [string map [list @half@ $half] {
* probes of the @half@ half
if failed eq 0
  setplot $op_plot
  let temperature = v(temperature_probe)
  let supply = v(vdd)
  setplot const
  let temp_@half@_c = {$op_plot}.temperature
  let vdd_@half@_v = {$op_plot}.supply
  echo "pvt: @half@ half at temper $&temp_@half@_c C and supply $&vdd_@half@_v V"
end
}]
}

# the half's load solution, operating point, probes and channels, with its figures kept under its name
proc ::sizer::pvt_half {half spec} {
    set text [rf_operating pvt lo_amp][pvt_probes $half]
    foreach {name channel} [conv_channels $spec] {
        append text [conv_channel $name $channel pvt ${half}_$name]
    }
    append text [string map [list @half@ $half] {
if failed eq 0
  setplot const
  set op_held_@half@ = $op_held
  let vbias_solved_@half@ = vbias_solved
end
}]
    return $text
}

# The reference half starts from a reset, which throws away every alter and
# reloads the circuit at the header's temperature. An option temp given before
# the reset is lost with it, so the option follows the reset. The supply is
# set again, and the load solution sets every other source that it alters. The
# optran setting, the set variables and the const plot are kept over the reset.
proc ::sizer::pvt_reset {} {
    return {
* reference conditions
setplot const
set run_half_done = 1
let run_half_done = 1
reset
setplot const
option temp = $&temp_nom
alter vdd dc = vdd_nom

* state kept over the reset
let state_kept = 0
let state_kept = run_half_done
if $?run_half_done = 0
  echo "Error: pvt: the reset lost the control section's variables"
  let failed = 1
end
if state_kept ne 1
  echo "Error: pvt: the reset lost the const plot"
  let failed = 1
end
}
}

# the checks of both halves' operating points and probes
proc ::sizer::pvt_checks {spec} {
    variable pvt_halves
    variable pvt_probe_tolerance
    set text ""
    foreach half $pvt_halves {
        append text [string map [list {$&vbias_solved } "\$&vbias_solved_$half "] [operating_check pvt op_held_$half]]
        foreach {name channel} [conv_channels $spec] {
            append text [channel_checks pvt ${half}_$name]
        }
    }
    append text [string map [list @tolerance@ $pvt_probe_tolerance] {if abs(vdd_run_v - vdd) gt @tolerance@
  echo "Error: pvt: the run half's supply read $&vdd_run_v V, not vdd at $&vdd V"
  set fault = 1
end
if abs(temp_reference_c - temp_nom) gt @tolerance@
  echo "Error: pvt: the reference half ran at $&temp_reference_c C, not temp_nom at $&temp_nom C"
  set fault = 1
end
if abs(vdd_reference_v - vdd_nom) gt @tolerance@
  echo "Error: pvt: the reference half's supply read $&vdd_reference_v V, not vdd_nom at $&vdd_nom V"
  set fault = 1
end
}]
    return $text
}

# each half's gains, and the largest deviation over the channels
proc ::sizer::pvt_print {spec} {
    variable pvt_halves
    set gains {}
    set text "setplot const\n"
    foreach {name channel} [conv_channels $spec] {
        foreach half $pvt_halves {
            append text "let cg_${half}_${name}_db = \$cg_${half}_$name\n"
            lappend gains cg_${half}_${name}_db
        }
    }
    set first 1
    foreach {name channel} [conv_channels $spec] {
        append text "let deviation_$name = abs(cg_run_${name}_db - cg_reference_${name}_db)\n"
        if {$first} {
            append text "let cg_dev_db = deviation_$name\n"
            set first 0
        } else {
            append text "if deviation_$name gt cg_dev_db\n  let cg_dev_db = deviation_$name\nend\n"
        }
    }
    append text "print cg_dev_db [join $gains] temp_run_c vdd_run_v temp_reference_c vdd_reference_v\n"
    return $text
}

proc ::sizer::pvt_deck {sizes {spec ""}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set reference "[pvt_reset]\nif failed eq 0\n[indent [pvt_half reference $spec]]end\n"
    return "pvt bench of ring_mixer\n* [made_by]\n\n[rf_netlist $sizes $spec {vdd vdd_nom temp_nom}][pvt_probe]\n[rf_window]\n[pvt_half run $spec]$reference[rf_end [pvt_checks $spec] [pvt_print $spec]]"
}

proc ::sizer::pvt_views {sizes} {
    return [list benches/pvt.sp [pvt_deck $sizes]]
}
::sizer::writer ::sizer::pvt_views

proc ::sizer::pvt_figures {spec} {
    set names {cg_dev_db}
    foreach {name channel} [conv_channels $spec] {
        lappend names cg_run_${name}_db cg_reference_${name}_db
    }
    return [list {*}$names temp_run_c vdd_run_v temp_reference_c vdd_reference_v]
}

# The printed deviation must be the largest of the printed gains' differences,
# which the deck takes from the same values, so they agree to the printed digits.
proc ::sizer::pvt_read {output {where "pvt run"} {spec ""}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set figures [bench_read $output [pvt_figures $spec] $where]
    set largest 0.0
    foreach {name channel} [conv_channels $spec] {
        set deviation [expr {abs([dict get $figures cg_run_${name}_db] - [dict get $figures cg_reference_${name}_db])}]
        set largest [expr {max($largest, $deviation)}]
    }
    if {abs([dict get $figures cg_dev_db] - $largest) > 1e-4} {
        fail "$where: cg_dev_db is [dict get $figures cg_dev_db] dB, not the largest deviation of the printed gains, $largest dB"
    }
    return $figures
}
