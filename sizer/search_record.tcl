namespace eval ::sizer::search {
    variable record_intro {
# Each evaluation is one point of the search, run by the short bench at every HBT corner and temperature.
# A run line gives the gain of each channel in dB, the ring's quasi-static current in uA and the deck it ran
# with the first 12 hex digits of its SHA-256. The figures line gives the lower gain of the channels at its
# worst locked corner, row 5 on the ring alone, row 6 with the generator's budget, the estimated area, whether
# every constraint holds within its margin, and whether the point became the search's current best.
}
}

proc ::sizer::search::run_line {name found} {
    lassign [dict get $found deck] path hash
    set line [format "  run %-8s" $name]
    foreach figure $::sizer::search::figures {
        append line [format "  %s %s" $figure [dict get $found $figure]]
    }
    return "$line  deck [relative $path] $hash"
}

proc ::sizer::search::relative {path} {
    return [::sizer::gummel::relative [file normalize $path]]
}

proc ::sizer::search::runs_text {figures conditions} {
    set lines {}
    foreach condition $conditions {
        set name [dict get $condition name]
        lappend lines [run_line $name [dict get $figures $name]]
    }
    return $lines
}

proc ::sizer::search::point_text {point} {
    variable axes
    set words {}
    foreach axis [dict keys $axes] {
        lappend words $axis [dict get $point $axis]
    }
    return [join $words "  "]
}

proc ::sizer::search::verdict_text {verdict kept} {
    return [figures_line $verdict [expr {$kept ? "kept" : "passed over"}]]
}

# a point's figures line of a record, with the words that end it
proc ::sizer::search::figures_line {verdict tail} {
    set gain [dict get $verdict gain]
    set flat [dict get $verdict flatness]
    set current [dict get $verdict current]
    set short {}
    dict for {row constraint} [dict get $verdict constraints] {
        if {[dict get $constraint excess] > 0} { lappend short $row }
    }
    set holds [expr {[llength $short] ? "short [join $short ,]" : "holds"}]
    return [format "  figures  gain %.4f %s %s  flatness %.4f %s %s  current %.3f %s  area %.1f  %s  %s" \
        [dict get $gain value] [dict get $gain channel] [dict get $gain corner] \
        [dict get $flat value] [dict get $flat channel] [dict get $flat corner] \
        [dict get $current value] [dict get $current corner] [dict get $verdict area] $holds $tail]
}

# the committed record, as bin/sizer search writes it and the sizing log reads it
proc ::sizer::search::record_text {result} {
    variable record_intro
    variable margins
    set context [dict get $result context]
    set conditions [dict get $context conditions]
    set settings [dict get $result settings]
    set walk [dict get $result walk]
    set validation [dict get $result validation]

    set lines [list "# [made_by]"]
    lappend lines {*}[split [string trim $record_intro] \n]
    lappend lines [format "# short bench: channels %s on a %s ns period, largest step %s ps, %s ns of settling; margins %s" \
        [join [lmap {name channel} [dict get $settings channels] { format "%s %s+%s=%s GHz" $name [dict get $channel lo_ghz] [dict get $channel if_ghz] [dict get $channel rf_ghz] }] ", "] \
        [dict get $settings period_ns] [dict get $settings step_ps] [dict get $settings settle_ns] \
        [join [lmap {row margin} $margins { format "%s %s" $row $margin }] ", "]]

    lappend lines "" "generator budget under [set ::sizer::search::budget_load_ua] uA at VBIAS"
    dict for {corner found} [dict get $result budget] {
        lassign [dict get $found deck] path hash
        lappend lines [format "  budget %-9s  own_ua %s  vbias_v %s  deck %s %s" $corner \
            [dict get $found own_ua] [dict get $found vbias_v] [relative $path] $hash]
    }

    foreach entry [dict get $walk entries] {
        lappend lines "" [format "evaluation %d  %s  %s" [dict get $entry index] [string map {" " ""} [dict get $entry move]] \
            [point_text [dict get $entry point]]]
        lappend lines {*}[runs_text [dict get $entry figures] $conditions]
        lappend lines [verdict_text [dict get $entry verdict] [dict get $entry kept]]
    }
    lappend lines "" "stop after [llength [dict get $walk entries]] evaluations, at [dict get $walk stop]"
    lappend lines "pick evaluation [dict get $walk pick]"

    lappend lines "" "validation fine step [dict get $validation fine_step] ps"
    lappend lines {*}[runs_text [dict get $validation fine] $conditions]
    lappend lines "" "validation exact channels on the spec file's [set ::sizer::period_ns] ns period"
    lappend lines {*}[runs_text [dict get $validation exact] $conditions]
    dict for {label level} [dict get $validation levels] {
        lappend lines "" "validation level $label V  [point_text [dict get $level point]]"
        lappend lines {*}[runs_text [dict get $level figures] $conditions]
    }
    lappend lines ""
    dict for {kind difference} [dict get $validation differences] {
        lappend lines [format "difference %s  %+.4f dB at %s %s" $kind [dict get $difference value] \
            [dict get $difference channel] [dict get $difference condition]]
    }
    dict for {kind gain} [dict get $validation objectives] {
        lappend lines [format "objective %s  %.4f dB at %s %s" $kind [dict get $gain value] [dict get $gain channel] [dict get $gain corner]]
    }
    set smooth [dict get $validation smoothness]
    lappend lines [format "smoothness  %.4f dB from the parabola at %s %s, bound %s dB" [dict get $smooth value] \
        [dict get $smooth channel] [dict get $smooth condition] [dict get $smooth bound]]
    return [join $lines \n]\n
}

# the record read back: budget, evaluations in order with their runs, the pick and the validation runs
proc ::sizer::search::read_record {path} {
    if {![file isfile $path]} {
        fail "search: no record at $path; bin/sizer search writes it"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    if {![string match "# made by bin/sizer search *" [lindex $lines 0]]} {
        fail "search: $path is not a record that bin/sizer search wrote"
    }
    set record [dict create budget {} entries {} decks {} validation {}]
    set entry ""
    set block ""
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} { continue }
        if {[catch {llength $line}]} {
            fail "search: $path line $number is not a list of words"
        }
        switch -- [lindex $line 0] {
            budget {
                dict set record budget {*}[budget_entry $line "search: $path line $number"]
                dict lappend record decks [lrange $line 7 8]
            }
            evaluation {
                if {$entry ne ""} { dict lappend record entries $entry }
                set point [dict create {*}[lrange $line 3 end]]
                set entry [dict create index [lindex $line 1] move [lindex $line 2] point $point figures {}]
                set block entry
            }
            run {
                if {[llength $line] != 11} {
                    fail "search: $path line $number: a run line has [llength $line] words, not 11"
                }
                set found [dict create {*}[lrange $line 2 7] deck [lrange $line 9 10]]
                dict lappend record decks [lrange $line 9 10]
                if {$block eq "entry"} {
                    dict set entry figures [lindex $line 1] $found
                } else {
                    dict set record validation $block [lindex $line 1] $found
                }
            }
            figures {
                dict set entry kept [expr {[lindex $line end] eq "over" ? 0 : 1}]
            }
            pick {
                dict set record pick [lindex $line 2]
            }
            validation {
                if {$entry ne ""} { dict lappend record entries $entry; set entry "" }
                set block [lrange $line 1 2]
            }
        }
    }
    if {$entry ne ""} { dict lappend record entries $entry }
    if {![dict exists $record pick] || ![llength [dict get $record entries]]} {
        fail "search: $path holds no pick or no evaluation"
    }
    return $record
}

# the recorded points that differ from the pick along one axis only, nearest below and above it
proc ::sizer::search::neighbours {entries pick axis} {
    variable axes
    set others [lmap name [dict keys $axes] { expr {$name eq $axis ? [continue] : $name} }]
    set value [dict get $pick point $axis]
    set below ""
    set above ""
    foreach entry $entries {
        set same 1
        foreach name $others {
            if {[dict get $entry point $name] != [dict get $pick point $name]} { set same 0 }
        }
        if {!$same} { continue }
        set other [dict get $entry point $axis]
        if {$other < $value && ($below eq "" || $other > [dict get $below point $axis])} { set below $entry }
        if {$other > $value && ($above eq "" || $other < [dict get $above point $axis])} { set above $entry }
    }
    return [list $below $above]
}

proc ::sizer::search::entry_text {entry} {
    set verdict [dict get $entry verdict]
    set text [format "%.3f dB" [dict get $verdict gain value]]
    set short {}
    dict for {row constraint} [dict get $verdict constraints] {
        if {[dict get $constraint excess] > 0} {
            lassign [dict get {gain_flatness {"row 5" dB} bias_current {"row 6" uA} area {area um2}} $row] name unit
            lappend short [format "%s at %.4g %s" $name [dict get $constraint value] $unit]
        }
    }
    if {[llength $short]} { append text " with [join $short { and }] past its bound" }
    return $text
}

# the best recorded point with a value of the axis on one side of the pick's, whatever its other axes
proc ::sizer::search::best_beyond {entries pick axis side} {
    set value [dict get $pick point $axis]
    set best ""
    foreach entry $entries {
        set other [dict get $entry point $axis]
        if {($side eq "below" && $other >= $value) || ($side eq "above" && $other <= $value)} { continue }
        if {$best eq "" || [better [dict get $entry verdict] [dict get $best verdict]]} { set best $entry }
    }
    return $best
}

# the pick against its neighbours along one axis, or the best point tried on a side without one
proc ::sizer::search::axis_reason {entries pick axis label} {
    set parts {}
    foreach side {below above} neighbour [neighbours $entries $pick $axis] {
        set note ""
        if {$neighbour eq ""} {
            set neighbour [best_beyond $entries $pick $axis $side]
            set note ", the best point tried on that side"
        }
        if {$neighbour eq ""} { continue }
        lappend parts "[entry_text $neighbour] at [format $label [dict get $neighbour point $axis]] (evaluation [dict get $neighbour index]$note)"
    }
    if {![llength $parts]} { return "" }
    return ", against [join $parts { and }]"
}

# reasons of the rewritten keys, each naming the search, the pick and its neighbours along the key's axis
proc ::sizer::search::reasons {result} {
    variable margins
    set walk [dict get $result walk]
    set entries [dict get $walk entries]
    set pick [lindex $entries [dict get $walk pick]-1]
    set verdict [dict get $pick verdict]
    set gain [dict get $verdict gain]
    set flat [dict get $verdict flatness]
    set current [dict get $verdict current]
    set limits [dict get $result context limits]
    set source [format "Search pick, evaluation %d of %d in spec/ring_search.table (bin/sizer search spec/ring_mixer.spec). The lower gain of the two channels at its worst locked corner is %.3f dB (%s, %s)" \
        [dict get $pick index] [llength $entries] [dict get $gain value] [dict get $gain channel] [dict get $gain corner]]
    set bounds [lmap row {gain_flatness bias_current} { expr {[dict get $limits $row] - [dict get $margins $row]} }]
    set constraints [format ". Row 5 on the ring alone is %.3f dB (%s, %s) and row 6 is %.1f uA (%s, ring %.1f uA and generator %.1f uA), inside the bounds of %.1f dB and %.0f uA that the margins leave." \
        [dict get $flat value] [dict get $flat channel] [dict get $flat corner] \
        [dict get $current value] [dict get $current corner] [dict get $current ring_ua] [dict get $current own_ua] {*}$bounds]
    set ohm [dict get $pick point base_ohm]
    if {$ohm == 0} {
        set resistor ". No resistor is drawn in series with the bases."
    } else {
        set length [::sizer::cells::base_length_um $ohm]
        set resistor [format ". Each base is fed through an rsil %s um wide and %s um long, %.2f ohm at typ and 27 C, in the schematic only, since the layout of base resistors is a later step." \
            [dict get $::sizer::cells::rsil width_um] $length [::sizer::cells::base_ohm $length]]
    }
    set reference [dict get $result context reference_c]

    return [dict create \
        ring_device [list npn13G2 "the kit's high-speed SiGe HBT named by the plan for the ring, whose axes the search walks"] \
        ring_le_um [list [lindex [dict get $::sizer::devices npn13G2 le_um] 0] "the one npn13G2 emitter length of the sizer's device table (DRC rule npn13G2.a), which is all the search's emitter-length axis holds. The model ignores le."] \
        ring_nx [list [dict get $pick point nx] "$source[axis_reason $entries $pick nx {Nx %s}]$constraints"] \
        ring_parallel [list [dict get $pick point parallel] "$source[axis_reason $entries $pick parallel {%s devices in parallel}]."] \
        ring_base_ohm [list $ohm "$source[axis_reason $entries $pick base_ohm {%s ohm}]$resistor"] \
        law_vbias_v [list [dict get $pick point level] "$source[axis_reason $entries $pick level "%s V at $reference C"]$constraints"] \
        law_slope_mv_per_k [list [dict get $pick point slope] "$source[axis_reason $entries $pick slope {%s mV/K}]$constraints"]]
}

# the project's sizes file with the search's keys replaced line by line, every other line as it stands
proc ::sizer::search::sizes_text {sizes_path result} {
    read_sizes $sizes_path
    set reasons [reasons $result]
    set channel [open $sizes_path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    set text "# sizes of ring_mixer, read by bin/sizer views; each key holds {value reason}; the ring and law keys [made_by]\n"
    set written {}
    foreach line [lrange $lines 1 end] {
        set key [lindex [split [string trim $line]] 0]
        if {![string match "#*" $line] && [dict exists $reasons $key]} {
            append text [list $key [dict get $reasons $key]] \n
            lappend written $key
        } else {
            append text $line \n
        }
    }
    foreach key [dict keys $reasons] {
        if {$key ni $written} {
            fail "search: $sizes_path has no line for $key"
        }
    }
    return $text
}

# the search's record in the sizing log, as the loop table is
proc ::sizer::search_section {} {
    set lines [generated_lines [file join $::sizer::root $::sizer::search::record_path] search]
    set text "## search\n\n"
    append text "The ring and law keys come from the bounded search, written by [string range [lindex $lines 0] 10 end] into $::sizer::search::record_path.\n"
    append text "It ran only the decks listed below, each under build/search, and no deck under benches/.\n\n"
    append text [join [lrange $lines 1 end] \n] "\n\n"
    return $text
}

# a record's budget line as the corner and its generator figures
proc ::sizer::search::budget_entry {line where} {
    if {[llength $line] != 9 || [lindex $line 2] ne "own_ua" || [lindex $line 4] ne "vbias_v"} {
        fail "$where is not a budget line of 9 words"
    }
    lassign $line - corner - own - vbias
    return [list $corner [dict create own_ua $own vbias_v $vbias]]
}
