namespace eval ::sizer::search {
    # at most this many points, each run at every HBT corner and temperature
    variable evaluations 60

    # axes in the order they are tried, with the first step and the least it halves to
    variable axes {
        nx       {step 4 least 1 format %d key ring_nx}
        parallel {step 2 least 1 format %d key ring_parallel}
        base_ohm {step 40 least 2.5 format %.2f key ring_base_ohm}
        level    {step 0.04 least 0.0025 format %.4f key law_vbias_v}
        slope    {step 0.4 least 0.05 format %.3f key law_slope_mv_per_k}
    }

    # the pick's bias is moved by these offsets in V to test that the gain is smooth along the bias axis
    variable bias_offsets {-0.01 -0.005 0.005 0.01}

    # Largest distance of the gain from its least-squares parabola over the five biases. At the first
    # search's pick the gain bent by up to 0.067 dB over 5 mV and kept within 0.012 dB of its parabola,
    # while the scatter the ring study saw at 0.98 ps was up to 0.6 dB between neighbouring biases.
    variable smooth_db 0.03

    variable fine_step_ratio 4
    variable record_path spec/ring_search.table
}

# the range of an axis, from the spec file or the size key it writes
proc ::sizer::search::range {spec axis} {
    variable axes
    if {$axis eq "nx"} {
        return [dict get $spec nx]
    }
    return [lrange [dict get $::sizer::keys [dict get $axes $axis key]] 1 2]
}

proc ::sizer::search::point_key {point} {
    variable axes
    return [lmap axis [dict keys $axes] { dict get $point $axis }]
}

# a point moved along one axis, held in range; a base resistor shorter than the kit draws becomes none
proc ::sizer::search::moved {spec point axis delta} {
    variable axes
    lassign [range $spec $axis] low high
    set value [expr {min(max([dict get $point $axis] + $delta, $low), $high)}]
    if {$axis eq "base_ohm" && $value > 0 && $value < [::sizer::cells::base_ohm [lindex [dict get $::sizer::devices rsil l_um] 0]]} {
        set value 0
    }
    dict set point $axis [format [dict get $axes $axis format] $value]
    return $point
}

# coordinate steps from the start, in the axes' order, each direction up then down; a step that
# improves moves the point, and a round without a move halves every step down to its least
proc ::sizer::search::walk {spec start measure count} {
    variable axes
    set steps [dict create]
    dict for {axis rule} $axes {
        dict set steps $axis [dict get $rule step]
    }

    lassign [{*}$measure $start 1] figures verdict
    set entries [list [dict create index 1 point $start move start figures $figures verdict $verdict kept 1]]
    set seen [dict create [point_key $start] 1]
    set best 1
    set stop ""
    while {$stop eq ""} {
        set moved 0
        foreach axis [dict keys $axes] {
            foreach direction {1 -1} {
                set current [lindex $entries $best-1]
                set delta [expr {$direction * [dict get $steps $axis]}]
                set candidate [moved $spec [dict get $current point] $axis $delta]
                if {[dict exists $seen [point_key $candidate]]} { continue }
                if {[llength $entries] >= $count} {
                    set stop "the count of $count evaluations"
                    break
                }
                dict set seen [point_key $candidate] 1
                set index [expr {[llength $entries] + 1}]
                lassign [{*}$measure $candidate $index] figures verdict
                set kept [better $verdict [dict get $current verdict]]
                lappend entries [dict create index $index point $candidate \
                    move "$axis [expr {$direction > 0 ? "+" : "-"}][dict get $steps $axis]" \
                    figures $figures verdict $verdict kept $kept]
                if {$kept} {
                    set best $index
                    set moved 1
                    break
                }
            }
            if {$stop ne ""} { break }
        }
        if {$stop ne "" || $moved} { continue }

        set least 1
        dict for {axis rule} $axes {
            if {[dict get $steps $axis] > [dict get $rule least]} {
                set least 0
                dict set steps $axis [expr {max([dict get $steps $axis] / 2.0, [dict get $rule least])}]
                if {[dict get $rule format] eq "%d"} {
                    dict set steps $axis [expr {int([dict get $steps $axis])}]
                }
            }
        }
        if {$least} {
            set stop "no move at the least steps"
        }
    }
    return [dict create entries $entries pick $best stop $stop]
}

proc ::sizer::search::context {spec sizes lef} {
    return [dict create \
        corners [::sizer::spec::corners $spec] \
        conditions [conditions $spec $sizes] \
        channel_names [dict keys [::sizer::conv_channels $spec]] \
        reference_c [value $sizes law_temp_c] \
        limits [limits $spec] \
        built [built_cell $lef $sizes]]
}

proc ::sizer::search::measure {settings context budget folder workers point index} {
    set figures [evaluate $point [dict get $context conditions] $settings \
        [file join $folder [format e%03d $index]] $workers]
    return [list $figures [verdict $point $figures $budget $context]]
}

# the pick run again at a finer step, on the spec's channels, and at biases either side
proc ::sizer::search::validate {spec point short settings context folder workers} {
    variable fine_step_ratio
    variable bias_offsets
    set conditions [dict get $context conditions]
    set names [dict get $context channel_names]

    set fine_step [format %.4g [expr {[dict get $settings step_ps] / double($fine_step_ratio)}]]
    set fine [evaluate $point $conditions [dict replace $settings step_ps $fine_step] [file join $folder fine] $workers]
    set exact [evaluate $point $conditions \
        [dict replace $settings channels [::sizer::conv_channels $spec] period_ns $::sizer::period_ns] \
        [file join $folder exact] $workers]

    set levels [dict create]
    foreach offset $bias_offsets {
        set shifted $point
        dict set shifted level [format %.4f [expr {[dict get $point level] + $offset}]]
        set label [format %+.3f $offset]
        dict set levels $label [dict create point $shifted \
            figures [evaluate $shifted $conditions $settings [file join $folder level$label] $workers]]
    }

    set objectives [dict create]
    foreach {kind figures} [list short $short fine $fine exact $exact] {
        dict set objectives $kind [gain $figures [dict get $context corners] $names]
    }
    return [dict create fine_step $fine_step fine $fine exact $exact levels $levels objectives $objectives \
        differences [differences $short $fine $exact $conditions $names] \
        smoothness [smoothness $short $levels $conditions $names]]
}

# the greatest move of each channel's gain from the short bench, with where it is
proc ::sizer::search::differences {short fine exact conditions names} {
    set result [dict create]
    foreach {kind figures} [list fine $fine exact $exact] {
        set values {}
        foreach condition $conditions {
            set name [dict get $condition name]
            foreach channel $names {
                set figure cg_${channel}_db
                lappend values "$channel $name" [expr {[figure $figures $name $figure] - [figure $short $name $figure]}]
            }
        }
        set magnitudes [lmap {label value} $values { list $label [expr {abs($value)}] }]
        lassign [worst [concat {*}$magnitudes] greatest "search: $kind difference"] label
        dict set result $kind [dict create value [dict get $values $label] channel [lindex $label 0] condition [lindex $label 1]]
    }
    return $result
}

# distance of five equally spaced gains from their least-squares parabola, from the cubic and
# quartic terms of the orthogonal polynomials on five points
proc ::sizer::search::parabola_residual {gains} {
    if {[llength $gains] != 5} {
        fail "search: the smoothness test needs five biases, not [llength $gains]"
    }
    set cubic {-1 2 0 -2 1}
    set quartic {1 -4 6 -4 1}
    set a [expr {[tcl::mathop::+ {*}[lmap g $gains p $cubic { expr {$g * $p} }]] / 10.0}]
    set b [expr {[tcl::mathop::+ {*}[lmap g $gains p $quartic { expr {$g * $p} }]] / 70.0}]
    return [tcl::mathfunc::max {*}[lmap p $cubic q $quartic { expr {abs($a * $p + $b * $q)} }]]
}

# the greatest distance from the parabola along the bias axis, at every condition and channel
proc ::sizer::search::smoothness {short levels conditions names} {
    variable bias_offsets
    variable smooth_db
    set offsets [lsort -real [concat $bias_offsets 0]]
    set steps [lmap low [lrange $offsets 0 end-1] high [lrange $offsets 1 end] { format %.6f [expr {$high - $low}] }]
    if {[llength [lsort -unique $steps]] != 1} {
        fail "search: the smoothness test needs equally spaced biases, not [join $offsets {, }] V"
    }
    set values {}
    foreach condition $conditions {
        set name [dict get $condition name]
        foreach channel $names {
            set figure cg_${channel}_db
            set gains {}
            foreach offset $offsets {
                if {$offset == 0} {
                    lappend gains [figure $short $name $figure]
                } else {
                    lappend gains [figure [dict get $levels [format %+.3f $offset] figures] $name $figure]
                }
            }
            lappend values "$channel $name" [parabola_residual $gains]
        }
    }
    lassign [worst $values greatest "search: smoothness"] label value
    if {$value > $smooth_db} {
        fail "search: the gain is not smooth along the bias axis at the pick: it lies [format %.4f $value] dB from its parabola over [join $offsets {, }] V ([lindex $label 0], [lindex $label 1]), past $smooth_db dB"
    }
    return [dict create value $value channel [lindex $label 0] condition [lindex $label 1] bound $smooth_db]
}

proc ::sizer::search::run {spec_path sizes_path folder workers} {
    variable evaluations
    set spec [::sizer::spec::read $spec_path]
    set sizes [read_sizes $sizes_path]
    lassign [::sizer::guess::run $spec_path] - - guess
    set start [dict create nx [dict get $guess nx] parallel 1 base_ohm [format %.2f 0] \
        level [format %.4f [dict get $guess level]] slope [format %.3f [dict get $guess slope_mv_per_k]]]

    set wires [read_wires [file join $::sizer::root build pex ring_rc.json]]
    set settings [settings $spec $sizes $wires]
    set context [context $spec $sizes [file join $::sizer::root lef ring_mixer.lef]]

    file delete -force $folder
    set budget [budget $spec $sizes [file join $folder budget] $workers]
    set walk [walk $spec $start [list ::sizer::search::measure $settings $context $budget $folder $workers] $evaluations]
    set pick [lindex [dict get $walk entries] [dict get $walk pick]-1]
    set validation [validate $spec [dict get $pick point] [dict get $pick figures] $settings $context $folder $workers]
    return [dict create budget $budget walk $walk validation $validation context $context settings [dict remove $settings wires]]
}
