package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases lift]
set runs [file join $root build tests lift]
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set deck [::sizer::lift::deck $sizes $spec]

set corners [dict create]
foreach corner [::sizer::spec::corners $spec] {
    dict set corners [dict get $corner name] $corner
}

# a deck after a corner's header and a circuit, with the corner's parameters last as signoff gives them
proc lift_run {name circuit {parameters {}} {text ""} {corner tt}} {
    global runs deck corners
    if {$text eq ""} { set text $deck }
    if {![file isfile $circuit]} {
        error "lift test $name: no circuit $circuit"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* lift test $name" [::sizer::loop::header [dict get $corners $corner]] ".include \"$circuit\"" \
        [::sizer::deck_body $text] ".param vdd=1.2 vdd_nom=1.2 temp_nom=27 iso_min_db=20 $parameters" .end]
    return [::sizer::spice_run $folder [join $body \n]]
}

proc lift_figures {name circuit {parameters {}}} {
    global spec
    return [::sizer::lift::read [lift_run $name $circuit $parameters] $spec "lift test $name"]
}

proc db {value} { return [expr {20.0 * log10($value)}] }

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# hand calculations
# With the tap on the solved vbias of 6/11 V the multiplier converts at
# -6.0206 dB, as the conv cases' plain multiplier does (conv-gain-multiplier).
# With the tap on 0 V its gain is spread / (spread + 6/11) times that, so the
# lift is 20 log10((0.01 + 6/11) / 0.01) = 34.8935 dB.
set vbias [expr {6.0 / 11.0}]
set spread 0.01
set multiplier_bias_db [db 0.5]
set multiplier_lift_db [db [expr {($spread + $vbias) / $spread}]]

# The zero-bias tone at the load is 0.005 spread / (spread + 6/11) V, and a
# spur of amplitude a in the Thevenin voltage reads a / 2 at the load.
proc spur_for_margin {margin_db} {
    global spread vbias
    set tone [expr {0.005 * $spread / ($spread + $vbias)}]
    return [expr {2.0 * $tone / pow(10.0, $margin_db / 20.0)}]
}

test lift-writer-runs {each channel runs with the tap on vbias, then with the tap at 0 V} -body {
    set tap [string first "alter elotap gain = 0" $deck]
    list [expr {[string first "lift: ch1_bias window" $deck] < $tap}] [expr {[string first "lift: ch2_bias window" $deck] < $tap}] \
        [expr {[string first "lift: ch1_zero window" $deck] > $tap}] [expr {[string first "lift: ch2_zero window" $deck] > $tap}]
} -result {1 1 1 1}

test lift-writer-floor-bins {the floor is read 16 bins either side of each RF tone, less the tone} -body {
    list [regexp {rf\[561,576\]} $deck] [regexp {rf\[578,593\]} $deck] [regexp {rf\[661,676\]} $deck] [regexp {rf\[678,693\]} $deck]
} -result {1 1 1 1}

test lift-multiplier {a multiplier with known gains in each half reads its hand-calculated lift} -body {
    set figures [lift_figures multiplier [file join $cases multiplier.spice]]
    set result {}
    foreach channel {ch1 ch2} {
        puts "multiplier $channel: lift [dict get $figures lift_${channel}_db] dB against $multiplier_lift_db dB, biased gain [dict get $figures cg_${channel}_bias_db] dB"
        lappend result [near [dict get $figures lift_${channel}_db] $multiplier_lift_db 0.1] \
            [near [dict get $figures cg_${channel}_bias_db] $multiplier_bias_db 0.1]
    }
    set result
} -result {1 1 1 1}

test lift-multiplier-swapped {the multiplier with its halves swapped reads the negative lift, below the row's 15 dB} -body {
    set figures [lift_figures multiplier_swapped [file join $cases multiplier_swapped.spice]]
    set result {}
    foreach channel {ch1 ch2} {
        set lift [dict get $figures lift_${channel}_db]
        puts "swapped multiplier $channel: lift $lift dB against [expr {-$multiplier_lift_db}] dB"
        lappend result [near $lift [expr {-$multiplier_lift_db}] 0.1] [expr {$lift < 15.0}]
    }
    set result
} -result {1 1 1 1}

# a spur sets the floor, above or below the tone, at a margin just either side of 20 dB
proc floor_run {name margin_db side} {
    global cases
    if {$side eq "above"} {
        set frequencies "spur_ch1_ghz=72.5 spur_ch2_ghz=85"
    } else {
        set frequencies "spur_ch1_ghz=71.75 spur_ch2_ghz=84.25"
    }
    return [lift_run $name [file join $cases multiplier.spice] "spur=[spur_for_margin $margin_db] $frequencies"]
}

test lift-floor-above-passes {a spur three bins above the tone at 20.2 dB under it passes and reads as the floor} -body {
    set figures [::sizer::lift::read [floor_run floor_above_passes 20.2 above] $spec]
    set result {}
    foreach channel {ch1 ch2} {
        set margin [expr {[dict get $figures cg_${channel}_zero_db] - [dict get $figures floor_${channel}_zero_db]}]
        puts "floor above $channel: margin $margin dB against 20.2 dB"
        lappend result [near $margin 20.2 0.05]
    }
    set result
} -result {1 1}

foreach side {above below} {
    test lift-floor-$side-fails "a spur three bins $side the tone at 19.8 dB under it fails the run" -body {
        set output [floor_run floor_${side}_fails 19.8 $side]
        list [catch {::sizer::lift::read $output $spec} message] \
            [regexp {Error: lift: the ch1_zero tone is 19\.[78]\d* dB above the floor, under 20 dB} $output] \
            [regexp {Error: lift: the ch2_zero tone is 19\.[78]\d* dB above the floor, under 20 dB} $output]
    } -result {1 1 1}
}

set good_output "lift_ch1_db = 52.5\ncg_ch1_bias_db = -10.77\ncg_ch1_zero_db = -63.3\nfloor_ch1_zero_db = -156.6\nlift_ch2_db = 49.9\ncg_ch2_bias_db = -11.32\ncg_ch2_zero_db = -61.2\nfloor_ch2_zero_db = -151.7"

test lift-read-good {eight printed figures are read} -body {
    dict size [::sizer::lift::read $good_output $spec]
} -result 8

test lift-read-missing {a missing figure fails the reading} -body {
    ::sizer::lift::read [string map {"lift_ch2_db = 49.9\n" ""} $good_output] $spec
} -returnCodes error -result {lift run: no value for lift_ch2_db}

test lift-read-garbled {a figure that is not a number fails the reading} -body {
    ::sizer::lift::read [string map {"lift_ch1_db = 52.5" "lift_ch1_db = 52.5.1"} $good_output] $spec
} -returnCodes error -result {lift run: line 'lift_ch1_db = 52.5.1' holds no number}

# The bench's zero-bias gain at tt, with ch1 alone, against a second
# simulation with half the step, a longer window and linear interpolation.
test lift-zero-second-tt {at tt the bench's zero-bias ch1 gain is within 0.5 dB of the second simulation} -body {
    set extracted [file join $root build pex ring_mixer.spice]
    set one [dict replace $spec lo_ghz [lindex [dict get $spec lo_ghz] 0] if_ghz [lindex [dict get $spec if_ghz] 0] rf_ghz [lindex [dict get $spec rf_ghz] 0]]
    set figures [::sizer::lift::read [lift_run extracted_tt $extracted {} [::sizer::lift::deck $sizes $one]] $one "lift test extracted_tt"]
    set channel [open [file join $cases zero_fine.sp] r]
    set fine_text "* zero_fine\n[read $channel]"
    close $channel
    set fine [::sizer::bench_read [lift_run zero_fine_tt $extracted {} $fine_text] {zero_fine_ch1_db zero_fine_samples} "lift test zero_fine_tt"]
    puts "zero bias at tt: bench [dict get $figures cg_ch1_zero_db] dB, second simulation [dict get $fine zero_fine_ch1_db] dB over [dict get $fine zero_fine_samples] points"
    list [near [dict get $figures cg_ch1_zero_db] [dict get $fine zero_fine_ch1_db] 0.5] [expr {[dict get $fine zero_fine_samples] == 65536}]
} -result {1 1}

cleanupTests
