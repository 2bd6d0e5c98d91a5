package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]
set cases [file join $root tests cases sizes]

proc sizes_error {path} {
    try {
        ::sizer::read_sizes $path
    } trap {SIZER} message {
        return $message
    }
    return "accepted"
}

# one key of the project's file changed, each case in a file of its own name
proc bad_case {name key entry} {
    set sizes [::sizer::read_dict_file [file join $::root spec ring_mixer.sizes]]
    if {$entry eq "drop"} {
        dict unset sizes $key
    } else {
        dict set sizes $key $entry
    }
    set text ""
    dict for {k v} $sizes { append text [list $k $v] \n }
    return [makeFile $text $name.sizes]
}

set words {
    missing_key "is missing" garbled_number "not a whole number" nx_eleven "outside 1 to 10"
    nx_zero "outside 1 to 10" emitter_length "must be 0.9 um" unknown_device "unknown device"
    unknown_key "not a size the sizer knows" no_reason "expected {value reason}" law_out_of_range "outside"
    if_cap_small "outside 1.14 to 100.0" if_cap_large "outside 1.14 to 100.0" base_cap_small "outside 1.14 to 100.0"
    base_cap_large "outside 1.14 to 100.0" base_cap_garbled "not a number" base_cap_negative "outside 1.14 to 100.0"
}
set channel [open [file join $cases bad_sizes.txt] r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match "#*" $line]} { continue }
    lassign $line case key entry
    test sizes-refuse-$case "the reader refuses $case" -body {
        set message [sizes_error [bad_case $case $key $entry]]
        list [string match "*$case.sizes*" $message] [string match "*key $key*" $message] \
            [string match "*[dict get $words $case]*" $message]
    } -result {1 1 1}
}
close $channel

test sizes-refuse-duplicate "a key given twice is refused" -body {
    string match "*duplicate_key.sizes*ring_nx given twice*" [sizes_error [file join $cases duplicate_key.sizes]]
} -result 1

test sizes-refuse-missing-file "a missing sizes file is refused with its name" -body {
    set message [sizes_error [file join $cases absent.sizes]]
    string match "*absent.sizes*missing*" $message
} -result 1

test sizes-refuse-garbled-file "a file that is no dict is refused" -body {
    string match "*not a dict*" [sizes_error [file join $cases unbalanced.sizes]]
} -result 1

test sizes-accept-edges "the legal ends of the Nx range are taken" -body {
    set result {}
    foreach nx {1 10} {
        set path [bad_case edge_$nx ring_nx [list $nx "an end of the legal range"]]
        lappend result [::sizer::value [::sizer::read_sizes $path] ring_nx]
    }
    set result
} -result {1 10}

test sizes-accept-shunt-edges "a shunt side of 0 and the ends of the cmim range are taken" -body {
    set result {}
    foreach side {0 1.14 100.0} {
        set path [bad_case shunt_$side ring_if_cap_um [list $side "an end of the legal range"]]
        lappend result [::sizer::value [::sizer::read_sizes $path] ring_if_cap_um]
    }
    set result
} -result {0 1.14 100.0}

test sizes-project-file "the project's sizes file is read whole" -body {
    ::sizer::value [::sizer::read_sizes [file join $root spec ring_mixer.sizes]] ring_device
} -result npn13G2

test sizes-writes-nothing "a refused file leaves the output folder empty" -body {
    set folder [makeDirectory refused_views]
    set path [bad_case nx_eleven ring_nx {11 "one past the kit's largest Nx"}]
    set status [catch {exec tclsh [file join $root bin sizer] views $path $folder} message]
    list $status [glob -nocomplain -directory $folder *] [string match "*ring_nx*" $message]
} -result {1 {} 1}

cleanupTests
