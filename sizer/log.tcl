::sizer::writer ::sizer::write_log

proc ::sizer::write_log {sizes} {
    set text "# [made_by]\n\n"
    append text "Each size of ring_mixer with the equation or run behind it.\n"
    append text "The runs named here are the decks under tests/cases, benches and build/search, each with the corner it names.\n\n"

    set width 0
    dict for {key entry} $sizes {
        set width [expr {max($width, [string length $key])}]
    }
    foreach group {ring law bias bench} {
        set rows {}
        dict for {key entry} $sizes {
            if {[string match "${group}_*" $key]} {
                lappend rows [format "%-${width}s  %-10s  %s" $key [lindex $entry 0] [lindex $entry 1]]
            }
        }
        if {$rows eq ""} { continue }
        append text "## $group\n\n" [join $rows \n] "\n\n"
    }

    append text [loop_section]
    append text [search_section]
    append text [study_section]

    # the first guess beside the sizes in use
    set guess [read_sizes [file join $::sizer::root spec first_guess.sizes]]
    set rows [list [format "%-${width}s  %-10s  %-10s  %s" key "in use" guessed "equation, inputs and cache entry"]]
    foreach key $::sizer::guess::keys {
        set entry [dict get $guess $key]
        lappend rows [format "%-${width}s  %-10s  %-10s  %s" $key [value $sizes $key] [lindex $entry 0] [lindex $entry 1]]
    }
    append text "## first guess\n\n" "Written by bin/sizer guess spec/ring_mixer.spec into spec/first_guess.sizes.\n\n" [join $rows \n] "\n"
    return [list doc/sizing.log $text]
}

proc ::sizer::loop_section {} {
    set lines [generated_lines [file join $::sizer::root spec bias_loop.table] loop]

    set text "## bias loop\n\n"
    append text "The VBIAS loop is broken at the sense gate of XMN4 in benches/loop_break.sp, with the ring's quasi-static load, "
    append text "at every corner and at LO amplitudes of [join [lrange $::sizer::loop::amplitudes 0 end-1] {, }] and [lindex $::sizer::loop::amplitudes end] V per side.\n"
    append text "The table was written by [string range [lindex $lines 0] 10 end] into spec/bias_loop.table.\n"
    append text "The project's least acceptable margins are $::sizer::loop::least_phase_margin_deg degrees of phase "
    append text "and $::sizer::loop::least_gain_margin_db dB of gain at every point whose loop gain crosses 0 dB.\n"
    append text "At 0.6 V the ring holds the pass device in its current limit, so the loop gain stays below 0 dB and no margin applies.\n\n"
    append text [join [lrange $lines 1 end] \n] "\n\n"
    return $text
}

# the lines of a committed file that a verb of bin/sizer wrote, refused when missing or written otherwise
proc ::sizer::generated_lines {path verb} {
    if {![file isfile $path]} {
        fail "sizing log: $path is missing; bin/sizer $verb writes it"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![string match "# made by bin/sizer $verb *" [lindex $lines 0]] || [llength $lines] < 2} {
        fail "sizing log: $path is not a file that bin/sizer $verb wrote"
    }
    return $lines
}

# where the attempts on the conversion-gain row are kept
proc ::sizer::study_section {} {
    set networks [string range [lindex [generated_lines [file join $::sizer::root spec ring_networks.table] networks] 0] 10 end]
    set inductors [string range [lindex [generated_lines [file join $::sizer::root spec inductor_study.table] inductor-study] 0] 10 end]
    set text "## conversion-gain study\n\n"
    append text "The attempts on the conversion-gain row are recorded in doc/row1_study.md with their decks, corners and figures.\n"
    append text "The search's runs are in spec/ring_search.table above, those of the kit's resistor and capacitor networks "
    append text "in spec/ring_networks.table, written by $networks, and those of the inductor in spec/inductor_study.table, "
    append text "written by $inductors.\n\n"
    return $text
}
