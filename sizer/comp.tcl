::sizer::require bench_comp_first_dbm number -20 20
::sizer::require bench_comp_step_db number 0.5 6
::sizer::require bench_comp_levels integer 2 12

namespace eval ::sizer::comp {
    namespace path ::sizer
}

# available IF power of each level, in dBm
proc ::sizer::comp::levels {sizes} {
    set first [value $sizes bench_comp_first_dbm]
    set step [value $sizes bench_comp_step_db]
    set levels {}
    for {set index 0} {$index < [value $sizes bench_comp_levels]} {incr index} {
        lappend levels [format %g [expr {$first + $index * $step}]]
    }
    return $levels
}

proc ::sizer::comp::emf {port_ohm dbm} {
    return [format %.6g [expr {sqrt(8.0 * $port_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}]]
}

proc ::sizer::comp::label {name index} {
    return ${name}_level[expr {$index + 1}]
}

# small-signal gain of a channel, the reference of its compression
proc ::sizer::comp::small {name channel} {
    set run [conv_channel $name $channel comp ${name}_small]
    return [string map [list @name@ $name @run@ $run] {
* @name@ small signal
if failed eq 0
  setplot const
  let if_emf = small_emf
  alter vifamp dc = small_emf
end
@run@if failed eq 0
  setplot const
  let small_@name@ = $cg_@name@_small
  let compression_before_@name@ = 0
  let level_before_@name@ = small_dbm
  echo "comp: @name@ at $&small_dbm dBm of IF, small-signal cg $&small_@name@ dB"
end
}]
}

# One level of a channel, run until a level compresses by 1 dB or more. The
# input 1 dB point is interpolated in dBm between that level and the one
# before. The ring's gain first rises with level and then falls, and at tt a
# line in dBm read its input 1 dB point 0.09 dB under a sweep in 1 dB steps,
# where a line in input power read it 0.34 dB over.
proc ::sizer::comp::level {name channel index dbm emf} {
    set label [label $name $index]
    set run [indent [conv_channel $name $channel comp $label]]
    set first_check [expr {$index == 0 ? [indent [string map [list @name@ $name] {if compression ge 1
  echo "Error: comp: the @name@ list starts at $&level_now dBm, which compresses by $&compression dB already"
  let failed = 1
end
}] "    "] : ""}]
    return [string map [list @name@ $name @label@ $label @dbm@ $dbm @emf@ $emf @run@ $run @first_check@ $first_check] {
* @name@ at @dbm@ dBm
if (failed eq 0) & (bracketed_@name@ eq 0)
  setplot const
  let if_emf = @emf@
  let level_now = @dbm@
  alter vifamp dc = @emf@
  let ran_@label@ = 1
@run@  if failed eq 0
    setplot const
    let compression = small_@name@ - $cg_@label@
    echo "comp: @name@ at @dbm@ dBm of IF, cg $cg_@label@ dB, compression $&compression dB"
@first_check@    if (failed eq 0) & (compression ge 1)
      let bracketed_@name@ = 1
      let input_1db = level_before_@name@ + (1 - compression_before_@name@)*(level_now - level_before_@name@)/(compression - compression_before_@name@)
      let op1db_@name@ = input_1db + small_@name@ - 1
      echo "comp: @name@ input 1 dB point $&input_1db dBm, output $&op1db_@name@ dBm"
    end
    let compression_before_@name@ = compression
    let level_before_@name@ = level_now
  end
end
}]
}

proc ::sizer::comp::unbracketed {name} {
    return [string map [list @name@ $name] {if (failed eq 0) & (bracketed_@name@ eq 0)
  echo "Error: comp: the @name@ levels end at $&level_before_@name@ dBm with compression $&compression_before_@name@ dB, short of 1 dB"
  let failed = 1
end
}]
}

proc ::sizer::comp::figures {spec} {
    set names {}
    foreach name [dict keys [conv_channels $spec]] {
        lappend names op1db_${name}_dbm
    }
    foreach name [dict keys [conv_channels $spec]] {
        lappend names cg_${name}_small_db
    }
    return [list {*}$names vbias_comp_v]
}

proc ::sizer::comp::print {spec} {
    set lines [list "setplot const"]
    foreach name [dict keys [conv_channels $spec]] {
        lappend lines "let op1db_${name}_dbm = op1db_$name" "let cg_${name}_small_db = small_$name"
    }
    lappend lines "let vbias_comp_v = \$vbias_op" "print [join [figures $spec] { }]"
    return [join $lines \n]\n
}

proc ::sizer::comp::deck {sizes {spec ""}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set port_ohm [dict get $spec port_ohm]
    set channels [conv_channels $spec]
    set levels [levels $sizes]

    set flags "\n* levels not yet run\nsetplot const\n"
    set runs {}
    set checks [operating_check comp]
    foreach {name channel} $channels {
        append flags "let bracketed_$name = 0\n"
        append runs [small $name $channel]
        append checks [channel_checks comp ${name}_small]
        set index 0
        foreach dbm $levels {
            set label [label $name $index]
            append flags "let ran_$label = 0\n"
            append runs [level $name $channel $index $dbm [emf $port_ohm $dbm]]
            append checks "if ran_$label eq 1\n[indent [channel_checks comp $label]]end\n"
            incr index
        }
        append runs [unbracketed $name]
    }

    set parameters [format ".param lo_amp_comp=%s small_dbm=%s small_emf=%s\n.csparam lo_amp_comp={lo_amp_comp}\n.csparam small_dbm={small_dbm}\n.csparam small_emf={small_emf}\n" \
        [dict get $spec lo_amp_comp_v] $::sizer::if_dbm [emf $port_ohm $::sizer::if_dbm]]
    return "comp bench of ring_mixer\n* [made_by]\n\n$parameters[rf_netlist $sizes $spec]\n[rf_window]$flags\n[rf_operating comp lo_amp_comp]$runs[rf_end $checks [print $spec]]"
}

proc ::sizer::comp::read {output spec {where "comp run"}} {
    return [bench_read $output [figures $spec] $where]
}

proc ::sizer::comp::views {sizes} {
    return [list benches/comp.sp [deck $sizes]]
}
::sizer::writer ::sizer::comp::views
