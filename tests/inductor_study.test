package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases inductor]
set runs [file join $root build tests inductor_study]
set model [file join $root models inductor2.lib]
set sizes [::sizer::read_sizes [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set conditions [::sizer::search::conditions $spec $sizes]
set corners [::sizer::spec::corners $spec]
set wires [::sizer::search::read_wires [file join $root build pex ring_rc.json]]
set settings [::sizer::search::settings $spec $sizes $wires]
set point [::sizer::inductor::study_point $sizes]
set stack [::sizer::inductor::read_stack [::sizer::inductor::stack_path]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc condition {name} {
    foreach condition $::conditions {
        if {[dict get $condition name] eq $name} { return $condition }
    }
    error "no condition $name"
}

# gains of every condition at -11 dB but one
proc figures {name channel value} {
    set figures [dict create]
    foreach condition $::conditions {
        dict set figures [dict get $condition name] [dict create cg_ch1_db -11.0 cg_ch2_db -11.0 ring_ua 40.0]
    }
    dict set figures $name cg_${channel}_db $value
    return $figures
}

test inductor-study-deck "the inductor goes across the RF pins, its substrate on ground, before the control block" -body {
    set deck [::sizer::inductor::study_deck $point [condition typ_27] $settings $model inductor2_d15p48_w2_78ghz rf]
    set include [string first ".include inductor2.lib\nxshunt rfp rfm 0 inductor2_d15p48_w2_78ghz\n" $deck]
    expr {$include > 0 && $include < [string first "\n.control\n" $deck]}
} -result 1

test inductor-study-deck-if "across IF the inductor joins ifp and ifm" -body {
    set deck [::sizer::inductor::study_deck $point [condition typ_27] $settings $model inductor2_d15p48_w2_78ghz if]
    expr {[string first "xshunt ifp ifm 0 inductor2_d15p48_w2_78ghz" $deck] > 0}
} -result 1

test inductor-study-deck-none "without an inductor the deck is the search's own" -body {
    expr {[::sizer::inductor::study_deck $point [condition typ_27] $settings "" "" ""] eq \
        [::sizer::search::deck $point [condition typ_27] $settings]}
} -result 1

# The ideal multiplier of the search's bench test drives its RF port from 50 ohm into the 50 ohm port.
# An inductor Z across the pins leaves 2 (50 || Z) / (50 + 50 || Z) of the voltage, with Z = R + j omega L
# of the model's own elements and its two small capacitances to ground left out. The bench's own reading
# of the bare multiplier is taken off, so the test holds the inductor's loss alone. At the short bench's
# 0.98 ps step, 14 steps a period of 72 GHz, the loss read about 0.1 dB under the hand figure, so the test
# runs at a quarter of that step.
proc multiplier_run {name inductor settings} {
    set ring [join [::sizer::search::ring_lines $::point collector $::wires] \n]
    set deck [::sizer::inductor::study_deck $::point [condition typ_27] $settings $::model $inductor rf]
    if {[string first $ring $deck] < 0} { error "no ring lines in the deck" }
    set deck [string map [list $ring [read_text [file join $::root tests cases search multiplier_ring.spice]]] $deck]
    set folder [file join $::runs $name]
    file mkdir $folder
    file copy -force $::model $folder
    ::sizer::search::read_figures [::sizer::spice_run $folder $deck] "multiplier run"
}

test inductor-study-multiplier "the multiplier with the smallest inductor across RF loses within 0.03 dB of the hand calculation of the divider" -body {
    set fine [dict replace $::settings step_ps [format %.4g [expr {[dict get $::settings step_ps] / 4.0}]]]
    set bare [multiplier_run multiplier "" $fine]
    set found [multiplier_run multiplier_inductor inductor2_d15p48_w2_78ghz $fine]
    set parts [::sizer::inductor::elements [::sizer::inductor::checked d_um 15.48 w_um 2] $::stack]
    set result {}
    foreach {channel rf_ghz} {ch1 72 ch2 85} {
        set r [dict get $parts ac_ohm]
        set x [expr {2 * acos(-1) * $rf_ghz * 1e9 * [dict get $parts total_h]}]
        set conductance [expr {1.0 / 50 + $r / ($r * $r + $x * $x)}]
        set susceptance [expr {-$x / ($r * $r + $x * $x)}]
        set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
        set real [expr {$conductance / $magnitude}]
        set imaginary [expr {-$susceptance / $magnitude}]
        set hand [expr {20 * log10(2 * hypot($real, $imaginary) / hypot(50 + $real, $imaginary))}]
        set loss [expr {[dict get $found cg_${channel}_db] - [dict get $bare cg_${channel}_db]}]
        puts "multiplier with inductor: $channel [format %.4f $loss] dB against [format %.4f $hand] dB from the hand calculation"
        lappend result [expr {abs($loss - $hand) < 0.03}]
    }
    set result
} -result {1 1}

test inductor-study-worst-cold "the worst corner is slow_cold when wcs at -40 C is lowest" -body {
    set figures [figures wcs_m40 ch2 -12.0]
    dict set figures bcs_125 cg_ch2_db -11.5
    dict get [::sizer::inductor::study_worst $figures $corners {ch1 ch2}] ch2
} -result {slow_cold -12.0}

test inductor-study-worst-hot "the worst corner is fast_hot when bcs at 125 C is lowest" -body {
    set figures [figures wcs_m40 ch2 -11.5]
    dict set figures bcs_125 cg_ch2_db -12.0
    dict get [::sizer::inductor::study_worst $figures $corners {ch1 ch2}] ch2
} -result {fast_hot -12.0}

test inductor-study-worst-garbled "a gain that is not a number stops the study" -body {
    ::sizer::inductor::study_worst [figures wcs_m40 ch1 -11.x] $corners {ch1 ch2}
} -returnCodes error -result {search: cg_ch1_db at wcs_m40: '-11.x' is not a number}

test inductor-study-worst-missing "a missing run stops the study" -body {
    ::sizer::inductor::study_worst [dict remove [figures wcs_m40 ch1 -11.0] bcs_125] $corners {ch1 ch2}
} -returnCodes error -result {search: no run at bcs_125}

test inductor-study-use-port "a port other than rf or if is refused" -body {
    ::sizer::inductor::parse_use models/inductor2.lib:lo
} -returnCodes error -result {inductor study: 'models/inductor2.lib:lo' is not MODEL_FILE:PORT with a port of rf or if}

test inductor-study-use-bare "a model file without its port is refused" -body {
    ::sizer::inductor::parse_use models/inductor2.lib
} -returnCodes error -result {inductor study: 'models/inductor2.lib' is not MODEL_FILE:PORT with a port of rf or if}

test inductor-study-model-missing "a missing model file stops the study" -body {
    ::sizer::inductor::model_names [file join $cases nokit.lib]
} -returnCodes error -match glob -result {inductor study: no model file *nokit.lib}

test inductor-study-model-empty "a model file without an inductor stops the study" -body {
    ::sizer::inductor::model_names [file join $cases model_empty.lib]
} -returnCodes error -match glob -result {inductor study: *model_empty.lib holds no inductor subcircuit}

# the record's ring alone ran the decks of the search's pick and read its figures
test inductor-study-baseline "the record's runs without an inductor are evaluation 33 of the search's record" -body {
    set study [split [read_text [file join $root spec inductor_study.table]] \n]
    set search [split [read_text [file join $root spec ring_search.table]] \n]
    set start [lsearch -regexp $search {^evaluation 33 }]
    set pick {}
    foreach line [lrange $search $start+1 $start+9] {
        lappend pick [list [lindex $line 1] {*}[lrange $line 2 7] [lindex $line end]]
    }
    set start [lsearch -exact $study "variant none"]
    set none {}
    foreach line [lrange $study $start+1 $start+9] {
        lappend none [list [lindex $line 1] {*}[lrange $line 2 7] [lindex $line end]]
    }
    expr {[llength $pick] == 9 && $pick eq $none}
} -result 1
