package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]
set cases [file join $root tests cases spec]
set project_spec [file join $root spec ring_mixer.spec]

proc spec_error {path} {
    try {
        ::sizer::spec::read $path
    } trap {SIZER} message {
        return $message
    }
    return "accepted"
}

# keys of the project's file changed, each case alone in a folder of its name
proc edited_case {name edits} {
    set spec [::sizer::read_dict_file $::project_spec]
    dict for {key entry} $edits {
        if {$entry eq "drop"} {
            dict unset spec $key
        } else {
            dict set spec $key $entry
        }
    }
    set text ""
    dict for {k v} $spec { append text [list $k $v] \n }
    set folder [makeDirectory spec_$name]
    return [makeFile $text $name.spec $folder]
}

set channel [open [file join $cases bad_specs.txt] r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match "#*" $line]} { continue }
    lassign $line case key entry words
    test spec-refuse-$case "the reader refuses $case" -body {
        set path [edited_case $case [list $key $entry]]
        set message [spec_error $path]
        list [string match "*$case.spec*" $message] [string match "*key $key*" $message] \
            [string match "*$words*" $message] [glob -nocomplain -tails -directory [file dirname $path] *]
    } -result [list 1 1 1 $case.spec]
}
close $channel

test spec-refuse-missing-file "a missing spec file is refused with its name" -body {
    string match "*absent.spec*missing*" [spec_error [file join $cases absent.spec]]
} -result 1

test spec-refuse-duplicate "a key given twice is refused" -body {
    set path [makeFile "lo_ghz {55 65}\nlo_ghz {60 65}\n" duplicate.spec]
    string match "*duplicate.spec*lo_ghz given twice*" [spec_error $path]
} -result 1

test spec-project-file "the project's spec file is read whole" -body {
    set spec [::sizer::spec::read $project_spec]
    set result {}
    foreach key [dict keys $spec] {
        lappend result $key [expr {$key eq "limits" ? [dict get $spec limits kit] : [dict get $spec $key]}]
    }
    set result
} -result [list lo_ghz {55 65} if_ghz {17.125 19.625} rf_ghz {72.125 84.625} port_ohm 50 lo_amp_v 0.2 \
    lo_amp_comp_v 0.6 supply_v 1.2 supply_tol 0.1 temp_c {-40 125} limits ihp-sg13g2 device npn13G2 \
    le_um 0.9 nx {1 10}]

test spec-accept-edges "the ends of each legal range are taken" -body {
    set result {}
    foreach {key entry} {nx {1 1} nx {10 10} supply_tol 0.5 temp_c {-40 125.5}} {
        lappend result [dict get [::sizer::spec::read [edited_case edge_$key [list $key $entry]]] $key]
    }
    set result
} -result {{1 1} {10 10} 0.5 {-40 125.5}}

test spec-three-channels "a third channel on the grid is taken" -body {
    set path [edited_case three_channels {lo_ghz {55 65 60} if_ghz {17.125 19.625 0.375} rf_ghz {72.125 84.625 60.375}}]
    dict get [::sizer::spec::read $path] rf_ghz
} -result {72.125 84.625 60.375}

test spec-limit-rows "rows of the locked limits file are read back" -body {
    set spec [::sizer::spec::read $project_spec]
    list [::sizer::spec::limit $spec conversion_gain_ch1 min] [::sizer::spec::limit $spec bias_current max] \
        [::sizer::spec::limit $spec lo_isolation_yield samples]
} -result {-9.0 200.0 40}

test spec-limit-absent "a row or key the limits file lacks is refused" -body {
    set spec [::sizer::spec::read $project_spec]
    set result {}
    foreach {row key} {conversion_gain_ch3 min bias_current min} {
        try {
            ::sizer::spec::limit $spec $row $key
            lappend result accepted
        } trap {SIZER} message {
            lappend result $message
        }
    }
    set result
} -result {{limits: no row conversion_gain_ch3} {limits: row bias_current has no min}}

test spec-corners "the corners come in the locked order with typ filled in" -body {
    join [::sizer::spec::corners [::sizer::spec::read $project_spec]] \n
} -result [join {
    {name tt process tt hbt typ res typ cap typ vdd 1.2 temp 27}
    {name slow_hot process ss hbt wcs res wcs cap wcs vdd 1.08 temp 125}
    {name slow_cold process ss hbt wcs res wcs cap wcs vdd 1.08 temp -40}
    {name fast_cold process ff hbt bcs res bcs cap bcs vdd 1.32 temp -40}
    {name fast_hot process ff hbt bcs res bcs cap bcs vdd 1.32 temp 125}
    {name sf process sf hbt typ res typ cap typ vdd 1.2 temp 27}
    {name fs process fs hbt typ res typ cap typ vdd 1.2 temp 27}
} \n]

cleanupTests
