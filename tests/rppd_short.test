package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set runs [file join $root build tests rppd_short]
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set deck [::sizer::lift::deck $sizes $spec]
# The whole shorts are read at ch1 alone, the channel of the fault's row.
set ch1 [dict replace $spec lo_ghz [lindex [dict get $spec lo_ghz] 0] if_ghz [lindex [dict get $spec if_ghz] 0] rf_ghz [lindex [dict get $spec rf_ghz] 0]]
set ch1_deck [::sizer::lift::deck $sizes $ch1]
set extracted [file join $root build pex ring_mixer.spice]
set lift_min_db 15.0

proc tt_header {} {
    global spec
    foreach corner [::sizer::spec::corners $spec] {
        if {[dict get $corner name] eq "tt"} { return [::sizer::loop::header $corner] }
    }
    error "the specification names no tt corner"
}

# the lift bench at tt after a circuit, with VBIAS from the run's operating point
proc lift_run {name circuit {channels both}} {
    global runs deck spec ch1 ch1_deck
    set text [expr {$channels eq "ch1" ? $ch1_deck : $deck}]
    set read_spec [expr {$channels eq "ch1" ? $ch1 : $spec}]
    set folder [file join $runs $name]
    file delete -force $folder
    set body [list "* rppd_short test $name" [tt_header] $circuit [::sizer::deck_body $text] \
        ".param vdd=1.2 vdd_nom=1.2 temp_nom=27 iso_min_db=20" .end]
    set output [::sizer::spice_run $folder [join $body \n]]
    set figures [::sizer::lift::read $output $read_spec "rppd_short test $name"]
    if {![regexp {lift: operating point vbias (\S+) V} $output -> vbias] || ![string is double -strict $vbias]} {
        error "rppd_short test $name: the run gives no operating point vbias"
    }
    dict set figures vbias_v $vbias
    set lifts {}
    foreach channel {ch1 ch2} {
        if {[dict exists $figures lift_${channel}_db]} {
            lappend lifts [format "%.3f dB at %s" [dict get $figures lift_${channel}_db] $channel]
        }
    }
    puts [format "%s: vbias %.2f mV, lift %s" $name [expr {1e3 * $vbias}] [join $lifts " and "]]
    return $figures
}

proc caught {figures} {
    global lift_min_db
    set result {}
    foreach channel {ch1 ch2} {
        if {[dict exists $figures lift_${channel}_db]} {
            lappend result [expr {[dict get $figures lift_${channel}_db] < $lift_min_db}]
        }
    }
    return $result
}

# the written schematic with one more element after XR2_1
proc schematic_with {element} {
    global sizes
    set ::sizer::command "bin/sizer views spec/ring_mixer.sizes"
    set cells [dict get [dict create {*}[::sizer::cells::write $sizes]] cells/ring_mixer.spice]
    if {![regsub -line {^XR2_1 vref xr2_1 .*$} $cells "&\n$element" cells]} {
        error "no XR2_1 from vref to xr2_1 in the written schematic"
    }
    return $cells
}

# the project's extraction with XR2_1's far end renamed xbias_vref
# XR2_1 is the one rppd at xbias_vref whose other end is neither VSS nor R1's replica end.
# Capacitors left with both ends on xbias_vref are dropped.
proc extracted_joined {} {
    global extracted
    if {![file isfile $extracted]} {
        error "no extraction $extracted; make build/pex/ring_mixer.spice first"
    }
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set ends {}
    foreach line [split $text \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s} $line -> plus minus]} { continue }
        foreach {near far} [list $plus $minus $minus $plus] {
            if {$near eq "xbias_vref" && $far ni {VSS xbias_replica}} { lappend ends $far }
        }
    }
    if {[llength $ends] != 1} {
        error "[llength $ends] rppd ends next to xbias_vref in $extracted, not one: $ends"
    }
    set joined {}
    foreach line [split $text \n] {
        regsub -all "(^|\\s)[lindex $ends 0](?=\\s|$)" $line {\1xbias_vref} line
        if {[regexp {^C\S*\s+xbias_vref\s+xbias_vref\s} $line]} { continue }
        lappend joined $line
    }
    return [join $joined \n]
}

# the files that the layout and the project's extraction are built from, copied and patched
proc layout_copy {name patch} {
    global root runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {Makefile layout cells lef pex signoff} {
        file copy [file join $root $part] $folder
    }
    exec patch -p1 -d $folder -i [file join $root tests faults $patch]
    return $folder
}

proc make_in {folder target} {
    set status [catch {exec make -C $folder $target 2>@1} output]
    return [list $status $output]
}

test rppd-whole-schematic "R2 shorted end to end on the schematic lifts ch1 under 15 dB at tt" -body {
    caught [lift_run whole_schematic [schematic_with "Rshort vref VSS 1m"] ch1]
} -result 1

test rppd-segment-schematic "XR2_1 alone shorted on the schematic lifts under 15 dB at tt" -body {
    caught [lift_run segment_schematic [schematic_with "Rshort vref xr2_1 1m"]]
} -result {1 1}

test rppd-segment-layout "the layout script with metal across XR2_1, built and extracted, lifts under 15 dB at tt" -body {
    set folder [layout_copy segment_layout rppd_short_segment.patch]
    lassign [make_in $folder layout] status output
    if {$status} {
        error "the patched layout script did not build: [join [lrange [split $output \n] end-3 end] { }]"
    }
    lassign [make_in $folder build/pex/ring_mixer.spice] status output
    if {$status} {
        set refusal [lsearch -inline -glob [split $output \n] {FAIL *}]
        error "the project's extraction of the patched layout stopped: $refusal"
    }
    caught [lift_run segment_layout ".include \"[file join $folder build pex ring_mixer.spice]\""]
} -result {1 1}

# The fault's own build stops at the extraction's match, so this run on the
# project's extraction of the committed layout, with vref renamed VSS, stands
# in for the rppd_short fault.
test rppd-whole-extracted "the project's extraction with vref joined to VSS lifts ch1 under 15 dB at tt" -body {
    global extracted
    if {![file isfile $extracted]} {
        error "no extraction $extracted; make build/pex/ring_mixer.spice first"
    }
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        regsub -all {(^|\s)xbias_vref(?=\s|$)} $line {\1VSS} line
        if {[regexp {^C\S*\s+VSS\s+VSS\s} $line]} { continue }
        lappend joined $line
    }
    caught [lift_run whole_extracted [join $joined \n] ch1]
} -result 1

test rppd-segment-extracted "the project's extraction with XR2_1's ends joined lifts under 15 dB at tt" -body {
    caught [lift_run segment_extracted [extracted_joined]]
} -result {1 1}

cleanupTests
