package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases ip3]
set runs [file join $root build tests ip3]
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set deck [::sizer::ip3::deck $sizes $spec]

set corners [dict create]
foreach corner [::sizer::spec::corners $spec] {
    dict set corners [dict get $corner name] $corner
}

# a deck after the tt header and a circuit, with the corner's parameters last as signoff gives them
proc ip3_run {name circuit {parameters {}} {text ""}} {
    global runs deck corners
    if {$text eq ""} { set text $deck }
    if {![file isfile $circuit]} {
        error "ip3 test $name: no circuit $circuit"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* ip3 test $name" [::sizer::loop::header [dict get $corners tt]] ".include \"$circuit\"" \
        [::sizer::deck_body $text] ".param vdd=1.2 vdd_nom=1.2 temp_nom=27 iso_min_db=20 $parameters" .end]
    return [::sizer::spice_run $folder [join $body \n]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# hand calculations
# Each tone has the EMF of its available power, and the matched IF port takes
# half, A = emf / 2. The filtered cases scale each tone by the chain's gain at
# its frequency. With tones A1 cos a + A2 cos b, the 0.4 V LO difference times 5
# puts A1 + cubic (3/4 A1^3 + 3/2 A1 A2^2) in the Thevenin voltage at LO + f1,
# and 3/4 |cubic| A1^2 A2 at LO + 2 f1 - f2, and the 50 ohm load takes half.
proc chain {kind ghz} {
    switch -- $kind {
        plain { return 1.0 }
        highpass { set corner 100.0 }
        lowpass { set corner 3.0 }
    }
    set gain 1.0
    foreach frequency [list $ghz 17.125] {
        set ratio [expr {$frequency / $corner}]
        set stage [expr {$kind eq "highpass" ? $ratio / sqrt(1 + $ratio * $ratio) : 1.0 / sqrt(1 + $ratio * $ratio)}]
        set gain [expr {$frequency == $ghz ? pow($stage, 4) : $gain / pow($stage, 4)}]
    }
    return $gain
}

proc dbm {amplitude} {
    return [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
}

# intercepts of both products of a channel at the low level, as the bench reads them
proc hand_intercepts {channel cubic {kind plain}} {
    global sizes
    set low_dbm [::sizer::value $sizes bench_ip3_low_dbm]
    set spacing [::sizer::value $sizes bench_ip3_spacing_ghz]
    set emf [expr {sqrt(8.0 * 50 * 1e-3 * pow(10.0, $low_dbm / 10.0))}]
    set if [dict get $channel if_ghz]
    set first [expr {$emf / 2.0 * [chain $kind [expr {$if - $spacing / 2.0}]]}]
    set second [expr {$emf / 2.0 * [chain $kind [expr {$if + $spacing / 2.0}]]}]
    set result {}
    foreach {near far} [list $first $second $second $first] {
        set wanted [expr {($near + $cubic * (0.75 * pow($near, 3) + 1.5 * $near * $far * $far)) / 2.0}]
        set product [expr {0.75 * abs($cubic) * $near * $near * $far / 2.0}]
        set wanted_dbm [dbm $wanted]
        lappend result [expr {$wanted_dbm + ($wanted_dbm - [dbm $product]) / 2.0}]
    }
    return $result
}

proc lower {values} {
    return [lindex [lsort -real $values] 0]
}

set channels [::sizer::conv_channels $spec]

test ip3-writer-bins {products and wanted tones are read at their bins, and the floor between them} -body {
    list [regexp {rf\[574\]} $deck] [regexp {rf\[576\]} $deck] [regexp {rf\[578\]} $deck] [regexp {rf\[580\]} $deck] \
        [regexp {mag\(rf\[577\]\)} $deck] [regexp {mag\(rf\[575\]\)} $deck] [regexp {mag\(rf\[576\]\)\)\*floor} $deck]
} -result {1 1 1 1 1 1 0}

test ip3-cubic {a memoryless cubic reads its hand-calculated OIP3 at both channels within 0.2 dB} -body {
    set figures [::sizer::ip3::read [ip3_run cubic [file join $cases cubic.spice]] $spec]
    set result {}
    foreach {name channel} $channels {
        set expected [lower [hand_intercepts $channel -10]]
        puts "cubic $name: oip3 [dict get $figures oip3_${name}_dbm] dBm against $expected dBm"
        lappend result [near [dict get $figures oip3_${name}_dbm] $expected 0.2]
    }
    set result
} -result {1 1}

test ip3-cubic-swapped {the cubic with f1 and f2 swapped reads the same OIP3} -body {
    set swapped [::sizer::ip3::deck [dict replace $sizes bench_ip3_spacing_ghz {-0.25 "test case"}] $spec]
    set figures [::sizer::ip3::read [ip3_run cubic_swapped [file join $cases cubic.spice] {} $swapped] $spec]
    set result {}
    foreach {name channel} $channels {
        set expected [lower [hand_intercepts $channel -10]]
        puts "cubic swapped $name: oip3 [dict get $figures oip3_${name}_dbm] dBm against $expected dBm"
        lappend result [near [dict get $figures oip3_${name}_dbm] $expected 0.2]
    }
    set result
} -result {1 1}

# A highpass makes the tone at f2 the stronger and a lowpass the one at f1, so
# the lower intercept is at LO + 2 f1 - f2 in the first and at LO + 2 f2 - f1 in the second.
foreach {kind side} {highpass low lowpass high} {
    test ip3-unequal-$kind "with the IF through a $kind the lower of two unequal intercepts is read" -body {
        set figures [::sizer::ip3::read [ip3_run unequal_$kind [file join $cases cubic_$kind.spice]] $spec]
        set result {}
        foreach {name channel} $channels {
            set intercepts [hand_intercepts $channel -10 $kind]
            puts "$kind $name: oip3 [dict get $figures oip3_${name}_dbm] dBm against intercepts $intercepts dBm"
            lappend result [expr {abs([lindex $intercepts 0] - [lindex $intercepts 1]) > 0.1}] \
                [expr {[lower $intercepts] == [lindex $intercepts [expr {$side eq "low" ? 0 : 1}]]}] \
                [near [dict get $figures oip3_${name}_dbm] [lower $intercepts] 0.03]
        }
        set result
    } -result {1 1 1 1 1 1}
}

# The quintic term makes the products grow by 3 + 20 log10((1 + 10 r) / (1 + r)) / 10
# dB per dB over the 10 dB between the levels, with r = 25/8 quintic A^2 / (3/4 cubic)
# at the low level's tone amplitude A.
proc quintic_for_slope {slope} {
    global sizes
    set low_dbm [::sizer::value $sizes bench_ip3_low_dbm]
    set high_dbm [::sizer::value $sizes bench_ip3_high_dbm]
    set amplitude [expr {sqrt(8.0 * 50 * 1e-3 * pow(10.0, $low_dbm / 10.0)) / 2.0}]
    set step [expr {pow(10.0, ($high_dbm - $low_dbm) / 10.0)}]
    set growth [expr {pow(10.0, ($slope - 3.0) * ($high_dbm - $low_dbm) / 20.0)}]
    set ratio [expr {($growth - 1.0) / ($step - $growth)}]
    return [expr {$ratio * 0.75 * -10.0 / (3.125 * $amplitude * $amplitude)}]
}

foreach {slope passes} {3.25 1 3.35 0 2.75 1 2.65 0} {
    test ip3-slope-$slope "products rising $slope dB per dB [expr {$passes ? "pass" : "fail the run"}]" -body {
        set output [ip3_run slope_$slope [file join $cases cubic.spice] "quintic=[quintic_for_slope $slope]"]
        set read [expr {![catch {::sizer::ip3::read $output $spec}]}]
        set slope_lines [regexp -all -inline {slopes (\S+) and (\S+) dB per dB} $output]
        puts "slope $slope: read $read, [lrange $slope_lines 1 2] and [lrange $slope_lines 4 5]"
        list $read [regexp {Error: ip3: the ch1 product at LO \+ 2 flow rises \S+ dB per dB, outside 2.7 to 3.3} $output]
    } -result [list $passes [expr {!$passes}]]
}

# A spur at LO + IF sits on a floor bin, and at the low level the product at the
# load, 3/8 |cubic| A^3, lies the given margin above the spur's half at the load.
proc spur_for_margin {margin_db} {
    global sizes
    set low_dbm [::sizer::value $sizes bench_ip3_low_dbm]
    set amplitude [expr {sqrt(8.0 * 50 * 1e-3 * pow(10.0, $low_dbm / 10.0)) / 2.0}]
    set product [expr {0.375 * 10.0 * pow($amplitude, 3)}]
    return [expr {2.0 * $product / pow(10.0, $margin_db / 20.0)}]
}

foreach {margin passes} {20.2 1 19.8 0} {
    test ip3-floor-$margin "products $margin dB over a spur on the floor [expr {$passes ? "pass" : "fail the run"}]" -body {
        set output [ip3_run floor_$margin [file join $cases cubic.spice] "spur=[spur_for_margin $margin]"]
        set read [expr {![catch {::sizer::ip3::read $output $spec}]}]
        list $read [regexp {Error: ip3: the ch1 product at LO \+ 2 flow is 19\.[78]\d* dB over the floor at the low level, under 20 dB} $output]
    } -result [list $passes [expr {!$passes}]]
}

set good_output "oip3_ch1_dbm = -6.88\noip3_ch2_dbm = -6.33"

test ip3-read-good {two printed figures are read} -body {
    dict size [::sizer::ip3::read $good_output $spec]
} -result 2

test ip3-read-missing {a missing figure fails the reading} -body {
    ::sizer::ip3::read "oip3_ch1_dbm = -6.88" $spec
} -returnCodes error -result {ip3 run: no value for oip3_ch2_dbm}

test ip3-read-garbled {a figure that is not a number fails the reading} -body {
    ::sizer::ip3::read [string map {-6.33 -6.3.3} $good_output] $spec
} -returnCodes error -result {ip3 run: line 'oip3_ch2_dbm = -6.3.3' holds no number}

cleanupTests
