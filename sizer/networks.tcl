namespace eval ::sizer::networks {
    namespace path {::sizer ::sizer::search}

    # cmim sides in um of each kind of shunt, each alone on the search's pick
    variable shunt_sides {rf {3 5 8} if {5 10 15} base {2 4 8}}

    # base resistors in ohm, each tried at the pick's law level raised by these steps in V
    variable base_ohms {10 20 30}
    variable level_steps {0.005 0.01 0.015}

    # the cmim's metal box reaches 0.6 um past its plate on each side, as the layout writer lands it
    variable cmim_rim_um 0.6

    variable record_path spec/ring_networks.table

    variable record_intro {
# Each network is made of kit devices on the search's pick and run by the search's short bench at every
# HBT corner and temperature, with the capacitor and resistor corners following the HBT's. A run line gives
# the gain of each channel in dB, the ring's quasi-static current in uA and the deck it ran with the first 12
# hex digits of its SHA-256. The figures line gives the lower gain of the channels at its worst locked corner,
# row 5 on the ring alone, row 6 with the generator's budget, the area with the capacitors' boxes, whether
# every constraint holds within the search's margins, and the gain's move from the plain ring.
}
}

# the search's pick as the sizes file holds it
proc ::sizer::networks::pick {sizes} {
    return [dict create nx [value $sizes ring_nx] parallel [value $sizes ring_parallel] \
        base_ohm [format %.2f [value $sizes ring_base_ohm]] \
        level [format %.4f [value $sizes law_vbias_v]] slope [format %.3f [value $sizes law_slope_mv_per_k]]]
}

proc ::sizer::networks::network {name point {shunts {}}} {
    set all [dict create rf 0 if 0 base 0]
    dict for {kind side} $shunts {
        if {![dict exists $all $kind]} {
            fail "networks: no shunt kind '$kind'"
        }
        dict set all $kind $side
    }
    return [dict create name $name point $point shunts $all]
}

# the fixed set: the plain pick, each shunt alone at each side, and each base resistor at each raised level
proc ::sizer::networks::fixed_set {pick} {
    variable shunt_sides
    variable base_ohms
    variable level_steps
    set networks [list [network plain $pick]]

    dict for {kind sides} $shunt_sides {
        foreach side $sides {
            lappend networks [network ${kind}_cmim_$side $pick [list $kind $side]]
        }
    }

    foreach ohm $base_ohms {
        foreach step $level_steps {
            set point $pick
            dict set point base_ohm [format %.2f $ohm]
            dict set point level [format %.4f [expr {[dict get $pick level] + $step}]]
            lappend networks [network rsil_${ohm}_[dict get $point level] $point]
        }
    }
    return $networks
}

proc ::sizer::networks::kind {network} {
    if {[dict get $network point base_ohm] > 0} { return rsil }
    set kinds {}
    dict for {kind side} [dict get $network shunts] {
        if {$side > 0} { lappend kinds $kind }
    }
    if {![llength $kinds]} { return plain }
    return [join $kinds +]
}

# the cmim lines of a network; a base shunt sits on the device's base, behind its resistor if it has one
proc ::sizer::networks::shunt_lines {network} {
    set lines {}
    set point [dict get $network point]
    dict with network shunts {}
    if {$rf > 0} {
        lappend lines [::sizer::cells::cmim XCRF rfp rfm $rf]
    }
    if {$if > 0} {
        lappend lines [::sizer::cells::cmim XCIF ifp ifm $if]
    }
    if {$base > 0} {
        if {[dict get $point parallel] != 1} {
            fail "networks: base shunts are drawn for one device a position, not [dict get $point parallel]"
        }
        foreach position [dict keys [::sizer::cells::ring_table]] {
            set node [string tolower ${position}_b]
            if {[dict get $point base_ohm] > 0} {
                set node [lindex [::sizer::cells::base_feed $position $node [dict get $point base_ohm]] 0]
            }
            lappend lines [::sizer::cells::cmim XCB$position $node 0 $base]
        }
    }
    return $lines
}

# the search's deck with the kit's capacitor corner and the network's capacitors after the ring
proc ::sizer::networks::deck {network condition settings} {
    set text [::sizer::search::deck [dict get $network point] $condition $settings]
    set lines [shunt_lines $network]
    if {![llength $lines]} { return $text }

    set library ".lib cornerRES.lib res_[dict get $condition res]\n"
    set anchor "\n* the law's bias on the LO centre tap\n"
    foreach mark [list $library $anchor] {
        if {[llength [regexp -all -inline -indices [string map {. \\. * \\*} $mark] $text]] != 1} {
            fail "networks: the search's deck does not hold '[string trim $mark]' once"
        }
    }
    return [string map [list \
        $library "$library.lib cornerCAP.lib cap_[dict get $condition hbt]\n" \
        $anchor "\n* shunt capacitors of the network\n[join $lines \n]\n$anchor"] $text]
}

# every condition of one network, each in its own folder, as the search evaluates a point
proc ::sizer::networks::evaluate {network conditions settings folder workers} {
    return [::sizer::search::evaluate $network $conditions $settings $folder $workers ::sizer::networks::deck networks]
}

proc ::sizer::networks::capacitor_area {network} {
    variable cmim_rim_um
    set area 0.0
    dict for {kind side} [dict get $network shunts] {
        if {$side <= 0} { continue }
        set count [expr {$kind eq "base" ? 4 : 1}]
        set area [expr {$area + $count * ($side + 2 * $cmim_rim_um) ** 2}]
    }
    return $area
}

# the search's verdict with the capacitors' boxes added to the area row
proc ::sizer::networks::verdict {network figures budget context} {
    set verdict [::sizer::search::verdict [dict get $network point] $figures $budget $context]
    set area [expr {[dict get $verdict area] + [capacitor_area $network]}]
    dict set verdict area $area
    set limit [dict get $verdict constraints area limit]
    set bound [dict get $verdict constraints area bound]
    dict set verdict constraints area [dict create value $area limit $limit bound $bound excess [expr {$area - $bound}]]

    set violation 0.0
    dict for {row constraint} [dict get $verdict constraints] {
        if {[dict get $constraint excess] > 0} {
            set violation [expr {$violation + [dict get $constraint excess] / [dict get $constraint limit]}]
        }
    }
    dict set verdict violation $violation
    dict set verdict feasible [expr {$violation == 0.0}]
    return $verdict
}

# the index of the best entry by the search's order; the first on a tie
proc ::sizer::networks::best {entries} {
    if {![llength $entries]} {
        fail "networks: no network to pick the best from"
    }
    set pick 0
    for {set index 1} {$index < [llength $entries]} {incr index} {
        if {[better [dict get [lindex $entries $index] verdict] [dict get [lindex $entries $pick] verdict]]} {
            set pick $index
        }
    }
    return $pick
}

# the best network of each kind that beats the plain ring, all put together; empty when fewer than two kinds do
proc ::sizer::networks::combination {entries} {
    set plain [lindex $entries 0]
    set bests [dict create]
    foreach entry $entries {
        set kind [kind [dict get $entry network]]
        if {$kind eq "plain"} { continue }
        if {![dict exists $bests $kind] || [better [dict get $entry verdict] [dict get $bests $kind verdict]]} {
            dict set bests $kind $entry
        }
    }
    set parts {}
    dict for {kind entry} $bests {
        if {[better [dict get $entry verdict] [dict get $plain verdict]]} {
            lappend parts [dict get $entry network]
        }
    }
    if {[llength $parts] < 2} {
        return [list {} [lmap part $parts { dict get $part name }]]
    }

    set point [dict get $plain network point]
    set shunts [dict create]
    foreach part $parts {
        if {[dict get $part point base_ohm] > 0} {
            set point [dict get $part point]
        }
        dict for {kind side} [dict get $part shunts] {
            if {$side > 0} { dict set shunts $kind $side }
        }
    }
    set name [join [lmap part $parts { dict get $part name }] +]
    return [list [network $name $point $shunts] [lmap part $parts { dict get $part name }]]
}

proc ::sizer::networks::measure {network settings context budget folder workers} {
    set figures [evaluate $network [dict get $context conditions] $settings $folder $workers]
    return [dict create network $network figures $figures verdict [verdict $network $figures $budget $context]]
}

proc ::sizer::networks::run {spec_path sizes_path folder workers} {
    set spec [::sizer::spec::read $spec_path]
    set sizes [read_sizes $sizes_path]
    set wires [read_wires [file join $::sizer::root build pex ring_rc.json]]
    set settings [settings $spec $sizes $wires]
    set context [context $spec $sizes [file join $::sizer::root lef ring_mixer.lef]]

    file delete -force $folder
    set budget [budget $spec $sizes [file join $folder budget] $workers]
    set entries {}
    foreach network [fixed_set [pick $sizes]] {
        lappend entries [measure $network $settings $context $budget \
            [file join $folder [format n%03d [expr {[llength $entries] + 1}]]] $workers]
    }

    lassign [combination $entries] combined parts
    if {$combined ne ""} {
        lappend entries [measure $combined $settings $context $budget \
            [file join $folder [format n%03d [expr {[llength $entries] + 1}]]] $workers]
    }
    set pick [best $entries]

    # the best network and the plain ring at the search's fine step, on the spec file's channels and on both
    set fine_step [format %.4g [expr {[dict get $settings step_ps] / double($::sizer::search::fine_step_ratio)}]]
    set checks [dict create \
        fine [dict replace $settings step_ps $fine_step] \
        exact [dict replace $settings channels [::sizer::conv_channels $spec] period_ns $::sizer::period_ns] \
        exact_fine [dict replace $settings channels [::sizer::conv_channels $spec] period_ns $::sizer::period_ns step_ps $fine_step]]
    set validation [dict create]
    dict for {kind check} $checks {
        foreach index [lsort -unique -integer [list 0 $pick]] {
            set network [dict get [lindex $entries $index] network]
            dict set validation $kind [expr {$index + 1}] [evaluate $network [dict get $context conditions] $check \
                [file join $folder $kind[format %03d [expr {$index + 1}]]] $workers]
        }
    }
    return [dict create budget $budget entries $entries parts $parts pick [expr {$pick + 1}] \
        fine_step $fine_step validation $validation context $context settings [dict remove $settings wires]]
}
