::sizer::require bench_floor_bins integer 4 64
::sizer::require bench_floor_margin_db number 10 60

namespace eval ::sizer::lift {
    namespace path ::sizer
}

# run labels of a channel, with the tap on VBIAS and on 0 V
proc ::sizer::lift::labels {name} {
    return [list ${name}_bias ${name}_zero]
}

proc ::sizer::lift::figures {spec} {
    set names {}
    foreach name [dict keys [conv_channels $spec]] {
        lappend names lift_${name}_db cg_${name}_bias_db cg_${name}_zero_db floor_${name}_zero_db
    }
    return $names
}

# largest bin either side of the RF tone in the zero-bias spectrum, as a gain
# The spectrum plot of the channel's run is still the current plot here.
proc ::sizer::lift::floor {name channel floor_bins} {
    set bin [conv_bin [dict get $channel rf_ghz]]
    set label ${name}_zero
    return [string map [list @label@ $label @below_first@ [expr {$bin - $floor_bins}] @below_last@ [expr {$bin - 1}] \
        @above_first@ [expr {$bin + 1}] @above_last@ [expr {$bin + $floor_bins}]] {if failed eq 0
  let below = vecmax(mag(rf[@below_first@,@below_last@]))
  let above = vecmax(mag(rf[@above_first@,@above_last@]))
  let floor = (below gt above)*below + (below le above)*above
  let floor_gain = 20*log10(2*floor/if_emf)
  set floor_@label@ = "$&floor_gain"
  echo "lift: @label@ floor $&floor_gain dB, the largest of bins @below_first@ to @above_last@ less the tone"
end
}]
}

proc ::sizer::lift::floor_check {name} {
    set label ${name}_zero
    return [string map [list @label@ $label] {let margin = $cg_@label@ - $floor_@label@
if margin lt floor_margin_db
  echo "Error: lift: the @label@ tone is $&margin dB above the floor, under $&floor_margin_db dB"
  set fault = 1
end
}]
}

proc ::sizer::lift::print {spec} {
    set lines [list "setplot const"]
    foreach name [dict keys [conv_channels $spec]] {
        lassign [labels $name] bias zero
        lappend lines "let cg_${name}_bias_db = \$cg_$bias" "let cg_${name}_zero_db = \$cg_$zero" \
            "let floor_${name}_zero_db = \$floor_$zero" "let lift_${name}_db = cg_${name}_bias_db - cg_${name}_zero_db"
    }
    lappend lines "print [join [figures $spec] { }]"
    return [join $lines \n]\n
}

# The zero-bias runs set the tap's gain to 0, so the bases sit at 0 V while
# the pin keeps its ring load from the biased runs' solution.
proc ::sizer::lift::deck {sizes {spec ""}} {
    set floor_bins [value $sizes bench_floor_bins]
    set floor_margin_db [value $sizes bench_floor_margin_db]
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set channels [conv_channels $spec]
    set checks [operating_check lift]
    set biased {}
    set zero {}
    foreach {name channel} $channels {
        lassign [labels $name] bias_label zero_label
        append biased [conv_channel $name $channel lift $bias_label]
        append zero [conv_channel $name $channel lift $zero_label] [floor $name $channel $floor_bins]
        append checks [channel_checks lift $bias_label] [channel_checks lift $zero_label]
    }
    foreach name [dict keys $channels] {
        append checks [floor_check $name]
    }
    set tap_off {
* LO centre tap on 0 V
if failed eq 0
  alter elotap gain = 0
  echo "lift: LO centre tap on 0 V"
end
}
    set netlist [rf_netlist $sizes $spec]
    set netlist [string map [list ".param port_ohm=" ".param floor_margin_db=$floor_margin_db\n.csparam floor_margin_db=\{floor_margin_db\}\n.param port_ohm="] $netlist]
    return "lift bench of ring_mixer\n* [made_by]\n\n$netlist\n[rf_window]\n[rf_operating lift lo_amp]$biased$tap_off$zero[rf_end $checks [print $spec]]"
}

proc ::sizer::lift::read {output spec {where "lift run"}} {
    return [bench_read $output [figures $spec] $where]
}

proc ::sizer::lift::views {sizes} {
    return [list benches/lift.sp [deck $sizes]]
}
::sizer::writer ::sizer::lift::views
