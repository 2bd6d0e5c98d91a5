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
    set path [file join $::sizer::root spec bias_loop.table]
    set lines [generated_lines $path loop]
    set table [::sizer::loop::parse_table [lrange $lines 1 end] "sizing log: $path"]
    namespace upvar ::sizer::loop amplitudes amplitudes onset_steps steps onset_offset_v offset \
        least_phase_margin_deg least_phase least_gain_margin_db least_gain sweep sweep \
        law_departure_mv departure positive_phase_deg positive
    set low [lindex $amplitudes 0]
    set high [lindex $amplitudes end]
    set start [format %g [expr {[dict get $sweep start_hz] / 1e3}]]
    set stop [format %g [expr {[dict get $sweep stop_hz] / 1e9}]]
    set offset_mv [format %g [expr {1e3 * $offset}]]

    set text "## bias loop\n\n"
    append text "The VBIAS loop is broken at the sense gate of XMN4 in benches/loop_break.sp, with the ring's quasi-static load.\n"
    append text "The deck writes the loop's response from $start kHz to $stop GHz, and the sizer reads every figure from it.\n"
    append text "The table was written by [string range [lindex $lines 0] 10 end] into spec/bias_loop.table.\n\n"

    append text "The phase margin is 180 degrees less the magnitude of the loop phase, wrapped into -180 to 180 degrees, where the loop gain falls through 0 dB.\n"
    append text "The gain margin is the least loop gain below 0 dB where the phase passes 180 degrees.\n"
    append text "A point falls short when its phase passes 180 degrees while the loop gain is above 0 dB, "
    append text "when the loop gain crosses 0 dB more than once with the phase past 180 degrees between, "
    append text "when the loop gain is still above 0 dB at $stop GHz, or when a margin is under the least.\n"
    append text "The project's least acceptable margins are $least_phase degrees of phase and $least_gain dB of gain.\n"
    append text "A loop phase beyond $positive degrees at $start kHz means positive feedback and stops the run.\n"
    append text "A point whose loop gain stays below 0 dB at every frequency has the pass device in its current limit, "
    append text "and it is given with its VBIAS as open loop in the limit.\n\n"

    append text "The onset of the current limit at a corner is the LO amplitude per side at which the loop gain at $start kHz falls through 0 dB, "
    append text "so that above it the pass device's current limit and not the loop sets VBIAS.\n"
    append text "It is found by $steps bisection steps between $low and $high V, to a bracket of "
    append text "[format %.2f [expr {1e3 * ($high - $low) / (2 ** $steps)}]] mV, and given as the middle of the last bracket to 0.1 mV.\n"
    append text "The table holds at every corner [join [lrange $amplitudes 0 end-1] {, }] V, the onset less $offset_mv mV, the onset, "
    append text "the onset plus $offset_mv mV and $high V.\n\n"

    append text [loop_results $table $departure]
    append text [join [lrange $lines 1 end] \n] "\n\n"
    return $text
}

# the sentences on the least margins, the onsets and the points that fall short
proc ::sizer::loop_results {table departure} {
    set rows [dict get $table rows]
    set text ""
    lassign [::sizer::loop::table_least $rows pm_deg] phase phase_corner phase_amplitude
    lassign [::sizer::loop::table_least $rows gain_margin_db] gain gain_corner gain_amplitude
    if {$phase ne ""} {
        append text "Over the table the least phase margin is $phase degrees, at $phase_corner and $phase_amplitude V, "
        append text "and the least gain margin is $gain dB, at $gain_corner and $gain_amplitude V.\n"
    }

    set onsets [lsort -real -index 1 [lmap {corner entry} [dict get $table onsets] { list $corner [lindex $entry 0] }]]
    append text "The onset lies between [lindex $onsets 0 1] V at [lindex $onsets 0 0] and [lindex $onsets end 1] V at [lindex $onsets end 0].\n"
    lassign [dict get $table law_onset] law_corner law_amplitude
    append text "At $law_corner the DC solution of the LO-start bench's circuit, swept in LO amplitude, "
    append text "has VBIAS $departure mV below the bias law at $law_amplitude V, against the onset of "
    append text "[lindex [dict get [dict get $table onsets] $law_corner] 0] V.\n"

    set open {}
    set short {}
    foreach row $rows {
        lassign $row corner amplitude figures
        set verdict [dict get $figures verdict]
        if {$verdict eq "open loop in the limit"} { lappend open "$corner at $amplitude V" }
        if {[string match "short:*" $verdict]} { lappend short "$corner at $amplitude V" }
    }
    append text "[llength $open] of the [llength $rows] points are open loop in the limit.\n"
    if {[llength $short]} {
        set listed [join [lrange $short 0 end-1] {, }]
        if {[llength $short] > 1} { append listed " and " }
        append listed [lindex $short end]
        append text "Short of the margins are $listed, with the reason in the table's last column.\n\n"
    } else {
        append text "Every other point meets the margins.\n\n"
    }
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
