namespace eval ::sizer::layout {
    # shunt capacitors of the ring in um. The IF shunt's right edge keeps its metal5 rim left of the quad's
    # outline, over the mirror of the VSS bar, and the TopVia1 pads stand 1.5 um off the metal5 plates.
    variable shunts {
        base_gap 0.9
        riser_gap 2.6
        riser_half 0.5
        if_right -26.6
        pad_gap 1.5
    }
}

# the base shunt of one ring position: the MIM goes across the quadrant's centre from the position's LO drop,
# beyond the quad's row of that position, so the four shunts follow the LO feed's own symmetry
proc ::sizer::layout::base_shunt_frame {ring name side} {
    variable shunts
    set device ""
    foreach candidate [dict get $ring placement] {
        if {[dict get $candidate name] eq $name} { set device $candidate ; break }
    }
    if {$device eq ""} { ::sizer::fail "layout: base shunt: no device $name in the quad" }
    set paths [dict get $ring lo_paths]
    if {![dict exists $paths $name]} { ::sizer::fail "layout: base shunt: no LO path to $name" }

    lassign [lindex [dict get $paths $name] 1] layer drop from
    lassign [lindex [dict get $paths $name] 2] layer array
    set riser_x [lindex $from 0]
    set row [dict get $device row]
    set centre_x [lindex [dict get [position_centres [dict get $ring placement]] $name] 0]
    set toward [expr {$centre_x > $riser_x ? 1 : -1}]

    lassign [dict get $ring outline] ox1 oy1 ox2 oy2
    set near [expr {$oy2 + [dict get $shunts base_gap]}]
    set gap [dict get $shunts riser_gap]
    set x1 [expr {$toward > 0 ? $riser_x + $gap : $riser_x - $gap - $side}]
    set y1 [expr {$row > 0 ? $near : -$near - $side}]
    return [dict create riser_x $riser_x row $row column [dict get $device column] toward $toward array $array \
        tap [list [expr {$riser_x - 0.35}] -0.35 [expr {$riser_x + 0.35}] 0.35] \
        mim [list $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]]]
}

# metal4 from the LO drop over the via2 array to the side of the MIM, then TopVia1 up to a TopMetal1 strip into
# the top plate; the bottom plate reaches the row's substrate tap through a stack from metal1 to metal5.
# The riser leaves the drop through one via3 array, so it adds no metal in series with any base.
proc ::sizer::layout::draw_base_shunt {ring name side frame} {
    variable shunts
    dict with frame {}
    lassign $mim mx1 my1 mx2 my2
    set half [dict get $shunts riser_half]
    set pad_y [expr {($my1 + $my2) / 2.0}]
    set centre_x [expr {($mx1 + $mx2) / 2.0}]

    place [cmim_kind $side] XCB[string range $name 1 end] [list $mx1 $my1] R0
    paint via3 $tap
    paint metal4 [list [expr {$riser_x - $half}] [expr {min(-$half, $pad_y - $half)}] \
        [expr {$riser_x + $half}] [expr {max($half, $pad_y + $half)}]]
    paint metal5 [list [expr {$riser_x - $half}] [expr {$pad_y - $half}] [expr {$riser_x + $half}] [expr {$pad_y + $half}]]
    paint via4 [list [expr {$riser_x - 0.35}] [expr {$pad_y - 0.35}] [expr {$riser_x + 0.35}] [expr {$pad_y + 0.35}]]
    paint via5 [list [expr {$riser_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$riser_x + 0.31}] [expr {$pad_y + 0.31}]]
    if {$toward > 0} {
        paint metal6 [list [expr {$riser_x - 0.9}] [expr {$pad_y - 0.9}] [expr {$mx1 + 2.5}] [expr {$pad_y + 0.9}]]
    } else {
        paint metal6 [list [expr {$mx2 - 2.5}] [expr {$pad_y - 0.9}] [expr {$riser_x + 0.9}] [expr {$pad_y + 0.9}]]
    }

    set tap [union {*}[dict get $ring tap,$row]]
    lassign $tap tx1 ty1 tx2 ty2
    set foot [list [expr {$centre_x - 2.0}] $ty1 [expr {$centre_x + 2.0}] $ty2]
    stack $foot 1 5
    if {$row > 0} {
        paint metal5 [list [expr {$centre_x - 2.0}] $ty1 [expr {$centre_x + 2.0}] $my1]
    } else {
        paint metal5 [list [expr {$centre_x - 2.0}] $my2 [expr {$centre_x + 2.0}] $ty2]
    }
    return [list [expr {$mx1 - 0.6}] [expr {$my1 - 0.6}] [expr {$mx2 + 0.6}] [expr {$my2 + 0.6}]]
}

# the IF shunt left of the quad, centred on its centre line; IFP comes down to the top plate and IFM up to the
# bottom plate on mirror images of one route, metal4 from the left end of each IF strap
proc ::sizer::layout::if_shunt_mim {side} {
    variable shunts
    set right [dict get $shunts if_right]
    return [list [expr {$right - $side}] [expr {-$side / 2.0}] $right [expr {$side / 2.0}]]
}

proc ::sizer::layout::draw_if_shunt {ring side mim} {
    variable shunts
    lassign $mim mx1 my1 right
    set centre_x [expr {($mx1 + $right) / 2.0}]
    set pad_y [expr {$side / 2.0 + 0.6 + [dict get $shunts pad_gap]}]
    set half [dict get $shunts riser_half]

    place [cmim_kind $side] XCIF [list $mx1 $my1] R0
    foreach {net row sign} {IFP 1 1 IFM -1 -1} {
        lassign [union {*}[dict get $ring ifstrap,$row]] sx1 sy1 sx2 sy2
        if {$sign * $sy1 < $pad_y - $half} {
            ::sizer::fail "layout: the IF strap of $net lies within the IF shunt's pads"
        }
        set y [expr {$sign * $pad_y}]
        paint via3 [inset [list $sx1 $sy1 [expr {$sx1 + 1.0}] $sy2] 0.1]
        paint metal4 [list [expr {$centre_x - $half}] $sy1 [expr {$sx1 + 1.0}] $sy2]
        paint metal4 [list [expr {$centre_x - $half}] [expr {min($y, $sy1) - $half}] \
            [expr {$centre_x + $half}] [expr {max($y, $sy2) + $half}]]
        paint via4 [list [expr {$centre_x - 0.35}] [expr {$y - 0.35}] [expr {$centre_x + 0.35}] [expr {$y + 0.35}]]
        if {$net eq "IFP"} {
            paint metal5 [list [expr {$centre_x - $half}] [expr {$y - $half}] [expr {$centre_x + $half}] [expr {$y + $half}]]
            paint via5 [list [expr {$centre_x - 0.31}] [expr {$y - 0.31}] [expr {$centre_x + 0.31}] [expr {$y + 0.31}]]
            paint metal6 [list [expr {$centre_x - 0.9}] 0.0 [expr {$centre_x + 0.9}] [expr {$y + 0.9}]]
        } else {
            paint metal5 [list [expr {$centre_x - $half}] [expr {$y - $half}] [expr {$centre_x + $half}] [expr {-$side / 2.0}]]
        }
    }
    return [list [expr {$mx1 - 1.0}] [expr {-$pad_y - 0.9}] [expr {$right + 0.6}] [expr {$pad_y + 0.9}]]
}

proc ::sizer::layout::cmim_kind {side} {
    return [dict get [cmim_unit $side $side] kind]
}

# the ring's shunt capacitors, none where a side is 0; returns the outline they add
proc ::sizer::layout::draw_shunts {ring if_side base_side} {
    set outline [dict get $ring outline]
    if {$if_side == 0 && $base_side == 0} { return $outline }
    set frames {}
    if {$base_side > 0} {
        foreach name {Q1 Q2 Q3 Q4} {
            dict set frames $name [base_shunt_frame $ring $name $base_side]
        }
    }
    # with IF on the emitters the IF nets leave by the side straps, where the IF shunt's route is not drawn
    if {$if_side > 0 && [dict get $ring if_side] ne "collector"} {
        ::sizer::fail "layout: the IF shunt is drawn only with IF on the collectors, not on the [dict get $ring if_side]s"
    }
    set if_mim [expr {$if_side > 0 ? [if_shunt_mim $if_side] : ""}]
    set problem [shunt_symmetry_error $frames $if_mim]
    if {$problem ne ""} { ::sizer::fail "layout: the ring's shunts are not symmetric: $problem" }

    emit ""
    emit "# shunt capacitors of the ring"
    dict for {name frame} $frames {
        set outline [union $outline [draw_base_shunt $ring $name $base_side $frame]]
    }
    if {$if_side > 0} {
        set outline [union $outline [draw_if_shunt $ring $if_side $if_mim]]
    }
    return $outline
}

# placement rules of the shunts against the quad's centre, to 1 nm: each base shunt's tap lies on its position's
# via2 array, the two shunts of each row are mirror images across the centre's vertical,
# all four lie as far from the centre line and as far from their risers, and the IF shunt is centred on the centre line.
# An empty frame dict or IF rectangle stands for no shunt of that kind.
proc ::sizer::layout::shunt_symmetry_error {frames if_mim} {
    set tolerance 0.001
    if {[dict size $frames]} {
        foreach name {Q1 Q2 Q3 Q4} {
            if {![dict exists $frames $name]} { return "no base shunt for $name" }
        }
        foreach name {Q1 Q2 Q3 Q4} {
            set frame [dict get $frames $name]
            lassign [dict get $frame tap] tx1 ty1 tx2 ty2
            lassign [dict get $frame array] ax1 ay1 ax2 ay2
            if {$tx1 < $ax1 - $tolerance || $ty1 < $ay1 - $tolerance || $tx2 > $ax2 + $tolerance || $ty2 > $ay2 + $tolerance} {
                return "the riser of $name leaves the LO feed off its via2 array"
            }
            lassign [dict get $frame mim] x1 y1 x2 y2
            set riser [dict get $frame riser_x]
            dict set measures $name [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {min(abs($y1), abs($y2))}] \
                [expr {[dict get $frame toward] > 0 ? $x1 - $riser : $riser - $x2}]]
        }
        set sides {}
        dict for {name frame} $frames {
            dict set sides [dict get $frame row],[dict get $frame column] $name
        }
        foreach key {1,-1 1,1 -1,-1 -1,1} {
            if {![dict exists $sides $key]} { return "no base shunt in the quad's position $key" }
        }
        foreach {first second} [list [dict get $sides 1,-1] [dict get $sides 1,1] [dict get $sides -1,-1] [dict get $sides -1,1]] {
            lassign [dict get $frames $first mim] ax1 ay1 ax2 ay2
            lassign [dict get $frames $second mim] bx1 by1 bx2 by2
            if {abs($ax1 + $bx2) > $tolerance || abs($ax2 + $bx1) > $tolerance || abs($ay1 - $by1) > $tolerance} {
                return [format "the shunts of %s and %s are no mirror images (%.3f %.3f and %.3f %.3f)" \
                    $first $second $ax1 $ay1 $bx1 $by1]
            }
        }
        lassign [dict get $measures Q1] width height distance gap
        foreach name {Q2 Q3 Q4} {
            lassign [dict get $measures $name] w h d g
            foreach {label mine theirs} [list size $w $width size $h $height "distance from the centre line" $d $distance \
                    "gap to the riser" $g $gap] {
                if {abs($mine - $theirs) > $tolerance} {
                    return [format "the %s of the shunt of %s is %.3f um against %.3f um at Q1" $label $name $mine $theirs]
                }
            }
        }
    }
    if {$if_mim ne ""} {
        lassign $if_mim x1 y1 x2 y2
        if {abs($y1 + $y2) / 2.0 > $tolerance} {
            return [format "the IF shunt spans %.3f to %.3f um, off the centre line" $y1 $y2]
        }
    }
    return ""
}
