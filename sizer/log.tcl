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
    return [list doc/sizing.log $text]
}
