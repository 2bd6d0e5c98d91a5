::sizer::writer ::sizer::write_log

proc ::sizer::write_log {sizes} {
    set text "# [made_by]\n\n"
    append text "Each size of ring_mixer with the equation or run behind it.\n"
    append text "The runs named here are the decks under tests/cases and benches, each with the corner it names.\n\n"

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
