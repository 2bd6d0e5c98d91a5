package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases comp]
set runs [file join $root build tests comp]
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set deck [::sizer::comp::deck $sizes $spec]

set corners [dict create]
foreach corner [::sizer::spec::corners $spec] {
    dict set corners [dict get $corner name] $corner
}

# a deck after a corner's header and a circuit, with the corner's parameters last as signoff gives them
proc comp_run {name circuit {parameters {}} {text ""} {corner tt}} {
    global runs deck corners
    if {$text eq ""} { set text $deck }
    if {![file isfile $circuit]} {
        error "comp test $name: no circuit $circuit"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* comp test $name" [::sizer::loop::header [dict get $corners $corner]] ".include \"$circuit\"" \
        [::sizer::deck_body $text] ".param vdd=1.2 vdd_nom=1.2 temp_nom=27 iso_min_db=20 $parameters" .end]
    return [::sizer::spice_run $folder [join $body \n]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# hand calculations
# The fundamental of tanh(A sin x) is (2 / pi) times the integral of
# tanh(A sin x) sin x over 0 to pi, so the gain falls by 20 log10(b1(A) / A).
proc fundamental {amplitude} {
    set steps 2000
    set sum 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set angle [expr {($index + 0.5) * acos(-1) / $steps}]
        set sum [expr {$sum + tanh($amplitude * sin($angle)) * sin($angle)}]
    }
    return [expr {2.0 * $sum / $steps}]
}

proc compression {amplitude} {
    return [expr {-20.0 * log10([fundamental $amplitude] / $amplitude)}]
}

# The matched IF port takes half the EMF, so the tanh sees A = emf / (2 v0),
# and the available power of an EMF is emf^2 / (8 x 50 ohm).
proc tanh_op1db {volts small_db} {
    set low 0.01
    set high 3.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[compression $middle] < 1.0} { set low $middle } else { set high $middle }
    }
    set emf [expr {2.0 * $volts * $low}]
    set input_dbm [expr {10.0 * log10($emf * $emf / 400.0 / 1e-3)}]
    return [expr {$input_dbm + $small_db - 1.0}]
}

set small_db [expr {20.0 * log10(0.5)}]

test comp-writer-levels {the levels run from the first in steps to the count} -body {
    ::sizer::comp::levels $sizes
} -result {2 6 10 14 18}

test comp-tanh {a tanh compressor reads its analytic output 1 dB point within 0.2 dB} -body {
    set figures [::sizer::comp::read [comp_run tanh [file join $cases tanh.spice]] $spec]
    set expected [tanh_op1db 1.35 $small_db]
    set result {}
    foreach channel {ch1 ch2} {
        puts "tanh $channel: op1db [dict get $figures op1db_${channel}_dbm] dBm against $expected dBm, small-signal gain [dict get $figures cg_${channel}_small_db] dB"
        lappend result [near [dict get $figures op1db_${channel}_dbm] $expected 0.2] [near [dict get $figures cg_${channel}_small_db] $small_db 0.1]
    }
    set result
} -result {1 1 1 1}

test comp-list-short {a list that ends before the 1 dB point fails and names its last level and compression} -body {
    set text [::sizer::comp::deck [dict replace $sizes bench_comp_levels {2 "test case"}] $spec]
    set output [comp_run list_short [file join $cases tanh.spice] {} $text]
    list [catch {::sizer::comp::read $output $spec} message] \
        [regexp {Error: comp: the ch1 levels end at 6 dBm with compression 0\.4\d* dB, short of 1 dB} $output]
} -result {1 1}

test comp-list-compressed {a list whose first level compresses by 1 dB already fails} -body {
    set text [::sizer::comp::deck [dict replace $sizes bench_comp_first_dbm {11 "test case"}] $spec]
    set output [comp_run list_compressed [file join $cases tanh.spice] {} $text]
    list [catch {::sizer::comp::read $output $spec} message] \
        [regexp {Error: comp: the ch1 list starts at 11 dBm, which compresses by 1\.\d+ dB already} $output]
} -result {1 1}

# The second simulation's levels and gains, from its echo lines
proc sweep_gains {output} {
    set pairs {}
    foreach {line level gain} [regexp -all -inline -line {^fine sweep: (\S+) dBm, cg (\S+) dB$} $output] {
        if {![string is double -strict $level] || ![string is double -strict $gain]} {
            error "comp test: the fine sweep printed '$line'"
        }
        lappend pairs $level $gain
    }
    if {[llength $pairs] != 8} {
        error "comp test: the fine sweep printed [expr {[llength $pairs] / 2}] levels, not 4"
    }
    return $pairs
}

# The 1 dB point of the sweep is interpolated in dBm between its bracketing
# 1 dB steps, as the bench interpolates between its own levels.
proc sweep_op1db {pairs} {
    lassign $pairs small_level small_gain
    set before_level $small_level
    set before_compression 0.0
    foreach {level gain} [lrange $pairs 2 end] {
        set compression [expr {$small_gain - $gain}]
        if {$compression >= 1.0} {
            set input [expr {$before_level + (1.0 - $before_compression) * ($level - $before_level) / ($compression - $before_compression)}]
            return [expr {$input + $small_gain - 1.0}]
        }
        set before_level $level
        set before_compression $compression
    }
    error "comp test: the fine sweep does not reach 1 dB of compression"
}

# The bench runs ch1 alone here, and the sweep drives the tap from an ideal
# source at the bench's solved vbias, so the two share only the extraction.
test comp-second-tt {at tt ch1's output 1 dB point is within 0.3 dB of a sweep in 1 dB steps} -body {
    set extracted [file join $root build pex ring_mixer.spice]
    set one [dict replace $spec lo_ghz [lindex [dict get $spec lo_ghz] 0] if_ghz [lindex [dict get $spec if_ghz] 0] rf_ghz [lindex [dict get $spec rf_ghz] 0]]
    set output [comp_run extracted_tt $extracted {} [::sizer::comp::deck $sizes $one]]
    set figures [::sizer::bench_read $output {op1db_ch1_dbm cg_ch1_small_db vbias_comp_v} "comp test extracted_tt"]
    set channel [open [file join $cases fine_sweep.sp] r]
    set sweep_text "* fine sweep\n[read $channel]"
    close $channel
    set pairs [sweep_gains [comp_run fine_sweep_tt $extracted "tap_v=[dict get $figures vbias_comp_v]" $sweep_text]]
    set second [sweep_op1db $pairs]
    puts "comp at tt: bench [dict get $figures op1db_ch1_dbm] dBm, second simulation $second dBm, gains $pairs"
    near [dict get $figures op1db_ch1_dbm] $second 0.3
} -result 1

set good_output "op1db_ch1_dbm = -3.94\nop1db_ch2_dbm = -2.82\ncg_ch1_small_db = -11.26\ncg_ch2_small_db = -12.23\nvbias_comp_v = 0.3504"

test comp-read-good {five printed figures are read} -body {
    dict size [::sizer::comp::read $good_output $spec]
} -result 5

test comp-read-missing {a missing figure fails the reading} -body {
    ::sizer::comp::read [string map {"op1db_ch2_dbm = -2.82\n" ""} $good_output] $spec
} -returnCodes error -result {comp run: no value for op1db_ch2_dbm}

test comp-read-garbled {a figure that is not a number fails the reading} -body {
    ::sizer::comp::read [string map {"vbias_comp_v = 0.3504" "vbias_comp_v = 0.35V"} $good_output] $spec
} -returnCodes error -result {comp run: line 'vbias_comp_v = 0.35V' holds no number}

cleanupTests
