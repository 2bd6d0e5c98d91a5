namespace eval ::sizer::inductor {
    variable study_record spec/inductor_study.table

    # the ring's differential ports that a shunt inductor may sit across, as the short bench names them
    variable placements {rf {rfp rfm} if {ifp ifm}}
}

# the subcircuit names of a model file, in file order
proc ::sizer::inductor::model_names {path} {
    if {![file isfile $path]} {
        fail "inductor study: no model file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {- name} [regexp -all -line -inline {^\.subckt (\S+) la lb sub$} $text] {
        lappend names $name
    }
    if {![llength $names]} {
        fail "inductor study: $path holds no inductor subcircuit"
    }
    return $names
}

# a word such as models/inductor2.lib:rf, the model file and the port its inductors go across
proc ::sizer::inductor::parse_use {word} {
    variable placements
    if {![regexp {^(.+):(\w+)$} $word -> path placement] || ![dict exists $placements $placement]} {
        fail "inductor study: '$word' is not MODEL_FILE:PORT with a port of [join [dict keys $placements] { or }]"
    }
    return [list $path $placement]
}

# the search's short bench with one shunt inductor across a port, its substrate on ground
proc ::sizer::inductor::study_deck {point condition settings model name placement} {
    variable placements
    set text [::sizer::search::deck $point $condition $settings]
    if {$name eq ""} { return $text }
    lassign [dict get $placements $placement] plus minus
    set at [string first "\n.control\n" $text]
    if {$at < 0} {
        fail "inductor study: the short bench has no control block"
    }
    set lines "\n* shunt inductor across the [string toupper $placement] pins\n.include [file tail $model]\nxshunt $plus $minus 0 $name\n"
    return [string replace $text $at $at $lines]
}

# every condition of one variant, each in its own folder
proc ::sizer::inductor::study_variant {point conditions settings variant folder workers} {
    lassign $variant label model name placement
    set jobs {}
    set decks [dict create]
    set files [expr {$model eq "" ? {} : [list $model]}]
    foreach condition $conditions {
        set condition_name [dict get $condition name]
        set text [study_deck $point $condition $settings $model $name $placement]
        lappend jobs [file join $folder $label $condition_name] $text $files
        dict set decks $condition_name [list [file join $folder $label $condition_name deck.sp] [::sizer::search::hash $text]]
    }
    set outputs [::sizer::gummel::run $jobs $workers]
    set result [dict create]
    foreach condition $conditions {
        set condition_name [dict get $condition name]
        set run [file join $folder $label $condition_name]
        set found [::sizer::search::read_figures [dict get $outputs $run] "inductor study: run in $run"]
        dict set result $condition_name [dict merge $found [dict create deck [dict get $decks $condition_name]]]
    }
    return $result
}

# each channel's gain at its worst locked corner
proc ::sizer::inductor::study_worst {figures corners channels} {
    set worst [dict create]
    foreach channel $channels {
        set values {}
        foreach corner $corners {
            lappend values [dict get $corner name] \
                [::sizer::search::figure $figures [::sizer::search::condition_of $corner] cg_${channel}_db]
        }
        dict set worst $channel [::sizer::search::worst $values least "inductor study: gain of $channel"]
    }
    return $worst
}

proc ::sizer::inductor::study_point {sizes} {
    return [dict create \
        nx [value $sizes ring_nx] \
        parallel [value $sizes ring_parallel] \
        base_ohm [format %.2f [value $sizes ring_base_ohm]] \
        level [format %.4f [value $sizes law_vbias_v]] \
        slope [format %.3f [value $sizes law_slope_mv_per_k]]]
}

# the ring of the sizes file alone, then with each inductor of each model file across its port
proc ::sizer::inductor::study {spec_path sizes_path uses folder workers {overrides {}}} {
    set spec [::sizer::spec::read $spec_path]
    set sizes [read_sizes $sizes_path]
    set wires [::sizer::search::read_wires [file join $::sizer::root build pex ring_rc.json]]
    set settings [::sizer::search::settings $spec $sizes $wires {*}$overrides]
    set conditions [::sizer::search::conditions $spec $sizes]
    set corners [::sizer::spec::corners $spec]
    set channels [dict keys [::sizer::conv_channels $spec]]
    set point [study_point $sizes]

    set variants [list [list none "" "" ""]]
    foreach word $uses {
        lassign [parse_use $word] model placement
        set model [file normalize $model]
        foreach name [model_names $model] {
            lappend variants [list ${name}_$placement $model $name $placement]
        }
    }

    file delete -force $folder
    set rows {}
    foreach variant $variants {
        set figures [study_variant $point $conditions $settings $variant $folder $workers]
        lappend rows [dict create variant $variant figures $figures worst [study_worst $figures $corners $channels]]
    }
    return [dict create point $point settings [dict remove $settings wires] conditions $conditions rows $rows]
}

proc ::sizer::inductor::study_text {result} {
    set settings [dict get $result settings]
    set text "# [made_by]\n"
    append text "# The ring of the sizes file on the search's short bench, alone and with one inductor2 model across a port.\n"
    append text "# A run line gives the gain of each channel in dB, the ring's quasi-static current in uA and the deck\n"
    append text "# with the first 12 hex digits of its SHA-256. The worst line gives each channel's gain at its worst locked corner.\n"
    set channels {}
    dict for {name channel} [dict get $settings channels] {
        lappend channels "$name [dict get $channel lo_ghz]+[dict get $channel if_ghz]=[dict get $channel rf_ghz] GHz"
    }
    append text "# short bench: [join $channels {, }] on a [dict get $settings period_ns] ns period, largest step [dict get $settings step_ps] ps\n"
    append text "# point: [dict get $result point]\n"

    set baseline ""
    foreach row [dict get $result rows] {
        lassign [dict get $row variant] label model name placement
        append text "\nvariant $label"
        if {$name ne ""} { append text "  model [file tail $model] $name across [string toupper $placement]" }
        append text "\n"
        foreach condition [dict get $result conditions] {
            set condition_name [dict get $condition name]
            set found [dict get $row figures $condition_name]
            lassign [dict get $found deck] path digest
            append text [format "  run %-9s cg_ch1_db %s  cg_ch2_db %s  ring_ua %s  deck %s %s\n" $condition_name \
                [dict get $found cg_ch1_db] [dict get $found cg_ch2_db] [dict get $found ring_ua] \
                [::sizer::search::relative $path] $digest]
        }
        set words {}
        set lowest ""
        dict for {channel pair} [dict get $row worst] {
            lassign $pair corner value
            lappend words "$channel [format %.4f $value] $corner"
            if {$lowest eq "" || $value < $lowest} { set lowest $value }
        }
        if {$baseline eq ""} { set baseline $lowest }
        append text "  worst  [join $words {  }]  lower [format %.4f $lowest]  change [format %+.4f [expr {$lowest - $baseline}]]\n"
    }
    return $text
}
