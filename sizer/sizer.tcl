package require Tcl 8.6

namespace eval ::sizer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "bin/sizer"
    variable keys [dict create]
    variable writers {}

    # legal geometry per device, in um, as the kit's DRC and models allow
    variable devices {
        npn13G2      {we_um {0.07 0.07} le_um {0.9 0.9} nx {1 10}}
        sg13_lv_nmos {w_um {0.15 100.0} l_um {0.13 20.0} ng {1 64}}
        sg13_lv_pmos {w_um {0.15 100.0} l_um {0.13 20.0} ng {1 64}}
        rppd         {w_um {0.5 20.0} l_um {0.5 200.0}}
        rsil         {w_um {0.5 20.0} l_um {0.5 200.0}}
        cap_cmim     {w_um {1.14 100.0} l_um {1.14 100.0}}
    }
}

proc ::sizer::fail {message} {
    return -code error -errorcode {SIZER INPUT} $message
}

proc ::sizer::require {key kind args} {
    variable keys
    dict set keys $key [list $kind {*}$args]
}

proc ::sizer::writer {name} {
    variable writers
    if {$name ni $writers} { lappend writers $name }
}

proc ::sizer::made_by {} {
    variable command
    return "made by $command"
}

proc ::sizer::value {sizes key} {
    if {![dict exists $sizes $key]} {
        fail "sizes: no value for key $key"
    }
    return [lindex [dict get $sizes $key] 0]
}

proc ::sizer::reason {sizes key} {
    return [lindex [dict get $sizes $key] 1]
}

# safe parse of a dict file with comment lines
proc ::sizer::read_dict_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: file missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set kept {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} { continue }
        lappend kept $line
    }
    set body [join $kept \n]

    set safe [interp create -safe]
    try {
        interp eval $safe {
            proc parse {text} {
                if {[llength $text] % 2} { error "odd number of words" }
                set seen {}
                foreach {key value} $text {
                    if {$key in $seen} { error "key $key given twice" }
                    lappend seen $key
                }
                return [dict create {*}$text]
            }
        }
        set data [interp eval $safe [list parse $body]]
    } on error message {
        fail "$path: not a dict of one key per line ($message)"
    } finally {
        interp delete $safe
    }
    return $data
}

proc ::sizer::check_number {path key text kind low high} {
    if {$kind eq "integer"} {
        if {![string is entier -strict $text]} {
            fail "$path: key $key: '$text' is not a whole number"
        }
    } elseif {![string is double -strict $text]} {
        fail "$path: key $key: '$text' is not a number"
    }
    if {$text < $low || $text > $high} {
        fail "$path: key $key: $text lies outside $low to $high"
    }
}

proc ::sizer::check_entry {path key rule text} {
    variable devices
    set kind [lindex $rule 0]
    switch -- $kind {
        integer - number {
            lassign $rule kind low high
            check_number $path $key $text $kind $low $high
        }
        choice {
            if {$text ni [lrange $rule 1 end]} {
                fail "$path: key $key: '$text' is not one of [join [lrange $rule 1 end] {, }]"
            }
        }
        device {
            if {![dict exists $devices $text]} {
                fail "$path: key $key: unknown device '$text'"
            }
            set wanted [lindex $rule 1]
            if {$wanted ne "" && $text ne $wanted} {
                fail "$path: key $key: device '$text' where $wanted is drawn"
            }
        }
        geometry {
            lassign $rule kind device axis
            lassign [dict get $devices $device $axis] low high
            set number_kind [expr {$axis in {nx ng} ? "integer" : "number"}]
            if {$low == $high && [string is double -strict $text] && $text != $low} {
                fail "$path: key $key: $device $axis must be $low um, not $text (fixed by the kit)"
            }
            check_number $path $key $text $number_kind $low $high
        }
        optional {
            if {[string is double -strict $text] && $text == 0} { return }
            check_entry $path $key [list geometry {*}[lrange $rule 1 end]] $text
        }
        default {
            fail "sizer: key $key has an unknown rule $kind"
        }
    }
}

proc ::sizer::read_sizes {path} {
    variable keys
    set data [read_dict_file $path]

    dict for {key entry} $data {
        if {![dict exists $keys $key]} {
            fail "$path: key $key is not a size the sizer knows"
        }
        if {[llength $entry] != 2 || [string trim [lindex $entry 1]] eq ""} {
            fail "$path: key $key: expected {value reason}"
        }
    }
    dict for {key rule} $keys {
        if {![dict exists $data $key]} {
            fail "$path: key $key is missing"
        }
        check_entry $path $key $rule [lindex [dict get $data $key] 0]
    }
    return $data
}

# write through a temporary file so a failed run leaves the old view
proc ::sizer::emit {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.partial"
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# every writer returns a list of path and text pairs; nothing is written until all succeed
proc ::sizer::views {sizes folder} {
    variable writers
    set outputs {}
    foreach name $writers {
        foreach {path text} [$name $sizes] {
            lappend outputs [file join $folder $path] $text
        }
    }
    foreach {path text} $outputs {
        emit $path $text
    }
    return [dict keys $outputs]
}

foreach module {ring cells benches lift pvt loop lo_start layout layout_shunts log spec gummel guess law search_bench search_pick search search_record networks networks_record inductor inductor_study} {
    source [file join [file dirname [file normalize [info script]]] $module.tcl]
}
unset module

package provide sizer 0.1
