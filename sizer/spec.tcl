namespace eval ::sizer::spec {
    variable keys {
        lo_ghz if_ghz rf_ghz port_ohm lo_amp_v lo_amp_comp_v supply_v supply_tol temp_c
        limits device le_um nx
    }
    variable kit ihp-sg13g2

    # tomllib arrived in Python 3.11
    variable toml_to_json {
import json, sys, tomllib
with open(sys.argv[1], "rb") as source:
    json.dump(tomllib.load(source), sys.stdout, default=str)
}
}

proc ::sizer::spec::numbers {path key text {count ""}} {
    if {[catch {llength $text} length] || $length == 0} {
        ::sizer::fail "$path: key $key: '$text' is not a list of numbers"
    }
    if {$count ne "" && $length != $count} {
        ::sizer::fail "$path: key $key: expected $count number(s), not '$text'"
    }
    # string is double alone takes 0x10, Inf and NaN
    foreach value $text {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || ![string is double -strict $value]} {
            ::sizer::fail "$path: key $key: '$value' is not a number"
        }
    }
    return $text
}

# tones compare in whole steps of 125 MHz
proc ::sizer::spec::grid_steps {path key value} {
    set steps [expr {$value * 8.0}]
    if {abs($steps - round($steps)) > 1e-9} {
        ::sizer::fail "$path: key $key: $value GHz is off the 125 MHz grid"
    }
    return [expr {round($steps)}]
}

proc ::sizer::spec::positive {path key value unit} {
    if {$value <= 0} {
        ::sizer::fail "$path: key $key: $value $unit is not positive"
    }
}

proc ::sizer::spec::read {path} {
    variable keys
    set data [::sizer::read_dict_file $path]

    # keys
    dict for {key value} $data {
        if {$key ni $keys} {
            ::sizer::fail "$path: key $key is not a spec key"
        }
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            ::sizer::fail "$path: key $key is missing"
        }
    }

    # channels
    foreach key {lo_ghz if_ghz rf_ghz} {
        set steps($key) {}
        foreach value [numbers $path $key [dict get $data $key]] {
            positive $path $key $value GHz
            lappend steps($key) [grid_steps $path $key $value]
        }
    }
    set channels [llength $steps(lo_ghz)]
    foreach key {if_ghz rf_ghz} {
        if {[llength $steps($key)] != $channels} {
            ::sizer::fail "$path: key $key: [llength $steps($key)] channel(s) where lo_ghz has $channels"
        }
    }
    set channel 0
    foreach lo $steps(lo_ghz) intermediate $steps(if_ghz) rf $steps(rf_ghz) {
        incr channel
        if {$rf != $lo + $intermediate} {
            set sum [expr {($lo + $intermediate) / 8.0}]
            ::sizer::fail "$path: key rf_ghz: ch$channel RF [expr {$rf / 8.0}] GHz is not LO + IF = $sum GHz"
        }
    }

    # ports, drive and supply
    foreach {key unit} {port_ohm ohm lo_amp_v V lo_amp_comp_v V supply_v V} {
        positive $path $key [numbers $path $key [dict get $data $key] 1] $unit
    }
    set tolerance [numbers $path supply_tol [dict get $data supply_tol] 1]
    ::sizer::check_number $path supply_tol $tolerance number 0 0.5
    lassign [numbers $path temp_c [dict get $data temp_c] 2] cold hot
    if {$cold >= $hot} {
        ::sizer::fail "$path: key temp_c: range $cold to $hot C is upside down or empty"
    }

    # ring device and its axes
    set device [dict get $data device]
    ::sizer::check_entry $path device {device ""} $device
    if {![dict exists $::sizer::devices $device le_um] || ![dict exists $::sizer::devices $device nx]} {
        ::sizer::fail "$path: key device: $device has no emitter length and count to search"
    }
    ::sizer::check_entry $path le_um [list geometry $device le_um] \
        [numbers $path le_um [dict get $data le_um] 1]
    lassign [numbers $path nx [dict get $data nx] 2] fewest most
    foreach count [list $fewest $most] {
        ::sizer::check_entry $path nx [list geometry $device nx] $count
    }
    if {$fewest > $most} {
        ::sizer::fail "$path: key nx: range $fewest to $most is upside down"
    }

    # limits
    set limits_name [dict get $data limits]
    dict set data limits [read_limits $path $limits_name]

    # every locked corner inside the spec's supply and temperature
    set low [expr {[dict get $data supply_v] * (1 - $tolerance)}]
    set high [expr {[dict get $data supply_v] * (1 + $tolerance)}]
    foreach corner [corners $data] {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        if {$vdd < $low - 1e-9 || $vdd > $high + 1e-9} {
            ::sizer::fail "$path: key supply_v, key supply_tol: [format %.4g $low] to [format %.4g $high] V leaves out corner $name of $limits_name at $vdd V"
        }
        if {$temp < $cold || $temp > $hot} {
            ::sizer::fail "$path: key temp_c: $cold to $hot C leaves out corner $name of $limits_name at $temp C"
        }
    }
    return $data
}

# the limits path is taken from the repository root
proc ::sizer::spec::read_limits {path name} {
    variable kit
    variable toml_to_json
    set where "$path: key limits: $name"
    if {[llength $name] != 1} {
        ::sizer::fail "$path: key limits: '$name' is not one path"
    }
    set file [file join $::sizer::root $name]
    if {![file isfile $file] || ![file readable $file]} {
        ::sizer::fail "$where is missing or unreadable"
    }

    # parse
    set python [auto_execok python3]
    if {$python eq ""} {
        ::sizer::fail "$where cannot be read, python3 is not on the path"
    }
    if {[catch {exec {*}$python -c $toml_to_json $file} json]} {
        set last [lindex [split [string trim $json] \n] end]
        if {[string match "*TOMLDecodeError*" $last]} {
            ::sizer::fail "$where is not TOML ($last)"
        }
        ::sizer::fail "$where could not be read by python3 ($last)"
    }
    if {[catch {package require json}]} {
        ::sizer::fail "$where cannot be read, tcllib's json package is missing"
    }
    set limits [::json::json2dict $json]

    # kit, corners and rows
    if {![dict exists $limits kit] || [dict get $limits kit] ne $kit} {
        set found [expr {[dict exists $limits kit] ? [dict get $limits kit] : "none"}]
        ::sizer::fail "$where names kit $found, not $kit"
    }
    if {![dict exists $limits corner] || [llength [dict get $limits corner]] == 0} {
        ::sizer::fail "$where has no corner"
    }
    foreach corner [dict get $limits corner] {
        foreach field {name process vdd temp} {
            if {![dict exists $corner $field]} {
                ::sizer::fail "$where: a corner has no $field"
            }
        }
        if {![string is double -strict [dict get $corner vdd]]
                || ![string is double -strict [dict get $corner temp]]} {
            ::sizer::fail "$where: corner [dict get $corner name]: vdd or temp is not a number"
        }
    }
    if {![dict exists $limits spec]} {
        ::sizer::fail "$where has no spec row"
    }
    foreach row [dict get $limits spec] {
        if {![dict exists $row name]} {
            ::sizer::fail "$where: a spec row has no name"
        }
    }
    return $limits
}

# hbt, res and cap are typ unless the corner names them
proc ::sizer::spec::corners {spec} {
    set result {}
    foreach corner [dict get $spec limits corner] {
        set entry [dict create name [dict get $corner name] process [dict get $corner process]]
        foreach part {hbt res cap} {
            dict set entry $part [expr {[dict exists $corner $part] ? [dict get $corner $part] : "typ"}]
        }
        dict set entry vdd [dict get $corner vdd]
        dict set entry temp [dict get $corner temp]
        lappend result $entry
    }
    return $result
}

proc ::sizer::spec::limit {spec row_name key} {
    foreach row [dict get $spec limits spec] {
        if {[dict get $row name] ne $row_name} { continue }
        if {![dict exists $row $key]} {
            ::sizer::fail "limits: row $row_name has no $key"
        }
        return [dict get $row $key]
    }
    ::sizer::fail "limits: no row $row_name"
}
