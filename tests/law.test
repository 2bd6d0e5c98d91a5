package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set runs [file join $root build tests law]
file mkdir $runs
set sizes_path [file join $root spec ring_mixer.sizes]
set sizes [::sizer::read_sizes $sizes_path]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]

proc with_law {sizes level slope} {
    dict set sizes law_vbias_v [list $level "test case"]
    dict set sizes law_slope_mv_per_k [list $slope "test case"]
    return $sizes
}

proc law_error {script} {
    try {
        uplevel 1 $script
    } trap {SIZER} message {
        return $message
    }
    return "accepted"
}

# a replica with a plain junction law and mirrors that copy a PTAT unit current at every drain
proc diode {point vbe} {
    set kelvin [expr {[dict get $point temp] + 273.15}]
    set thermal [expr {8.617333262e-5 * $kelvin}]
    set saturation [expr {1e-17 * ($kelvin / 300.15) ** 3 * exp(-1.12 / 8.617333262e-5 * (1.0 / $kelvin - 1.0 / 300.15))}]
    return [expr {$saturation * exp($vbe / $thermal)}]
}

proc synthetic_points {} {
    set points {}
    foreach {role name temp} {cold tt_cold -40 reference tt 27 hot tt_hot 125} {
        set unit [expr {2.79e-6 * ($temp + 273.15) / 300.15}]
        lappend points [dict create role $role name $name temp $temp vbe_low 0.3 vbe_high 1.2 drains {0.2 1.2} \
            feed [list [expr {3 * $unit}] [expr {3 * $unit}]] ptat [list $unit $unit] ptat_width 2 iref $unit]
    }
    return $points
}

proc synthetic_solve {sizes} {
    set solution [::sizer::law::solve $sizes [synthetic_points] diode]
    set states [::sizer::law::predict $sizes [synthetic_points] diode [dict get $solution length_um] [dict get $solution ratio]]
    return [lmap state $states { dict get $state vref }]
}

# rppd value

test law-rppd-hand "the rppd value at 27 and 125 C against hand figures" -body {
    # 260 x 10 / 0.512 + 2 x 70 = 5218.125 ohm at 27 C. At 125 C the body takes
    # 1 + 170e-6 x 98 + 0.4e-6 x 98^2 = 1.0205016 and the ends 1 - 950e-6 x 98 = 0.9069,
    # 5078.125 x 1.0205016 + 140 x 0.9069 = 5182.235 + 126.966 = 5309.201 ohm.
    list [format %.3f [::sizer::law::rppd_ohm 0.5 10 27]] [format %.3f [::sizer::law::rppd_ohm 0.5 10 125]] \
        [format %.6f [::sizer::law::rppd_length_um 0.5 5218.125 27]]
} -result {5218.125 5309.201 10.000000}

test law-rppd-simulated "the rppd value within 0.05 % of the kit's model at -40, 27 and 125 C" -body {
    set worst 0.0
    foreach temp {-40 27 125} {
        set deck [join [list "rppd value" ".lib cornerRES.lib res_typ" ".temp $temp" \
            "Vshort a 0 0.1" "Vlong b 0 0.1" \
            "Xshort a 0 0 rppd w=0.5u l=13.015u m=1 b=0" "Xlong b 0 0 rppd w=0.5u l=50u m=1 b=0" \
            ".control" "set num_threads=1" "op" "let short_ohm = -0.1/i(Vshort)" "let long_ohm = -0.1/i(Vlong)" \
            "print short_ohm long_ohm" ".endc" ".end"] \n]
        set found [::sizer::bench_read [::sizer::spice_run [file join $runs rppd_$temp] $deck] {short_ohm long_ohm} "rppd run"]
        foreach {name length} {short_ohm 13.015 long_ohm 50} {
            set formula [::sizer::law::rppd_ohm 0.5 $length $temp]
            set worst [expr {max($worst, abs($formula / [dict get $found $name] - 1.0))}]
        }
    }
    if {$worst > 5e-4} { error "formula off by [format %.3f [expr {100 * $worst}]] %" }
    expr {$worst < 5e-4}
} -result 1

# the divider's operating point

test law-vref-hand "VREF of a linear replica against a hand calculation" -body {
    # IQ = (VBE - 0.6 V) / 25 kohm, I3 = 8 uA, J = 2.5 uA and I2 = 0.88 J = 2.2 uA.
    # R1 = 5218.125 ohm and R2 = 4 x 25530.625 = 102122.5 ohm at 27 C, R1 + R2 = 107340.625 ohm.
    # (VBE - 0.6) / 25000 = 8e-6 - (VBE - 2.2e-6 x 102122.5) / 107340.625 gives VBE = 0.6913163 V,
    # alpha = 0.9513872, R1 R2 / (R1 + R2) = 4964.4575 ohm and VREF = 0.6577019 + 0.0109218 = 0.6686314 V.
    set point [dict create role reference name tt temp 27 vbe_low 0.3 vbe_high 1.2 drains {0.2 1.2} \
        feed {8e-6 8e-6} ptat {2.5e-6 2.5e-6} ptat_width 2]
    proc linear {point vbe} { return [expr {($vbe - 0.6) / 25000.0}] }
    set state [::sizer::law::operating $sizes $point linear 10 0.88]
    list [format %.7f [dict get $state vbe]] [format %.7f [dict get $state vref]] [format %.4f [expr {1e6 * [dict get $state current]}]]
} -result {0.6913163 0.6686314 3.6527}

test law-solve-meets-law "the solved sizes put VREF on the law's level and slope" -body {
    lassign [synthetic_solve [with_law $sizes 0.68 -0.85]] cold reference hot
    list [format %.6f $reference] [format %.4f [expr {1e3 * ($hot - $cold) / 165.0}]] [expr {$cold > $hot}]
} -result {0.680000 -0.8500 1}

test law-solve-steeper "a steeper law gives a steeper VREF with less PTAT current" -body {
    set solutions {}
    set slopes {}
    foreach slope {-0.85 -1.2} {
        lappend solutions [::sizer::law::solve [with_law $sizes 0.68 $slope] [synthetic_points] diode]
        lassign [synthetic_solve [with_law $sizes 0.68 $slope]] cold reference hot
        lappend slopes [format %.4f [expr {1e3 * ($hot - $cold) / 165.0}]]
    }
    list {*}$slopes [expr {[dict get [lindex $solutions 1] ratio] < [dict get [lindex $solutions 0] ratio]}]
} -result {-0.8500 -1.2000 1}

# laws at the ends of the generator's reach

test law-alpha-inside "0.75 V with -1.39 mV/K lies just inside the short of R1" -body {
    dict get [::sizer::law::solve [with_law $sizes 0.75 -1.39] [synthetic_points] diode] alpha
} -match regexp -result {^0\.999}

test law-alpha-past "0.75 V with -1.40 mV/K needs alpha above 1" -body {
    law_error { ::sizer::law::solve [with_law $sizes 0.75 -1.40] [synthetic_points] diode }
} -result {law: 0.75 V at 27 C with -1.40 mV/K lies outside the -1.392 to 0.648 mV/K the generator reaches at this level, its steepest with R1 shorted, so a steeper slope needs alpha = R2 / (R1 + R2) above 1 (R1 shorted)}

test law-ptat-inside "0.55 V with -1.06 mV/K lies just inside a positive PTAT current" -body {
    expr {[dict get [::sizer::law::solve [with_law $sizes 0.55 -1.06] [synthetic_points] diode] ratio] > 0}
} -result 1

test law-ptat-past "0.55 V with -1.07 mV/K needs a negative PTAT current" -body {
    law_error { ::sizer::law::solve [with_law $sizes 0.55 -1.07] [synthetic_points] diode }
} -result {law: 0.55 V at 27 C with -1.07 mV/K lies outside the -1.064 to -0.050 mV/K the generator reaches at this level, its steepest where the PTAT current falls to zero, so a steeper slope needs a negative PTAT current into VREF (R1 48.500 um long)}

test law-longest-past "0.4 V with -0.5 mV/K needs R1 longer than the kit draws" -body {
    law_error { ::sizer::law::solve [with_law $sizes 0.4 -0.5] [synthetic_points] diode }
} -result {law: 0.4 V at 27 C with -0.5 mV/K lies outside the -0.847 to -0.571 mV/K the generator reaches at this level, its flattest with R1 at the kit's longest rppd (R1 200.000 um long)}

# picks

test law-longest-order "the longer of two roots is taken in either order" -body {
    list [::sizer::law::longest {3.5 8.25}] [::sizer::law::longest {8.25 3.5}]
} -result {8.25 8.25}

test law-extremes-order "the steepest and flattest samples are found in either order" -body {
    set samples [list \
        [dict create length 1 status ok kind shorted ratio 1 slope -0.9] \
        [dict create length 2 status ok kind inside ratio 1 slope -0.95] \
        [dict create length 4 status ok kind longest ratio 1 slope -0.5]]
    set steep [with_law $sizes 0.68 -1.0]
    set flat [with_law $sizes 0.68 -0.4]
    list [::sizer::law::unreachable $steep $samples] [::sizer::law::unreachable $steep [lreverse $samples]] \
        [::sizer::law::unreachable $flat $samples] [::sizer::law::unreachable $flat [lreverse $samples]]
} -result [list \
    {law: 0.68 V at 27 C with -1.0 mV/K lies outside the -0.950 to -0.500 mV/K the generator reaches at this level, its steepest (R1 2.000 um long)} \
    {law: 0.68 V at 27 C with -1.0 mV/K lies outside the -0.950 to -0.500 mV/K the generator reaches at this level, its steepest (R1 2.000 um long)} \
    {law: 0.68 V at 27 C with -0.4 mV/K lies outside the -0.950 to -0.500 mV/K the generator reaches at this level, its flattest with R1 at the kit's longest rppd (R1 4.000 um long)} \
    {law: 0.68 V at 27 C with -0.4 mV/K lies outside the -0.950 to -0.500 mV/K the generator reaches at this level, its flattest with R1 at the kit's longest rppd (R1 4.000 um long)}]

test law-no-ratio "a law with no PTAT ratio at any R1 names the side it falls on" -body {
    set below [lmap length {1 2} { dict create length $length status below kind inside }]
    set above [lmap length {1 2} { dict create length $length status above kind inside }]
    set law [with_law $sizes 0.68 -0.85]
    list [::sizer::law::unreachable $law $below] [::sizer::law::unreachable $law $above]
} -result {{law: 0.68 V at 27 C with -0.85 mV/K needs a negative PTAT current into VREF at every R1 up to the kit's longest rppd, and XMP4 can only source current} {law: 0.68 V at 27 C with -0.85 mV/K needs XMP4 wider than the kit's 100.0 um at every R1}}

# drawn sizes

test law-snap "lengths and widths go to the nearest 0.005 um" -body {
    list [format %g [::sizer::law::snap 10.0024]] [format %g [::sizer::law::snap 10.0026]]
} -result {10 10.005}

test law-drawn-inside "R1 and XMP4 at the kit's limits are drawn" -body {
    list [::sizer::law::drawn $sizes 0.5 0.075] [::sizer::law::drawn $sizes 200 50]
} -result {{0.5 0.15} {200 100}}

foreach {name length ratio message} {
    short 0.495 1 "R1 0.495 um long, outside the 0.5 to 200.0 um"
    long 200.005 1 "R1 200.005 um long, outside the 0.5 to 200.0 um"
    narrow 10 0.0725 "XMP4 0.145 um wide, outside the 0.15 to 100.0 um"
    wide 10 50.0025 "XMP4 100.005 um wide, outside the 0.15 to 100.0 um"
} {
    test law-drawn-$name "a size just past the kit's $name limit is refused" -body {
        law_error { ::sizer::law::drawn $sizes $length $ratio }
    } -match glob -result "*needs $message the kit draws"
}

# inputs

test law-points "the fit's three temperatures take the cached corners' names" -body {
    lmap temp {27 60 -40} {
        set moved $sizes
        dict set moved law_temp_c [list $temp "test case"]
        lmap point [::sizer::law::points $spec $moved] { list [dict get $point name] [dict get $point temp] }
    }
} -result {{{tt_cold -40} {tt 27} {tt_hot 125}} {{tt_cold -40} {tt_law 60} {tt_hot 125}} {{tt_cold -40} {tt_cold -40} {tt_hot 125}}}

test law-missing-input "a sizes dict without the law's slope is refused" -body {
    set partial $sizes
    dict unset partial law_slope_mv_per_k
    law_error { ::sizer::law::check_inputs $partial }
} -result {sizes: no value for key law_slope_mv_per_k}

test law-garbled-input "a law level that is not a number is refused" -body {
    set garbled $sizes
    dict set garbled law_vbias_v {0.6x "test case"}
    law_error { ::sizer::law::check_inputs $garbled }
} -result {sizes: key law_vbias_v: '0.6x' is not a number}

proc mirror_table {rows} {
    set lines [list "v-sweep i(vfeed) i(vptat)"]
    for {set index 0} {$index < 201} {incr index} {
        lappend lines [format "%.3f -6.4e-06 -2.1e-06" [expr {0.2 + 0.005 * $index}]]
    }
    foreach {index line} $rows { lset lines $index $line }
    return [makeFile [join $lines \n] mirrors.txt $::runs]
}

set tt_corner [dict create name tt temp 27]
set good_table [mirror_table {}]

test law-reference-read "a reference run is read as Iref and both mirror tables" -body {
    set read [::sizer::law::reference_read $sizes $tt_corner "source_res_v = 8.528556e-02" $good_table 2 "case"]
    list [format %.4f [expr {1e6 * [dict get $read iref]}]] [llength [dict get $read feed]] [lindex [dict get $read ptat] 0]
} -result {2.7863 201 2.1e-6}

foreach {name output rows message} {
    missing-figure "no figure here" {} "case: no value for source_res_v"
    garbled-figure "source_res_v = nan" {} "case: line 'source_res_v = nan' holds no number"
    not-started "source_res_v = 1e-06" {} "case: the reference did not start, source_res is at 1e-6 V"
    garbled-row "source_res_v = 8.5e-02" {3 "0.210 -6.4e-06"} "*line 4: '0.210 -6.4e-06' is not 3 numbers"
} {
    test law-reference-$name "a reference run with a $name is refused" -body {
        law_error { ::sizer::law::reference_read $sizes $tt_corner $output [mirror_table $rows] 2 "case" }
    } -match glob -result $message
}

test law-reference-no-table "a reference run without its mirror table is refused" -body {
    law_error { ::sizer::law::reference_read $sizes $tt_corner "source_res_v = 8.5e-02" [file join $runs none.txt] 2 "case" }
} -match glob -result "gummel: no table *none.txt"

# the sizes file

proc law_entries {reason} {
    return [dict create bias_div_top_l_um [list 12.5 $reason] bias_ptat_w_um [list 2.25 "the width's reason"]]
}

test law-rewrite-two-lines "the rewrite changes only the law's two lines" -body {
    set copy [makeFile [read [set channel [open $sizes_path r]]][close $channel] law.sizes $runs]
    set before [split [read [set channel [open $copy r]]][close $channel] \n]
    ::sizer::law::rewrite $copy [law_entries "the length's reason"]
    set after [split [read [set channel [open $copy r]]][close $channel] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} { lappend changed [lindex $new 0] }
    }
    set written [::sizer::read_sizes $copy]
    list $changed [lindex [dict get $written bias_div_top_l_um] 0] [lindex [dict get $written bias_ptat_w_um] 1]
} -result {{bias_div_top_l_um bias_ptat_w_um} 12.5 {the width's reason}}

test law-rewrite-no-line "a sizes file without the width's line is refused and left as it was" -body {
    set channel [open $sizes_path r]
    set text [regsub -line {^bias_ptat_w_um .*$} [read $channel] ""]
    close $channel
    set copy [makeFile $text partial.sizes $runs]
    set before [read [set channel [open $copy r]]][close $channel]
    list [law_error { ::sizer::law::rewrite $copy [law_entries "the length's reason"] }] \
        [string equal [read [set channel [open $copy r]]][close $channel] $before]
} -match glob -result {{*0 lines for bias_ptat_w_um, where the law rewrites one} 1}

test law-rewrite-quote "a reason with a quote is refused" -body {
    set copy [makeFile [read [set channel [open $sizes_path r]]][close $channel] quoted.sizes $runs]
    law_error { ::sizer::law::rewrite $copy [law_entries {the "length"}] }
} -result {law: the reason of bias_div_top_l_um holds a quote, brace or backslash}

# the committed sizes against the fit and the simulated generator at tt

proc committed_fit {} {
    if {![info exists ::law_fit]} {
        set ::law_fit [::sizer::law::fit $::sizes $::spec [file join $::runs fit]]
    }
    return $::law_fit
}

test law-committed "the committed R1 and XMP4 are what bin/sizer law gives for the committed law" -body {
    set fit [committed_fit]
    list [expr {[dict get $fit length_um] == [::sizer::value $sizes bias_div_top_l_um]}] \
        [expr {[dict get $fit width_um] == [::sizer::value $sizes bias_ptat_w_um]}]
} -result {1 1}

proc bench_at {temp} {
    set ::sizer::command "bin/sizer views spec/ring_mixer.sizes"
    set written [dict create {*}[::sizer::cells::write $::sizes]]
    set bench [dict get $written benches/bias.sp]
    set body [::sizer::deck_body $bench]
    if {![regsub {\nprint vbias_v } $body "\nlet vref_v = v(xdut.xbias.vref)\nprint vref_v\nprint vbias_v " body]} {
        error "the bias bench has no print of vbias_v"
    }
    set corner [::sizer::guess::nominal_corner [::sizer::spec::corners $::spec]]
    dict set corner temp $temp
    set deck [join [list [lindex [split $bench \n] 0] [::sizer::loop::header $corner] \
        [dict get $written cells/ring_mixer.spice] $body .end] \n]
    return [::sizer::bench_read [::sizer::spice_run [file join $::runs bench_$temp] $deck] \
        {vref_v vbias_v vbias_error_mv} "bias bench at $temp C"]
}

test law-vref-simulated "the fit's VREF within 0.5 mV of the simulated VREF at tt at -40, 27 and 125 C" -body {
    set result {}
    foreach state [dict get [committed_fit] states] {
        set found [bench_at [dict get $state temp]]
        set ::law_bench([dict get $state temp]) $found
        set difference [expr {1e3 * ([dict get $state vref] - [dict get $found vref_v])}]
        if {abs($difference) > 0.5} {
            error "[dict get $state temp] C: fit [format %.4f [dict get $state vref]] V against [format %.4f [dict get $found vref_v]] V"
        }
        lappend result [dict get $state temp]
    }
    set result
} -result {-40 27 125}

test law-vbias-tt "VBIAS within 10 mV of the law at tt at -40, 27 and 125 C" -body {
    lmap temp {-40 27 125} {
        if {![info exists ::law_bench($temp)]} { set ::law_bench($temp) [bench_at $temp] }
        expr {abs([dict get $::law_bench($temp) vbias_error_mv]) < 10.0}
    }
} -result {1 1 1}

cleanupTests
