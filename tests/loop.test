package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases]
set runs [file join $root build tests loop]
set sizes [::sizer::read_sizes [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]

proc corner {name} {
    foreach corner [::sizer::spec::corners $::spec] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner $name"
}

# the loop deck at tt on a stand-in generator, one LO amplitude, read as the sizer reads a point
proc stand_in_run {name stand_in amplitude} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases loop $stand_in] [file join $folder core_bias_break.spice]
    ::sizer::emit [file join $folder corner.inc] [::sizer::loop::header [corner tt]]\n
    set deck [string map [list "lo_amp=0.2 " "lo_amp=$amplitude "] [::sizer::loop::deck $::sizes]]
    return [::sizer::loop::reading [::sizer::spice_run $folder $deck] $folder]
}

# hand figures of gain / ((1 + jf/p1)(1 + jf/p2)...), magnitude and phase in degrees
proc hand_loop {gain poles f} {
    set magnitude $gain
    set phase 0.0
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole) * 180.0 / acos(-1)}]
    }
    return [list $magnitude $phase]
}

proc bisect {gain poles index target low high} {
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [hand_loop $gain $poles $middle] $index] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

set three_poles {1e4 2e7 2e8}
set four_poles {1e4 1e6 1e6 1e6}

# the hand three-pole loop on the deck's sweep, with each phase moved by the multiple of 360 degrees the offset gives
proc hand_response {offset} {
    set frequencies {}
    set gains {}
    set phases {}
    set points [::sizer::loop::sweep_points]
    for {set k 0} {$k < $points} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 40.0)}]
        lassign [hand_loop 1000.0 $::three_poles $f] magnitude phase
        lappend frequencies $f
        lappend gains [expr {20.0 * log10($magnitude)}]
        lappend phases [expr {$phase + 360.0 * [{*}$offset $k]}]
    }
    return [list $frequencies $gains $phases]
}

proc no_offset {k} { return 0 }
proc upper_half_up {k} { return [expr {$k > 140}] }
proc alternate_down {k} { return [expr {-($k % 2)}] }

# the hand three-pole loop as a loop.data file
proc write_response {name lines} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    ::sizer::emit [file join $folder loop.data] [join $lines \n]\n
    return $folder
}

proc hand_lines {} {
    lassign [hand_response no_offset] frequencies gains phases
    set lines {}
    foreach f $frequencies gain $gains phase $phases {
        set magnitude [expr {pow(10.0, $gain / 20.0)}]
        set radians [expr {$phase * acos(-1) / 180.0}]
        lappend lines [format " %.8e  %.8e %.8e " $f [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    return $lines
}

set hand_unity [bisect 1000.0 $three_poles 0 1.0 1e4 2e8]
set hand_margin [expr {180.0 + [lindex [hand_loop 1000.0 $three_poles $hand_unity] 1]}]
set hand_crossing [bisect 1000.0 $three_poles 1 -180.0 1e4 1e10]
set hand_gain_margin [expr {-20.0 * log10([lindex [hand_loop 1000.0 $three_poles $hand_crossing] 0])}]

test loop-hand-three-pole "the deck reads a three-pole loop as the hand calculation gives it" -body {
    set found [stand_in_run three_pole three_pole.spice 0]
    puts "three-pole loop: unity [dict get $found unity_hz] Hz against $hand_unity, margin [dict get $found pm_deg] against $hand_margin degrees, gain margin [dict get $found gain_margin_db] against $hand_gain_margin dB"
    list [expr {abs([dict get $found loop_dc_db] - 60.0) < 0.1}] \
        [expr {abs([dict get $found unity_hz] / $hand_unity - 1.0) < 0.02}] \
        [expr {abs([dict get $found pm_deg] - $hand_margin) < 1.0}] \
        [expr {abs([dict get $found gain_margin_db] - $hand_gain_margin) < 0.5}] \
        [llength [dict get $found unity]] [llength [dict get $found phase]] [::sizer::loop::shortfall $found]
} -result {1 1 1 1 1 1 {}}

test loop-hand-four-pole "a four-pole loop whose phase passes -180 degrees above 0 dB fails where the hand calculation puts it" -body {
    set found [stand_in_run four_pole four_pole.spice 0]
    set crossing [bisect 1000.0 $four_poles 1 -180.0 1e4 1e8]
    set gain [expr {20.0 * log10([lindex [hand_loop 1000.0 $four_poles $crossing] 0])}]
    lassign [lindex [dict get $found phase] 0] frequency read_gain sense
    puts "four-pole loop: phase crossing at $frequency Hz against $crossing, loop gain $read_gain against $gain dB"
    list [expr {abs($frequency / $crossing - 1.0) < 0.02}] [expr {abs($read_gain - $gain) < 0.5}] $sense \
        [llength [::sizer::loop::shortfall $found]] [lindex [::sizer::loop::shortfall $found] 0]
} -match glob -result {1 1 -180 1 {the phase passes -180 degrees at 0.5* MHz with the loop gain at 2*.* dB}}

test loop-positive-feedback "a loop that feeds back positively fails the run" -body {
    stand_in_run positive positive.spice 0
} -returnCodes error -match glob -result {*feedback is positive*}

# phase readings offset by multiples of 360 degrees
foreach offset {upper_half_up alternate_down} {
    test loop-unwrap-$offset "phases offset by 360 degrees ($offset) give the margins of the plain reading" -body {
        set plain [::sizer::loop::margins {*}[hand_response no_offset]]
        set moved [::sizer::loop::margins {*}[hand_response $offset]]
        lmap name {pm_deg unity_hz gain_margin_db phase_hz} {
            expr {abs([dict get $moved $name] - [dict get $plain $name]) < 1e-9 * abs([dict get $plain $name])}
        }
    } -result {1 1 1 1}
}

test loop-unwrap-hand "the margins of the hand loop's phase, wrapped, are the hand figures" -body {
    lassign [hand_response no_offset] frequencies gains phases
    set found [::sizer::loop::margins $frequencies $gains [lmap phase $phases { ::sizer::loop::wrap $phase }]]
    list [expr {abs([dict get $found pm_deg] - $hand_margin) < 0.1}] \
        [expr {abs([dict get $found gain_margin_db] - $hand_gain_margin) < 0.1}]
} -result {1 1}

test loop-wrap "phases wrap into (-180, 180]" -body {
    lmap phase {-540 -180 180 181 -181 540.5 0} { ::sizer::loop::wrap $phase }
} -result {180.0 180.0 180.0 -179.0 179.0 -179.5 0.0}

# limits of the table, on readings built for each case
proc reading_of {gains phases} {
    set frequencies [lrange {1e3 1e4 1e5 1e6 1e7 1e8 1e9} 0 [llength $gains]-1]
    return [::sizer::loop::margins $frequencies $gains $phases]
}

test loop-margin-just-below "a phase margin just under the least fails" -body {
    ::sizer::loop::shortfall [reading_of {20 -20} {-120.1 -120.1}]
} -result {{phase margin 59.9 degrees}}

test loop-margin-just-above "a phase margin just over the least holds" -body {
    ::sizer::loop::shortfall [reading_of {20 -20} {-119.9 -119.9}]
} -result {}

test loop-margin-positive-phase "a phase margin is taken from a phase above 0 degrees as from one below" -body {
    ::sizer::loop::shortfall [reading_of {20 -20} {119.9 120.3}]
} -match glob -result {{phase margin 59.9 degrees}}

test loop-gain-margin-just-below "a gain margin just under the least fails" -body {
    ::sizer::loop::shortfall [reading_of {20 -5 -9.9 -9.9} {-10 -100 -170 -190}]
} -result {{gain margin 9.9 dB}}

test loop-gain-margin-just-above "a gain margin just over the least holds" -body {
    ::sizer::loop::shortfall [reading_of {20 -5 -10.1 -10.1} {-10 -100 -170 -190}]
} -result {}

test loop-phase-above-unity "a phase that passes -180 degrees with the loop gain above 0 dB fails" -body {
    ::sizer::loop::shortfall [reading_of {20 15 10 -20} {-10 -150 -200 -250}]
} -result {{the phase passes -180 degrees at 0.0398 MHz with the loop gain at 12.0 dB} {phase margin 36.7 degrees}}

test loop-phase-above-unity-rising "a phase that rises through +180 degrees with the loop gain above 0 dB fails" -body {
    ::sizer::loop::shortfall [reading_of {20 15 10 -20} {10 150 200 250}]
} -match glob -result {{the phase passes +180 degrees at *}}

test loop-two-crossings "a loop gain that crosses 0 dB three times with the phase past -180 degrees between fails" -body {
    ::sizer::loop::shortfall [reading_of {20 -20 -20 20 -20} {-10 -100 -200 -200 -200}]
} -result {{the loop gain crosses 0 dB 3 times with the phase past 180 degrees between} {phase margin 20.0 degrees}}

test loop-three-crossings-held "a loop gain that crosses 0 dB three times with the phase short of 180 degrees holds" -body {
    ::sizer::loop::shortfall [reading_of {20 -20 -20 20 -20} {-10 -60 -70 -80 -90}]
} -result {}

test loop-no-crossing-above "a loop gain above 0 dB to the end of the sweep fails" -body {
    ::sizer::loop::shortfall [reading_of {40 30 20} {-10 -30 -60}]
} -result {{the loop gain stays above 0 dB to the end of the sweep}}

test loop-open "a loop gain below 0 dB everywhere reads as open loop in the limit, with no margin" -body {
    set found [reading_of {-1 -5 -20 -40} {-10 -150 -200 -250}]
    dict set found vbias_v 0.35
    list [::sizer::loop::shortfall $found] [::sizer::loop::verdict $found] [dict exists $found pm_deg] \
        [lindex [split [::sizer::loop::table [list [list tt 0.6 $found]]] \n] 1]
} -result {{} {open loop in the limit} 0 {tt          0.6      0.3500    -1.0      -           -           -         open loop in the limit}}

test loop-least-crossing-first "the least phase margin of two crossings is found when it comes first" -body {
    set found [reading_of {20 -20 20 -20} {-140 -140 -110 -110}]
    list [format %.1f [dict get $found pm_deg]] [format %g [dict get $found unity_hz]]
} -result {40.0 3162.28}

test loop-least-crossing-last "the least phase margin of two crossings is found when it comes last" -body {
    set found [reading_of {20 -20 20 -20} {-110 -110 -140 -140}]
    list [format %.1f [dict get $found pm_deg]] [format %g [dict get $found unity_hz]]
} -result {40.0 316228}

test loop-least-gain-margin-both-orders "the least gain margin of two phase crossings is found in either order" -body {
    list [format %.1f [dict get [reading_of {20 -20 -30 -30 -15 -15} {0 -170 -190 -170 -170 -190}] gain_margin_db]] \
        [format %.1f [dict get [reading_of {20 -20 -15 -15 -30 -30} {0 -170 -190 -170 -170 -190}] gain_margin_db]]
} -result {15.0 15.0}

proc figures {args} {
    return [dict merge {pm_deg 70.0 gain_margin_db 30.0} $args]
}

test loop-least-first "the least margin is found when it comes first" -body {
    lrange [::sizer::loop::least [list [list a 0 [figures pm_deg 61.0]] [list b 0 [figures pm_deg 75.0]]]] 0 1
} -result {a 0}

test loop-least-last "the least margin is found when it comes last" -body {
    lrange [::sizer::loop::least [list [list a 0 [figures pm_deg 75.0]] [list b 0 [figures pm_deg 61.0]]]] 0 1
} -result {b 0}

test loop-least-gain-last "the least gain margin is found when it comes last" -body {
    lrange [::sizer::loop::least [list [list a 0 [figures gain_margin_db 35.0]] [list b 0 [figures gain_margin_db 12.0]]] gain_margin_db] 0 1
} -result {b 0}

test loop-least-skips-open "a point without a crossing is not the least margin" -body {
    lrange [::sizer::loop::least [list [list a 0.6 {loop_dc_db -50.0}] [list b 0 [figures pm_deg 75.0]]]] 0 1
} -result {b 0}

# the deck's data file
test loop-data-hand "a loop.data file of the hand loop reads as the hand figures" -body {
    set folder [write_response data_hand [hand_lines]]
    set found [::sizer::loop::margins {*}[::sizer::loop::response $folder]]
    list [expr {abs([dict get $found pm_deg] - $hand_margin) < 0.1}] \
        [expr {abs([dict get $found gain_margin_db] - $hand_gain_margin) < 0.1}]
} -result {1 1}

test loop-data-missing "a run without loop.data fails with its folder named" -body {
    set folder [write_response data_missing {}]
    file delete [file join $folder loop.data]
    ::sizer::loop::response $folder
} -returnCodes error -match glob -result "loop: the run in */data_missing wrote no loop.data"

test loop-data-short "a loop.data file short of the sweep fails with its folder named" -body {
    ::sizer::loop::response [write_response data_short [lrange [hand_lines] 0 end-1]]
} -returnCodes error -match glob -result "loop: loop.data of the run in */data_short holds 280 rows, not the 281 of the sweep"

test loop-data-garbled "a garbled row of loop.data fails with its folder named" -body {
    set lines [hand_lines]
    lset lines 4 " 1.33352143e+03  8.80x61e+00 -1.5e-02"
    ::sizer::loop::response [write_response data_garbled $lines]
} -returnCodes error -match glob -result "loop: row 5 of loop.data of the run in */data_garbled is not a frequency with a loop gain: *"

test loop-data-columns "a loop.data row without its imaginary part fails" -body {
    set lines [hand_lines]
    lset lines 10 [lrange [lindex $lines 10] 0 1]
    ::sizer::loop::response [write_response data_columns $lines]
} -returnCodes error -match glob -result "loop: row 11 of loop.data *"

test loop-data-other-sweep "a loop.data file of another sweep fails" -body {
    set lines [lmap line [hand_lines] { lreplace $line 0 0 [expr {2.0 * [lindex $line 0]}] }]
    ::sizer::loop::response [write_response data_sweep $lines]
} -returnCodes error -match glob -result "loop: loop.data of the run in */data_sweep runs from 2000.0 to *, not over the sweep"

test loop-read-no-vbias "a run that prints no VBIAS fails the reading" -body {
    ::sizer::loop::reading "" [write_response data_no_vbias [hand_lines]]
} -returnCodes error -match glob -result {loop: run in */data_no_vbias: no value for vbias_v}

test loop-read-error "an ngspice error line fails the reading" -body {
    ::sizer::loop::reading "Error: no such vector loop\nvbias_v = 0.68" [write_response data_error [hand_lines]]
} -returnCodes error -match glob -result {*ngspice reported*}

test loop-break-refused "a generator without the sense device is refused" -body {
    ::sizer::loop::break_netlist [string map {"XMN4 sense VBIAS" "XMN4 sense vref"} [::sizer::cells::core_bias $sizes]]
} -returnCodes error -match glob -result {loop: core_bias is not drawn as the loop break expects*}

# the onset's bisection and the table's amplitudes
test loop-amplitudes "a corner's amplitudes are the fixed ones and the onset with 20 mV either side" -body {
    ::sizer::loop::corner_amplitudes 0.2658
} -result {0 0.1 0.2 0.2458 0.2658 0.2858 0.6}

test loop-onset-no-fall "a loop gain above 0 dB at the top of the bracket stops the bisection" -body {
    ::sizer::loop::onsets {} tt [list [list tt 0 {loop_dc_db 40.0}] [list tt 0.6 {loop_dc_db 0.5}]] 2
} -returnCodes error -match glob -result {loop: at tt the loop gain at 1000 Hz is 40.0 dB at 0 V and 0.5 dB at 0.6 V, so it does not fall through 0 dB between them}

test loop-onset-low-open "a loop gain below 0 dB at the foot of the bracket stops the bisection" -body {
    ::sizer::loop::onsets {} tt [list [list tt 0 {loop_dc_db -0.5}] [list tt 0.6 {loop_dc_db -40.0}]] 2
} -returnCodes error -match glob -result {*does not fall through 0 dB between them}

# the law reading of the onset
proc law_lines {rows} {
    set lines {}
    for {set k 0} {$k < $rows} {incr k} {
        set amplitude [expr {$k * 0.001}]
        lappend lines [format " %.8e  %.8e" $amplitude [expr {1000.0 * $amplitude * $amplitude - 55.0}]]
    }
    return $lines
}

proc write_law {name lines} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    ::sizer::emit [file join $folder law.data] [join $lines \n]\n
    return $folder
}

test loop-law-hand "the sag reaches 5 mV where the hand calculation puts it" -body {
    expr {abs([::sizer::loop::law_onset [write_law law_hand [law_lines 601]]] - sqrt(0.06)) < 1e-5}
} -result 1

test loop-law-missing "a law run without law.data fails with its folder named" -body {
    set folder [write_law law_missing {}]
    file delete [file join $folder law.data]
    ::sizer::loop::law_onset $folder
} -returnCodes error -match glob -result {loop: the law run in */law_missing wrote no law.data}

test loop-law-short "a law.data file short of the sweep fails" -body {
    ::sizer::loop::law_onset [write_law law_short [law_lines 600]]
} -returnCodes error -match glob -result {loop: law.data of the run in */law_short holds 600 rows, not the 601 of the sweep}

test loop-law-garbled "a garbled row of law.data fails" -body {
    set lines [law_lines 601]
    lset lines 2 " 2.0e-03  -5.4x9e+01"
    ::sizer::loop::law_onset [write_law law_garbled $lines]
} -returnCodes error -match glob -result {loop: row 3 of law.data of the run in */law_garbled is not an amplitude with a sag*}

test loop-law-never "a sag that never reaches 5 mV fails" -body {
    ::sizer::loop::law_onset [write_law law_never [lmap line [law_lines 601] { lreplace $line 1 1 1.0 }]]
} -returnCodes error -match glob -result {*VBIAS stays within 5 mV below the law up to 0.6* V}

test loop-law-at-once "a sag over 5 mV with the LO off fails" -body {
    ::sizer::loop::law_onset [write_law law_at_once [lmap line [law_lines 601] { lreplace $line 1 1 6.0 }]]
} -returnCodes error -match glob -result {*VBIAS is already 6.00 mV below the law at 0* V}

# the sizing log's reading of the table
test loop-log-without-table "the sizing log is refused without the loop table" -body {
    set saved $::sizer::root
    set ::sizer::root [file join $runs empty_root]
    file mkdir $::sizer::root
    try {
        ::sizer::loop_section
    } finally {
        set ::sizer::root $saved
    }
} -returnCodes error -match glob -result {*bias_loop.table is missing*}

test loop-log-foreign-table "the sizing log is refused a loop table that bin/sizer loop did not write" -body {
    set saved $::sizer::root
    set ::sizer::root [file join $runs foreign_root]
    file mkdir [file join $::sizer::root spec]
    ::sizer::emit [file join $::sizer::root spec bias_loop.table] "corner LO V\ntt 0 0.68\n"
    try {
        ::sizer::loop_section
    } finally {
        set ::sizer::root $saved
    }
} -returnCodes error -match glob -result {*bias_loop.table is not a file that bin/sizer loop wrote}

test loop-log-garbled-table "the sizing log is refused a loop table with a garbled row" -body {
    set saved $::sizer::root
    set ::sizer::root [file join $runs garbled_root]
    set lines [split [::sizer::gummel::read_text [file join $saved spec bias_loop.table]] \n]
    lset lines 3 [string map {0.1 0.1x} [lindex $lines 3]]
    ::sizer::emit [file join $::sizer::root spec bias_loop.table] [join $lines \n]
    try {
        ::sizer::loop_section
    } finally {
        set ::sizer::root $saved
    }
} -returnCodes error -match glob -result {*bias_loop.table: line 'tt * 0.1x *' is not a line of the loop table}

test loop-log-without-onsets "the sizing log is refused a loop table without its onsets" -body {
    set saved $::sizer::root
    set ::sizer::root [file join $runs onsetless_root]
    set text [::sizer::gummel::read_text [file join $saved spec bias_loop.table]]
    ::sizer::emit [file join $::sizer::root spec bias_loop.table] [string range $text 0 [string first "\n\n" $text]]
    try {
        ::sizer::loop_section
    } finally {
        set ::sizer::root $saved
    }
} -returnCodes error -match glob -result {*the loop table lacks its points, its onsets or the onset by the bias law}

test loop-log-least-both-orders "the log's least margin is found first and last" -body {
    set low [list a 0.1 {pm_deg 61.0 gain_margin_db 12.0}]
    set high [list b 0.2 {pm_deg 75.0 gain_margin_db 30.0}]
    set open [list c 0.6 {pm_deg - gain_margin_db -}]
    list [::sizer::loop::table_least [list $low $high $open] pm_deg] [::sizer::loop::table_least [list $open $high $low] gain_margin_db]
} -result {{61.0 a 0.1} {12.0 a 0.1}}

# every corner and LO amplitude of the written generator, with the onset's bisection and the law run at tt
set fresh [::sizer::loop::run $sizes $spec [file join $runs corners] 2]
set fresh_rows [dict get $fresh rows]

test loop-margins "the written generator meets the least margins or is open loop in the limit at every corner and LO amplitude" -body {
    set short {}
    foreach row $fresh_rows {
        set reasons [::sizer::loop::shortfall [lindex $row 2]]
        if {$reasons ne ""} { lappend short "[lrange $row 0 1]: [join $reasons {, }]" }
    }
    set short
} -result {}

test loop-points "the table holds seven amplitudes at each corner, and those at 0.6 V are open loop in the limit" -body {
    set found {}
    foreach corner [::sizer::spec::corners $spec] {
        set name [dict get $corner name]
        set amplitudes [lmap row $fresh_rows { if {[lindex $row 0] ne $name} continue; lindex $row 1 }]
        set onset [lindex [dict get $fresh onsets $name] 0]
        lappend found [expr {$amplitudes eq [::sizer::loop::corner_amplitudes $onset]}]
        lappend found [dict get [lindex [::sizer::loop::row_at $fresh_rows $name 0.6] 2] state]
    }
    list [llength $fresh_rows] [lsort -unique $found]
} -result {49 {1 open}}

test loop-onset-brackets "each onset lies in the middle of a final bracket of 0.6 V over 2 to the 10th, across 0 dB" -body {
    set found {}
    dict for {name entry} [dict get $fresh onsets] {
        lassign $entry onset low low_db high high_db
        lappend found [expr {$high - $low < 0.6 / 1024 + 2e-4 && $low_db > 0 && $high_db <= 0
            && abs($onset - ($low + $high) / 2.0) <= 1e-4}]
    }
    lsort -unique $found
} -result 1

test loop-table-committed "the committed loop table is the one the written generator gives" -body {
    set committed [::sizer::gummel::read_text [file join $root spec bias_loop.table]]
    set ::sizer::command "bin/sizer loop spec/ring_mixer.sizes"
    expr {$committed eq [::sizer::loop::table_text $fresh]}
} -result 1

test loop-onset-law-tt "at tt the onset and the amplitude where VBIAS falls 5 mV below the bias law are within 20 mV" -body {
    set onset [lindex [dict get $fresh onsets tt] 0]
    set law [lindex [dict get $fresh law_onset] 1]
    puts "onset at tt: [format %.4f $onset] V by the loop gain, [format %.4f $law] V by the bias law"
    expr {abs($onset - $law) <= 0.02}
} -result 1

# the LO-off kick, on the written generator and on the first block's
proc kick_run {name corner bias} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    set cells [join [list [::sizer::cells::ring_core $::sizes] $bias [::sizer::cells::ring_mixer]] \n\n]
    ::sizer::emit [file join $folder ring_mixer.spice] $cells\n
    ::sizer::emit [file join $folder corner.inc] [::sizer::loop::header [corner $corner]]\n
    set channel [open [file join $::cases bias lo_off_kick.sp] r]
    set deck [read $channel]
    close $channel
    set found [dict create]
    foreach line [split [::sizer::spice_run $folder $deck] \n] {
        if {[regexp {^(swing_\w+_mv)\s*=\s*(\S+)$} $line -> figure value]} { dict set found $figure $value }
    }
    if {![dict exists $found swing_late_mv] || ![string is double -strict [dict get $found swing_late_mv]]} {
        error "kick run $name printed no late swing"
    }
    puts "kick $name: [dict get $found swing_early_mv] mV between 1 and 2 us, [dict get $found swing_late_mv] mV between 5 and 6 us"
    return [dict get $found swing_late_mv]
}

proc first_block {} {
    set channel [open [file join $::cases bias core_bias_first.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {slow_cold tt} {
    test loop-kick-$name "with the LO off, VBIAS swings under 1 mV between 5 and 6 us after a kick at $name" -body {
        expr {[kick_run kick_$name $name [::sizer::cells::core_bias $sizes]] <= 1.0}
    } -result 1
}

# the closed-loop kick at the onset, on the written generator
proc onset_kick_run {name corner amplitude} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    set cells [join [list [::sizer::cells::ring_core $::sizes] [::sizer::cells::core_bias $::sizes] [::sizer::cells::ring_mixer]] \n\n]
    lassign [::sizer::cells::ring_load $::sizes 12] load
    ::sizer::emit [file join $folder ring_mixer.spice] $cells\n
    ::sizer::emit [file join $folder corner.inc] [::sizer::loop::header [corner $corner]]\n
    ::sizer::emit [file join $folder onset.inc] ".param lo_amp=$amplitude\n"
    ::sizer::emit [file join $folder held_ring.inc] [::sizer::cells::held_ring]\n
    ::sizer::emit [file join $folder ring_load.inc] $load\n
    set deck [::sizer::gummel::read_text [file join $::cases bias onset_kick.sp]]
    set found [::sizer::bench_read [::sizer::spice_run $folder $deck] {swing_late_mv} "kick run $name"]
    puts "kick $name at $amplitude V: [dict get $found swing_late_mv] mV between 3.2 and 4.2 us"
    return [dict get $found swing_late_mv]
}

foreach name {slow_cold tt} {
    test loop-onset-kick-$name "at the onset, VBIAS swings under 1 mV in 1 us from 3 us after a kick at $name" -body {
        expr {[onset_kick_run onset_kick_$name $name [lindex [dict get $fresh onsets $name] 0]] < 1.0}
    } -result 1
}

test loop-kick-first-block "the first block's generator still swings over 1 mV at slow_cold" -body {
    expr {[kick_run kick_first_block slow_cold [first_block]] > 1.0}
} -result 1

cleanupTests
