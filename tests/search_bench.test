package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases search]
set runs [file join $root build tests search]
set sizes [::sizer::read_sizes [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set conditions [::sizer::search::conditions $spec $sizes]
set wires [::sizer::search::read_wires [file join $root build pex ring_rc.json]]
set settings [::sizer::search::settings $spec $sizes $wires]
set record_path [file join $root $::sizer::search::record_path]

proc condition {name} {
    foreach condition $::conditions {
        if {[dict get $condition name] eq $name} { return $condition }
    }
    error "no condition $name"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

set plain {nx 10 parallel 1 base_ohm 0.00 level 0.6800 slope -0.850}

# the short bench with an ideal multiplier of known gain in place of the ring
test search-bench-multiplier "the short bench reads the multiplier's -6.02 dB and its LO load of 2 vbias / 100k" -body {
    set deck [::sizer::search::deck $plain [condition typ_27] $settings]
    set ring [join [::sizer::search::ring_lines $plain collector $wires] \n]
    if {[string first $ring $deck] < 0} { error "no ring lines in the deck" }
    set deck [string map [list $ring [read_text [file join $cases multiplier_ring.spice]]] $deck]
    set found [::sizer::search::read_figures [::sizer::spice_run [file join $runs multiplier] $deck] "multiplier run"]
    set gain [expr {20 * log10(0.5)}]
    puts "multiplier: cg [dict get $found cg_ch1_db] and [dict get $found cg_ch2_db] dB against [format %.4f $gain] dB, tap [dict get $found ring_ua] uA against 13.6 uA"
    list [near [dict get $found cg_ch1_db] $gain 0.1] [near [dict get $found cg_ch2_db] $gain 0.1] \
        [near [dict get $found ring_ua] 13.6 0.01]
} -result {1 1 1}

# the quasi-static ring current against a plain DC sweep of one device over 360 phases
test search-bench-ring-current "the short bench's ring current is within 1 % of a swept device times four at tt" -body {
    set found [dict get [::sizer::search::evaluate $plain [list [condition typ_27]] $settings [file join $runs ring_current] 1] typ_27]
    set deck [join [list "ring current check" ".lib cornerHBT.lib hbt_typ" ".temp 27" \
        "Vphase phase 0 0" "Bsweep base 0 v = 0.68 + 0.2*sin(v(phase))" "Vsense base junction 0" \
        "Xsweep 0 junction 0 0 npn13G2 Nx=10 le=0.9u we=0.07u" \
        ".control" "set num_threads=1" "dc Vphase 0 6.2657320 0.0174533" \
        "let swept_ua = 4e6*mean(i(Vsense))" "print swept_ua" ".endc" ".end"] \n]
    set swept [dict get [::sizer::bench_read [::sizer::spice_run [file join $runs ring_swept] $deck] swept_ua "swept run"] swept_ua]
    puts "ring current: short bench [dict get $found ring_ua] uA, swept device [format %.3f $swept] uA"
    near [expr {[dict get $found ring_ua] / $swept}] 1.0 0.01
} -result 1

# the kit's rsil as the bench draws it, against R = 7 l / (w + 0.01) + 9 / w and the kit's temperature terms
test search-bench-base-resistor "a 30 ohm base resistor reads its hand-calculated value at 27 C and 125 C" -body {
    set length [::sizer::cells::base_length_um 30]
    set deck [join [list "base resistor check" ".lib cornerRES.lib res_typ" \
        [string map {" VSS " " 0 "} [::sizer::cells::rsil XR1 a b 2 $length]] "Vsense b 0 0" "Iforce 0 a 1m" \
        ".control" "set num_threads=1" "op" "let cold_ohm = v(a)/1e-3" "print cold_ohm" \
        "reset" "option temp=125" "op" "let hot_ohm = v(a)/1e-3" "print hot_ohm" ".endc" ".end"] \n]
    set found [::sizer::bench_read [::sizer::spice_run [file join $runs base_resistor] $deck] {cold_ohm hot_ohm} "resistor run"]
    set hand [::sizer::cells::base_ohm $length]
    set rise 98.0
    set hot [expr {$hand * (1 + 3100e-6 * $rise + 0.3e-6 * $rise ** 2)}]
    puts "base resistor: [dict get $found cold_ohm] ohm against [format %.3f $hand] ohm at 27 C, [dict get $found hot_ohm] ohm against [format %.3f $hot] ohm at 125 C"
    list [near [dict get $found cold_ohm] $hand [expr {0.01 * $hand}]] [near [dict get $found hot_ohm] $hot [expr {0.01 * $hot}]]
} -result {1 1}

# the generator's own current does not depend on the sink, and agrees with the bias bench's difference
test search-budget-bias-bench "the generator's own current is within 1 uA under 50 and 150 uA and of the bias bench at tt" -body {
    set corner [lindex [::sizer::spec::corners $spec] 0]
    set bias [::sizer::cells::core_bias $sizes]
    set own {}
    foreach load {50 150} {
        set deck [string map [list "iload VBIAS 0 dc 100u" "iload VBIAS 0 dc ${load}u" "- 100\n" "- $load\n"] \
            [::sizer::search::budget_deck $corner $bias]]
        lappend own [dict get [::sizer::bench_read [::sizer::spice_run [file join $runs budget_$load] $deck] own_ua "budget run"] own_ua]
    }
    set written [dict create {*}[::sizer::cells::write $sizes]]
    set bench [dict get $written benches/bias.sp]
    set deck [join [list [lindex [split $bench \n] 0] [::sizer::loop::header $corner] \
        [dict get $written cells/ring_mixer.spice] [::sizer::deck_body $bench] .end] \n]
    set found [::sizer::bench_read [::sizer::spice_run [file join $runs budget_bias] $deck] {idd_bias_ua ring_load_ua} "bias run"]
    set difference [expr {[dict get $found idd_bias_ua] - [dict get $found ring_load_ua]}]
    puts "generator at tt: [join $own { and }] uA under 50 and 150 uA, [format %.3f $difference] uA in the bias bench"
    list [near [lindex $own 0] [lindex $own 1] 1.0] [near [lindex $own 0] $difference 1.0]
} -result {1 1}

test search-run-failed "a failed run stops the search with its folder" -body {
    set broken [dict replace [condition typ_27] hbt nokit]
    ::sizer::search::evaluate $plain [list $broken] $settings [file join $runs failed] 1
} -returnCodes error -match glob -result {*ngspice run in */build/tests/search/failed/typ_27 *}

# base resistors in ring_core
test search-cells-base-resistor "ring_core draws an rsil in series with each base when ring_base_ohm is set" -body {
    set with $sizes
    dict set with ring_base_ohm {30 "test case"}
    set lines [split [::sizer::cells::ring_core $with] \n]
    list [llength [lsearch -all -glob $lines "XRQ* rsil w=2u l=7.32u m=1 b=0"]] \
        [lsearch -inline -glob $lines "XRQ2 *"] [lsearch -inline -glob $lines "XQ2 *"]
} -result {4 {XRQ2 LOM base_q2 VSS rsil w=2u l=7.32u m=1 b=0} {XQ2 IFP base_q2 RFM VSS npn13G2 Nx=10 le=0.9u we=0.07u}}

test search-cells-short-resistor "a base resistor shorter than the kit draws is refused" -body {
    set with $sizes
    dict set with ring_base_ohm {5 "test case"}
    ::sizer::cells::ring_core $with
} -returnCodes error -match glob -result {cells: a base resistor of 5 ohm needs an rsil 0.145 um long*least is 6.24 ohm*}

# the committed record
set record [::sizer::search::read_record $record_path]

# The proof that the chosen sizes meet the rows in benches the search did not use.
test search-full-bench-proof "no deck the search ran is a sign-off deck under benches/" -body {
    set signoff {}
    foreach path [glob -directory [file join $root benches] *] {
        dict set signoff [::sizer::search::hash [read_text $path]] [file tail $path]
    }
    set toml [read_text [file join $root signoff ring_mixer.toml]]
    foreach {- deck} [regexp -all -inline {deck\s*=\s*"([^"]+)"} $toml] {
        if {![file isfile [file join $root $deck]]} { error "signoff/ring_mixer.toml names $deck, which is missing" }
        dict set signoff [::sizer::search::hash [read_text [file join $root $deck]]] $deck
    }
    set overlap {}
    foreach deck [dict get $record decks] {
        lassign $deck path hash
        if {![string match build/search/* $path] || [dict exists $signoff $hash]} { lappend overlap $deck }
    }
    set evaluations [llength [dict get $record entries]]
    set expected [expr {($evaluations + 2 + [llength $::sizer::search::bias_offsets]) * [llength $conditions] + [llength [::sizer::spec::corners $spec]]}]
    puts "full-bench proof: [llength [dict get $record decks]] decks under build/search against [dict size $signoff] sign-off decks"
    list [expr {[llength [dict get $record decks]] == $expected}] $overlap
} -result {1 {}}

# The walk replayed on the recorded figures must visit the recorded points in order, write decks of the
# recorded hashes and reach the recorded pick; the pick is then run again at every condition.
proc replay_measure {entries budget context point index} {
    set entry [lindex $entries $index-1]
    if {$entry eq "" || [::sizer::search::point_key [dict get $entry point]] ne [::sizer::search::point_key $point]} {
        error "evaluation $index is [::sizer::search::point_key $point], not the recorded [expr {$entry eq "" ? "none" : [::sizer::search::point_key [dict get $entry point]]}]"
    }
    foreach condition $::conditions {
        set name [dict get $condition name]
        set hash [::sizer::search::hash [::sizer::search::deck $point $condition $::settings]]
        set recorded [lindex [dict get $entry figures $name deck] 1]
        if {$hash ne $recorded} {
            error "evaluation $index at $name writes a deck of hash $hash, not the recorded $recorded"
        }
    }
    set figures [dict get $entry figures]
    return [list $figures [::sizer::search::verdict $point $figures $budget $context]]
}

test search-record-replay "the committed record replays to its points, decks and pick" -body {
    lassign [::sizer::guess::run [file join $root spec ring_mixer.spec]] - - guess
    set start [dict create nx [dict get $guess nx] parallel 1 base_ohm [format %.2f 0] \
        level [format %.4f [dict get $guess level]] slope [format %.3f [dict get $guess slope_mv_per_k]]]
    set context [::sizer::search::context $spec $sizes [file join $root lef ring_mixer.lef]]
    set bias [::sizer::cells::core_bias $sizes]
    foreach corner [::sizer::spec::corners $spec] {
        set name [dict get $corner name]
        set hash [::sizer::search::hash [::sizer::search::budget_deck $corner $bias]]
        if {![dict exists $record budget $name]} { error "the record has no budget at $name" }
        if {[lsearch -exact [dict get $record decks] [list build/search/budget/$name/deck.sp $hash]] < 0} {
            error "the budget deck at $name has hash $hash, which the record does not hold"
        }
    }
    set entries [dict get $record entries]
    set walk [::sizer::search::walk $spec $start \
        [list replay_measure $entries [dict get $record budget] $context] $::sizer::search::evaluations]
    list [expr {[llength [dict get $walk entries]] == [llength $entries]}] [expr {[dict get $walk pick] == [dict get $record pick]}]
} -result {1 1}

test search-record-pick-rerun "the pick run again at every condition reads its recorded figures" -body {
    set pick [lindex [dict get $record entries] [dict get $record pick]-1]
    set again [::sizer::search::evaluate [dict get $pick point] $conditions $settings [file join $runs pick] 2]
    set moved {}
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach {figure tolerance} {cg_ch1_db 0.001 cg_ch2_db 0.001 ring_ua 0.01} {
            set value [dict get $again $name $figure]
            set recorded [dict get $pick figures $name $figure]
            if {abs($value - $recorded) > $tolerance} { lappend moved "$name $figure $value against $recorded" }
        }
    }
    set moved
} -result {}

test search-record-sizes "the committed sizes hold the record's pick" -body {
    set pick [lindex [dict get $record entries] [dict get $record pick]-1]
    set wrong {}
    dict for {axis rule} $::sizer::search::axes {
        set key [dict get $rule key]
        if {[::sizer::value $sizes $key] != [dict get $pick point $axis]} {
            lappend wrong "$key [::sizer::value $sizes $key] against [dict get $pick point $axis]"
        }
    }
    set wrong
} -result {}

test search-record-garbled "a record with a run line of the wrong length is refused" -body {
    set path [file join $runs garbled.table]
    set lines [split [read_text $record_path] \n]
    set index [lsearch -glob $lines "  run *"]
    ::sizer::emit $path [join [lreplace $lines $index $index "[lindex $lines $index] extra"] \n]
    ::sizer::search::read_record $path
} -returnCodes error -match glob -result {search: */garbled.table line * a run line has 12 words, not 11}

test search-log-without-record "the sizing log is refused without the search's record" -body {
    set saved $::sizer::root
    set ::sizer::root [file join $runs empty_root]
    file mkdir $::sizer::root
    try {
        ::sizer::search_section
    } finally {
        set ::sizer::root $saved
    }
} -returnCodes error -match glob -result {*ring_search.table is missing*}

cleanupTests
