namespace eval ::sizer::search {
    # Margins below each constraint's limit. The flatness margin covers the generator's error on the law
    # and the supply, which the ring alone does not see. The current margin covers the generator's own
    # current when it is resized for a moved law, and the area margin the routing of base resistors.
    variable margins {gain_flatness 0.3 bias_current 20.0 area 2000.0}
}

proc ::sizer::search::number {text where} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value] || $value != $value || abs($value) > 1e300} {
        fail "$where: '$text' is not a number"
    }
    return $value
}

# the worst of labelled values: the least gain or the greatest deviation or current; the first on a tie
proc ::sizer::search::worst {values sense where} {
    if {$sense ni {least greatest}} {
        fail "$where: no worst by '$sense'"
    }
    if {![llength $values]} {
        fail "$where: no values to pick the worst from"
    }
    set pick ""
    foreach {label text} $values {
        set value [number $text "$where at $label"]
        if {$pick eq ""
                || ($sense eq "least" && $value < [lindex $pick 1])
                || ($sense eq "greatest" && $value > [lindex $pick 1])} {
            set pick [list $label $value]
        }
    }
    return $pick
}

proc ::sizer::search::figure {figures condition name} {
    if {![dict exists $figures $condition]} {
        fail "search: no run at $condition"
    }
    if {![dict exists $figures $condition $name]} {
        fail "search: the run at $condition has no $name"
    }
    return [number [dict get $figures $condition $name] "search: $name at $condition"]
}

# the lower conversion gain of the channels, each at its own worst locked corner
proc ::sizer::search::gain {figures corners channels} {
    set per_channel {}
    set where [dict create]
    foreach name $channels {
        set values {}
        foreach corner $corners {
            lappend values [dict get $corner name] [figure $figures [condition_of $corner] cg_${name}_db]
        }
        lassign [worst $values least "search: gain of $name"] corner value
        lappend per_channel $name $value
        dict set where $name $corner
    }
    lassign [worst $per_channel least "search: gain"] channel value
    return [dict create value $value channel $channel corner [dict get $where $channel]]
}

# row 5 on the ring alone: the gain at each temperature against the reference, at the same HBT corner
proc ::sizer::search::flatness {figures conditions channels reference} {
    set values {}
    foreach condition $conditions {
        if {[dict get $condition temp] == $reference} { continue }
        set name [dict get $condition name]
        set base [dict get $condition hbt]_[temp_word $reference]
        foreach channel $channels {
            set figure cg_${channel}_db
            lappend values "$channel $name" [expr {abs([figure $figures $name $figure] - [figure $figures $base $figure])}]
        }
    }
    lassign [worst $values greatest "search: gain flatness"] label value
    return [dict create value $value channel [lindex $label 0] corner [lindex $label 1]]
}

# row 6: the ring's quasi-static current and the generator's own current at each locked corner
proc ::sizer::search::current {figures budget corners} {
    set values {}
    set parts [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $budget $name own_ua]} {
            fail "search: no generator budget at $name"
        }
        set own [number [dict get $budget $name own_ua] "search: generator budget at $name"]
        set ring [figure $figures [condition_of $corner] ring_ua]
        dict set parts $name [list $ring $own]
        lappend values $name [expr {$ring + $own}]
    }
    lassign [worst $values greatest "search: bias current"] corner value
    lassign [dict get $parts $corner] ring own
    return [dict create value $value corner $corner ring_ua $ring own_ua $own]
}

# the built cell with the quad's width changed, and the box of each base resistor
proc ::sizer::search::area {point built} {
    variable rsil_margin_um
    set width [expr {[dict get $built width_um] + [quad_width [dict get $point nx] [dict get $point parallel]] \
        - [quad_width [dict get $built nx] [dict get $built parallel]]}]
    set value [expr {$width * [dict get $built height_um]}]
    if {[dict get $point base_ohm] > 0} {
        lassign $rsil_margin_um across along
        set w [dict get $::sizer::cells::rsil width_um]
        set l [::sizer::cells::base_length_um [dict get $point base_ohm]]
        set value [expr {$value + 4 * [dict get $point parallel] * ($w + $across) * ($l + $along)}]
    }
    return $value
}

# the quad's width as the layout writer draws it: two rows of parallel PCells and a 2.6 um rim
proc ::sizer::search::quad_width {nx parallel} {
    lassign [dict get $::sizer::layout::geometry npn13G2 outline] x1 y1 x2 y2
    set pcell [expr {[::sizer::layout::npn_span $nx] + $x2 - $x1}]
    return [expr {2.0 * ($parallel * $pcell + 2.6)}]
}

# the built cell's size from its LEF, with the ring it was built with
proc ::sizer::search::built_cell {lef sizes} {
    if {![file isfile $lef]} {
        fail "search: no LEF at $lef"
    }
    set channel [open $lef r]
    set text [::read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        fail "search: $lef gives no SIZE"
    }
    return [dict create width_um [number $width "search: width in $lef"] height_um [number $height "search: height in $lef"] \
        nx [value $sizes ring_nx] parallel [value $sizes ring_parallel]]
}

# each constraint with its limit, margin and excess over the bound; the point holds when no excess is positive
proc ::sizer::search::verdict {point figures budget context} {
    variable margins
    dict with context {}
    set gain [gain $figures $corners $channel_names]
    set flat [flatness $figures $conditions $channel_names $reference_c]
    set current [current $figures $budget $corners]
    set area [area $point $built]

    set constraints [dict create]
    set violation 0.0
    foreach {row found} [list gain_flatness [dict get $flat value] bias_current [dict get $current value] area $area] {
        set limit [dict get $limits $row]
        set bound [expr {$limit - [dict get $margins $row]}]
        set excess [expr {$found - $bound}]
        dict set constraints $row [dict create value $found limit $limit bound $bound excess $excess]
        if {$excess > 0} {
            set violation [expr {$violation + $excess / $limit}]
        }
    }
    return [dict create gain $gain flatness $flat current $current area $area \
        constraints $constraints violation $violation feasible [expr {$violation == 0.0}]]
}

# a point that holds every constraint beats one that does not; then the higher gain, or the smaller violation
proc ::sizer::search::better {a b} {
    if {[dict get $a feasible] != [dict get $b feasible]} {
        return [dict get $a feasible]
    }
    if {[dict get $a feasible]} {
        return [expr {[dict get $a gain value] > [dict get $b gain value]}]
    }
    return [expr {[dict get $a violation] < [dict get $b violation]}]
}

# limits of the constraint rows from the locked file
proc ::sizer::search::limits {spec} {
    set limits [dict create]
    foreach row {gain_flatness bias_current area} {
        dict set limits $row [number [::sizer::spec::limit $spec $row max] "search: limit of $row"]
    }
    return $limits
}
