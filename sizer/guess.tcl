namespace eval ::sizer::guess {
    namespace path ::sizer

    # the LO peak sits where the forward ideality reaches this value, where the ohmic drop equals VT
    variable knee_ideality 2.0
    variable phase_points 64
    variable keys {ring_device ring_nx ring_we_um ring_le_um law_vbias_v law_temp_c law_slope_mv_per_k}
    variable boltzmann_over_charge 8.617333262e-5

    # the sweep reaches past the knee at the coldest corner
    variable sweep {-start 0.3 -stop 1.2 -step 0.005}
}

proc ::sizer::guess::thermal_voltage {temp_c} {
    variable boltzmann_over_charge
    return [expr {$boltzmann_over_charge * ($temp_c + 273.15)}]
}

# the seven locked corners and the typical HBT at both ends of the temperature range
proc ::sizer::guess::corners {spec} {
    set corners [::sizer::spec::corners $spec]
    set nominal [nominal_corner $corners]
    lassign [dict get $spec temp_c] cold hot
    foreach {name temp} [list tt_cold $cold tt_hot $hot] {
        set extra $nominal
        dict set extra name $name
        dict set extra temp $temp
        lappend corners $extra
    }
    return $corners
}

proc ::sizer::guess::nominal_corner {corners} {
    foreach corner $corners {
        if {[dict get $corner name] eq "tt"} { return $corner }
    }
    fail "guess: the limits file has no corner named tt"
}

# VBE where the local ideality first reaches the knee value
proc ::sizer::guess::knee {table temp_c} {
    variable knee_ideality
    set thermal [thermal_voltage $temp_c]
    set grid [dict get $table vbe]
    set ic [dict get $table ic]
    set previous ""
    for {set index 0} {$index < [llength $grid] - 1} {incr index} {
        set low [lindex $ic $index]
        set high [lindex $ic $index+1]
        if {$low <= 0 || $high <= $low} {
            set previous ""
            continue
        }
        set middle [expr {0.5 * ([lindex $grid $index] + [lindex $grid $index+1])}]
        set ideality [expr {([lindex $grid $index+1] - [lindex $grid $index]) / ($thermal * (log($high) - log($low)))}]
        if {$ideality >= $knee_ideality && $previous ne ""} {
            lassign $previous last_middle last_ideality
            set fraction [expr {($knee_ideality - $last_ideality) / ($ideality - $last_ideality)}]
            set vbe [expr {$last_middle + $fraction * ($middle - $last_middle)}]
            return [list $vbe [::sizer::gummel::value_at $table ic $vbe knee]]
        }
        set previous [list $middle $ideality]
    }
    fail "guess: the forward sweep ends before the ideality reaches $knee_ideality"
}

# on-resistance of one ring device as its conductance averaged over the LO cycle
proc ::sizer::guess::cycle_resistance {table vbias lo_amp} {
    variable phase_points
    set step 0.0025
    set sum 0.0
    for {set index 0} {$index < $phase_points} {incr index} {
        set vbe [expr {$vbias + $lo_amp * sin(2.0 * acos(-1) * ($index + 0.5) / $phase_points)}]
        set above [::sizer::gummel::value_at $table ic [expr {$vbe + $step}] conductance]
        set below [::sizer::gummel::value_at $table ic [expr {$vbe - $step}] conductance]
        set sum [expr {$sum + ($above - $below) / (2.0 * $step)}]
    }
    return [expr {$phase_points / $sum}]
}

# the candidate whose resistance lies nearest the port on a log scale, the lower Nx on a tie
proc ::sizer::guess::nearest {candidates} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate distance] < [dict get $best distance]} {
            set best $candidate
        }
    }
    if {$best eq ""} { fail "guess: no Nx to choose from" }
    return $best
}

# least-squares slope of y against x
proc ::sizer::guess::slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set top 0.0
    set bottom 0.0
    foreach x $xs y $ys {
        set top [expr {$top + ($x - $mean_x) * ($y - $mean_y)}]
        set bottom [expr {$bottom + ($x - $mean_x) ** 2}]
    }
    if {$bottom == 0} { fail "guess: the slope needs two temperatures" }
    return [expr {$top / $bottom}]
}

# nx range, knee and cycle resistance per Nx, then the law at every corner for the chosen Nx
proc ::sizer::guess::first_guess {spec data} {
    set lo_amp [dict get $spec lo_amp_v]
    set port [dict get $spec port_ohm]
    set nominal [dict get [nominal_corner [::sizer::spec::corners $spec]] temp]
    lassign [dict get $spec nx] low high

    set candidates {}
    for {set nx $low} {$nx <= $high} {incr nx} {
        set table [::sizer::gummel::table $data tt forward $nx]
        lassign [knee $table $nominal] knee_vbe knee_ic
        set vbias [expr {$knee_vbe - $lo_amp}]
        set resistance [cycle_resistance $table $vbias $lo_amp]
        set density [expr {$knee_ic / ($nx * $::sizer::gummel::emitter_um2)}]
        lappend candidates [dict create nx $nx knee_vbe $knee_vbe knee_ic $knee_ic density $density \
            vbias $vbias resistance $resistance distance [expr {abs(log($resistance / $port))}]]
    }
    set chosen [nearest $candidates]
    set nx [dict get $chosen nx]
    set density [dict get $chosen density]

    set law {}
    foreach name [dict keys $data] {
        set vbe [::sizer::gummel::vbe_at $data $name $nx $density]
        lappend law $name [dict create temp [dict get $data $name temp] vbe $vbe vbias [expr {$vbe - $lo_amp}]]
    }

    set temps {}
    set levels {}
    foreach name {tt_cold tt tt_hot} {
        lappend temps [dict get $law $name temp]
        lappend levels [dict get $law $name vbias]
    }
    set slope_mv [expr {1e3 * [slope $temps $levels]}]

    return [dict create nx $nx density $density candidates $candidates law $law \
        level [dict get $law tt vbias] slope_mv_per_k $slope_mv nominal $nominal]
}

proc ::sizer::guess::run {spec_path} {
    set spec [::sizer::spec::read $spec_path]
    variable sweep
    set data [::sizer::gummel::extract [corners $spec] {*}$sweep \
        -cache [file join $::sizer::root build cache]]
    return [list $spec $data [first_guess $spec $data]]
}

proc ::sizer::guess::cache_entry {data name} {
    return "[dict get $data $name entry] key [string range [dict get $data $name key] 0 11]"
}

# the guessed ring and law keys, each with its equation, inputs and cache entry
proc ::sizer::guess::entries {spec data guess} {
    set lo_amp [dict get $spec lo_amp_v]
    set port [dict get $spec port_ohm]
    set nx [dict get $guess nx]
    set nominal [dict get $guess nominal]
    set density_ma [format %.2f [expr {1e3 * [dict get $guess density]}]]
    set tt_entry [cache_entry $data tt]

    set resistances {}
    foreach candidate [dict get $guess candidates] {
        if {abs([dict get $candidate nx] - $nx) <= 1} {
            lappend resistances "[format %.1f [dict get $candidate resistance]] ohm at Nx [dict get $candidate nx]"
        }
    }
    set chosen [lindex [dict get $guess candidates] [expr {$nx - [lindex [dict get $spec nx] 0]}]]
    set knee_vbe [format %.4f [dict get $chosen knee_vbe]]
    set level [format %.4f [dict get $guess level]]
    set slope [format %.3f [dict get $guess slope_mv_per_k]]

    set law_points {}
    set law_entries {}
    foreach name {tt_cold tt tt_hot} {
        lappend law_points "[format %.4f [dict get $guess law $name vbias]] V at [dict get $guess law $name temp] C"
        lappend law_entries [cache_entry $data $name]
    }

    set entries [dict create \
        ring_device [list [dict get $spec device] "the spec file's device"] \
        ring_nx [list $nx "first guess: the Nx whose ring device, driven at VBIAS + $lo_amp sin(phi), has the on-resistance 1 / mean(dIC/dVBE) over the LO cycle nearest the $port ohm port, [join $resistances {, }] (forward tables at tt and $nominal C, $tt_entry)"] \
        ring_we_um [list 0.07 "fixed by the kit for npn13G2"] \
        ring_le_um [list [dict get $spec le_um] "the spec file's emitter length, the one the kit allows"] \
        law_vbias_v [list $level "first guess: VBE at the LO-peak density minus the LO amplitude, $knee_vbe - $lo_amp V at tt and $nominal C; the LO-peak density, $density_ma mA/um2, is where the forward ideality dVBE / dln(IC) / VT reaches 2 and the ohmic drop equals VT ($tt_entry)"] \
        law_temp_c [list $nominal "the temperature of the limits file's tt corner"] \
        law_slope_mv_per_k [list $slope "first guess: least-squares slope of VBE at $density_ma mA/um2 minus $lo_amp V on the typical HBT, [join $law_points {, }] ([join $law_entries {; }])"] \
    ]
    variable keys
    if {[lsort [dict keys $entries]] ne [lsort $keys]} {
        fail "guess: the guessed keys differ from the list the sizing log reads"
    }
    return $entries
}

# a whole sizes file: the guessed keys, then every other key of the project's sizes file as it stands
proc ::sizer::guess::sizes_text {spec data guess sizes_path} {
    set current [::sizer::read_sizes $sizes_path]
    set guessed [entries $spec $data $guess]
    set text "# [::sizer::made_by], from the first guess and [file tail $sizes_path]\n"
    dict for {key entry} $current {
        if {[dict exists $guessed $key]} {
            set entry [dict get $guessed $key]
        }
        append text [list $key $entry] \n
    }
    return $text
}

proc ::sizer::guess::table {spec guess} {
    set lines [list "Nx  knee VBE  VBIAS   cycle on-resistance"]
    foreach candidate [dict get $guess candidates] {
        set mark [expr {[dict get $candidate nx] == [dict get $guess nx] ? " chosen" : ""}]
        lappend lines [format "%2d  %.4f V  %.4f V  %6.1f ohm%s" [dict get $candidate nx] \
            [dict get $candidate knee_vbe] [dict get $candidate vbias] [dict get $candidate resistance] $mark]
    }
    lappend lines "" "corner     temp   VBE at LO peak  VBIAS"
    dict for {name point} [dict get $guess law] {
        lappend lines [format "%-9s %5s C  %.4f V        %.4f V" $name [dict get $point temp] \
            [dict get $point vbe] [dict get $point vbias]]
    }
    lappend lines "" [format "law: %.4f V at %s C, %.3f mV/K, LO-peak density %.2f mA/um2" \
        [dict get $guess level] [dict get $guess nominal] [dict get $guess slope_mv_per_k] \
        [expr {1e3 * [dict get $guess density]}]]
    return [join $lines \n]
}
