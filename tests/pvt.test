package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases pvt]
set runs [file join $root build tests pvt]
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set deck [::sizer::pvt_deck $sizes]

# The stand-ins run at 125 C and 1.32 V against a reference at 27 C and 1.2 V.
proc pvt_run {name circuit {text ""}} {
    global runs deck
    if {$text eq ""} { set text $deck }
    if {![file isfile $circuit]} {
        error "pvt test $name: no circuit $circuit"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* pvt test $name" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" \
        ".temp 125" ".option seed=1" ".include \"$circuit\"" [::sizer::deck_body $text] \
        ".param vdd=1.32 vdd_nom=1.2 temp_nom=27 iso_min_db=20" .end]
    return [::sizer::spice_run $folder [join $body \n]]
}

# runs that several tests read are made once
proc shared_output {name circuit} {
    global shared
    if {![info exists shared($name)]} {
        set shared($name) [pvt_run $name $circuit]
    }
    return $shared($name)
}

# a copy of a deck with one piece of text replaced, which it must hold once
proc patched {text from to} {
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        error "the deck does not hold '$from' once"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

proc figure_lines {output} {
    return [regexp -all -line {^\s*(cg_\w+_db|temp_\w+_c|vdd_\w+_v)\s*=} $output]
}

# The reference half reads its conditions exactly where its printed probes say
# 27 C and 1.2 V to their seven digits. A run without figures reads as the
# probes that its log echoes.
proc reference_nominal {output} {
    if {[catch {::sizer::pvt_read $output} figures]} {
        if {![regexp {pvt: reference half at temper (\S+) C and supply (\S+) V} $output -> temperature supply]} {
            error "the run printed no probe of its reference half: $figures"
        }
        return [list 0 $temperature $supply]
    }
    set temperature [dict get $figures temp_reference_c]
    set supply [dict get $figures vdd_reference_v]
    return [list [expr {$temperature == 27.0 && $supply == 1.2}] $temperature $supply]
}

proc db {value} { return [expr {20.0 * log10($value)}] }

# hand calculations
# The stand-ins take the IF difference through an RC of 100 ohm and 88.4 fF,
# and the resistor's coefficient of 4e-3 per K makes it 139.2 ohm at 125 C.
# The product follows VDD / 1.2 V, so the run half gains 20 log10(1.1) dB at
# 1.32 V, and a channel's deviation is that plus the RC's change at its IF,
# with the sign of the run half less the reference half.
proc rc_db {kind ghz ohm} {
    set x [expr {2 * acos(-1) * $ghz * 1e9 * $ohm * 88.4e-15}]
    set low [expr {-10.0 * log10(1 + $x * $x)}]
    return [expr {$kind eq "lowpass" ? $low : $low + [db $x]}]
}

proc deviation_db {kind ghz} {
    set hot [expr {100.0 * (1 + 4e-3 * (125 - 27))}]
    return [expr {[db 1.1] + [rc_db $kind $ghz $hot] - [rc_db $kind $ghz 100.0]}]
}

set if_ghz [dict get $spec if_ghz]

test pvt-writer-order {the option temp follows the reset, and the supply is set after it} -body {
    set reset [string first "\nreset\n" $deck]
    list [expr {$reset > 0}] [expr {[string first "\noption temp = \$&temp_nom\n" $deck] > $reset}] \
        [expr {[string first "\nalter vdd dc = vdd_nom\n" $deck] > $reset}] [regexp -all {\nreset\n} $deck]
} -result {1 1 1 1}

test pvt-writer-halves {each half has its own load solution, operating point, probes and channels} -body {
    list [regexp -all {\n *op\n} $deck] [regexp -all {let low = 0\n} $deck] \
        [regexp -all {pvt: run half at temper} $deck] [regexp -all {pvt: reference half at temper} $deck] \
        [regexp -all {set cg_run_ch1 = } $deck] [regexp -all {set cg_reference_ch2 = } $deck]
} -result {2 2 1 1 1 1}

test pvt-writer-parameters {the deck reads vdd, vdd_nom and temp_nom from the header} -body {
    list [regexp {\.csparam vdd=\{vdd\}\n} $deck] [regexp {\.csparam vdd_nom=\{vdd_nom\}\n} $deck] \
        [regexp {\.csparam temp_nom=\{temp_nom\}\n} $deck] [regexp {\nvdd vdd 0 \{vdd\}\n} $deck]
} -result {1 1 1 1}

test pvt-reference-nominal {the reference half reads exactly temp_nom and vdd_nom} -body {
    set output [shared_output lowpass [file join $cases if_lowpass.spice]]
    set figures [::sizer::pvt_read $output]
    list [reference_nominal $output] [dict get $figures temp_run_c] [dict get $figures vdd_run_v]
} -result {{1 27.0 1.2} 125.0 1.32}

# deliberate test bug: the option moved before the reset, where ngspice loses it
test pvt-option-before-reset {a copy of the deck with the option before the reset fails the reference test} -body {
    set broken [patched $deck "reset\nsetplot const\noption temp = \$&temp_nom\n" \
        "setplot const\noption temp = \$&temp_nom\nreset\nsetplot const\n"]
    set output [pvt_run option_before_reset [file join $cases if_lowpass.spice] $broken]
    list [reference_nominal $output] \
        [regexp {Error: pvt: the reference half ran at 125 C, not temp_nom at 27 C} $output] \
        [figure_lines $output]
} -result {{0 125 1.2} 1 0}

foreach {kind larger} {lowpass ch2 highpass ch1} {
    test pvt-deviation-$kind "the $kind stand-in reads its hand-calculated deviations, and cg_dev_db is that of $larger" -body {
        set figures [::sizer::pvt_read [shared_output $kind [file join $cases if_$kind.spice]]]
        set result {}
        set expected {}
        foreach channel {ch1 ch2} ghz $if_ghz {
            set read [expr {[dict get $figures cg_run_${channel}_db] - [dict get $figures cg_reference_${channel}_db]}]
            set hand [deviation_db $kind $ghz]
            puts "$kind $channel: deviation $read dB against [expr {$hand}] dB from the hand calculation"
            lappend result [expr {abs($read - $hand) <= 0.01}]
            lappend expected $channel [expr {abs($hand)}]
        }
        set picked [expr {[dict get $expected ch1] > [dict get $expected ch2] ? "ch1" : "ch2"}]
        puts "$kind: cg_dev_db [dict get $figures cg_dev_db] dB"
        lappend result $picked [expr {abs([dict get $figures cg_dev_db] - [dict get $expected $larger]) <= 0.01}]
    } -result [list 1 1 $larger 1]
}

# The conv deck after a plain header at each half's conditions is a second
# simulation of each half, with the temperature from .temp and no reset.
proc conv_figures {name circuit temperature supply} {
    global runs sizes
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* pvt test $name" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" \
        ".temp $temperature" ".option seed=1" ".include \"$circuit\"" [::sizer::deck_body [::sizer::conv_deck $sizes]] \
        ".param vdd=$supply vdd_nom=1.2 temp_nom=27 iso_min_db=20" .end]
    return [::sizer::conv_read [::sizer::spice_run $folder [join $body \n]] "pvt test $name"]
}

test pvt-halves-conv {each half of the lowpass stand-in reads as a plain conv run at its conditions within 0.001 dB} -body {
    set figures [::sizer::pvt_read [shared_output lowpass [file join $cases if_lowpass.spice]]]
    set result {}
    foreach half {run reference} temperature {125 27} supply {1.32 1.2} {
        set plain [conv_figures conv_$half [file join $cases if_lowpass.spice] $temperature $supply]
        foreach channel {ch1 ch2} {
            set read [dict get $figures cg_${half}_${channel}_db]
            puts "$half half $channel: cg $read dB, plain conv at $temperature C and $supply V [dict get $plain cg_${channel}_db] dB"
            lappend result [expr {abs($read - [dict get $plain cg_${channel}_db]) <= 0.001}]
        }
    }
    set result
} -result {1 1 1 1}

# The deck holds the probes to 1 uV and 1 uC, so offsets of 0.8 of that pass
# and offsets of 1.2 of it fail.
test pvt-probes-inside {probes 0.8 uV and 0.8 uC off their conditions pass} -body {
    set text [patched $deck "option temp = \$&temp_nom\n" "option temp = 27.0000008\n"]
    set text [patched $text "alter vdd dc = vdd_nom\n" "alter vdd dc = vdd_nom + 0.8e-6\n"]
    set text [patched $text "\nvdd vdd 0 \{vdd\}\n" "\nvdd vdd 0 \{vdd + 0.8e-6\}\n"]
    dict get [::sizer::pvt_read [pvt_run probes_inside [file join $cases if_lowpass.spice] $text]] temp_reference_c
} -result 27.0

foreach {name from to message} {
    temperature "option temp = \$&temp_nom\n" "option temp = 27.0000012\n" {the reference half ran at 27 C, not temp_nom at 27 C}
    reference_supply "alter vdd dc = vdd_nom\n" "alter vdd dc = vdd_nom + 1.2e-6\n" {the reference half's supply read 1.2 V, not vdd_nom at 1.2 V}
    run_supply "\nvdd vdd 0 \{vdd\}\n" "\nvdd vdd 0 \{vdd + 1.2e-6\}\n" {the run half's supply read 1.32 V, not vdd at 1.32 V}
} {
    test pvt-probes-past-$name "a $name probe 1.2 units of the tolerance off fails the run" -body {
        set output [pvt_run probes_past_$name [file join $cases if_lowpass.spice] [patched $deck $from $to]]
        list [regexp -all {Error: pvt: } $output] [string match "*Error: pvt: $message*" $output] [figure_lines $output] \
            [catch {::sizer::pvt_read $output}]
    } -result {1 1 0 1}
}

# deliberate test bugs: the state that the reference half needs, dropped before the reset
foreach {name line message} {
    variables "unset run_half_done" {the reset lost the control section's variables}
    const "unlet run_half_done" {the reset lost the const plot}
} {
    test pvt-state-$name "a run whose $name are lost over the reset stops with no figures" -body {
        set output [pvt_run state_$name [file join $cases if_lowpass.spice] [patched $deck "\nreset\n" "\n$line\nreset\n"]]
        list [string match "*Error: pvt: $message*" $output] [regexp {pvt: reference half at} $output] \
            [figure_lines $output] [catch {::sizer::pvt_read $output}]
    } -result {1 0 0 1}
}

# reading of printed lines
set good {cg_dev_db = 9.611100e-01
cg_run_ch1_db = -9.60094e+00
cg_reference_ch1_db = -8.82764e+00
cg_run_ch2_db = -1.03975e+01
cg_reference_ch2_db = -9.43639e+00
temp_run_c = 1.250000e+02
vdd_run_v = 1.320000e+00
temp_reference_c = 2.700000e+01
vdd_reference_v = 1.200000e+00}

test pvt-read-good {nine printed figures are read} -body {
    set figures [::sizer::pvt_read $good]
    list [dict size $figures] [dict get $figures cg_dev_db]
} -result {9 0.96111}

test pvt-read-missing {a missing figure fails the reading} -body {
    ::sizer::pvt_read [string map {"temp_reference_c = 2.700000e+01" ""} $good]
} -returnCodes error -result {pvt run: no value for temp_reference_c}

test pvt-read-garbled {a figure that is not a number fails the reading} -body {
    ::sizer::pvt_read [string map {"-8.82764e+00" "-8.8x2764"} $good]
} -returnCodes error -match glob -result {*cg_reference_ch1_db = -8.8x2764' holds no number}

test pvt-read-twice {a figure printed twice fails the reading} -body {
    ::sizer::pvt_read "$good\ncg_dev_db = 0.9"
} -returnCodes error -result {pvt run: cg_dev_db is printed more than once}

test pvt-read-error {an ngspice error line fails the reading} -body {
    ::sizer::pvt_read "Error: pvt: the reference half ran at 125 C, not temp_nom at 27 C\n$good"
} -returnCodes error -match glob -result {*ngspice reported 'Error: pvt: the reference half ran at 125 C*}

# Each order of unequal deviations is read, and a cg_dev_db that is the smaller one fails.
test pvt-read-larger-ch1 {a cg_dev_db of the larger ch1 deviation is read} -body {
    set text [string map {"-9.60094e+00" "-10.0e+00" "9.611100e-01" "1.17236e+00"} $good]
    dict get [::sizer::pvt_read $text] cg_dev_db
} -result 1.17236

test pvt-read-smaller {a cg_dev_db of the smaller deviation fails the reading} -body {
    ::sizer::pvt_read [string map {"9.611100e-01" "7.733e-01"} $good]
} -returnCodes error -match glob -result {pvt run: cg_dev_db is 0.7733 dB, not the largest deviation of the printed gains, 0.9611*}

cleanupTests
