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

proc point {args} {
    return [dict merge {vbias_v 0.68 loop_dc_db 40.0 unity_crossings 1.0 phase_crossings 1.0
        unity_hz 1e7 pm_deg 70.0 gain_margin_db 30.0} $args]
}

# the loop deck at tt on a stand-in generator, one LO amplitude
proc stand_in_run {name stand_in amplitude} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    lassign [::sizer::cells::ring_load $::sizes 12] load
    file copy [file join $::cases loop $stand_in] [file join $folder core_bias_break.spice]
    ::sizer::emit [file join $folder ring_load.inc] $load\n
    ::sizer::emit [file join $folder corner.inc] [::sizer::loop::header [corner tt]]\n
    set deck [string map [list "lo_amp=0.2 " "lo_amp=$amplitude "] [::sizer::loop::deck $::sizes]]
    return [::sizer::spice_run $folder $deck]
}

# hand figures of 1000 / ((1 + jf/f1)(1 + jf/f2)(1 + jf/f3))
proc three_pole {f} {
    set magnitude 1000.0
    set phase 0.0
    foreach pole {1e4 2e7 2e8} {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole) * 180.0 / acos(-1)}]
    }
    return [list $magnitude $phase]
}

proc bisect {index target low high} {
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [three_pole $middle] $index] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

test loop-hand-three-pole "the deck reads a three-pole loop as the hand calculation gives it" -body {
    set found [::sizer::loop::read [stand_in_run three_pole three_pole.spice 0] "loop test"]
    set unity [bisect 0 1.0 1e4 2e8]
    set margin [expr {180.0 + [lindex [three_pole $unity] 1]}]
    set crossing [bisect 1 -180.0 1e4 1e10]
    set gain [expr {-20.0 * log10([lindex [three_pole $crossing] 0])}]
    puts "three-pole loop: unity [dict get $found unity_hz] Hz against $unity, margin [dict get $found pm_deg] against $margin degrees, gain margin [dict get $found gain_margin_db] against $gain dB"
    list [expr {abs([dict get $found loop_dc_db] - 60.0) < 0.1}] \
        [expr {abs([dict get $found unity_hz] / $unity - 1.0) < 0.02}] \
        [expr {abs([dict get $found pm_deg] - $margin) < 1.0}] \
        [expr {abs([dict get $found gain_margin_db] - $gain) < 0.5}] \
        [dict get $found unity_crossings] [dict get $found phase_crossings]
} -result {1 1 1 1 1.0 1.0}

test loop-positive-feedback "a loop that feeds back positively fails the run" -body {
    ::sizer::loop::read [stand_in_run positive positive.spice 0] "loop test"
} -returnCodes error -match glob -result {*feedback is positive*}

# every corner and LO amplitude of the written generator
set fresh [::sizer::loop::run $sizes $spec [file join $runs corners] 4]

test loop-margins "the written generator meets the least margins at every corner and LO amplitude" -body {
    set short {}
    foreach row $fresh {
        set reasons [::sizer::loop::shortfall [lindex $row 2]]
        if {$reasons ne ""} { lappend short "[lrange $row 0 1]: [join $reasons {, }]" }
    }
    set short
} -result {}

test loop-points "the table holds 28 points, and those at 0.6 V stay below 0 dB" -body {
    set limited [lmap row $fresh {
        if {[lindex $row 1] ne "0.6"} continue
        expr {[dict get [lindex $row 2] loop_dc_db] < 0 && [dict get [lindex $row 2] unity_crossings] == 0}
    }]
    list [llength $fresh] [lsort -unique $limited]
} -result {28 1}

test loop-table-committed "the committed loop table is the one the written generator gives" -body {
    set channel [open [file join $root spec bias_loop.table] r]
    set committed [read $channel]
    close $channel
    set ::sizer::command "bin/sizer loop spec/ring_mixer.sizes"
    expr {$committed eq [::sizer::loop::table_text $fresh]}
} -result 1

# limits and picks of the table
test loop-margin-just-below "a phase margin just under the least fails" -body {
    ::sizer::loop::shortfall [point pm_deg 59.9]
} -result {{phase margin 59.9 degrees}}

test loop-margin-just-above "a phase margin just over the least holds" -body {
    ::sizer::loop::shortfall [point pm_deg 60.1]
} -result {}

test loop-gain-margin-just-below "a gain margin just under the least fails" -body {
    ::sizer::loop::shortfall [point gain_margin_db 9.9]
} -result {{gain margin 9.9 dB}}

test loop-gain-margin-just-above "a gain margin just over the least holds" -body {
    ::sizer::loop::shortfall [point gain_margin_db 10.1]
} -result {}

test loop-two-crossings "a loop gain that crosses 0 dB twice fails" -body {
    ::sizer::loop::shortfall [point unity_crossings 3.0]
} -result {{the loop gain crosses 0 dB 3 times}}

test loop-no-crossing-above "a loop gain above 0 dB to the end of the sweep fails" -body {
    ::sizer::loop::shortfall [dict remove [point unity_crossings 0.0 phase_crossings 0.0] unity_hz pm_deg gain_margin_db]
} -result {{the loop gain stays above 0 dB to the end of the sweep}}

test loop-no-crossing-below "a loop gain below 0 dB everywhere needs no margin" -body {
    ::sizer::loop::shortfall [dict remove [point loop_dc_db -50.0 unity_crossings 0.0 phase_crossings 0.0] unity_hz pm_deg gain_margin_db]
} -result {}

test loop-least-first "the least margin is found when it comes first" -body {
    lrange [::sizer::loop::least [list [list a 0 [point pm_deg 61.0]] [list b 0 [point pm_deg 75.0]]]] 0 1
} -result {a 0}

test loop-least-last "the least margin is found when it comes last" -body {
    lrange [::sizer::loop::least [list [list a 0 [point pm_deg 75.0]] [list b 0 [point pm_deg 61.0]]]] 0 1
} -result {b 0}

test loop-least-skips-limited "a point without a crossing is not the least margin" -body {
    set limited [dict remove [point loop_dc_db -50.0 unity_crossings 0.0 phase_crossings 0.0] unity_hz pm_deg gain_margin_db]
    lrange [::sizer::loop::least [list [list a 0.6 $limited] [list b 0 [point pm_deg 75.0]]]] 0 1
} -result {b 0}

# reading of printed lines
set good {vbias_v = 6.871e-01
loop_dc_db = 4.57e+01
unity_crossings = 1.000000e+00
phase_crossings = 1.000000e+00
unity_hz            =  9.18e+06
pm_deg = 7.55e+01
gain_margin_db = 3.44e+01}

test loop-read-good "a point's printed figures are read" -body {
    dict get [::sizer::loop::read $good "loop test"] pm_deg
} -result 75.5

test loop-read-missing "a crossing without its margin fails the reading" -body {
    ::sizer::loop::read [string map {"pm_deg = 7.55e+01" ""} $good] "loop test"
} -returnCodes error -result {loop test: no value for pm_deg}

test loop-read-garbled "a figure that is not a number fails the reading" -body {
    ::sizer::loop::read [string map {"4.57e+01" "4.5x7"} $good] "loop test"
} -returnCodes error -match glob -result {*loop_dc_db = 4.5x7' holds no number}

test loop-read-twice "a figure printed twice fails the reading" -body {
    ::sizer::loop::read "$good\npm_deg = 80" "loop test"
} -returnCodes error -result {loop test: pm_deg is printed more than once}

test loop-read-error "an ngspice error line fails the reading" -body {
    ::sizer::loop::read "Error: measure unity_hz when(WHEN) : out of interval\n$good" "loop test"
} -returnCodes error -match glob -result {*ngspice reported*}

test loop-read-empty "an empty run output fails the reading" -body {
    ::sizer::loop::read "" "loop test"
} -returnCodes error -result {loop test: no value for vbias_v}

test loop-break-refused "a generator without the sense device is refused" -body {
    ::sizer::loop::break_netlist [string map {"XMN4 sense VBIAS" "XMN4 sense vref"} [::sizer::cells::core_bias $sizes]]
} -returnCodes error -match glob -result {loop: core_bias is not drawn as the loop break expects*}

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

test loop-kick-first-block "the first block's generator still swings over 1 mV at slow_cold" -body {
    expr {[kick_run kick_first_block slow_cold [first_block]] > 1.0}
} -result 1

cleanupTests
