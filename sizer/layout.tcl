namespace eval ::sizer::layout {
    # PCell geometry in um, in each PCell's own coordinates, as the kit's SG13_dev library draws it
    variable geometry {
        npn13G2 {
            nx {1 10}
            emitter_pitch 1.85
            outline {-3.35 -3.33 3.35 3.78}
            ring {-3.15 -3.13 3.15 3.58}
            ring_width 0.5
            collector {-0.925 1.02 0.925 1.46}
            base {-0.975 -1.26 0.975 -1.02}
            emitter {-0.925 -0.785 0.925 0.77}
        }
    }

    variable ports {IFP IFM LOP LOM RFP RFM VBIAS VDD VSS}

    # metal3 tracks of the generator's channels, and the metal2 jumpers between them
    variable track_width 0.4
    variable track_pitch 0.8

    # LO feed in um: the via2 arrays that straddle the quad's centre line, and the spaces around them
    variable lo_feed {
        array_height 1.2
        array_width 5.0
        gap 0.4
        space 0.3
        pin_width 0.6
    }

    # ohm per square of each metal and ohm per via cut, from the kit's typical interconnect technology file
    variable resistance {
        metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088
        via1 9.0 via2 9.0 via3 9.0 via4 9.0
    }

    # the four LO paths may differ by this fraction of the least
    variable lo_tolerance 0.01
}

proc ::sizer::layout::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc ::sizer::layout::um {value} {
    return [format %.3fum [snap $value]]
}

proc ::sizer::layout::npn_range {} {
    variable geometry
    return [dict get $geometry npn13G2 nx]
}

proc ::sizer::layout::npn_span {nx} {
    variable geometry
    lassign [npn_range] low high
    if {![string is entier -strict $nx] || $nx < $low || $nx > $high} {
        ::sizer::fail "layout: npn13G2 Nx '$nx' has no drawn geometry (legal $low to $high)"
    }
    return [expr {[dict get $geometry npn13G2 emitter_pitch] * ($nx - 1)}]
}

# a rectangle in a PCell's coordinates, stretched along the emitter row
proc ::sizer::layout::npn_rect {nx name} {
    variable geometry
    set span [npn_span $nx]
    lassign [dict get $geometry npn13G2 $name] x1 y1 x2 y2
    return [list $x1 $y1 [expr {$x2 + $span}] $y2]
}

proc ::sizer::layout::orientation_signs {orientation} {
    return [dict get {R0 {1 1} h {-1 1} v {1 -1} 180 {-1 -1}} $orientation]
}

# x' = a x + b y, y' = c x + d y; Magic turns 90 clockwise
proc ::sizer::layout::orientation_matrix {orientation} {
    return [dict get {R0 {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1} 90 {0 1 -1 0} 270 {0 -1 1 0}} $orientation]
}

# a device-local rectangle in the parent's coordinates
proc ::sizer::layout::place_rect {device rect} {
    lassign [dict get $device origin] ox oy
    lassign [orientation_matrix [dict get $device orientation]] a b c d
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$ox + $a * $x + $b * $y}]
        lappend ys [expr {$oy + $c * $x + $d * $y}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# quad placement: Q1 and Q3 on one diagonal, Q2 and Q4 on the other, centred on 0 0;
# the collectors of a row and the emitters of a column share a net, so the IF side picks where Q2 and Q4 go
proc ::sizer::layout::quad_placement {nx parallel {side collector}} {
    variable geometry
    set span [npn_span $nx]
    if {![string is entier -strict $parallel] || $parallel < 1 || $parallel > 4} {
        ::sizer::fail "layout: ring_parallel '$parallel' is not 1 to 4"
    }
    lassign [dict get $geometry npn13G2 outline] ox1 oy1 ox2 oy2
    set width [expr {$span + $ox2 - $ox1}]
    set row_y [expr {-$oy1}]

    if {$side ni {collector emitter}} {
        ::sizer::fail "layout: ring_if_side '$side' is not collector or emitter"
    }
    set positions [dict get {
        collector {Q1 -1 1 Q2 1 1 Q3 1 -1 Q4 -1 -1}
        emitter {Q1 -1 1 Q4 1 1 Q3 1 -1 Q2 -1 -1}
    } $side]
    set placement {}
    foreach {name column row} $positions {
        set orientation [dict get {-1,1 R0 1,1 h -1,-1 v 1,-1 180} $column,$row]
        lassign [orientation_signs $orientation] sx sy
        for {set index 0} {$index < $parallel} {incr index} {
            set cx [expr {$column * ($width / 2.0 + $index * $width)}]
            set cy [expr {$row * $row_y}]
            lappend placement [dict create \
                name $name index $index column $column row $row \
                centre [list $cx $cy] orientation $orientation \
                origin [list [expr {$cx - $sx * $span / 2.0}] $cy]]
        }
    }
    return $placement
}

proc ::sizer::layout::position_centres {placement} {
    set sums {}
    foreach device $placement {
        lassign [dict get $device centre] x y
        dict lappend sums [dict get $device name] [list $x $y]
    }
    set centres {}
    dict for {name points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            lassign $point x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set count [llength $points]
        dict set centres $name [list [expr {$sx / $count}] [expr {$sy / $count}]]
    }
    return $centres
}

# common-centroid check of a placement table against the quad's centre, to 1 nm
proc ::sizer::layout::centroid_error {placement {centre {0.0 0.0}}} {
    set tolerance 0.001
    lassign $centre qx qy
    set centres [position_centres $placement]
    foreach name {Q1 Q2 Q3 Q4} {
        if {![dict exists $centres $name]} { return "no device $name in the placement" }
    }
    set mx 0.0
    set my 0.0
    foreach name {Q1 Q2 Q3 Q4} {
        lassign [dict get $centres $name] x y
        set mx [expr {$mx + $x / 4.0}]
        set my [expr {$my + $y / 4.0}]
    }
    if {abs($mx - $qx) > $tolerance || abs($my - $qy) > $tolerance} {
        return [format "device centres average to %.3f %.3f, not the quad's centre %.3f %.3f" $mx $my $qx $qy]
    }

    # each diagonal pair is point-symmetric about the centre and in opposite quadrants
    foreach {first second} {Q1 Q3 Q2 Q4} {
        lassign [dict get $centres $first] x1 y1
        lassign [dict get $centres $second] x2 y2
        if {abs($x1 + $x2 - 2 * $qx) > $tolerance || abs($y1 + $y2 - 2 * $qy) > $tolerance} {
            return [format "%s and %s are not on one diagonal through the centre (%.3f %.3f and %.3f %.3f)" \
                $first $second $x1 $y1 $x2 $y2]
        }
        if {($x1 - $qx) * ($x2 - $qx) >= 0 || ($y1 - $qy) * ($y2 - $qy) >= 0} {
            return "$first and $second are not in opposite quadrants"
        }
    }
    set quadrants {}
    foreach name {Q1 Q2 Q3 Q4} {
        lassign [dict get $centres $name] x y
        set quadrant [list [expr {$x > $qx}] [expr {$y > $qy}]]
        if {$quadrant in $quadrants} { return "$name shares a quadrant with another ring position" }
        lappend quadrants $quadrant
    }
    lassign [dict get $centres Q1] x1 y1
    lassign [dict get $centres Q2] x2 y2
    if {abs(abs($x1 - $qx) - abs($x2 - $qx)) > $tolerance || abs(abs($y1 - $qy) - abs($y2 - $qy)) > $tolerance} {
        return [format "the Q1-Q3 diagonal and the Q2-Q4 diagonal differ (%.3f %.3f against %.3f %.3f)" $x1 $y1 $x2 $y2]
    }
    return ""
}

proc ::sizer::layout::emit {line} {
    variable lines
    lappend lines $line
}

proc ::sizer::layout::box {rect} {
    lassign $rect x1 y1 x2 y2
    emit "box values [um $x1] [um $y1] [um $x2] [um $y2]"
}

proc ::sizer::layout::paint {layer rect} {
    box $rect
    emit "paint $layer"
}

proc ::sizer::layout::inset {rect margin} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]]
}

proc ::sizer::layout::union {args} {
    set xs {}
    set ys {}
    foreach rect $args {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# metal from one level to another over a rectangle, with via arrays 0.06 um inside it
proc ::sizer::layout::stack {rect low high} {
    for {set level $low} {$level <= $high} {incr level} {
        paint metal$level $rect
    }
    for {set level $low} {$level < $high} {incr level} {
        paint via$level [inset $rect 0.06]
    }
}

proc ::sizer::layout::label {name layer rect} {
    variable ports
    box $rect
    emit "label $name c $layer"
    emit "port make [expr {[lsearch -exact $ports $name] + 1}]"
}

proc ::sizer::layout::npn_kind {nx} {
    return "npn13G2_nx$nx"
}

proc ::sizer::layout::place {kind name origin orientation} {
    lassign $origin x y
    set turn [dict get {R0 "" h " h" v " v" 180 " 180" 90 " 90" 270 " 270"} $orientation]
    emit "box values 0um 0um 0um 0um"
    emit "getcell $kind$turn child 0um 0um parent [um $x] [um $y]"
    emit "identify $name"
}

# draws the quad and returns its outline and the rectangles later steps join to
proc ::sizer::layout::draw_ring {nx parallel side} {
    variable geometry
    set placement [quad_placement $nx $parallel $side]
    set problem [centroid_error $placement]
    if {$problem ne ""} { ::sizer::fail "layout: ring placement is not common-centroid: $problem" }

    set span [npn_span $nx]
    set kind [npn_kind $nx]
    lassign [dict get $geometry npn13G2 outline] ox1 oy1 ox2 oy2
    lassign [dict get $geometry npn13G2 ring] rx1 ry1 rx2 ry2
    set ring_width [dict get $geometry npn13G2 ring_width]
    set width [expr {$span + $ox2 - $ox1}]
    set half [expr {$parallel * $width}]
    set row_y [expr {-$oy1}]

    set base_local [list [lindex [npn_rect $nx base] 0] -2.2 [lindex [npn_rect $nx base] 2] -1.02]
    set base_strap_local [lreplace $base_local 3 3 -1.35]
    set collector_local [list {*}[lrange [npn_rect $nx collector] 0 1] [lindex [npn_rect $nx collector] 2] 2.4]
    set strap_local [lreplace $collector_local 1 1 1.6]
    set emitter_local [npn_rect $nx emitter]
    set top_ring_local [list $rx1 [expr {$ry2 - $ring_width}] [expr {$rx2 + $span}] $ry2]
    set side_ring_local [list $rx1 $ry1 [expr {$rx1 + $ring_width}] $ry2]

    emit ""
    emit "# ring quad"
    set parts {}
    foreach device $placement {
        set name [dict get $device name]
        set index [dict get $device index]
        set label [expr {$parallel == 1 ? $name : "${name}_$index"}]
        place $kind $label [dict get $device origin] [dict get $device orientation]
        dict lappend parts base,$name [place_rect $device $base_local]
        dict lappend parts basestrap,$name [place_rect $device $base_strap_local]
        dict lappend parts emitter,$name [place_rect $device $emitter_local]
        dict lappend parts collector,[dict get $device row] [place_rect $device $collector_local]
        dict lappend parts ifstrap,[dict get $device row] [place_rect $device $strap_local]
        dict lappend parts tap,[dict get $device row] [place_rect $device $top_ring_local]
        if {$index == $parallel - 1} {
            dict lappend parts side,[dict get $device column] [place_rect $device $side_ring_local]
        }
    }

    emit ""
    emit "# substrate taps on the outer ring segments"
    foreach key {tap,1 tap,-1 side,-1 side,1} {
        foreach rect [dict get $parts $key] {
            paint psd $rect
            paint metal1 $rect
            paint psc [inset $rect 0.07]
        }
        paint metal1 [union {*}[dict get $parts $key]]
    }

    # the base strap on metal2 keeps 0.57 um from the emitter's metal2 and reaches toward the channel for two rows of via1
    emit ""
    emit "# bases"
    foreach name {Q1 Q2 Q3 Q4} {
        foreach rect [dict get $parts base,$name] {
            paint metal1 $rect
        }
        foreach rect [dict get $parts basestrap,$name] {
            stack $rect 1 2
        }
        paint metal2 [union {*}[dict get $parts basestrap,$name]]
    }

    # the IF strap keeps 0.8 um from the emitter plates on metal2 and metal3
    emit ""
    emit "# collectors, IF"
    foreach row {1 -1} {
        paint metal1 [union {*}[dict get $parts collector,$row]]
        stack [union {*}[dict get $parts ifstrap,$row]] 1 3
    }

    emit ""
    emit "# emitters and RF straps"
    set strap_y [expr {$row_y - [lindex $emitter_local 1]}]
    foreach column {-1 1} {
        set names {}
        foreach device $placement {
            if {[dict get $device column] == $column && [dict get $device name] ni $names} {
                lappend names [dict get $device name]
            }
        }
        set outer [expr {$column * ($half + 0.6)}]
        set strap [list [expr {min($outer, $outer + $column * 2.0)}] [expr {-$strap_y}] \
            [expr {max($outer, $outer + $column * 2.0)}] $strap_y]
        stack $strap 2 3
        dict set parts strap,$column $strap
        foreach name $names {
            set plate [union {*}[dict get $parts emitter,$name]]
            stack $plate 2 3
            lassign $plate x1 y1 x2 y2
            if {$column < 0} {
                stack [list [lindex $strap 0] $y1 $x1 $y2] 2 3
            } else {
                stack [list $x2 $y1 [lindex $strap 2] $y2] 2 3
            }
        }
    }

    emit ""
    emit "# LO lanes, via2 arrays and stubs"
    set straps {}
    set names {}
    foreach device $placement {
        set position [dict get $device column],[dict get $device row]
        dict set straps $position [union {*}[dict get $parts basestrap,[dict get $device name]]]
        dict set names $position [dict get $device name]
    }
    set feed [lo_feed $straps $names]
    foreach {layer rect} [dict get $feed shapes] {
        paint $layer $rect
    }
    set problem [lo_balance_error [dict get $feed paths]]
    if {$problem ne ""} { ::sizer::fail "layout: the LO feed is not balanced: $problem" }
    dict for {net rect} [dict get $feed pins] {
        dict set parts pin,$net $rect
    }
    dict set parts lo_paths [dict get $feed paths]

    set outline [list [expr {-$half - 2.6}] [expr {-$row_y - $oy2}] [expr {$half + 2.6}] [expr {$row_y + $oy2}]]
    dict set parts outline $outline
    dict set parts placement $placement
    dict set parts if_side $side
    return $parts
}

# LOP runs on a metal3 lane above the quad's centre line and LOM on one below it, and each net drops to its two bases
# through via2 arrays on that line, so the branch up to one row and the branch down to the other cross the same cuts.
# A net's arrays sit one offset to the same side of both quadrant centres, and its pin sits midway between them.
proc ::sizer::layout::lo_feed {straps names} {
    variable lo_feed
    set frame [lo_frame $straps]
    set nets {Q1 LOP Q3 LOP Q2 LOM Q4 LOM}
    set sides {LOP 1 LOM -1}
    set shapes {}
    set paths {}
    set pins {}

    # each lane runs past its net's inner array to the far edge of the other net's, so that it lies the same
    # length beside the left and the right emitters of its row, and the LO couples alike to RFP and RFM
    set half_pin [expr {[dict get $lo_feed pin_width] / 2.0}]
    set extent [dict get $frame extent]
    foreach {net side} $sides {
        set edges [list [expr {$side * [dict get $frame lane_bottom]}] [expr {$side * [dict get $frame lane_top]}]]
        set lane [list [expr {-$extent}] [tcl::mathfunc::min {*}$edges] $extent [tcl::mathfunc::max {*}$edges]]
        lappend shapes metal3 $lane
        dict set frame lane,$net $lane
        set x [expr {-$side * [dict get $frame offset]}]
        dict set pins $net [list [expr {$x - $half_pin}] [expr {[lindex $lane 1] + 0.1}] \
            [expr {$x + $half_pin}] [expr {[lindex $lane 3] - 0.1}]]
    }

    set vias {}
    dict for {position name} $names {
        if {![dict exists $nets $name]} { ::sizer::fail "layout: LO feed: no LO net for device $name" }
        set net [dict get $nets $name]
        lassign [lo_branch $frame $position [dict get $sides $net] [dict get $straps $position] [dict get $frame lane,$net]] \
            branch elements
        dict for {layer rect} $branch {
            if {$layer eq "via2"} { lappend vias $layer $rect } else { lappend shapes $layer $rect }
        }
        dict set paths $name $elements
    }
    return [dict create shapes [concat $shapes $vias] paths $paths pins $pins]
}

# the feed's dimensions from the base straps of the four positions, keyed column,row
proc ::sizer::layout::lo_frame {straps} {
    variable lo_feed
    foreach position {-1,1 1,1 1,-1 -1,-1} {
        if {![dict exists $straps $position]} { ::sizer::fail "layout: LO feed: no base strap at position $position" }
    }
    lassign [dict get $straps 1,1] x1 inner x2 outer
    set gap [dict get $lo_feed gap]
    set half_array [expr {[dict get $lo_feed array_height] / 2.0}]
    set width [expr {min([dict get $lo_feed array_width], ($x2 - $x1 - $gap) / 2.0)}]
    set offset [expr {($width + $gap) / 2.0}]
    set reach [expr {($x1 + $x2) / 2.0}]
    set lane_bottom [expr {$half_array + [dict get $lo_feed space]}]
    if {$width < 0.4 || $outer - $lane_bottom < 0.4 || $inner - $half_array < [dict get $lo_feed space]} {
        ::sizer::fail "layout: LO feed: the base straps leave no room for the lanes and arrays"
    }
    return [dict create width $width offset $offset reach $reach half_array $half_array \
        lane_bottom $lane_bottom lane_top $outer extent [expr {$reach + $offset + $width / 2.0}]]
}

# one base's branch: the lane from the pin, the metal3 drop to the array, the array, and the metal2 stub to the strap.
# Returns the shapes by layer and the path as metal elements {layer rect from to} and via elements {layer rect}
proc ::sizer::layout::lo_branch {frame position side strap lane} {
    lassign [split $position ,] column row
    set width [dict get $frame width]
    set half_array [dict get $frame half_array]
    set x [expr {$column * [dict get $frame reach] - $side * [dict get $frame offset]}]
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set lane_y [expr {([lindex $lane 1] + [lindex $lane 3]) / 2.0}]
    set pin_x [expr {-$side * [dict get $frame offset]}]

    # the drop and the stub overlap beyond the array where the branch turns back up, and stay without cuts there
    set drop [list $x1 [expr {min(-$half_array, [lindex $lane 1])}] $x2 [expr {max($half_array, [lindex $lane 3])}]]
    set array [inset [list $x1 -$half_array $x2 $half_array] 0.06]
    lassign $strap sx1 sy1 sx2 sy2
    set inner [expr {$row > 0 ? $sy1 : $sy2}]
    set stub [list $x1 [expr {min(-$half_array, $sy1)}] $x2 [expr {max($half_array, $sy2)}]]

    set shapes [dict create metal3 $drop metal2 $stub via2 $array]
    set elements [list \
        [list metal3 $lane [list $pin_x $lane_y] [list $x $lane_y]] \
        [list metal3 $drop [list $x $lane_y] [list $x 0.0]] \
        [list via2 $array] \
        [list metal2 $stub [list $x 0.0] [list $x $inner]]]
    return [list $shapes $elements]
}

# cuts Magic writes in a via rectangle: 0.19 um squares 0.005 um inside it, 0.22 um apart,
# or 0.29 um apart where the rectangle is over 1.42 um each way (the kit's rule for large arrays)
proc ::sizer::layout::cut_count {rect} {
    lassign $rect x1 y1 x2 y2
    set width [expr {round(($x2 - $x1) * 1000)}]
    set height [expr {round(($y2 - $y1) * 1000)}]
    set space [expr {$width > 1420 && $height > 1420 ? 290 : 220}]
    set count 1
    foreach side [list $width $height] {
        set count [expr {$count * max(0, ($side - 10 + $space) / (190 + $space))}]
    }
    return $count
}

# ohm of one path element: a metal element is its length between two points along one axis over the rectangle's
# extent across that axis, a via element its cuts in parallel
proc ::sizer::layout::element_resistance {element} {
    variable resistance
    lassign $element layer rect from to
    if {![dict exists $resistance $layer]} { ::sizer::fail "layout: LO path: no resistance for layer '$layer'" }
    if {![string is list $rect] || [llength $rect] != 4} { ::sizer::fail "layout: LO path: '$rect' is not a rectangle" }
    foreach value $rect {
        if {![string is double -strict $value]} { ::sizer::fail "layout: LO path: '$rect' is not a rectangle" }
    }
    lassign $rect x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} { ::sizer::fail "layout: LO path: rectangle '$rect' is empty" }

    if {[string match via* $layer]} {
        set cuts [cut_count $rect]
        if {$cuts == 0} { ::sizer::fail "layout: LO path: no $layer cut fits in '$rect'" }
        return [expr {[dict get $resistance $layer] / $cuts}]
    }
    if {[llength $from] != 2 || [llength $to] != 2} { ::sizer::fail "layout: LO path: a $layer element needs two points" }
    lassign $from fx fy
    lassign $to tx ty
    foreach {x y} [list $fx $fy $tx $ty] {
        if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6 || $y < $y1 - 1e-6 || $y > $y2 + 1e-6} {
            ::sizer::fail "layout: LO path: point $x $y lies outside its $layer rectangle '$rect'"
        }
    }
    if {abs($fx - $tx) > 1e-6 && abs($fy - $ty) > 1e-6} {
        ::sizer::fail "layout: LO path: a $layer element runs along neither axis"
    }
    if {abs($fx - $tx) > 1e-6} {
        return [expr {[dict get $resistance $layer] * abs($tx - $fx) / ($y2 - $y1)}]
    }
    return [expr {[dict get $resistance $layer] * abs($ty - $fy) / ($x2 - $x1)}]
}

proc ::sizer::layout::lo_resistances {paths} {
    set result {}
    foreach name {Q1 Q2 Q3 Q4} {
        if {![dict exists $paths $name] || ![llength [dict get $paths $name]]} {
            ::sizer::fail "layout: LO path: no path to the base of $name"
        }
        set total 0.0
        foreach element [dict get $paths $name] {
            set total [expr {$total + [element_resistance $element]}]
        }
        dict set result $name $total
    }
    return $result
}

# empty when the four paths agree within the tolerance, else the least and the greatest
proc ::sizer::layout::lo_balance_error {paths} {
    variable lo_tolerance
    set values [lo_resistances $paths]
    set least ""
    set greatest ""
    dict for {name value} $values {
        if {$least eq "" || $value < [dict get $values $least]} { set least $name }
        if {$greatest eq "" || $value > [dict get $values $greatest]} { set greatest $name }
    }
    set low [dict get $values $least]
    set high [dict get $values $greatest]
    if {$high - $low > $lo_tolerance * $low} {
        return [format "%s sees %.3f ohm and %s %.3f ohm, over %g of the least" $least $low $greatest $high $lo_tolerance]
    }
    return ""
}

# core_bias netlist as the cells writer gives it for the same sizes
proc ::sizer::layout::bias_netlist {sizes} {
    foreach name $::sizer::writers {
        if {$name eq "::sizer::layout::writer"} { continue }
        set outputs [$name $sizes]
        if {[dict exists $outputs cells/core_bias.spice]} {
            return [dict get $outputs cells/core_bias.spice]
        }
    }
    ::sizer::fail "layout: no writer gives cells/core_bias.spice"
}

proc ::sizer::layout::length_um {device key text} {
    if {[regexp {^([0-9.eE+-]+)u$} $text -> number] && [string is double -strict $number]} {
        return $number
    }
    if {[string is double -strict $text]} {
        return [expr {$text * 1e6}]
    }
    ::sizer::fail "layout: core_bias device $device: $key '$text' is not a length"
}

proc ::sizer::layout::whole {device key text} {
    if {![string is entier -strict $text] || $text < 1} {
        ::sizer::fail "layout: core_bias device $device: $key '$text' is not a whole number"
    }
    return $text
}

proc ::sizer::layout::parse_bias {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set inside 0
    set devices {}
    set ports {}
    foreach line $joined {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq "core_bias"} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} { continue }
        if {$head eq ".ends"} { break }
        set name [lindex $words 0]
        set model ""
        for {set index 1} {$index < [llength $words]} {incr index} {
            set word [lindex $words $index]
            if {[string first = $word] >= 0} { break }
            if {$word in {sg13_lv_nmos sg13_lv_pmos npn13G2 rppd cap_cmim}} {
                set model $word
                break
            }
        }
        if {$model eq ""} {
            ::sizer::fail "layout: core_bias line '$line' has no device the layout draws"
        }
        set nodes [lrange $words 1 [expr {$index - 1}]]
        set parameters {}
        foreach word [lrange $words [expr {$index + 1}] end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                ::sizer::fail "layout: core_bias device $name: cannot read '$word'"
            }
            dict set parameters [string tolower $key] $value
        }
        lappend devices [dict create name $name model $model nodes $nodes parameters $parameters]
    }
    if {!$inside} { ::sizer::fail "layout: the netlist has no subcircuit core_bias" }
    if {$ports ne {VBIAS VDD VSS}} {
        ::sizer::fail "layout: core_bias ports are '$ports', not VBIAS VDD VSS"
    }
    return $devices
}

proc ::sizer::layout::number_text {value} {
    return [string map {. p} [format %g $value]]
}

proc ::sizer::layout::parameter {device key} {
    set parameters [dict get $device parameters]
    if {![dict exists $parameters $key]} {
        ::sizer::fail "layout: core_bias device [dict get $device name] has no $key"
    }
    return [dict get $parameters $key]
}

# one placed unit per device and per copy of m, each with its local pins and decorations
proc ::sizer::layout::mos_unit {device} {
    set name [dict get $device name]
    set model [dict get $device model]
    lassign [dict get $device nodes] drain gate source bulk
    set w [length_um $name w [parameter $device w]]
    set l [length_um $name l [parameter $device l]]
    set ng [whole $name ng [parameter $device ng]]
    set finger [expr {$w / $ng}]
    if {$finger < 0.15} {
        ::sizer::fail "layout: $name has fingers of [format %g $finger] um, under the kit's 0.15 um"
    }
    if {$finger < 0.3 && abs($finger * 100 - round($finger * 100)) > 1e-6} {
        ::sizer::fail "layout: $name has fingers of [format %g $finger] um, which the kit's PCell draws without contacts (under 0.3 um and not on 10 nm)"
    }

    # the kit's PCell draws fingers under 0.3 um on a 0.3 um active strip with wider contact spacing
    set narrow [expr {$finger < 0.3}]
    set pitch [expr {$l + ($narrow ? 0.44 : 0.38)}]
    set gate_start [expr {$narrow ? 0.37 : 0.34}]
    set active_height [expr {$narrow ? 0.3 : $finger}]
    set strip_top [expr {$narrow ? 0.28 : $finger}]
    set gate_bottom [expr {$narrow ? 0.15 - $finger / 2.0 - 0.18 : -0.18}]
    set active_width [expr {0.3 + $ng * $pitch}]
    set well [expr {$model eq "sg13_lv_pmos" ? 0.31 : 0.0}]

    set decorations {}
    set pins {}

    # source and drain pads above the strips
    for {set strip 0} {$strip <= $ng} {incr strip} {
        set x [expr {0.15 + $strip * $pitch}]
        set net [expr {$strip % 2 ? $drain : $source}]
        lappend decorations metal1 [list [expr {$x - 0.15}] [expr {$strip_top - 0.1}] [expr {$x + 0.15}] [expr {$strip_top + 0.5}]]
        lappend decorations via1 [list [expr {$x - 0.1}] [expr {$strip_top + 0.2}] [expr {$x + 0.1}] [expr {$strip_top + 0.4}]]
        lappend pins [dict create net $net role out rect [list [expr {$x - 0.15}] [expr {$strip_top + 0.15}] [expr {$x + 0.15}] [expr {$strip_top + 0.45}]]]
    }

    # gate bar below the active area with one contact
    set last [expr {$gate_start + ($ng - 1) * $pitch + $l}]
    set middle [expr {$gate_start + ($ng / 2) * $pitch + $l / 2.0}]
    if {$ng % 2 == 0} { set middle [expr {$gate_start + ($ng / 2) * $pitch - ($pitch - $l) / 2.0}] }
    for {set finger_index 0} {$finger_index < $ng} {incr finger_index} {
        set x [expr {$gate_start + $finger_index * $pitch}]
        lappend decorations poly [list $x -0.62 [expr {$x + $l}] [expr {$gate_bottom + 0.02}]]
    }
    lappend decorations poly [list [expr {min($gate_start, $middle - 0.15)}] -0.62 [expr {max($last, $middle + 0.15)}] -0.32]
    lappend decorations metal1 [list [expr {$middle - 0.15}] -0.8 [expr {$middle + 0.15}] -0.24]
    lappend decorations pc [list [expr {$middle - 0.08}] -0.55 [expr {$middle + 0.08}] -0.39]
    lappend decorations via1 [list [expr {$middle - 0.1}] -0.76 [expr {$middle + 0.1}] -0.56]
    lappend pins [dict create net $gate role in rect [list [expr {$middle - 0.15}] -0.81 [expr {$middle + 0.15}] -0.51]]

    set landings {}
    for {set strip 0} {$strip <= $ng} {incr strip} {
        set x [expr {0.07 + $strip * $pitch}]
        lappend landings {8 0} [list $x [expr {$strip_top - 0.1}] [expr {$x + 0.16}] $strip_top]
    }
    for {set finger_index 0} {$finger_index < $ng} {incr finger_index} {
        set x [expr {$gate_start + $finger_index * $pitch}]
        lappend landings {5 0} [list $x $gate_bottom [expr {$x + $l}] [expr {$gate_bottom + 0.02}]]
    }

    set outline [list [expr {-$well - 0.05}] [expr {-0.85 - $well}] [expr {$active_width + $well + 0.05}] [expr {max($strip_top + 0.5, $active_height + $well)}]]
    set kind "[dict get {sg13_lv_nmos nmos sg13_lv_pmos pmos} $model]_w[number_text $w]_l[number_text $l]_ng$ng"
    return [dict create kind $kind pcell [dict get {sg13_lv_nmos nmos sg13_lv_pmos pmos} $model] \
        parameters [dict create w [format %gu $w] l [format %gu $l] ng $ng] \
        outline $outline decorations $decorations pins $pins bulk $bulk model $model landings $landings]
}

# an npn13G2 whose collector is on a net of its own is drawn with the collector open
proc ::sizer::layout::npn_unit {device open} {
    set name [dict get $device name]
    lassign [dict get $device nodes] collector base emitter substrate
    set nx [whole $name Nx [parameter $device nx]]
    set span [npn_span $nx]
    set decorations {}
    set pins {}

    if {$collector ni $open} {
        lappend decorations metal1 [list -0.925 1.02 -0.325 2.2]
        lappend decorations via1 [list -0.725 1.7 -0.525 1.9]
        lappend pins [dict create net $collector role out rect [list -0.775 1.65 -0.475 2.2]]
    }

    set x [expr {$span + 0.5}]
    lappend pins [dict create net $emitter role out rect [list [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] 0.77]]

    lappend decorations metal1 [list -0.15 -1.9 0.15 -1.02]
    lappend decorations via1 [list -0.1 -1.75 0.1 -1.55]
    lappend pins [dict create net $base role in rect [list -0.15 -1.8 0.15 -1.5]]

    set ring [list -3.15 -3.13 [expr {$span + 3.15}] -2.63]
    lappend decorations psd $ring metal1 $ring psc [inset $ring 0.07]
    set x [expr {$span + 2.0}]
    lappend decorations via1 [list [expr {$x - 0.1}] -2.98 [expr {$x + 0.1}] -2.78]
    lappend pins [dict create net $substrate role in rect [list [expr {$x - 0.15}] -3.03 [expr {$x + 0.15}] -2.73]]

    return [dict create kind [npn_kind $nx] pcell npn13G2 parameters [dict create Nx $nx] \
        outline [list -3.35 -3.33 [expr {$span + 3.35}] 3.78] decorations $decorations pins $pins model npn13G2 \
        landings [npn_landings $nx]]
}

# shapes the routing lands on, by GDS layer, which the PCell step checks in each drawn PCell
proc ::sizer::layout::npn_landings {nx} {
    set span [npn_span $nx]
    return [list \
        {8 0} [list -0.925 1.02 [expr {$span + 0.925}] 1.25] \
        {8 0} [npn_rect $nx base] \
        {10 0} [npn_rect $nx emitter] \
        {1 0} [list -3.15 -3.13 [expr {$span + 3.15}] -2.63] \
        {1 0} [list -3.15 3.08 [expr {$span + 3.15}] 3.58] \
        {1 0} [list -3.15 -3.13 -2.65 3.58]]
}

proc ::sizer::layout::rppd_unit {device} {
    set name [dict get $device name]
    lassign [dict get $device nodes] plus minus
    set w [length_um $name w [parameter $device w]]
    set l [length_um $name l [parameter $device l]]
    set parameters [dict get $device parameters]
    if {[dict exists $parameters b] && [dict get $parameters b] != 0} {
        ::sizer::fail "layout: $name has b=[dict get $parameters b]; the layout draws rppd straight"
    }
    set decorations {}
    set pins {}
    set x [expr {$w / 2.0}]
    foreach {net y1 y2} [list $plus -0.43 -0.13 $minus [expr {$l + 0.13}] [expr {$l + 0.43}]] {
        set y [expr {($y1 + $y2) / 2.0}]
        lappend decorations via1 [list [expr {$y - 0.1}] [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}]]
        lappend pins [dict create net $net role out rect [list [expr {$y - 0.15}] [expr {$x - 0.15}] [expr {$y + 0.15}] [expr {$x + 0.15}]]]
    }
    set landings [list {8 0} [list 0.02 -0.43 [expr {$w - 0.02}] -0.13] \
        {8 0} [list 0.02 [expr {$l + 0.13}] [expr {$w - 0.02}] [expr {$l + 0.43}]]]
    return [dict create kind rppd_w[number_text $w]_l[number_text $l] pcell rppd \
        parameters [dict create w [format %gu $w] l [format %gu $l]] \
        outline [list -0.61 -0.2 [expr {$l + 0.61}] [expr {$w + 0.2}]] decorations $decorations pins $pins \
        model rppd size [list $w $l] landings $landings]
}

proc ::sizer::layout::tap_unit {pcell net name} {
    set margin [dict get {ntap1 0.24 ptap1 0.03} $pcell]
    return [dict create kind ${pcell}_1u pcell $pcell parameters [dict create w 1u l 1u] name $name \
        outline [list -$margin -$margin [expr {1 + $margin}] [expr {1 + $margin}]] \
        decorations {via1 {0.4 0.55 0.6 0.75}} landings {{8 0} {0.08 0.08 0.92 0.92}} \
        pins [list [dict create net $net role out rect {0.35 0.5 0.65 0.8}]] model $pcell]
}

proc ::sizer::layout::unit_width {unit} {
    lassign [dict get $unit outline] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# taps at both ends of every run of devices, and between them, so no device is over 20 um from one (LU.a, LU.b)
proc ::sizer::layout::with_taps {units pcell net prefix} {
    set count 1
    set result [list [tap_unit $pcell $net ${prefix}_$count]]
    set run 0.0
    foreach unit $units {
        set width [unit_width $unit]
        if {$run > 0 && $run + $width > 12.0} {
            incr count
            lappend result [tap_unit $pcell $net ${prefix}_$count]
            set run 0.0
        }
        lappend result $unit
        set run [expr {$run + $width + 0.8}]
    }
    incr count
    lappend result [tap_unit $pcell $net ${prefix}_$count]
    if {$pcell eq "ntap1"} {
        set result [lmap unit $result {dict replace $unit well $net}]
    }
    return $result
}

# nets that only one terminal of core_bias reaches, which are left open
proc ::sizer::layout::open_nets {devices} {
    set count {}
    foreach device $devices {
        foreach net [dict get $device nodes] {
            dict incr count $net
        }
    }
    set open {}
    dict for {net terminals} $count {
        if {$terminals == 1 && $net ni {VBIAS VDD VSS}} {
            lappend open $net
        }
    }
    return $open
}

# an npn13G2 whose wired terminals are all on one net
proc ::sizer::layout::dummy {device open} {
    set wired {}
    foreach net [dict get $device nodes] {
        if {$net ni $open} { lappend wired $net }
    }
    return [expr {[llength [lsort -unique $wired]] == 1}]
}

# a cmim PCell with its metal5 plate, which reaches 0.6 um past the MIM, and its TopMetal1 plate 0.55 um inside it
proc ::sizer::layout::cmim_unit {w l} {
    return [dict create kind cmim_w[number_text $w]_l[number_text $l] pcell cmim \
        parameters [dict create w [format %gu $w] l [format %gu $l]] size [list $w $l] \
        landings [list {67 0} [list -0.6 -0.6 [expr {$w + 0.6}] [expr {$l + 0.6}]] \
            {126 0} [list 0.55 0.55 [expr {$w - 0.55}] [expr {$l - 0.55}]]]]
}

proc ::sizer::layout::bias_units {devices} {
    set open [open_nets $devices]
    foreach net $open {
        foreach device $devices {
            if {$net in [dict get $device nodes] && ([dict get $device model] ne "npn13G2" || $net ne [lindex [dict get $device nodes] 0])} {
                ::sizer::fail "layout: net $net reaches only [dict get $device name], and only an npn13G2's collector may be left open"
            }
        }
    }
    set rows [dict create 1 {} 2 {}]
    set resistors {}
    set capacitors {}
    set dummies {}
    set replicas {}
    set wells {}
    foreach device $devices {
        set name [dict get $device name]
        switch -- [dict get $device model] {
            sg13_lv_nmos - sg13_lv_pmos {
                set unit [mos_unit $device]
                set copies [whole $name m [expr {[dict exists $device parameters m] ? [parameter $device m] : 1}]]
                for {set copy 1} {$copy <= $copies} {incr copy} {
                    dict set unit name [expr {$copies == 1 ? $name : "${name}_$copy"}]
                    if {[dict get $device model] eq "sg13_lv_nmos"} {
                        if {[dict get $unit bulk] ne "VSS"} {
                            ::sizer::fail "layout: $name has its bulk on [dict get $unit bulk]; an nmos body is the substrate, VSS"
                        }
                        dict lappend rows 1 $unit
                    } else {
                        dict set unit well [dict get $unit bulk]
                        dict lappend wells [dict get $unit bulk] $unit
                    }
                }
            }
            npn13G2 {
                set unit [npn_unit $device $open]
                dict set unit name $name
                if {[dummy $device $open]} {
                    lappend dummies $unit
                } else {
                    lappend replicas $unit
                }
            }
            rppd {
                set unit [rppd_unit $device]
                dict set unit name $name
                if {[dict exists $device parameters m] && [parameter $device m] != 1} {
                    ::sizer::fail "layout: $name has m=[parameter $device m]; the layout draws one rppd per instance"
                }
                lappend resistors $unit
            }
            cap_cmim {
                lassign [dict get $device nodes] top bottom
                set w [length_um $name w [parameter $device w]]
                set l [length_um $name l [parameter $device l]]
                if {[dict exists $device parameters m] && [parameter $device m] != 1} {
                    ::sizer::fail "layout: $name has m=[parameter $device m]; the layout draws one cmim per instance"
                }
                lappend capacitors [dict merge [cmim_unit $w $l] [dict create name $name top $top bottom $bottom]]
            }
        }
    }

    # the replica sits between its dummies
    set half [expr {[llength $dummies] / 2}]
    set bipolar [concat [lrange $dummies 0 [expr {$half - 1}]] $replicas [lrange $dummies $half end]]
    dict set rows 1 [concat $bipolar [with_taps [dict get $rows 1] ptap1 VSS ptap]]

    set group {}
    dict for {net units} $wells {
        lappend group {*}[with_taps $units ntap1 $net ntap_$net]
    }
    dict set rows 2 $group

    # resistors go in rows of their own above the device rows, so the capacitors over the device rows clear every body
    set widest 0.0
    foreach row {1 2} {
        set widest [expr {max($widest, [lindex [row_offsets [dict get $rows $row]] 1])}]
    }
    set row 3
    foreach units [resistor_rows $resistors $widest] {
        dict set rows $row $units
        incr row
    }
    return [list $rows $capacitors]
}

# x of each unit from the row's start and the row's length: units 0.8 um apart,
# 1.6 um more where a well starts or ends and 3.0 um more between the wells of two nets
proc ::sizer::layout::row_offsets {units} {
    set x 0.0
    set previous ""
    set offsets {}
    foreach unit $units {
        set well [expr {[dict exists $unit well] ? [dict get $unit well] : ""}]
        if {[llength $offsets] && $previous ne $well} {
            set x [expr {$x + ($previous ne "" && $well ne "" ? 3.0 : 1.6)}]
        }
        lappend offsets $x
        set x [expr {$x + [unit_width $unit] + 0.8}]
        set previous $well
    }
    return [list $offsets $x]
}

# longest first, each into the first row it fits
proc ::sizer::layout::first_fit {ordered limit} {
    set rows {}
    set lengths {}
    foreach pair $ordered {
        lassign $pair width unit
        set index 0
        while {$index < [llength $rows] && [lindex $lengths $index] + $width + 0.8 > $limit + 1e-9} {
            incr index
        }
        if {$index == [llength $rows]} {
            lappend rows [list $unit]
            lappend lengths [expr {$width + 0.8}]
        } else {
            lset rows $index [concat [lindex $rows $index] [list $unit]]
            lset lengths $index [expr {[lindex $lengths $index] + $width + 0.8}]
        }
    }
    return $rows
}

# a resistor row may run up to a tenth past the widest device row where that saves a row,
# since a row of resistors costs more area than the extra length
proc ::sizer::layout::resistor_rows {resistors widest} {
    if {![llength $resistors]} { return {} }
    set ordered {}
    foreach unit $resistors {
        lappend ordered [list [unit_width $unit] $unit]
    }
    set ordered [lsort -decreasing -real -index 0 $ordered]
    set least [expr {max($widest, [lindex $ordered 0 0] + 0.8)}]
    set best {}
    for {set step 0} {$step <= 20} {incr step} {
        set rows [first_fit $ordered [expr {$least * (1.0 + 0.005 * $step)}]]
        if {![llength $best] || [llength $rows] < [llength $best]} { set best $rows }
    }
    return $best
}

# rows pair into bands; in a band the odd row faces up and the even row down, with a channel of tracks on each side.
# Band b holds channels 4b to 4b + 3 from the bottom, and a pin goes to the channel its role faces
proc ::sizer::layout::pin_channel {row role} {
    set band [expr {($row - 1) / 2}]
    set side [expr {$row % 2 ? 1 : 2}]
    return [expr {4 * $band + [dict get {1,in 0 1,out 1 2,out 2 2,in 3} $side,$role]}]
}

proc ::sizer::layout::place_columns {rows start} {
    set placed {}
    set right $start
    foreach row [lsort -integer [dict keys $rows]] {
        lassign [row_offsets [dict get $rows $row]] offsets length
        foreach unit [dict get $rows $row] offset $offsets {
            lassign [dict get $unit outline] x1 y1 x2 y2
            dict set unit row $row
            dict set unit ux [expr {$start + $offset - $x1}]
            lappend placed $unit
        }
        set right [expr {max($right, $start + $length)}]
    }
    return [list $placed $right]
}

# pins by channel, each as net and x span
proc ::sizer::layout::channel_pins {placed} {
    set channels {}
    foreach unit $placed {
        foreach pin [dict get $unit pins] {
            set channel [pin_channel [dict get $unit row] [dict get $pin role]]
            lassign [dict get $pin rect] x1 y1 x2 y2
            dict lappend channels $channel [list [dict get $pin net] [expr {[dict get $unit ux] + $x1}] [expr {[dict get $unit ux] + $x2}]]
        }
    }
    return $channels
}

# capacitors over the device rows on metal5 and TopMetal1, right-aligned to the jumpers;
# each plate reaches its net on the first of channels 2 1 3 0 that holds it, else on a track of channel 2 with a jumper
proc ::sizer::layout::capacitor_channels {capacitors seen} {
    set links {}
    foreach capacitor $capacitors {
        foreach plate {top bottom} {
            set net [dict get $capacitor $plate]
            if {![dict exists $seen $net]} {
                ::sizer::fail "layout: [dict get $capacitor name] reaches net $net, which no other device of core_bias has"
            }
            set channel 2
            foreach candidate {2 1 3 0} {
                if {$candidate in [dict get $seen $net]} { set channel $candidate ; break }
            }
            dict set links [dict get $capacitor name],$plate [list $net $channel]
        }
    }
    return $links
}

proc ::sizer::layout::place_capacitors {capacitors channels jumper_x start} {
    set total 0.0
    foreach capacitor $capacitors {
        set total [expr {$total + [lindex [dict get $capacitor size] 0] + 5.2}]
    }
    set capacitor_x [expr {max($start + 3.6, $jumper_x + 4.6 - $total)}]
    set reach {}
    set links {}
    set placed {}
    foreach capacitor $capacitors {
        lassign [dict get $capacitor size] w l
        foreach {plate x} [list top [expr {$capacitor_x - 2.6}] bottom [expr {$capacitor_x - 1.1}]] {
            lassign [dict get $channels [dict get $capacitor name],$plate] net channel
            dict lappend reach $channel,$net $x
            lappend links [list [dict get $capacitor name] $plate $net $channel $x]
        }
        dict set capacitor x $capacitor_x
        lappend placed $capacitor
        set capacitor_x [expr {$capacitor_x + $w + 0.6 + 4.6}]
    }
    return [list $placed $links $reach]
}

# one track per net and channel, packed from the row outward by left edge
proc ::sizer::layout::pack_tracks {channels jumpers reach left} {
    set spans {}
    dict for {channel pins} $channels {
        foreach pin $pins {
            lassign $pin net x1 x2
            if {[dict exists $spans $channel $net]} {
                lassign [dict get $spans $channel $net] a b
                dict set spans $channel $net [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
            } else {
                dict set spans $channel $net [list $x1 $x2]
            }
        }
    }
    dict for {key xs} $reach {
        lassign [split $key ,] channel net
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $spans $channel $net]} {
            lassign [dict get $spans $channel $net] low high
            set a [expr {min($a, $low)}]
            set b [expr {max($b, $high)}]
        }
        dict set spans $channel $net [list $a $b]
    }

    set tracks {}
    set counts {}
    dict for {channel nets} $spans {
        dict for {net span} $nets {
            lassign $span a b
            if {$net eq "VSS"} { set a $left }
            if {[dict exists $jumpers $net]} { set b [expr {max($b, [dict get $jumpers $net] + 0.15)}] }
            dict set nets $net [list [expr {$a - 0.2}] [expr {$b + 0.2}]]
        }
        set ends {}
        foreach net [lsort -command [list apply {{nets a b} {
                expr {[lindex [dict get $nets $a] 0] < [lindex [dict get $nets $b] 0] ? -1 : 1}}} $nets] [dict keys $nets]] {
            lassign [dict get $nets $net] a b
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] > $a - 0.4} { incr slot }
            if {$slot == [llength $ends]} { lappend ends $b } else { lset ends $slot $b }
            dict set tracks $channel,$net [list $slot $a $b]
        }
        dict set counts $channel [llength $ends]
    }
    return [list $tracks $counts]
}

# y placement from the bottom, band by band: a channel, the odd row, two channels, the even row, a channel.
# The first band is made at least rise tall, so the capacitors over it stay clear of the resistor rows above
proc ::sizer::layout::stack_rows {rows placed counts middle rise} {
    variable track_pitch
    set heights {}
    foreach row [dict keys $rows] { dict set heights $row 0.0 }
    foreach unit $placed {
        lassign [dict get $unit outline] x1 y1 x2 y2
        set row [dict get $unit row]
        dict set heights $row [expr {max([dict get $heights $row], $y2 - $y1)}]
    }

    # steps of each band as kind and index, with their heights
    set last [tcl::mathfunc::max {*}[dict keys $rows]]
    set bands {}
    for {set band 0} {2 * $band + 1 <= $last} {incr band} {
        set channel [expr {4 * $band}]
        set row [expr {2 * $band + 1}]
        set steps [list channel $channel row $row channel [expr {$channel + 1}]]
        if {$row + 1 <= $last} {
            lappend steps channel [expr {$channel + 2}] row [expr {$row + 1}] channel [expr {$channel + 3}]
        }
        set sizes {}
        foreach {kind index} $steps {
            if {$kind eq "row"} {
                lappend sizes [expr {[dict get $heights $index] + 1.2}]
            } else {
                set count [expr {[dict exists $counts $index] ? [dict get $counts $index] : 0}]
                lappend sizes [expr {max(1, $count) * $track_pitch + 0.4}]
            }
        }
        lappend bands $steps $sizes
    }
    lassign $bands steps sizes
    set height [tcl::mathop::+ {*}$sizes]
    if {$height < $rise} {
        lset bands 1 end [expr {[lindex $sizes end] + $rise - $height}]
    }
    set total 0.0
    foreach {steps sizes} $bands {
        set total [expr {$total + [tcl::mathop::+ {*}$sizes]}]
    }

    set bottom [snap [expr {$middle - $total / 2.0}]]
    set y $bottom
    set edges {}
    set bases {}
    foreach {steps sizes} $bands {
        foreach {kind index} $steps size $sizes {
            if {$kind eq "row"} {
                dict set bases $index [expr {$y + 0.6}]
            } else {
                dict set edges $index [expr {$index % 2 ? $y : $y + $size}]
            }
            set y [expr {$y + $size}]
        }
    }
    return [dict create bottom $bottom top $y edges $edges bases $bases]
}

# slot 0 next to its row
proc ::sizer::layout::track_rects {tracks edges} {
    variable track_width
    variable track_pitch
    set rects {}
    dict for {key track} $tracks {
        lassign [split $key ,] channel net
        lassign $track slot a b
        set edge [dict get $edges $channel]
        set offset [expr {0.2 + $slot * $track_pitch}]
        if {$channel % 2} {
            set y1 [expr {$edge + $offset}]
            set y2 [expr {$y1 + $track_width}]
        } else {
            set y2 [expr {$edge - $offset}]
            set y1 [expr {$y2 - $track_width}]
        }
        dict set rects $key [list $a $y1 $b $y2]
    }
    return $rects
}

proc ::sizer::layout::draw_units {placed bases} {
    emit ""
    emit "# core_bias"
    set wells {}
    set framed {}
    foreach unit $placed {
        set row [dict get $unit row]
        set odd [expr {$row % 2}]
        set base [dict get $bases $row]
        lassign [dict get $unit outline] x1 y1 x2 y2
        if {$odd} {
            set frame [dict create origin [list [dict get $unit ux] [expr {$base - $y1}]] orientation R0]
        } else {
            set frame [dict create origin [list [dict get $unit ux] [expr {$base + $y2}]] orientation v]
        }
        lassign [dict get $frame origin] fx fy
        if {[dict get $unit model] eq "rppd"} {
            lassign [dict get $unit size] w l
            lassign [place_rect $frame [list 0 0 $l $w]] bx1 by1 bx2 by2
            emit "# [dict get $unit name] body [format {%.3f %.3f %.3f %.3f} $bx1 $by1 $bx2 $by2] um, clear of metal"
            place [dict get $unit kind] [dict get $unit name] [list $fx [expr {$odd ? $fy + $w : $fy}]] 90
        } else {
            place [dict get $unit kind] [dict get $unit name] [list $fx $fy] [dict get $frame orientation]
        }
        foreach {layer rect} [dict get $unit decorations] {
            paint $layer [place_rect $frame $rect]
        }
        if {[dict exists $unit well]} {
            dict lappend wells $row,[dict get $unit well] [place_rect $frame [dict get $unit outline]]
        }
        dict set unit frame $frame
        lappend framed $unit
    }
    dict for {key rects} $wells {
        paint nwell [union {*}$rects]
    }
    return $framed
}

proc ::sizer::layout::draw_routes {placed track_rects jumpers seen} {
    emit ""
    emit "# core_bias stubs and tracks"
    dict for {key rect} $track_rects {
        paint metal3 $rect
    }
    foreach unit $placed {
        foreach pin [dict get $unit pins] {
            set channel [pin_channel [dict get $unit row] [dict get $pin role]]
            lassign [place_rect [dict get $unit frame] [dict get $pin rect]] px1 py1 px2 py2
            lassign [dict get $track_rects $channel,[dict get $pin net]] tx1 ty1 tx2 ty2
            paint metal2 [list $px1 [expr {min($py1, $ty1)}] $px2 [expr {max($py2, $ty2)}]]
            set cx [expr {($px1 + $px2) / 2.0}]
            set cy [expr {($ty1 + $ty2) / 2.0}]
            paint via2 [list [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]]
        }
    }

    emit ""
    emit "# jumpers"
    dict for {net x} $jumpers {
        set ys {}
        foreach channel [dict get $seen $net] {
            lassign [dict get $track_rects $channel,$net] tx1 ty1 tx2 ty2
            lappend ys $ty1 $ty2
            set cy [expr {($ty1 + $ty2) / 2.0}]
            paint via2 [list [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] [expr {$cy + 0.1}]]
        }
        paint metal2 [list [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]]
    }
}

proc ::sizer::layout::draw_tap_bar {track_rects left bottom top} {
    emit ""
    emit "# substrate tap bar, VSS"
    set bar [list $left [expr {$bottom + 0.2}] [expr {$left + 0.6}] [expr {$top - 0.2}]]
    paint psd $bar
    paint metal1 $bar
    paint psc [inset $bar 0.07]
    dict for {key rect} $track_rects {
        lassign [split $key ,] channel net
        if {$net ne "VSS"} { continue }
        lassign $rect tx1 ty1 tx2 ty2
        set cy [expr {($ty1 + $ty2) / 2.0}]
        set pad [list $left $ty1 [expr {$left + 0.6}] $ty2]
        paint metal2 $pad
        paint via1 [list [expr {$left + 0.2}] [expr {$cy - 0.1}] [expr {$left + 0.4}] [expr {$cy + 0.1}]]
        paint via2 [list [expr {$left + 0.2}] [expr {$cy - 0.1}] [expr {$left + 0.4}] [expr {$cy + 0.1}]]
    }
    return $bar
}

# each plate reaches its track through metal4; returns the capacitors' outline
proc ::sizer::layout::draw_capacitors {capacitors links track_rects bottom} {
    emit ""
    emit "# capacitors"
    set outline {}
    foreach capacitor $capacitors {
        lassign [dict get $capacitor size] w l
        set x [dict get $capacitor x]
        set y [expr {$bottom + 1.2}]
        place [dict get $capacitor kind] [dict get $capacitor name] [list $x $y] R0
        foreach link $links {
            lassign $link name plate net channel lx
            if {$name ne [dict get $capacitor name]} { continue }
            lassign [dict get $track_rects $channel,$net] tx1 ty1 tx2 ty2
            set ty [expr {($ty1 + $ty2) / 2.0}]
            set vy [expr {min(max($ty, $y + 1.5), $y + $l - 1.5)}]
            if {$plate eq "bottom"} {
                paint metal5 [list [expr {$x - 1.6}] [expr {$vy - 0.4}] [expr {$x - 0.5}] [expr {$vy + 0.4}]]
            } else {
                paint metal6 [list [expr {$lx - 0.9}] [expr {$vy - 0.9}] [expr {$x + 2.5}] [expr {$vy + 0.9}]]
                paint metal5 [list [expr {$lx - 0.5}] [expr {$vy - 0.5}] [expr {$lx + 0.5}] [expr {$vy + 0.5}]]
                paint via5 [list [expr {$lx - 0.31}] [expr {$vy - 0.31}] [expr {$lx + 0.31}] [expr {$vy + 0.31}]]
            }
            paint metal4 [list [expr {$lx - 0.3}] [expr {min($vy, $ty) - 0.3}] [expr {$lx + 0.3}] [expr {max($vy, $ty) + 0.3}]]
            paint via4 [list [expr {$lx - 0.1}] [expr {$vy - 0.1}] [expr {$lx + 0.1}] [expr {$vy + 0.1}]]
            paint via3 [list [expr {$lx - 0.1}] [expr {$ty - 0.1}] [expr {$lx + 0.1}] [expr {$ty + 0.1}]]
        }
        lappend outline [list [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]]
    }
    return $outline
}

# rows of units in bands with a channel of metal3 tracks on each side of a row, jumpers at the right,
# capacitors over the device rows of the first band
proc ::sizer::layout::draw_bias {rows capacitors left middle} {
    variable track_pitch
    set start [expr {$left + 2.0}]
    lassign [place_columns $rows $start] placed right
    set channels [channel_pins $placed]

    # nets in more than one channel meet on a jumper; VSS meets on the tap bar at the left
    set seen {}
    foreach channel [lsort -integer [dict keys $channels]] {
        foreach pin [dict get $channels $channel] {
            set net [lindex $pin 0]
            if {![dict exists $seen $net] || $channel ni [dict get $seen $net]} {
                dict lappend seen $net $channel
            }
        }
    }
    set plates [capacitor_channels $capacitors $seen]
    foreach {key plate} $plates {
        lassign $plate net channel
        if {$channel ni [dict get $seen $net]} { dict lappend seen $net $channel }
    }
    set jumpers {}
    set jumper_x [expr {$right + 1.0}]
    foreach net [lsort [dict keys $seen]] {
        if {$net ne "VSS" && [llength [dict get $seen $net]] > 1} {
            dict set jumpers $net $jumper_x
            set jumper_x [expr {$jumper_x + $track_pitch}]
        }
    }

    lassign [place_capacitors $capacitors $plates $jumper_x $start] capacitors links reach
    lassign [pack_tracks $channels $jumpers $reach $left] tracks counts

    set rise 0.0
    foreach capacitor $capacitors {
        set rise [expr {max($rise, [lindex [dict get $capacitor size] 1] + 1.8)}]
    }
    set levels [stack_rows $rows $placed $counts $middle $rise]
    set bottom [dict get $levels bottom]
    set top [dict get $levels top]
    set track_rects [track_rects $tracks [dict get $levels edges]]

    set placed [draw_units $placed [dict get $levels bases]]
    draw_routes $placed $track_rects $jumpers $seen
    set bar [draw_tap_bar $track_rects $left $bottom $top]
    set outline [list $left $bottom [expr {max($right, $jumper_x + 0.6)}] $top]
    foreach rect [draw_capacitors $capacitors $links $track_rects $bottom] {
        set outline [union $outline $rect]
    }
    return [dict create outline $outline tracks $track_rects placed $placed bar $bar]
}

proc ::sizer::layout::pcell_script {kinds} {
    set text "# [::sizer::made_by]\n"
    append text {import os
import sys

import pya


# KLayout ends with status 0 on SystemExit, so a failure writes its message and leaves through sys.exit
def fail(message):
    sys.stderr.write("pcells: " + message + "\n")
    sys.exit(1)

folder = os.path.join("build", "pcells")
os.makedirs(folder, exist_ok=True)

kinds = [
}
    foreach {kind pcell parameters landings} $kinds {
        set pairs {}
        dict for {key value} $parameters {
            if {$key eq "Nx"} {
                lappend pairs "\"$key\": $value"
            } else {
                lappend pairs "\"$key\": \"$value\""
            }
        }
        set shapes {}
        foreach {layer rect} $landings {
            lassign $rect x1 y1 x2 y2
            lappend shapes [format "((%d, %d), (%.3f, %.3f, %.3f, %.3f))" {*}$layer $x1 $y1 $x2 $y2]
        }
        append text "    (\"$kind\", \"$pcell\", \{[join $pairs {, }]\},\n"
        append text "        \[[join $shapes ",\n         "]\]),\n"
    }
    append text {]

# one flat cell per file, named for its kind, so that Magic reads each as one read-only cell;
# each shape the layout script lands on must lie inside the PCell's own shapes of that layer
for kind, pcell, parameters, landings in kinds:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(kind)
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        fail("SG13_dev has no PCell " + pcell)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        fail(kind + " came out empty")
    for (layer, datatype), (x1, y1, x2, y2) in landings:
        index = layout.find_layer(layer, datatype)
        drawn = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
        wanted = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        if not (wanted - drawn).is_empty():
            fail("%s has no %d/%d shape over %.3f %.3f %.3f %.3f, where the layout script connects"
                 % (kind, layer, datatype, x1, y1, x2, y2))
    layout.write(os.path.join(folder, kind + ".gds"))
    print("wrote", os.path.join(folder, kind + ".gds"))
}
    return $text
}

proc ::sizer::layout::magic_script {kinds body outline} {
    set names {}
    foreach {kind pcell parameters landings} $kinds {
        lappend names $kind
    }
    lassign $outline x1 y1 x2 y2
    set steps [list \
        "foreach kind [list $names] \{" \
        "    if \{!\[file exists build/pcells/\$kind.gds\]\} \{ error \"build/pcells/\$kind.gds is missing\" \}" \
        "    gds read build/pcells/\$kind.gds" \
        "    if \{\[cellname list exists \$kind\] eq 0\} \{ error \"build/pcells/\$kind.gds holds no cell \$kind\" \}" \
        "\}" \
        "load ring_mixer -silent" \
        {*}$body \
        "" \
        "# outline and views" \
        "box values [um $x1] [um $y1] [um $x2] [um $y2]" \
        "property FIXED_BBOX \[box values\]" \
        "file mkdir build/gds build/lef build/mag" \
        "gds write build/gds/ring_mixer.gds" \
        "lef write build/lef/ring_mixer.lef" \
        "cd build/mag" \
        "writeall force" \
        "cd ../.."]

    set text "# [::sizer::made_by]\n"
    append text "drc off\n"
    append text "gds readonly true\n"
    append text "gds flatten false\n\n"
    append text "# Magic goes on after a failed command and ends with status 0, so every step runs inside one catch\n"
    append text "proc draw {} {\n"
    foreach line $steps {
        append text [expr {$line eq "" ? "\n" : "    $line\n"}]
    }
    append text "}\n\n"
    append text "if {\[catch draw message\]} {\n"
    append text "    puts stderr \"layout: \$message\"\n"
    append text "    exit 1\n"
    append text "}\n"
    append text "quit -noprompt\n"
    return $text
}

proc ::sizer::layout::writer {sizes} {
    variable lines
    set nx [::sizer::value $sizes ring_nx]
    set parallel [::sizer::value $sizes ring_parallel]
    set side [::sizer::value $sizes ring_if_side]
    quad_placement $nx $parallel $side
    set devices [parse_bias [bias_netlist $sizes]]
    lassign [bias_units $devices] rows capacitors

    set if_cap [::sizer::value $sizes ring_if_cap_um]
    set base_cap [::sizer::value $sizes ring_base_cap_um]
    set shunts {}
    foreach shunt_side [list $if_cap $base_cap] {
        if {$shunt_side > 0} { lappend shunts [cmim_unit $shunt_side $shunt_side] }
    }

    set lines {}
    set kinds [list [npn_kind $nx] npn13G2 [dict create Nx $nx] [npn_landings $nx]]
    foreach unit [concat {*}[dict values $rows] $capacitors $shunts] {
        if {[dict get $unit kind] ni $kinds} {
            lappend kinds [dict get $unit kind] [dict get $unit pcell] [dict get $unit parameters] [dict get $unit landings]
        }
    }

    set ring [draw_ring $nx $parallel $side]
    set shunt_outline [draw_shunts $ring $if_cap $base_cap]
    set ring_right [lindex [dict get $ring outline] 2]
    set bias [draw_bias $rows $capacitors [expr {$ring_right + 1.5}] 0.0]
    set outline [union $shunt_outline [dict get $bias outline]]

    emit ""
    emit "# VSS from the ring's taps to the bias tap bar"
    set tap_side [lindex [dict get $ring side,1] 0]
    lassign [dict get $bias bar] bar_x1 bar_y1 bar_x2 bar_y2
    paint metal1 [list [lindex $tap_side 0] -0.4 $bar_x2 0.4]

    # a mirror of the bridge and of the bar beside the left strap gives its net the coupling to VSS of the right one
    lassign [dict get $ring outline] ring_x1 ring_y1 ring_x2 ring_y2
    set mirror [list [expr {-$bar_x2}] [expr {$ring_y1 + 0.2}] [expr {-$bar_x1}] [expr {$ring_y2 - 0.2}]]
    paint psd $mirror
    paint metal1 $mirror
    paint psc [inset $mirror 0.07]
    paint metal1 [list [expr {-$bar_x2}] -0.4 [expr {-[lindex $tap_side 0]}] 0.4]
    set outline [union $outline [list [expr {-$bar_x2}] $ring_y1 $ring_x2 $ring_y2]]

    emit ""
    emit "# pins"
    set row_nets [dict get {collector {IFP IFM} emitter {RFP RFM}} $side]
    set column_nets [dict get {collector {RFP RFM} emitter {IFP IFM}} $side]
    foreach {net row} [list [lindex $row_nets 0] 1 [lindex $row_nets 1] -1] {
        set rect [union {*}[dict get $ring ifstrap,$row]]
        lassign $rect x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        label $net metal3 [list -0.5 [expr {$y - 0.3}] 0.5 [expr {$y + 0.3}]]
    }
    foreach {net column} [list [lindex $column_nets 0] -1 [lindex $column_nets 1] 1] {
        lassign [dict get $ring strap,$column] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        label $net metal3 [list [expr {$x - 0.5}] -0.5 [expr {$x + 0.5}] 0.5]
    }
    foreach net {LOP LOM} {
        label $net metal3 [dict get $ring pin,$net]
    }
    foreach net {VBIAS VDD} {
        set found ""
        foreach channel {2 1 3 0} {
            if {[dict exists $bias tracks $channel,$net]} { set found [dict get $bias tracks $channel,$net] ; break }
        }
        if {$found eq ""} { ::sizer::fail "layout: core_bias has no device on $net" }
        lassign $found x1 y1 x2 y2
        label $net metal3 [list [expr {$x1 + 0.3}] $y1 [expr {$x1 + 0.9}] $y2]
    }
    set tap [union {*}[dict get $ring tap,1]]
    lassign $tap x1 y1 x2 y2
    label VSS metal1 [list -0.5 $y1 0.5 $y2]

    set body $lines
    return [list \
        layout/pcells.py [pcell_script $kinds] \
        layout/ring_mixer.tcl [magic_script $kinds $body $outline]]
}

::sizer::writer ::sizer::layout::writer
