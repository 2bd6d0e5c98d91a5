::sizer::require bench_ip3_low_dbm number -60 0
::sizer::require bench_ip3_high_dbm number -60 0
::sizer::require bench_ip3_spacing_ghz number 0.25 2
::sizer::require bench_ip3_floor_bins integer 4 32
::sizer::require bench_ip3_step_ps number 0.1 2.0

namespace eval ::sizer::ip3 {
    namespace path ::sizer

    # the least slope of the products, its greatest, and their least height over the floor
    variable slope_limits {2.7 3.3}
    variable floor_margin_db 20
}

# the bins of a channel's wanted tones at LO + f1 and LO + f2 and of its
# products at LO + 2 f1 - f2 and LO + 2 f2 - f1, with f1 below f2
proc ::sizer::ip3::bins {channel spacing} {
    set lo [dict get $channel lo_ghz]
    set if [dict get $channel if_ghz]
    set low [expr {$if - $spacing / 2.0}]
    set high [expr {$if + $spacing / 2.0}]
    set frequencies [dict create \
        wanted_low [expr {$lo + $low}] wanted_high [expr {$lo + $high}] \
        product_low [expr {$lo + 2 * $low - $high}] product_high [expr {$lo + 2 * $high - $low}]]
    set bins [dict create]
    dict for {name ghz} $frequencies {
        dict set bins $name [conv_bin $ghz]
    }
    conv_bin $low
    conv_bin $high
    return [list $bins $frequencies]
}

# Every product of the two tones with one LO lies an odd number of half
# spacings from LO + IF, so the bins a whole number of spacings away hold only
# the floor.
proc ::sizer::ip3::floor_bins {channel spacing count} {
    variable ::sizer::period_ns
    set centre [conv_bin [dict get $channel rf_ghz]]
    set pitch [expr {round($spacing * $period_ns)}]
    set bins {}
    for {set step -$count} {$step <= $count} {incr step} {
        lappend bins [expr {$centre + $step * $pitch}]
    }
    return $bins
}

# tones of one run in dBm at the load, and its floor
proc ::sizer::ip3::reading {label bins floor} {
    set lines {}
    foreach name {wanted_low wanted_high product_low product_high} {
        lappend lines "let tone = mag(rf\[[dict get $bins $name]\])" \
            "let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)" "set ${name}_$label = \"\$&power\""
    }
    set first [lindex $floor 0]
    lappend lines "let floor = mag(rf\[$first\])"
    foreach bin [lrange $floor 1 end] {
        lappend lines "let floor = (floor gt mag(rf\[$bin\]))*floor + (floor le mag(rf\[$bin\]))*mag(rf\[$bin\])"
    }
    lappend lines "let power = 10*log10(floor*floor/(2*port_ohm)/1e-3)" "set floor_$label = \"\$&power\"" \
        "echo \"ip3: $label wanted \$wanted_low_$label and \$wanted_high_$label dBm, products \$product_low_$label and \$product_high_$label dBm, floor \$floor_$label dBm\""
    return [join $lines \n]\n
}

# one level of a channel, each tone at its available power
proc ::sizer::ip3::level {name channel label dbm emf bins frequencies floor} {
    set run [channel_transient $name $channel ip3]
    set spectrum [channel_spectrum $label [dict get $bins wanted_low] [dict get $frequencies wanted_low]]
    return [string map [list @name@ $name @label@ $label @dbm@ $dbm @emf@ $emf] "
* @name@ at @dbm@ dBm a tone
if failed eq 0
  alter vifamp dc = @emf@
[indent $run]end
if failed eq 0
[indent $spectrum][indent [reading $label $bins $floor]]end
"]
}

# The intercept of each product is read at the low level, where the wanted
# tone lies half the gap to its product below the intercept, and the lower
# of the two intercepts is the channel's figure.
proc ::sizer::ip3::intercept {name} {
    return [string map [list @name@ $name] {
if failed eq 0
  setplot const
  let slope_low = ($product_low_@name@_high - $product_low_@name@_low)/(high_dbm - low_dbm)
  let slope_high = ($product_high_@name@_high - $product_high_@name@_low)/(high_dbm - low_dbm)
  let intercept_low = $wanted_low_@name@_low + ($wanted_low_@name@_low - $product_low_@name@_low)/2
  let intercept_high = $wanted_high_@name@_low + ($wanted_high_@name@_low - $product_high_@name@_low)/2
  let oip3_@name@ = (intercept_low lt intercept_high)*intercept_low + (intercept_low ge intercept_high)*intercept_high
  set slope_low_@name@ = "$&slope_low"
  set slope_high_@name@ = "$&slope_high"
  echo "ip3: @name@ intercepts $&intercept_low and $&intercept_high dBm, slopes $&slope_low and $&slope_high dB per dB"
end
}]
}

proc ::sizer::ip3::checks {name} {
    variable slope_limits
    variable floor_margin_db
    lassign $slope_limits least greatest
    set text {}
    foreach side {low high} {
        append text [string map [list @name@ $name @side@ $side @least@ $least @greatest@ $greatest] {if ($slope_@side@_@name@ lt @least@) | ($slope_@side@_@name@ gt @greatest@)
  echo "Error: ip3: the @name@ product at LO + 2 f@side@ rises $slope_@side@_@name@ dB per dB, outside @least@ to @greatest@"
  set fault = 1
end
}]
        foreach level {low high} {
            append text [string map [list @name@ $name @side@ $side @level@ $level @margin@ $floor_margin_db] {let height = $product_@side@_@name@_@level@ - $floor_@name@_@level@
if height lt @margin@
  echo "Error: ip3: the @name@ product at LO + 2 f@side@ is $&height dB over the floor at the @level@ level, under @margin@ dB"
  set fault = 1
end
}]
        }
    }
    return $text
}

proc ::sizer::ip3::figures {spec} {
    set names {}
    foreach name [dict keys [conv_channels $spec]] {
        lappend names oip3_${name}_dbm
    }
    return $names
}

proc ::sizer::ip3::print {spec} {
    set lines [list "setplot const"]
    foreach name [dict keys [conv_channels $spec]] {
        lappend lines "let oip3_${name}_dbm = oip3_$name"
    }
    lappend lines "print [join [figures $spec] { }]"
    return [join $lines \n]\n
}

# two IF tones in place of the one, each at the EMF of ifamp
proc ::sizer::ip3::netlist {sizes spec} {
    set one "bif ifemf 0 v = v(ifamp)*sin(2*pi*v(iffrequency)*1e9*time)"
    set two "vifspacing ifspacing 0 dc [value $sizes bench_ip3_spacing_ghz]\nbif ifemf 0 v = v(ifamp)*(sin(2*pi*(v(iffrequency) - v(ifspacing)/2)*1e9*time) + sin(2*pi*(v(iffrequency) + v(ifspacing)/2)*1e9*time))"
    set text [rf_netlist [dict replace $sizes bench_step_ps [dict get $sizes bench_ip3_step_ps]] $spec]
    if {[string first $one $text] < 0} {
        fail "ip3 bench: the RF netlist has no IF source to split into two tones"
    }
    return [string map [list $one $two] $text]
}

proc ::sizer::ip3::deck {sizes {spec ""}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set port_ohm [dict get $spec port_ohm]
    set spacing [value $sizes bench_ip3_spacing_ghz]
    set count [value $sizes bench_ip3_floor_bins]
    set low_dbm [value $sizes bench_ip3_low_dbm]
    set high_dbm [value $sizes bench_ip3_high_dbm]
    if {$high_dbm <= $low_dbm} {
        fail "ip3 bench: the high level of $high_dbm dBm is not above the low level of $low_dbm dBm"
    }

    set runs {}
    set checks [operating_check ip3]
    foreach {name channel} [conv_channels $spec] {
        lassign [bins $channel $spacing] bins frequencies
        set floor [floor_bins $channel $spacing $count]
        foreach level {low high} dbm [list $low_dbm $high_dbm] {
            append runs [level $name $channel ${name}_$level $dbm [::sizer::comp::emf $port_ohm $dbm] $bins $frequencies $floor]
            append checks [channel_checks ip3 ${name}_$level]
        }
        append runs [intercept $name]
        append checks [checks $name]
    }

    set parameters [format ".param low_dbm=%s high_dbm=%s\n.csparam low_dbm={low_dbm}\n.csparam high_dbm={high_dbm}\n.csparam port_ohm={port_ohm}\n" $low_dbm $high_dbm]
    return "ip3 bench of ring_mixer\n* [made_by]\n\n$parameters[netlist $sizes $spec]\n[rf_window]\n[rf_operating ip3 lo_amp]$runs[rf_end $checks [print $spec]]"
}

proc ::sizer::ip3::read {output spec {where "ip3 run"}} {
    return [bench_read $output [figures $spec] $where]
}

proc ::sizer::ip3::views {sizes} {
    return [list benches/ip3.sp [deck $sizes]]
}
::sizer::writer ::sizer::ip3::views
