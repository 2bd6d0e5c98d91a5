package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set runs [file join $root build tests networks]
set sizes [::sizer::read_sizes [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set conditions [::sizer::search::conditions $spec $sizes]
set corners [::sizer::spec::corners $spec]
set record_path [file join $root $::sizer::networks::record_path]
set pick [::sizer::networks::pick $sizes]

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

# an entry with only what the search's order reads
proc entry {gain feasible {violation 0.0}} {
    return [dict create verdict [dict create gain [dict create value $gain] feasible $feasible violation $violation]]
}

proc uniform_figures {} {
    set figures [dict create]
    foreach condition $::conditions {
        dict set figures [dict get $condition name] [dict create cg_ch1_db -11.0 cg_ch2_db -11.2 ring_ua 100.0]
    }
    return $figures
}

proc uniform_budget {} {
    set budget [dict create]
    foreach corner $::corners {
        dict set budget [dict get $corner name] own_ua 20.0
    }
    return $budget
}

proc test_context {} {
    return [dict create corners $::corners conditions $::conditions channel_names {ch1 ch2} reference_c 27 \
        limits {gain_flatness 1.5 bias_current 200.0 area 20000.0} \
        built {width_um 171.94 height_um 74.27 nx 10 parallel 1}]
}

# the best network
test networks-best-first "the higher gain is the best when it comes first" -body {
    ::sizer::networks::best [list [entry -11.5 1] [entry -11.9 1]]
} -result 0

test networks-best-last "the higher gain is the best when it comes last" -body {
    ::sizer::networks::best [list [entry -11.9 1] [entry -11.5 1]]
} -result 1

test networks-best-feasible "a network that holds every row beats a higher gain that does not" -body {
    ::sizer::networks::best [list [entry -10.0 0 0.01] [entry -11.9 1]]
} -result 1

test networks-best-empty "no networks stop the pick" -body {
    ::sizer::networks::best {}
} -returnCodes error -result {networks: no network to pick the best from}

# the combination of the best network of each kind that beats the plain ring
proc shunted {name kind side gain} {
    return [dict merge [entry $gain 1] [dict create network [::sizer::networks::network $name $::pick [list $kind $side]]]]
}

set plain_entry [dict merge [entry -11.8 1] [dict create network [::sizer::networks::network plain $pick]]]

test networks-combination-first "the better IF shunt joins the base shunt when it comes first" -body {
    lassign [::sizer::networks::combination [list $plain_entry [shunted if_a if 5 -11.70] [shunted if_b if 10 -11.75] \
        [shunted base_a base 8 -11.79] [shunted rf_a rf 3 -12.0]]] combined parts
    list $parts [dict get $combined shunts]
} -result {{if_a base_a} {rf 0 if 5 base 8}}

test networks-combination-last "the better IF shunt joins the base shunt when it comes last" -body {
    lassign [::sizer::networks::combination [list $plain_entry [shunted if_b if 10 -11.75] [shunted if_a if 5 -11.70] \
        [shunted base_a base 8 -11.79] [shunted rf_a rf 3 -12.0]]] combined parts
    list $parts [dict get $combined shunts]
} -result {{if_a base_a} {rf 0 if 5 base 8}}

test networks-combination-one-kind "no combination is made when only one kind beats the plain ring" -body {
    ::sizer::networks::combination [list $plain_entry [shunted if_a if 5 -11.70] [shunted base_a base 8 -11.80]]
} -result {{} if_a}

# the area row with the capacitors' boxes, against the built cell of 171.94 by 74.27 um and the bound of 18000 um2
test networks-capacitor-area "the boxes of an RF shunt of 5 um and four base shunts of 4 um are hand-calculated" -body {
    set network [::sizer::networks::network test $pick {rf 5 base 4}]
    format %.2f [::sizer::networks::capacitor_area $network]
} -result [format %.2f [expr {6.2 ** 2 + 4 * 5.2 ** 2}]]

test networks-area-past "four base shunts of 35 um carry the area just past its bound" -body {
    set network [::sizer::networks::network test $pick {base 35}]
    set verdict [::sizer::networks::verdict $network [uniform_figures] [uniform_budget] [test_context]]
    list [dict get $verdict feasible] [format %.1f [dict get $verdict area]]
} -result [list 0 [format %.1f [expr {171.94 * 74.27 + 4 * 36.2 ** 2}]]]

test networks-area-inside "four base shunts of 34.9 um keep the area just inside its bound" -body {
    set network [::sizer::networks::network test $pick {base 34.9}]
    dict get [::sizer::networks::verdict $network [uniform_figures] [uniform_budget] [test_context]] feasible
} -result 1

test networks-unknown-shunt "a shunt of no known kind is refused" -body {
    ::sizer::networks::network test $pick {lo 5}
} -returnCodes error -result {networks: no shunt kind 'lo'}

# the deck the bench runs
test networks-deck-capacitors "base shunts sit behind the base resistors, with the capacitor corner of the HBT's" -body {
    set wires [::sizer::search::read_wires [file join $root build pex ring_rc.json]]
    set settings [::sizer::search::settings $spec $sizes $wires]
    set network [::sizer::networks::network test [dict replace $pick base_ohm 20.00] {rf 5 base 4}]
    set deck [::sizer::networks::deck $network [condition wcs_m40] $settings]
    list [regexp -all {\.lib cornerCAP\.lib cap_wcs\n} $deck] [regexp -all {\nXCB(Q[1-4]) base_q[1-4] 0 cap_cmim w=4u l=4u m=1} $deck] \
        [regexp -all {\nXCRF rfp rfm cap_cmim w=5u l=5u m=1} $deck] [regexp -all {\nXCIF } $deck]
} -result {1 4 1 0}

# the kit's cmim against C = 1.5 fF/um2 w l + 40 aF/um 2 (w + l) at cap_typ
test networks-cmim-value "a 10 um cmim reads its hand-calculated capacitance within 1 %" -body {
    set deck [join [list "cmim check" ".lib cornerCAP.lib cap_typ" [::sizer::cells::cmim XC1 a 0 10] \
        "Vsource a 0 dc 0 ac 1" ".control" "set num_threads=1" "ac lin 1 1e9 1e9" \
        "let c_ff = 1e15*abs(imag(i(Vsource)))/(2*pi*1e9)" "print c_ff" ".endc" ".end"] \n]
    set found [::sizer::bench_read [::sizer::spice_run [file join $runs cmim] $deck] c_ff "cmim run"]
    set hand [expr {1.5 * 100 + 0.04 * 40}]
    puts "cmim: [dict get $found c_ff] fF against $hand fF"
    expr {abs([dict get $found c_ff] / $hand - 1) < 0.01}
} -result 1

# the committed record
test networks-record-missing "a missing record is refused" -body {
    ::sizer::networks::read_record [file join $runs no_such.table]
} -returnCodes error -match glob -result {networks: no record at *no_such.table*}

test networks-record-garbled "a network line with a word too many is refused" -body {
    set path [file join $runs garbled.table]
    set lines [split [read_text $record_path] \n]
    set index [lsearch -glob $lines "network *"]
    file mkdir $runs
    ::sizer::emit $path [join [lreplace $lines $index $index "[lindex $lines $index] extra"] \n]
    ::sizer::networks::read_record $path
} -returnCodes error -match glob -result {networks: */garbled.table line * is not network 1 with 8 sizes}

set record [::sizer::networks::read_record $record_path]

test networks-record-best "the recorded figures and budget give the recorded best network" -body {
    set context [::sizer::search::context $spec $sizes [file join $root lef ring_mixer.lef]]
    set entries [lmap entry [dict get $record entries] {
        dict set entry verdict [::sizer::networks::verdict [dict get $entry network] [dict get $entry figures] \
            [dict get $record budget] $context]
    }]
    expr {[::sizer::networks::best $entries] + 1 == [dict get $record best]}
} -result 1

test networks-record-plain "the plain network reads the figures of the search's pick" -body {
    set search [::sizer::search::read_record [file join $root $::sizer::search::record_path]]
    set searched [lindex [dict get $search entries] [dict get $search pick]-1]
    set plain [lindex [dict get $record entries] 0]
    set moved {}
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach figure {cg_ch1_db cg_ch2_db ring_ua} {
            if {[dict get $plain figures $name $figure] != [dict get $searched figures $name $figure]} {
                lappend moved "$name $figure"
            }
        }
    }
    set moved
} -result {}

test networks-record-best-rerun "the best network run again at every condition reads its recorded figures" -body {
    set wires [::sizer::search::read_wires [file join $root build pex ring_rc.json]]
    set settings [::sizer::search::settings $spec $sizes $wires]
    set best [lindex [dict get $record entries] [dict get $record best]-1]
    set again [::sizer::networks::evaluate [dict get $best network] $conditions $settings [file join $runs best] 2]
    set moved {}
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach {figure tolerance} {cg_ch1_db 0.001 cg_ch2_db 0.001 ring_ua 0.01} {
            set value [dict get $again $name $figure]
            set recorded [dict get $best figures $name $figure]
            if {abs($value - $recorded) > $tolerance} { lappend moved "$name $figure $value against $recorded" }
        }
    }
    set moved
} -result {}

test networks-log-without-record "the sizing log is refused without the networks' record" -body {
    set saved $::sizer::root
    set ::sizer::root [file join [file dirname [file dirname [file normalize [info script]]]] build tests networks empty_root]
    file mkdir $::sizer::root
    try {
        ::sizer::study_section
    } finally {
        set ::sizer::root $saved
    }
} -returnCodes error -match glob -result {*ring_networks.table is missing*}

cleanupTests
