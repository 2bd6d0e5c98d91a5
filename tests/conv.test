package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases conv]
set runs [file join $root build tests conv]
# the sizes file read without the other writers' keys, which this file does not test
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set deck [::sizer::conv_deck $sizes]

proc tt_header {} {
    return [join {
        ".lib cornerMOSlv.lib mos_tt"
        ".lib cornerHBT.lib hbt_typ"
        ".lib cornerRES.lib res_typ"
        ".lib cornerCAP.lib cap_typ"
        ".temp 27"
        ".option seed=1"
    } \n]
}

# the deck after a tt header and the circuit, with the corner's parameters last as signoff gives them
proc conv_run {name circuit {parameters {}} {text ""}} {
    global runs deck
    if {$text eq ""} { set text $deck }
    if {![file isfile $circuit]} {
        error "conv test $name: no circuit $circuit"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* conv test $name" [tt_header] ".include \"$circuit\"" [::sizer::deck_body $text]]
    lappend body ".param vdd=1.2 vdd_nom=1.2 temp_nom=27 iso_min_db=20 $parameters" .end
    return [::sizer::spice_run $folder [join $body \n]]
}

proc conv_figures {name circuit {parameters {}} {text ""}} {
    return [::sizer::conv_read [conv_run $name $circuit $parameters $text] "conv test $name"]
}

# runs that two tests share are made once
proc shared_figures {name circuit {parameters {}}} {
    global shared
    if {![info exists shared($name)]} {
        set shared($name) [conv_figures $name $circuit $parameters]
    }
    return $shared($name)
}

proc shared_output {name circuit} {
    global shared_outputs
    if {![info exists shared_outputs($name)]} {
        set shared_outputs($name) [conv_run $name $circuit]
    }
    return $shared_outputs($name)
}

proc db {value} { return [expr {20.0 * log10($value)}] }

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# hand calculations
# IF at -30 dBm available from 50 ohm is an EMF of sqrt(8 x 50 x 1e-6) = 0.02 V peak.
# The matched 50 ohm IF port takes half, 0.01 V, and the LO difference is 0.4 V peak.
# The product 5 x 0.01 x 0.4 = 0.02 V splits equally into the tones at LO - IF and LO + IF,
# so the RF Thevenin voltage is 0.01 V and the 50 ohm load sees 0.005 V.
# Gain is (0.005^2 / 100) / (0.02^2 / 400) = 0.25, or -6.0206 dB, at both channels.
set multiplier_gain_db [db 0.5]

# An LO leak of 0.05 |H| times the 0.4 V difference gives 0.01 |H| V at the load,
# so the isolation is 20 log10(0.2 / (0.01 |H|)) = 26.0206 dB - 20 log10 |H|.
proc leak_isolation {kind ghz} {
    if {$kind eq "highpass"} {
        set x [expr {$ghz / 30.0}]
        set gain [expr {$x / sqrt(1 + $x * $x)}]
    } else {
        set x [expr {$ghz / 120.0}]
        set gain [expr {1 / sqrt(1 + $x * $x)}]
    }
    return [expr {[db [expr {0.2 / 0.01}]] - [db $gain]}]
}

test conv-writer-bins {tones are read at bins f x 8 ns} -body {
    list [regexp {rf\[577\]} $deck] [regexp {rf\[440\]} $deck] [regexp {rf\[677\]} $deck] [regexp {rf\[520\]} $deck]
} -result {1 1 1 1}

test conv-writer-off-grid {a channel off the 125 MHz grid stops the writer} -body {
    set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
    dict set spec if_ghz {17.125 19.6}
    dict set spec rf_ghz {72.125 84.6}
    ::sizer::conv_deck $sizes $spec
} -returnCodes error -match glob -result {*GHz is not a whole number of cycles in 8 ns}

test conv-writer-step {a step of 8 ns / 8192 is accepted and one 0.0001 ps longer is refused} -body {
    list [::sizer::conv_step 0.9765625] [catch {::sizer::conv_step 0.9766} message] $message
} -result {8192 1 {conv bench: a step of 0.9766 ps is not a whole fraction of the 8 ns window, so its aliases fall between bins}}

test conv-writer-step-sizes {the writer refuses the former step of 0.98 ps} -body {
    ::sizer::conv_deck [dict replace $sizes bench_step_ps {0.98 "test case"}]
} -returnCodes error -result {conv bench: a step of 0.98 ps is not a whole fraction of the 8 ns window, so its aliases fall between bins}

test conv-gain-multiplier {an ideal multiplier reads its hand-calculated gain} -body {
    set figures [conv_figures gain_multiplier [file join $cases multiplier.spice]]
    puts "multiplier: cg [dict get $figures cg_ch1_db] and [dict get $figures cg_ch2_db] dB against $multiplier_gain_db dB"
    list [near [dict get $figures cg_ch1_db] $multiplier_gain_db 0.1] [near [dict get $figures cg_ch2_db] $multiplier_gain_db 0.1]
} -result {1 1}

# The divider gives 0.6 V behind 5k, loaded by 2 vbias / 100k, so vbias = 0.6 / 1.1
# and the supply current is (1.2 - 0.6 / 1.1) / 10k = 65.4545 uA.
test conv-supply-multiplier {the bias loop settles the multiplier's divider} -body {
    set figures [conv_figures supply_multiplier [file join $cases multiplier.spice]]
    near [dict get $figures idd_ua] [expr {(1.2 - 0.6 / 1.1) / 10e3 * 1e6}] 0.01
} -result 1

# ring conductance printed by a run, in S
proc conductance {output} {
    if {![regexp {conv: ring conductance (\S+) S about vbias} $output -> value]} {
        error "the run printed no ring conductance"
    }
    return $value
}

# drift of vbias in each channel's window, in mV
proc drifts {output} {
    set found {}
    foreach channel {ch1 ch2} {
        if {![regexp "conv: $channel window \\d+ points, vbias drift (\\S+) mV" $output -> value]} {
            error "the run printed no vbias drift for $channel"
        }
        lappend found $value
    }
    return $found
}

# Each LO pin of the multiplier is 100k to VSS, so the tap draws 2 v / 100k and g is 20 uS.
test conv-conductance-multiplier {the ring conductance read by the bench is the hand-calculated 20 uS} -body {
    set value [conductance [conv_run conductance_multiplier [file join $cases multiplier.spice]]]
    puts "multiplier: ring conductance $value S against 2e-05 S"
    near $value 20e-6 0.1e-6
} -result 1

# The linearised load puts the multiplier's vbias back at the solved point. Under
# 20 uS and the divider's 5k the pin has 220 uS to VSS, so an extra 9.9 nA or
# 12.1 nA in iload moves it 45 or 55 uV, either side of the 50 uV tolerance.
proc offset_load {extra} {
    global deck
    set from "alter iload dc = ring_solved - conductance*vbias_solved\n"
    set broken [string map [list $from "alter iload dc = ring_solved - conductance*vbias_solved + $extra\n"] $deck]
    if {$broken eq $deck} { error "the deck has no linearised load to offset" }
    return $broken
}

test conv-op-held-inside {an operating point 45 uV from the solved vbias passes} -body {
    set output [conv_run op_held_inside [file join $cases multiplier.spice] {} [offset_load 9.9e-9]]
    regexp {conv: operating point vbias (\S+) V} $output -> vbias
    puts "op held inside: vbias $vbias V against 0.6 / 1.1 - 45 uV"
    list [near $vbias [expr {0.6 / 1.1 - 45e-6}] 2e-6] [dict size [::sizer::conv_read $output]]
} -result {1 6}

test conv-op-held-past {an operating point 55 uV from the solved vbias fails the run} -body {
    conv_figures op_held_past [file join $cases multiplier.spice] {} [offset_load 12.1e-9]
} -returnCodes error -match glob -result {*vbias under the linearised ring load is off the solved*}

# 20 uA into 30k loaded by 2 vbias / 10k gives vbias = 0.6 / 7 = 85.714 mV.
test conv-bias-limited {the load solution settles where plain substitution diverges} -body {
    set output [conv_run bias_limited [file join $cases multiplier_limited.spice]]
    set figures [::sizer::conv_read $output]
    regexp {conv: operating point vbias (\S+) V} $output -> vbias
    list [near $vbias [expr {0.6 / 7}] 50e-6] [near [dict get $figures idd_ua] 20.0 1e-3]
} -result {1 1}

# The bisection of the limited case in the deck's own arithmetic. The pin sits
# 1 ohm above the forcing source, so a force f holds it at
# (f + 20u x 1) / (1 + 1 / 30k), and a step keeps the half below 0.6 / 7 V
# while the pin lies below it. The operating point under the exact linear
# load is 0.6 / 7 V, so the distance of the last step's pin from it is the
# miss that the 50 uV check sees: 51.15 uV after 14 steps, 23.68 uV after 15.
proc limited_miss_uv {steps} {
    set root [expr {0.6 / 7}]
    set low 0.0
    set high [expr {[::sizer::value $::sizes bench_base_ceiling_v] - 0.2}]
    for {set step 0} {$step < $steps} {incr step} {
        set force [expr {($low + $high) / 2.0}]
        set pin [expr {($force + 20e-6) / (1 + 1 / 30e3)}]
        if {$pin < $root} { set low $force } else { set high $force }
    }
    return [expr {($pin - $root) * 1e6}]
}

test conv-steps-enough {15 steps bring the limited case within the 50 uV that the operating point must hold} -body {
    set miss [limited_miss_uv 15]
    set output [conv_run steps_enough [file join $cases multiplier_limited.spice] bias_steps=15]
    regexp {conv: step 14, vbias (\S+) V} $output -> vbias
    puts "15 steps: last step at $vbias V, $miss uV from 0.6 / 7 V by the hand calculation"
    list [expr {abs($miss) < 50}] [near $vbias [expr {0.6 / 7 + $miss * 1e-6}] 2e-6] [dict size [::sizer::conv_read $output]]
} -result {1 1 6}

test conv-steps-short {14 steps leave the limited case past the 50 uV and fail the run} -body {
    set miss [limited_miss_uv 14]
    if {abs($miss) <= 50} { error "the hand calculation puts 14 steps inside the tolerance" }
    conv_figures steps_short [file join $cases multiplier_limited.spice] bias_steps=14
} -returnCodes error -match glob -result {*vbias under the linearised ring load is off the solved*}

# Drift of vbias at the start of the window in the band cases, in mV. The 4 uA
# step of the LO coupling meets a loop of a 10 uS integrator into Ci and a 1 mS
# pass into 100 fF and the ring's 1 mS, with poles at the roots of
# s^2 + (1m / 100f) s + 10u x 1m / (Ci x 100f), and the 4 uA ripple at twice
# the LO adds 4 uA / |1m + j 2w 100f|.
proc band_drift {integrator_farad lo_ghz} {
    global sizes
    set a [expr {1e-3 / 100e-15}]
    set b [expr {10e-6 * 1e-3 / ($integrator_farad * 100e-15)}]
    set root [expr {sqrt($a * $a - 4.0 * $b)}]
    set dominant [expr {(-$a + $root) / 2.0}]
    set second [expr {(-$a - $root) / 2.0}]
    set start [expr {([::sizer::value $sizes bench_settle_ns] + 8.0 / 32768) * 1e-9 - 4 * [::sizer::value $sizes bench_step_ps] * 1e-12}]
    set step [expr {4e-6 / 100e-15 * (exp($dominant * $start) - exp($second * $start)) / ($dominant - $second)}]
    set ripple [expr {4e-6 / hypot(1e-3, 4 * acos(-1) * $lo_ghz * 1e9 * 100e-15)}]
    return [expr {($step + $ripple) * 1e3}]
}

foreach {kind integrator} {slow 1.6e-12 fast 5e-15} {
    test conv-band-$kind "the $kind band case reads its hand-calculated drift and conductance" -body {
        set output [shared_output band_$kind [file join $cases band_$kind.spice]]
        set result [list [near [conductance $output] 1e-3 1e-6]]
        foreach read [drifts $output] ghz {55 65} {
            set expected [band_drift $integrator $ghz]
            puts "band $kind at LO $ghz GHz: drift $read mV against $expected mV"
            lappend result [near $read $expected [expr {0.03 * $expected}]]
        }
        set result
    } -result {1 1 1}
}

test conv-band-slow-fails {the slow band case fails the band check} -body {
    ::sizer::conv_read [shared_output band_slow [file join $cases band_slow.spice]]
} -returnCodes error -match glob -result {*vbias moved * mV from its operating point in the ch1 window*}

test conv-band-fast-passes {the fast band case passes the band check} -body {
    dict size [::sizer::conv_read [shared_output band_fast [file join $cases band_fast.spice]]]
} -result 6

# Just above the slow case's larger drift its run passes, and with the band
# between its two channels' drifts only the channel above the band fails.
test conv-band-above {a band just above both drifts passes the slow case} -body {
    set read [drifts [shared_output band_slow [file join $cases band_slow.spice]]]
    set band [expr {max([lindex $read 0], [lindex $read 1]) + 0.005}]
    dict size [conv_figures band_above [file join $cases band_slow.spice] vbias_band_mv=$band]
} -result 6

test conv-band-between {a band between the two drifts fails only the channel above it} -body {
    set read [drifts [shared_output band_slow [file join $cases band_slow.spice]]]
    if {[lindex $read 0] == [lindex $read 1]} { error "the two drifts are equal" }
    set band [expr {([lindex $read 0] + [lindex $read 1]) / 2.0}]
    set output [conv_run band_between [file join $cases band_slow.spice] vbias_band_mv=$band]
    set higher [expr {[lindex $read 0] > [lindex $read 1] ? "ch1" : "ch2"}]
    set lower [expr {$higher eq "ch1" ? "ch2" : "ch1"}]
    list [regexp "Error: conv: vbias moved \\S+ mV from its operating point in the $higher window" $output] \
        [regexp "Error: conv: vbias moved \\S+ mV from its operating point in the $lower window" $output]
} -result {1 0}

foreach kind {highpass lowpass} {
    test conv-isolation-$kind "a $kind LO leak reads its hand-calculated isolation" -body {
        set figures [conv_figures isolation_$kind [file join $cases leak_$kind.spice]]
        set result {}
        foreach channel {ch1 ch2} ghz {55 65} {
            set expected [leak_isolation $kind $ghz]
            set read [dict get $figures iso_${channel}_db]
            puts "leak $kind $channel: iso $read dB against $expected dB"
            lappend result [near $read $expected 0.1]
        }
        set result
    } -result {1 1}
}

# The highpass leak is larger at ch2 and the lowpass leak at ch1, so each order
# of unequal channels is run with the threshold 0.1 dB either side of the lower one.
foreach {kind lower upper} {highpass 65 55 lowpass 55 65} {
    set low [leak_isolation $kind $lower]
    set high [leak_isolation $kind $upper]
    test conv-iso-ok-$kind-above "iso_ok is 1 with both channels of the $kind leak above the threshold" -body {
        set threshold [expr {$low - 0.1}]
        dict get [conv_figures iso_ok_${kind}_above [file join $cases leak_$kind.spice] iso_min_db=$threshold] iso_ok
    } -result 1.0
    test conv-iso-ok-$kind-below "iso_ok is 0 with the lower channel of the $kind leak just below the threshold" -body {
        set threshold [expr {$low + 0.1}]
        if {$threshold >= $high} { error "the threshold is not between the channels" }
        dict get [conv_figures iso_ok_${kind}_below [file join $cases leak_$kind.spice] iso_min_db=$threshold] iso_ok
    } -result 0.0
}

test conv-no-threshold {a run without iso_min_db fails} -body {
    set folder [file join $runs no_threshold]
    file delete -force $folder
    set text [join [list "* conv test no_threshold" [tt_header] ".include \"[file join $cases multiplier.spice]\"" \
        [::sizer::deck_body $deck] ".param vdd=1.2" .end] \n]
    ::sizer::conv_read [::sizer::spice_run $folder $text]
} -returnCodes error -match glob -result {*iso_min_db*}

test conv-fft-fails {a deck whose fft fails gives no figures} -body {
    set broken [string map {"fft rf\n" "fft nothing\n"} $deck]
    if {$broken eq $deck} { error "the deck has no fft line to break" }
    conv_figures fft_fails [file join $cases multiplier.spice] {} $broken
} -returnCodes error -match glob -result {*ngspice reported*}

# Without the four steps beyond the window, the ch2 refill of this run fails at
# the end of its data, and the deck must refuse the window.
test conv-refill-ends {a refill that fails at the end of the data fails the run} -body {
    set broken [string map {"tstart - 4*tmax" "tstart" "tstop + 4*tmax" "tstop"} $deck]
    if {$broken eq $deck} { error "the deck has no margins to take out" }
    conv_figures refill_ends [file join $cases ring_ideal_bias.spice] settle_ns=9 $broken
} -returnCodes error -match glob -result {*refilled ch2 window peaks*}

# With the run starting 40 steps inside the window, the refill extrapolates over
# its first 40 ps, which the multiplier case reads as peaks hundreds of times
# over the simulated ones.
test conv-refill-start {a refill that extrapolates before the data fails the run} -body {
    set broken [string map {"tstart - 4*tmax" "tstart + 40*tmax"} $deck]
    if {$broken eq $deck} { error "the deck has no start margin to move" }
    conv_figures refill_start [file join $cases multiplier.spice] {} $broken
} -returnCodes error -match glob -result {*refilled ch1 window peaks*}

# A run that fails exits ngspice with status 1, so these tests read its log.
proc failed_run {name circuit {text ""}} {
    global runs
    if {![catch {conv_run $name $circuit {} $text} message]} {
        error "conv test $name: the run finished without an error"
    }
    if {![string match "ngspice run in * exited with status *" $message]} {
        error "conv test $name: $message"
    }
    set channel [open [file join $runs $name run.log] r]
    set output [read $channel]
    close $channel
    return $output
}

proc figure_lines {output} {
    return [regexp -all -line {^\s*(cg_ch1_db|cg_ch2_db|iso_ch1_db|iso_ch2_db|iso_ok|idd_ua)\s*=} $output]
}

# The guard of the case has no solution at phases 33 and 63 of step 3, whose
# sweep then stops at phase 33 and holds 33 of the 64 phases.
test conv-sweep-fails {a dc sweep that fails in a later step stops the run with no figures} -body {
    set output [failed_run sweep_fails [file join $cases sweep_fails.spice]]
    list [regexp {conv: step 2, } $output] [regexp {conv: step 3, } $output] \
        [regexp {Error: conv: the dc sweep of step 3 held 33 of 64 phases with finite values} $output] \
        [regexp {conv: ring conductance} $output] [regexp {conv: ch1 at} $output] [figure_lines $output] \
        [catch {::sizer::conv_read $output}]
} -result {1 0 1 0 0 0 1}

# ngspice's transient operating point gives the same case a point for every
# phase, so each step goes on; the deck turns it off for that reason.
test conv-sweep-fails-transient-op {with ngspice's transient operating point on, the failing phases pass unseen} -body {
    set broken [string map {"optran 1 1 1 0 1u 0\n" ""} $deck]
    if {$broken eq $deck} { error "the deck does not turn the transient operating point off" }
    set output [failed_run sweep_fails_transient_op [file join $cases sweep_fails.spice] $broken]
    list [regexp {conv: step 3, } $output] [regexp {Error: conv: the dc sweep} $output] [regexp {Transient op finished successfully} $output]
} -result {1 0 1}

test conv-op-fails {an operating point that does not solve stops the run before the transients} -body {
    set broken [string map [list "  op\n" "  alter vdd dc = 1.5\n  op\n"] $deck]
    if {$broken eq $deck} { error "the deck has no operating point to break" }
    set output [failed_run op_fails [file join $cases op_fails.spice] $broken]
    list [regexp {conv: ring conductance} $output] \
        [regexp {Error: conv: the operating point under the linearised ring load did not solve} $output] \
        [regexp {conv: operating point vbias} $output] [regexp {conv: ch1 at} $output] [figure_lines $output]
} -result {1 1 0 0 0}

test conv-transient-fails {a transient that stops short stops the run with no figures} -body {
    set output [failed_run transient_fails [file join $cases transient_fails.spice]]
    list [regexp {conv: operating point vbias} $output] \
        [regexp {Error: conv: the ch1 transient did not reach \S+ s with finite values} $output] \
        [regexp {conv: ch2 at} $output] [figure_lines $output]
} -result {1 1 0 0}

# reading of printed lines
set good {cg_ch1_db = -6.02e+00
cg_ch2_db = -6.03e+00
iso_ch1_db = 3.0e+01
iso_ch2_db = 2.9e+01
iso_ok = 1.000000e+00
idd_ua = 6.5e+01}

test conv-read-good {six printed figures are read} -body {
    dict get [::sizer::conv_read $good] iso_ch2_db
} -result 29.0

test conv-read-missing {a missing figure fails the reading} -body {
    ::sizer::conv_read [string map {"idd_ua = 6.5e+01" ""} $good]
} -returnCodes error -result {conv run: no value for idd_ua}

test conv-read-garbled {a figure that is not a number fails the reading} -body {
    ::sizer::conv_read [string map {"-6.03e+00" "-6.0x3"} $good]
} -returnCodes error -match glob -result {*cg_ch2_db = -6.0x3' holds no number}

test conv-read-nan {a figure of nan fails the reading} -body {
    ::sizer::conv_read [string map {"3.0e+01" "nan"} $good]
} -returnCodes error -match glob -result {*holds no number}

test conv-read-empty {a figure with no value fails the reading} -body {
    ::sizer::conv_read [string map {"6.5e+01" ""} $good]
} -returnCodes error -match glob -result {*holds no number}

test conv-read-twice {a figure printed twice fails the reading} -body {
    ::sizer::conv_read "$good\ncg_ch1_db = -7.0"
} -returnCodes error -result {conv run: cg_ch1_db is printed more than once}

test conv-read-error {an ngspice error line fails the reading} -body {
    ::sizer::conv_read "Error: no such vector rf\n$good"
} -returnCodes error -match glob -result {*ngspice reported 'Error: no such vector rf'}

test conv-read-iso-ok {an iso_ok other than 0 or 1 fails the reading} -body {
    ::sizer::conv_read [string map {"iso_ok = 1.000000e+00" "iso_ok = 0.5"} $good]
} -returnCodes error -result {conv run: iso_ok is 0.5, not 0 or 1}

# The ideal bias of the ring case draws the ring's load from VDD, so idd_ua is the
# swept mean base current. The same mean is taken here from a plain .dc sweep of
# 360 phases with the collectors and emitters at 0 V, where the balanced ports sit.
test conv-supply-kit {idd_ua agrees with the kit's mean DC base current at 0.68 V} -body {
    set figures [shared_figures ring_ideal_bias [file join $cases ring_ideal_bias.spice]]
    set folder [file join $runs supply_kit_dc]
    file delete -force $folder
    set text [join [list "* ring base current over a plain dc sweep of the lo phase" [tt_header] {
vphase phase 0 0
blop lop 0 v = 0.68 + 0.2*sin(v(phase)*pi/180)
blom lom 0 v = 0.68 - 0.2*sin(v(phase)*pi/180)
vsenseplus lop bplus 0
vsenseminus lom bminus 0
xq1 0 bplus 0 0 npn13G2 Nx=10
xq3 0 bplus 0 0 npn13G2 Nx=10
xq2 0 bminus 0 0 npn13G2 Nx=10
xq4 0 bminus 0 0 npn13G2 Nx=10
.control
set num_threads=1
dc vphase 0 359 1
wrdata base.txt i(vsenseplus) i(vsenseminus)
.endc
.end}] \n]
    ::sizer::spice_run $folder $text
    set channel [open [file join $folder base.txt] r]
    set total 0.0
    set count 0
    foreach line [split [read $channel] \n] {
        if {[llength $line] != 4} { continue }
        set total [expr {$total + [lindex $line 1] + [lindex $line 3]}]
        incr count
    }
    close $channel
    if {$count != 360} { error "the plain sweep wrote $count points, not 360" }
    set mean_ua [expr {$total / $count * 1e6}]
    puts "ring load at 0.68 V: idd_ua [dict get $figures idd_ua] against a plain dc mean of $mean_ua uA"
    near [dict get $figures idd_ua] $mean_ua [expr {0.002 * $mean_ua}]
} -result 1

# Each transient starts from the operating point under the ring load, so the
# window after the chosen settling time must read as the next 8 ns window does.
test conv-settle {two successive 8 ns windows agree within 0.05 dB} -body {
    set first [shared_figures ring_ideal_bias [file join $cases ring_ideal_bias.spice]]
    set later [expr {[::sizer::value $sizes bench_settle_ns] + 8}]
    set second [conv_figures ring_ideal_bias_next_window [file join $cases ring_ideal_bias.spice] settle_ns=$later]
    set result {}
    foreach name {cg_ch1_db cg_ch2_db} {
        set difference [expr {[dict get $second $name] - [dict get $first $name]}]
        puts "settling: $name [dict get $first $name] dB, next window [dict get $second $name] dB, difference $difference dB"
        lappend result [expr {abs($difference) <= 0.05}]
    }
    set result
} -result {1 1}

# The kit's npn13G2 adds a base current that grows as the step shrinks, and the
# trapezoidal rule moves a tone's response at larger steps, so the gain of the
# schematic ring_mixer at the chosen step is held against half of it.
test conv-step {the gain at half the chosen step is within 0.05 dB} -body {
    set cell [file join $root cells ring_mixer.spice]
    set step [::sizer::value $sizes bench_step_ps]
    set chosen [conv_figures step_chosen $cell]
    set half [conv_figures step_half $cell step_ps=[expr {$step / 2.0}]]
    set result {}
    foreach name {cg_ch1_db cg_ch2_db} {
        set difference [expr {[dict get $half $name] - [dict get $chosen $name]}]
        puts "step: $name [dict get $chosen $name] dB at $step ps, [dict get $half $name] dB at half, difference $difference dB"
        lappend result [expr {abs($difference) <= 0.05}]
    }
    set result
} -result {1 1}

# bracket of the load solution
test conv-no-crossing {a generator that gives less than the ring at every vbias stops the run with no figures} -body {
    set output [conv_run no_crossing [file join $cases no_crossing.spice]]
    regexp {conv: bracket from vbias \S+ V, generator surplus (\S+) A} $output -> surplus
    list [near $surplus -15e-6 0.1e-6] \
        [regexp {Error: conv: the generator's output current and the ring's mean current do not cross between vbias \S+ and \S+ V} $output] \
        [regexp {conv: step 0, } $output] [regexp {conv: ring conductance} $output] [figure_lines $output] \
        [catch {::sizer::conv_read $output}]
} -result {1 1 0 0 0 1}

# The multiplier's curves cross at 0.6 / 1.1 V, so a base ceiling of 0.2 V more
# puts the bracket's high end on the crossing, and 1 mV either side of it
# keeps the crossing inside the bracket or leaves it out.
foreach {kind offset result} {inside 0.001 6 outside -0.001 error} {
    test conv-high-end-$kind "a crossing 1 mV [expr {$offset > 0 ? "below" : "above"}] the bracket's high end is [expr {$offset > 0 ? "solved" : "refused"}]" -body {
        set ceiling [expr {0.2 + 0.6 / 1.1 + $offset}]
        set output [conv_run high_end_$kind [file join $cases multiplier.spice] base_ceiling_v=$ceiling]
        if {[catch {::sizer::conv_read $output} figures]} {
            return [expr {[regexp {Error: conv: the generator's output current and the ring's mean current do not cross} $output] ? "error" : $figures}]
        }
        dict size $figures
    } -result $result
}

test conv-writer-amplitude {the load solution sets the LO amplitude and names the bench that calls it} -body {
    set text [::sizer::load_solution comp lo_amp_comp]
    list [regexp {\nalter vloamp dc = lo_amp_comp\n} $text] [regexp {\nlet high = base_ceiling_v - \(lo_amp_comp\)\n} $text] \
        [regexp {Error: comp: the dc sweep of step} $text] [regexp {conv} $text]
} -result {1 1 1 0}

test conv-writer-no-ceiling {a sizes file without the base ceiling stops the writer} -body {
    ::sizer::conv_deck [dict remove $sizes bench_base_ceiling_v]
} -returnCodes error -result {sizes: no value for key bench_base_ceiling_v}

# the deck after a corner's header and a circuit, with extra parameters last
proc corner_run {name corner circuit text {parameters {}}} {
    global runs
    if {![file isfile $circuit]} {
        error "conv test $name: no circuit $circuit"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* conv test $name" [::sizer::loop::header $corner] ".include \"$circuit\"" [::sizer::deck_body $text]]
    lappend body ".param vdd_nom=1.2 temp_nom=27 iso_min_db=20 $parameters" .end
    return [::sizer::spice_run $folder [join $body \n]]
}

# vbias of the load solution alone, without the transients
proc solved_vbias {name corner circuit amplitude} {
    set text [::sizer::conv_deck $::sizes {} 0]
    set output [corner_run $name $corner $circuit $text lo_amp=$amplitude]
    return [dict get [::sizer::bench_read $output {vbias_op_v idd_ua} "conv test $name"] vbias_op_v]
}

# vbias of the bias bench, whose twelve phase devices at the LO amplitude load
# the generator as lo_start's held ring does at its settled point
proc bias_vbias {name corner circuit amplitude} {
    global runs
    set ::sizer::command "bin/sizer views spec/ring_mixer.sizes"
    set bench [dict get [::sizer::cells::write $::sizes] benches/bias.sp]
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* bias bench for conv test $name" [::sizer::loop::header $corner] ".include \"$circuit\"" \
        [::sizer::deck_body $bench] ".param lo_amp=$amplitude" .end]
    set output [::sizer::spice_run $folder [join $body \n]]
    return [dict get [::sizer::bench_read $output {vbias_v} "conv test $name"] vbias_v]
}

set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set extracted [file join $root build pex ring_mixer.spice]
set corners [dict create]
foreach corner [::sizer::spec::corners $spec] {
    dict set corners [dict get $corner name] $corner
}

# The former load solution, by substitution and regula falsi on the load, is
# the conv deck of commit 9ad13f6, kept in tests/cases/conv/former_load.sp and
# run on the present extraction as a second simulation.
test conv-former-tt {at 0.2 V and tt the bisection repeats the former figures within 0.01 dB and 0.1 uA} -body {
    set channel [open [file join $cases former_load.sp] r]
    set former_text [read $channel]
    close $channel
    set former [::sizer::conv_read [corner_run former_tt_former [dict get $corners tt] $extracted $former_text] \
        "conv test former_tt_former"]
    set text [::sizer::conv_deck $sizes]
    set figures [::sizer::conv_read [corner_run former_tt [dict get $corners tt] $extracted $text] "conv test former_tt"]
    set result {}
    foreach {name tolerance} {cg_ch1_db 0.01 cg_ch2_db 0.01 idd_ua 0.1} {
        puts "former tt: $name [dict get $figures $name] against [dict get $former $name]"
        lappend result [near [dict get $figures $name] [dict get $former $name] $tolerance]
    }
    set result
} -result {1 1 1}

# At 0.6 V the generator is in its current limit, and the load solution's vbias
# is held against the bias bench's on the same extraction.
dict for {name corner} $corners {
    test conv-lo06-lo-start-$name "at 0.6 V and $name the solved vbias is within 1 mV of the LO-start operating point" -body {
        set solved [solved_vbias lo06_$name $corner $extracted 0.6]
        set held [bias_vbias lo06_bias_$name $corner $extracted 0.6]
        puts "0.6 V at $name: conv vbias $solved V, bias bench $held V, difference [expr {1e3 * ($solved - $held)}] mV"
        near $solved $held 1e-3
    } -result 1
}

# On the schematic the ring's wiring has no resistance, so both benches load the
# generator with the same ring, and the solutions meet far within 1 mV.
foreach name {fast_hot slow_cold} {
    test conv-lo06-schematic-$name "at 0.6 V and $name the solved vbias of the schematic is within 20 uV of the bias bench's" -body {
        set schematic [file join $root cells ring_mixer.spice]
        set solved [solved_vbias lo06_schematic_$name [dict get $corners $name] $schematic 0.6]
        set held [bias_vbias lo06_schematic_bias_$name [dict get $corners $name] $schematic 0.6]
        puts "0.6 V at $name on the schematic: conv vbias $solved V, bias bench $held V, difference [expr {1e6 * ($solved - $held)}] uV"
        near $solved $held 20e-6
    } -result 1
}

cleanupTests
