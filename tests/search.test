package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases search]
set runs [file join $root build tests search]
set sizes [::sizer::read_sizes [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set conditions [::sizer::search::conditions $spec $sizes]
set corners [::sizer::spec::corners $spec]
set channels {ch1 ch2}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# figures of every condition at one gain and current, with some changed
proc figures {args} {
    set figures [dict create]
    foreach condition $::conditions {
        dict set figures [dict get $condition name] [dict create cg_ch1_db -11.0 cg_ch2_db -11.2 ring_ua 100.0]
    }
    foreach {condition name value} $args {
        dict set figures $condition $name $value
    }
    return $figures
}

proc budget {{own 20.0}} {
    set budget [dict create]
    foreach corner $::corners {
        dict set budget [dict get $corner name] own_ua $own
    }
    return $budget
}

proc context {} {
    return [dict create corners $::corners conditions $::conditions channel_names $::channels reference_c 27 \
        limits {gain_flatness 1.5 bias_current 200.0 area 20000.0} \
        built {width_um 171.94 height_um 74.27 nx 10 parallel 1}]
}

set point {nx 10 parallel 1 base_ohm 0.00 level 0.6800 slope -0.850}

proc excess {verdict row} {
    return [expr {[dict get $verdict constraints $row excess] > 0}]
}

# the worst of labelled values
test search-worst-least-first "the least value is the worst when it comes first" -body {
    ::sizer::search::worst {a -11.5 b -11.0} least test
} -result {a -11.5}

test search-worst-least-last "the least value is the worst when it comes last" -body {
    ::sizer::search::worst {a -11.0 b -11.5} least test
} -result {b -11.5}

test search-worst-greatest-first "the greatest value is the worst when it comes first" -body {
    ::sizer::search::worst {a 190.0 b 150.0} greatest test
} -result {a 190.0}

test search-worst-greatest-last "the greatest value is the worst when it comes last" -body {
    ::sizer::search::worst {a 150.0 b 190.0} greatest test
} -result {b 190.0}

test search-worst-garbled "a value that is not a number stops the pick" -body {
    ::sizer::search::worst {a -11.0 b -1l.5} least test
} -returnCodes error -result {test at b: '-1l.5' is not a number}

test search-worst-nan "a NaN stops the pick" -body {
    ::sizer::search::worst {a -11.0 b NaN} least test
} -returnCodes error -result {test at b: 'NaN' is not a number}

test search-worst-empty "no values stop the pick" -body {
    ::sizer::search::worst {} least test
} -returnCodes error -result {test: no values to pick the worst from}

# the objective, each channel at its own worst locked corner
test search-gain-cold-worst "the gain is read at slow_cold when wcs at -40 C is lowest" -body {
    dict get [::sizer::search::gain [figures wcs_m40 cg_ch2_db -11.6 wcs_125 cg_ch2_db -11.5] $corners $channels]
} -result {value -11.6 channel ch2 corner slow_cold}

test search-gain-hot-worst "the gain is read at slow_hot when wcs at 125 C is lowest" -body {
    dict get [::sizer::search::gain [figures wcs_m40 cg_ch2_db -11.5 wcs_125 cg_ch2_db -11.6] $corners $channels]
} -result {value -11.6 channel ch2 corner slow_hot}

test search-gain-channel-first "the lower channel is ch1 when its worst corner is lower" -body {
    dict get [::sizer::search::gain [figures bcs_125 cg_ch1_db -11.9 typ_27 cg_ch2_db -11.8] $corners $channels]
} -result {value -11.9 channel ch1 corner fast_hot}

test search-gain-channel-last "the lower channel is ch2 when its worst corner is lower" -body {
    dict get [::sizer::search::gain [figures bcs_125 cg_ch1_db -11.8 typ_27 cg_ch2_db -11.9] $corners $channels]
} -result {value -11.9 channel ch2 corner tt}

test search-gain-off-corner "a condition that no locked corner stands for does not decide the gain" -body {
    dict get [::sizer::search::gain [figures typ_m40 cg_ch1_db -20.0] $corners $channels] value
} -result -11.2

test search-gain-missing-corner "a missing run at a locked corner stops the search" -body {
    ::sizer::search::gain [dict remove [figures] wcs_125] $corners $channels
} -returnCodes error -result {search: no run at wcs_125}

test search-gain-garbled "a garbled gain stops the search" -body {
    ::sizer::search::gain [figures bcs_m40 cg_ch1_db -10.x] $corners $channels
} -returnCodes error -result {search: cg_ch1_db at bcs_m40: '-10.x' is not a number}

# row 5 on the ring alone, against the reference temperature at the same HBT corner
test search-flatness-cold "the cold deviation is the worst when it is larger" -body {
    dict get [::sizer::search::flatness [figures wcs_m40 cg_ch1_db -12.0 wcs_125 cg_ch1_db -11.5] $conditions $channels 27]
} -result {value 1.0 channel ch1 corner wcs_m40}

test search-flatness-hot "the hot deviation is the worst when it is larger" -body {
    dict get [::sizer::search::flatness [figures wcs_m40 cg_ch1_db -11.5 wcs_125 cg_ch1_db -12.0] $conditions $channels 27]
} -result {value 1.0 channel ch1 corner wcs_125}

test search-flatness-sign "a gain above the reference deviates as much as one below" -body {
    set flat [::sizer::search::flatness [figures bcs_125 cg_ch2_db -10.0 bcs_m40 cg_ch2_db -12.1] $conditions $channels 27]
    list [format %.4f [dict get $flat value]] [dict get $flat corner]
} -result {1.2000 bcs_125}

test search-flatness-own-reference "each HBT corner is held against its own reference" -body {
    dict get [::sizer::search::flatness [figures typ_m40 cg_ch1_db -12.0 typ_27 cg_ch1_db -12.0 typ_125 cg_ch1_db -12.0] $conditions $channels 27] value
} -result 0.0

# row 6 with the generator's budget
test search-current-first "the greatest ring and generator current is found when it comes first" -body {
    set budget [budget]
    dict set budget slow_hot own_ua 45.0
    dict remove [::sizer::search::current [figures wcs_125 ring_ua 150.0] $budget $corners] ring_ua own_ua
} -result {value 195.0 corner slow_hot}

test search-current-last "the greatest ring and generator current is found when it comes last" -body {
    set budget [budget]
    dict set budget fast_hot own_ua 45.0
    dict remove [::sizer::search::current [figures bcs_125 ring_ua 150.0] $budget $corners] ring_ua own_ua
} -result {value 195.0 corner fast_hot}

test search-current-own-corner "the generator's current is added at its own corner" -body {
    set budget [budget]
    dict set budget fast_cold own_ua 90.0
    dict remove [::sizer::search::current [figures wcs_125 ring_ua 150.0] $budget $corners] ring_ua own_ua
} -result {value 190.0 corner fast_cold}

test search-current-missing-budget "a corner without a generator budget stops the search" -body {
    ::sizer::search::current [figures] [dict remove [budget] sf] $corners
} -returnCodes error -result {search: no generator budget at sf}

# the constraints just past and just inside each bound
test search-flatness-past "row 5 just past its bound of 1.2 dB fails" -body {
    excess [::sizer::search::verdict $point [figures wcs_125 cg_ch1_db -12.2001] [budget] [context]] gain_flatness
} -result 1

test search-flatness-inside "row 5 just inside its bound holds" -body {
    excess [::sizer::search::verdict $point [figures wcs_125 cg_ch1_db -12.1999] [budget] [context]] gain_flatness
} -result 0

test search-current-past "row 6 just past its bound of 180 uA fails" -body {
    excess [::sizer::search::verdict $point [figures bcs_m40 ring_ua 160.001] [budget] [context]] bias_current
} -result 1

test search-current-inside "row 6 just inside its bound holds" -body {
    excess [::sizer::search::verdict $point [figures bcs_m40 ring_ua 159.999] [budget] [context]] bias_current
} -result 0

test search-area-past "an area just past its bound of 18000 um2 fails" -body {
    set context [context]
    dict set context built width_um [expr {18000.01 / 74.27}]
    excess [::sizer::search::verdict $point [figures] [budget] $context] area
} -result 1

test search-area-inside "an area just inside its bound holds" -body {
    set context [context]
    dict set context built width_um [expr {17999.99 / 74.27}]
    excess [::sizer::search::verdict $point [figures] [budget] $context] area
} -result 0

test search-verdict-holds "a point inside every bound holds" -body {
    dict get [::sizer::search::verdict $point [figures] [budget] [context]] feasible
} -result 1

# the better of two points
proc verdict {feasible gain violation} {
    return [dict create feasible $feasible gain [dict create value $gain] violation $violation]
}

test search-better-feasible-first "a point that holds beats one that does not, given first" -body {
    list [::sizer::search::better [verdict 1 -12.0 0.0] [verdict 0 -11.0 0.1]] \
        [::sizer::search::better [verdict 0 -11.0 0.1] [verdict 1 -12.0 0.0]]
} -result {1 0}

test search-better-gain "of two points that hold, the higher gain is better in either order" -body {
    list [::sizer::search::better [verdict 1 -11.0 0.0] [verdict 1 -11.5 0.0]] \
        [::sizer::search::better [verdict 1 -11.5 0.0] [verdict 1 -11.0 0.0]]
} -result {1 0}

test search-better-violation "of two points that fail, the smaller violation is better in either order" -body {
    list [::sizer::search::better [verdict 0 -12.0 0.05] [verdict 0 -11.0 0.2]] \
        [::sizer::search::better [verdict 0 -11.0 0.2] [verdict 0 -12.0 0.05]]
} -result {1 0}

test search-better-tie "an equal gain does not move the search" -body {
    ::sizer::search::better [verdict 1 -11.0 0.0] [verdict 1 -11.0 0.0]
} -result 0

# the gain along the bias axis
proc levels {gains} {
    set levels [dict create]
    foreach offset {-0.010 -0.005 +0.005 +0.010} gain [lreplace $gains 2 2] {
        dict set levels $offset figures [figures wcs_27 cg_ch1_db $gain]
    }
    return [list [figures wcs_27 cg_ch1_db [lindex $gains 2]] $levels]
}

proc smooth {gains} {
    lassign [levels $gains] short levels
    ::sizer::search::smoothness $short $levels $::conditions $::channels
}

test search-smooth-parabola "gains on a parabola lie on it" -body {
    expr {[::sizer::search::parabola_residual {-10.4 -10.1 -10.0 -10.1 -10.4}] < 1e-12}
} -result 1

test search-smooth-hand "a cubic bend reads its hand-calculated distance of 2 c from the parabola" -body {
    format %.6f [::sizer::search::parabola_residual {-10.01 -9.98 -10.0 -10.02 -9.99}]
} -result 0.020000

test search-smooth-past "a gain 0.0301 dB from its parabola stops the search" -body {
    smooth {-11.01505 -10.9699 -11.0 -11.0301 -10.98495}
} -returnCodes error -match glob -result {search: the gain is not smooth along the bias axis at the pick: it lies 0.0301 dB from its parabola * (ch1, wcs_27), past 0.03 dB}

test search-smooth-inside "a gain 0.0299 dB from its parabola holds" -body {
    dict get [smooth {-11.01495 -10.9701 -11.0 -11.0299 -10.98505}] condition
} -result wcs_27

test search-smooth-scatter "a gain that scatters by 0.6 dB between neighbouring biases stops the search" -body {
    smooth {-11.0 -11.6 -11.0 -11.6 -11.0}
} -returnCodes error -match glob -result {*not smooth*}

# the reader of one run
test search-read-good "a run's figures are read and rounded as the record prints them" -body {
    ::sizer::search::read_figures [read_case run_good.txt] test
} -result {ring_ua 153.648 cg_ch1_db -11.0539 cg_ch2_db -11.7602}

test search-read-empty "an empty run output stops the search" -body {
    ::sizer::search::read_figures "" "search: run in build/search/e001/typ_27"
} -returnCodes error -result {search: run in build/search/e001/typ_27: no value for cg_ch1_db}

test search-read-garbled "a garbled figure stops the search" -body {
    ::sizer::search::read_figures [string map {-1.176021e+01 -1.17602le+01} [read_case run_good.txt]] test
} -returnCodes error -match glob -result {test: line 'cg_ch2_db = -1.17602le+01' holds no number}

test search-read-missing "a run without its ring current stops the search" -body {
    ::sizer::search::read_figures [string map {"ring_ua = 1.536482e+02" ""} [read_case run_good.txt]] test
} -returnCodes error -result {test: no value for ring_ua}

test search-read-error "an error line of the bench stops the search" -body {
    ::sizer::search::read_figures "Error: search bench: the ch1 window holds 4095 points, not 4096\n[read_case run_good.txt]" test
} -returnCodes error -match glob -result {test: ngspice reported 'Error: search bench*}

test search-read-twice "a figure printed twice stops the search" -body {
    ::sizer::search::read_figures "[read_case run_good.txt]\ncg_ch1_db = -1.0e+01" test
} -returnCodes error -result {test: cg_ch1_db is printed more than once}

test search-read-negative "a negative ring current stops the search" -body {
    ::sizer::search::read_figures [string map {"ring_ua = 1.536482e+02" "ring_ua = -1.5e+00"} [read_case run_good.txt]] test
} -returnCodes error -result {test: ring current -1.5 uA is negative}

# the wire estimate
test search-wires-missing "a missing wire estimate stops the search plainly" -body {
    ::sizer::search::read_wires [file join $runs absent ring_rc.json]
} -returnCodes error -match glob -result {search: no wire estimate at */absent/ring_rc.json; make builds it from the layout}

test search-wires-crossed "a wire estimate that feeds the wrong bases is refused" -body {
    ::sizer::search::ring_lines $point collector [::sizer::search::read_wires [file join $cases wires_crossed.json]]
} -returnCodes error -result {search: the wire estimate joins LOP to Q1.B, Q4.B, where the ring puts Q1.B, Q3.B on it}

# axes and steps
test search-moved-clamped "a step past the end of an axis stops at its end" -body {
    list [dict get [::sizer::search::moved $spec $point nx 4] nx] [dict get [::sizer::search::moved $spec $point slope -4.0] slope]
} -result {10 -2.000}

test search-moved-short-resistor "a base resistor shorter than the kit draws becomes none" -body {
    set with [dict replace $point base_ohm 10.00]
    list [dict get [::sizer::search::moved $spec $with base_ohm -5] base_ohm] \
        [dict get [::sizer::search::moved $spec $with base_ohm -2.5] base_ohm]
} -result {0.00 7.50}

test search-quad-width "the quad's width is the layout writer's at every Nx and parallel count tried" -body {
    set wrong {}
    foreach {nx parallel} {1 1 5 2 10 1 10 4} {
        set outline [dict get [::sizer::layout::draw_ring $nx $parallel collector] outline]
        set drawn [expr {[lindex $outline 2] - [lindex $outline 0]}]
        set estimate [::sizer::search::quad_width $nx $parallel]
        if {abs($drawn - $estimate) > 1e-6} { lappend wrong "Nx $nx x $parallel: $estimate against $drawn um" }
    }
    set wrong
} -result {}

# a walk over a made-up bowl, with its best at Nx 7, 2 devices, 20 ohm, 0.7 V and -0.5 mV/K
proc bowl {point index} {
    set gain [expr {-10.0 - 0.05 * ([dict get $point nx] - 7) ** 2 - 0.3 * ([dict get $point parallel] - 2) ** 2
        - 1e-4 * ([dict get $point base_ohm] - 20) ** 2 - 500.0 * ([dict get $point level] - 0.7) ** 2
        - 0.5 * ([dict get $point slope] + 0.5) ** 2}]
    return [list {} [dict create feasible 1 violation 0.0 gain [dict create value $gain]]]
}

test search-walk-bowl "the walk finds the best of a bowl within its count" -body {
    set walk [::sizer::search::walk $spec {nx 5 parallel 1 base_ohm 0.00 level 0.6722 slope -0.789} bowl 200]
    set pick [lindex [dict get $walk entries] [dict get $walk pick]-1]
    list [dict get $pick point] [dict get $walk stop]
} -result {{nx 7 parallel 2 base_ohm 20.00 level 0.6997 slope -0.489} {no move at the least steps}}

test search-walk-count "the walk stops at its count of evaluations" -body {
    set walk [::sizer::search::walk $spec {nx 5 parallel 1 base_ohm 0.00 level 0.6722 slope -0.789} bowl 12]
    list [llength [dict get $walk entries]] [dict get $walk stop]
} -result {12 {the count of 12 evaluations}}

test search-walk-same "the same inputs give the same walk" -body {
    set first [::sizer::search::walk $spec {nx 5 parallel 1 base_ohm 0.00 level 0.6722 slope -0.789} bowl 40]
    set second [::sizer::search::walk $spec {nx 5 parallel 1 base_ohm 0.00 level 0.6722 slope -0.789} bowl 40]
    expr {$first eq $second}
} -result 1

# run alone, as the best_corner fault runs it, the file's exit status is its verdict
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$failed > 0}]
}
