package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set ::sizer::command "bin/sizer views spec/ring_mixer.sizes"

proc with_size {sizes key value} {
    dict set sizes $key [list $value "test case"]
    return $sizes
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "accepted"
}

proc magic_script {sizes} {
    return [dict get [::sizer::layout::writer $sizes] layout/ring_mixer.tcl]
}

# each port label of the script, in order
proc ports_of {script} {
    set ports {}
    set previous ""
    foreach line [split $script \n] {
        set line [string trim $line]
        if {[regexp {^port make} $line] && [regexp {^label (\S+) } $previous -> name]} {
            lappend ports $name
        }
        set previous $line
    }
    return $ports
}

proc moved {placement name dx dy} {
    set result {}
    set done 0
    foreach device $placement {
        if {!$done && [dict get $device name] eq $name} {
            lassign [dict get $device centre] x y
            dict set device centre [list [expr {$x + $dx}] [expr {$y + $dy}]]
            set done 1
        }
        lappend result $device
    }
    return $result
}

proc swapped {placement first second} {
    set result {}
    foreach device $placement {
        set name [dict get $device name]
        if {$name eq $first} { dict set device name $second }
        if {$name eq $second} { dict set device name $first }
        lappend result $device
    }
    return $result
}

# geometry table

test layout-range-1 {the writer's npn13G2 emitter counts are the sizer's legal range} -body {
    list [::sizer::layout::npn_range] [dict get $::sizer::devices npn13G2 nx]
} -result {{1 10} {1 10}}

test layout-range-2 {Nx 11, one past the range, has no drawn geometry} -body {
    refusal { ::sizer::layout::quad_placement 11 1 }
} -match glob -result {*Nx '11' has no drawn geometry*}

test layout-range-3 {Nx 0 has no drawn geometry} -body {
    refusal { ::sizer::layout::quad_placement 0 1 }
} -match glob -result {*Nx '0' has no drawn geometry*}

test layout-range-4 {the writer refuses ring_nx 11 with its own message} -body {
    refusal { ::sizer::layout::writer [with_size $sizes ring_nx 11] }
} -match glob -result {layout: npn13G2 Nx '11'*}

test layout-range-5 {both ends of the range are drawn} -body {
    list [llength [::sizer::layout::quad_placement 1 1]] [llength [::sizer::layout::quad_placement 10 1]]
} -result {4 4}

test layout-range-6 {a garbled Nx is refused} -body {
    refusal { ::sizer::layout::quad_placement 1x 1 }
} -match glob -result {*Nx '1x' has no drawn geometry*}

test layout-range-7 {five parallel devices, one past the range, are refused} -body {
    refusal { ::sizer::layout::quad_placement 10 5 }
} -match glob -result {*ring_parallel '5' is not 1 to 4*}

# ports

test layout-ports-1 {the Magic script makes every pin of ring_mixer a port exactly once} -body {
    lsort [ports_of [magic_script $sizes]]
} -result [lsort {IFP IFM LOP LOM RFP RFM VBIAS VDD VSS}]

test layout-ports-2 {port indices follow the cell's pin order} -body {
    set script [magic_script $sizes]
    set order {}
    foreach name {IFP IFM LOP LOM RFP RFM VBIAS VDD VSS} {
        regexp "label $name \[^\\n\]*\\n\\s*port make (\\d+)" $script -> index
        lappend order $index
    }
    set order
} -result {1 2 3 4 5 6 7 8 9}

test layout-ports-3 {the port reader finds a second label of one pin} -body {
    ports_of "label VDD c metal3\nport make 8\nlabel VDD c metal3\nport make 8"
} -result {VDD VDD}

test layout-ports-4 {the script starts with the made-by line} -body {
    lindex [split [magic_script $sizes] \n] 0
} -result "# made by bin/sizer views spec/ring_mixer.sizes"

# common-centroid quad

test layout-centroid-1 {the drawn quad is common-centroid} -body {
    ::sizer::layout::centroid_error [::sizer::layout::quad_placement 10 1]
} -result {}

test layout-centroid-2 {the quad with two devices per position is common-centroid} -body {
    ::sizer::layout::centroid_error [::sizer::layout::quad_placement 6 2]
} -result {}

test layout-centroid-3 {Q1 and Q3 lie on one diagonal, Q2 and Q4 on the other} -body {
    set centres [::sizer::layout::position_centres [::sizer::layout::quad_placement 10 1]]
    set signs {}
    foreach name {Q1 Q2 Q3 Q4} {
        lassign [dict get $centres $name] x y
        lappend signs $name [expr {$x > 0 ? "+" : "-"}][expr {$y > 0 ? "+" : "-"}]
    }
    set signs
} -result {Q1 -+ Q2 ++ Q3 +- Q4 --}

test layout-centroid-4 {one device moved by 0.1 um along x fails the check} -body {
    ::sizer::layout::centroid_error [moved [::sizer::layout::quad_placement 10 1] Q2 0.1 0.0]
} -match glob -result {device centres average to 0.025 0.000*}

test layout-centroid-5 {one device moved by 0.1 um along y fails the check} -body {
    ::sizer::layout::centroid_error [moved [::sizer::layout::quad_placement 10 1] Q4 0.0 -0.1]
} -match glob -result {device centres average to 0.000 -0.025*}

test layout-centroid-6 {two devices moved apart by 0.1 um, centroid kept, fail the diagonal check} -body {
    set placement [moved [::sizer::layout::quad_placement 10 1] Q1 -0.1 0.0]
    ::sizer::layout::centroid_error [moved $placement Q2 0.1 0.0]
} -match glob -result {Q1 and Q3 are not on one diagonal*}

test layout-centroid-7 {Q2 and Q3 swapped puts Q1 and Q2 on one diagonal, which fails} -body {
    ::sizer::layout::centroid_error [swapped [::sizer::layout::quad_placement 10 1] Q2 Q3]
} -match glob -result {Q1 and Q3 are not on one diagonal*}

test layout-centroid-8 {a placement without Q4 fails} -body {
    set placement {}
    foreach device [::sizer::layout::quad_placement 10 1] {
        if {[dict get $device name] ne "Q4"} { lappend placement $device }
    }
    ::sizer::layout::centroid_error $placement
} -result {no device Q4 in the placement}

test layout-centroid-9 {the script places the devices of the checked table} -body {
    set script [magic_script $sizes]
    set found {}
    foreach device [::sizer::layout::quad_placement 10 1] {
        lassign [dict get $device origin] x y
        set line [format "parent %.3fum %.3fum\n    identify %s" $x $y [dict get $device name]]
        lappend found [expr {[string first $line $script] >= 0}]
    }
    set found
} -result {1 1 1 1}

# orientation as Magic applies it, measured on an rppd of 0.5 um by 10 um read into Magic

test layout-turn-1 {Magic's 90 turns clockwise} -body {
    ::sizer::layout::place_rect {origin {0 0} orientation 90} {0 -0.43 0.5 10.43}
} -result {-0.43 -0.5 10.43 0.0}

# bias netlist reading

test layout-bias-1 {a netlist without core_bias is refused} -body {
    refusal { ::sizer::layout::parse_bias ".subckt other A B\n.ends" }
} -result {layout: the netlist has no subcircuit core_bias}

test layout-bias-2 {a device the layout cannot draw is refused} -body {
    refusal { ::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXL1 VBIAS VSS ind_model l=1n\n.ends" }
} -match glob -result {*has no device the layout draws}

test layout-bias-3 {a garbled parameter is refused} -body {
    refusal { ::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXM1 VBIAS VDD VSS VSS sg13_lv_nmos w=4u l 1u\n.ends" }
} -match glob -result {*cannot read 'l'}

test layout-bias-4 {a finger the PCell draws without contacts is refused} -body {
    set devices [::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXM1 VBIAS VDD VSS VSS sg13_lv_nmos w=0.255u l=1u ng=1 m=1\n.ends"]
    refusal { ::sizer::layout::mos_unit [lindex $devices 0] }
} -match glob -result {*fingers of 0.255 um*}

test layout-bias-5 {a finger of 0.15 um on the 10 nm grid is drawn} -body {
    set devices [::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXM1 VBIAS VDD VSS VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1\n.ends"]
    dict get [::sizer::layout::mos_unit [lindex $devices 0]] kind
} -result {pmos_w0p15_l20_ng1}

test layout-bias-6 {a bent rppd is refused} -body {
    set devices [::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXR1 VBIAS VSS VSS rppd w=0.5u l=20u m=1 b=2\n.ends"]
    refusal { ::sizer::layout::rppd_unit [lindex $devices 0] }
} -match glob -result {*b=2; the layout draws rppd straight}

test layout-bias-7 {an nmos body off VSS is refused} -body {
    set devices [::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXM1 VBIAS VDD VSS VDD sg13_lv_nmos w=4u l=1u ng=1 m=1\n.ends"]
    refusal { ::sizer::layout::bias_units $devices }
} -match glob -result {*an nmos body is the substrate, VSS}

test layout-bias-8 {every bias device of the netlist is placed under its own name} -body {
    set script [magic_script $sizes]
    set missing {}
    foreach line [split [dict get [::sizer::cells::write $sizes] cells/core_bias.spice] \n] {
        if {![regexp {^(X\S+)\s.*\sm=(\d+)} $line -> name copies] && ![regexp {^(X\S+)\s} $line -> name]} { continue }
        if {![info exists copies]} { set copies 1 }
        set wanted [expr {$copies == 1 ? "identify $name\n" : "identify ${name}_1\n"}]
        if {[string first $wanted $script] < 0} { lappend missing $name }
        unset copies
    }
    set missing
} -result {}

test layout-bias-10 {the replica npn13G2 has a dummy on each side} -body {
    set script [magic_script $sizes]
    set devices [::sizer::layout::parse_bias [::sizer::layout::bias_netlist $sizes]]
    set kinds {}
    foreach device $devices {
        if {[dict get $device model] ne "npn13G2"} { continue }
        lassign [dict get $device nodes] collector base emitter substrate
        dict set kinds [dict get $device name] [expr {$base eq "VSS" && $emitter eq "VSS" && $substrate eq "VSS" ? "dummy" : "replica"}]
    }
    set placed {}
    foreach {match x name} [regexp -all -inline -line {getcell npn13G2_nx\d+ child 0um 0um parent (\S+)um \S+um\n\s*identify (\S+)} $script] {
        if {[dict exists $kinds $name]} { lappend placed [list $x [dict get $kinds $name]] }
    }
    set order {}
    foreach pair [lsort -real -index 0 $placed] { lappend order [lindex $pair 1] }
    set order
} -result {dummy replica dummy}

# The dummies' collectors are open, each on a net that no other terminal has.
test layout-open-1 {a dummy's open collector is drawn with no pin or via} -body {
    set devices [::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXQR VBIAS VBIAS VSS VSS npn13G2 Nx=1\nXQD1 dummy_collector_1 VSS VSS VSS npn13G2 Nx=1\n.ends"]
    set open [::sizer::layout::open_nets $devices]
    set result [list $open]
    foreach device $devices {
        set unit [::sizer::layout::npn_unit $device $open]
        set nets {}
        foreach pin [dict get $unit pins] { lappend nets [dict get $pin net] }
        set vias 0
        foreach {layer rect} [dict get $unit decorations] { if {$layer eq "via1"} { incr vias } }
        lappend result [dict get $device name] [::sizer::layout::dummy $device $open] $nets $vias
    }
    set result
} -result {dummy_collector_1 XQR 0 {VBIAS VSS VBIAS VSS} 3 XQD1 1 {VSS VSS VSS} 2}

test layout-open-2 {the cell's dummies sit open beside the replica in the Magic script} -body {
    set devices [::sizer::layout::parse_bias [::sizer::layout::bias_netlist $sizes]]
    set open [::sizer::layout::open_nets $devices]
    set dummies {}
    foreach device $devices {
        if {[dict get $device model] eq "npn13G2" && [::sizer::layout::dummy $device $open]} { lappend dummies [dict get $device name] }
    }
    list [lsort $open] [lsort $dummies]
} -result {{dummy_collector_1 dummy_collector_2} {XQD1 XQD2}}

test layout-open-3 {an open net on a terminal other than an npn13G2's collector is refused} -body {
    set devices [::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXM1 VBIAS loose VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1\n.ends"]
    refusal { ::sizer::layout::bias_units $devices }
} -result {layout: net loose reaches only XM1, and only an npn13G2's collector may be left open}

test layout-open-4 {an npn13G2 with an open base is refused} -body {
    set devices [::sizer::layout::parse_bias ".subckt core_bias VBIAS VDD VSS\nXQD1 VSS loose VSS VSS npn13G2 Nx=1\n.ends"]
    refusal { ::sizer::layout::bias_units $devices }
} -result {layout: net loose reaches only XQD1, and only an npn13G2's collector may be left open}

test layout-bias-9 {every run of devices has a tap within 12 um} -body {
    set units {}
    foreach index {1 2 3} {
        lappend units [dict create outline {0 0 10 1} name M$index]
    }
    set names {}
    foreach unit [::sizer::layout::with_taps $units ptap1 VSS ptap] {
        lappend names [dict get $unit name]
    }
    set names
} -result {ptap_1 M1 ptap_2 M2 ptap_3 M3 ptap_4}

# resistor bodies

proc painted {script} {
    set boxes {}
    set box ""
    foreach line [split $script \n] {
        set line [string trim $line]
        if {[regexp {^box values (\S+)um (\S+)um (\S+)um (\S+)um$} $line -> x1 y1 x2 y2]} {
            set box [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^paint (\S+)$} $line -> layer]} {
            lappend boxes $layer $box
        }
    }
    return $boxes
}

proc covering {script body} {
    lassign $body bx1 by1 bx2 by2
    set found {}
    foreach {layer box} [painted $script] {
        lassign $box x1 y1 x2 y2
        if {$x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1} { lappend found $layer $box }
    }
    return $found
}

test layout-body-1 {each rppd body is named in the script and no paint covers it} -body {
    set script [magic_script $sizes]
    set report {}
    foreach {match name body} [regexp -all -inline -line {^\s*# (\S+) body (\S+ \S+ \S+ \S+) um} $script] {
        lappend report $name [covering $script $body]
    }
    expr {[llength $report] > 0 ? $report : "no rppd body named"}
} -match regexp -result {^(\S+ \{\} )*\S+ \{\}$}

test layout-body-2 {the body check finds metal drawn across a body} -body {
    covering "box values 0.000um 0.000um 10.000um 0.500um\npaint metal1" {2 0 8 0.5}
} -result {metal1 {0.000 0.000 10.000 0.500}}

# generator rows

proc bias_rows {sizes} {
    set devices [::sizer::layout::parse_bias [::sizer::layout::bias_netlist $sizes]]
    return [lindex [::sizer::layout::bias_units $devices] 0]
}

proc resistor_units {args} {
    set units {}
    foreach {name length} $args {
        lappend units [dict create name $name model rppd outline [list -0.61 -0.2 [expr {$length - 0.61}] 0.7]]
    }
    return $units
}

proc names_by_row {rows} {
    set result {}
    foreach row $rows {
        lappend result [lmap unit $row {dict get $unit name}]
    }
    return $result
}

test layout-rows-1 {every rppd of the generator is in a row above the device rows, and nothing else is} -body {
    set misplaced {}
    dict for {row units} [bias_rows $sizes] {
        foreach unit $units {
            if {([dict get $unit model] eq "rppd") != ($row > 2)} { lappend misplaced $row [dict get $unit name] }
        }
    }
    set misplaced
} -result {}

test layout-rows-2 {the resistors take four rows, with the segments of R2 in pairs} -body {
    set rows [bias_rows $sizes]
    names_by_row [lmap row [lsort -integer [dict keys $rows]] {
        if {$row < 3} { continue }
        dict get $rows $row
    }]
} -result {{XRS XRZ XR1} XRL {XR2_1 XR2_2} {XR2_3 XR2_4}}

test layout-rows-3 {two resistors a tenth longer than the widest device row share a row} -body {
    names_by_row [::sizer::layout::resistor_rows [resistor_units RA 54.2 RB 54.2] 100.0]
} -result {{RA RB}}

test layout-rows-4 {two resistors 0.1 um past that length take a row each} -body {
    names_by_row [::sizer::layout::resistor_rows [resistor_units RA 54.25 RB 54.25] 100.0]
} -result {RA RB}

test layout-rows-5 {a resistor longer than the widest device row gets a row of its own, longest first} -body {
    names_by_row [::sizer::layout::resistor_rows [resistor_units RS 10 RL 60] 20.0]
} -result {RL RS}

test layout-rows-6 {no resistors give no rows} -body {
    ::sizer::layout::resistor_rows {} 100.0
} -result {}

test layout-channels-1 {each row's pins go to the channels on its two sides, four channels a band} -body {
    set result {}
    foreach row {1 2 3 4} {
        lappend result [::sizer::layout::pin_channel $row in] [::sizer::layout::pin_channel $row out]
    }
    set result
} -result {0 1 3 2 4 5 7 6}

# capacitors against resistor bodies

proc capacitor_rects {script} {
    set rects {}
    foreach {match name w l x y} [regexp -all -inline {getcell (cmim_w(\S+)_l(\S+)) child 0um 0um parent (\S+)um (\S+)um} $script] {
        lassign [list [string map {p .} $w] [string map {p .} $l]] w l
        lappend rects [list [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]]
    }
    return $rects
}

proc covered_bodies {script} {
    set found {}
    set rects [capacitor_rects $script]
    if {![llength $rects]} { return "no capacitor placed" }
    foreach {match name body} [regexp -all -inline -line {^\s*# (\S+) body (\S+ \S+ \S+ \S+) um} $script] {
        lassign $body bx1 by1 bx2 by2
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1} { lappend found $name }
        }
    }
    return $found
}

test layout-caps-1 {no capacitor covers an rppd body} -body {
    covered_bodies [magic_script $sizes]
} -result {}

test layout-caps-2 {a decoupling capacitor taller than the device rows still clears every rppd body} -body {
    covered_bodies [magic_script [with_size $sizes bias_decap_side_um 60]]
} -result {}

test layout-caps-3 {so does a Miller capacitor taller than the device rows} -body {
    covered_bodies [magic_script [with_size $sizes bias_comp_side_um 60]]
} -result {}

test layout-caps-4 {the cover check finds a capacitor over a body} -body {
    covered_bodies "# XR1 body 10.000 5.000 20.000 5.500 um, clear of metal\ngetcell cmim_w25_l25 child 0um 0um parent 0.000um 0.000um"
} -result {XR1}

# PCell kinds

proc unwritten_kinds {script pcells} {
    set missing {}
    foreach {match kind} [regexp -all -inline {getcell (\S+)} $script] {
        if {[string first "(\"$kind\"," $pcells] < 0} { lappend missing $kind }
    }
    return [lsort -unique $missing]
}

test layout-kinds-1 {every cell the Magic script places is one the PCell step writes} -body {
    set outputs [::sizer::layout::writer $sizes]
    unwritten_kinds [dict get $outputs layout/ring_mixer.tcl] [dict get $outputs layout/pcells.py]
} -result {}

test layout-kinds-2 {the kinds check finds a placed cell that the PCell step leaves out} -body {
    unwritten_kinds "getcell rppd_w0p5_l60 90 child 0um 0um parent 1um 1um" \
        "    (\"rppd_w0p5_l50\", \"rppd\", {\"w\": \"0.5u\", \"l\": \"50u\"},"
} -result {rppd_w0p5_l60}

# wells

test layout-wells-1 {pmos bodies on two nets get two separate wells} -body {
    set netlist ".subckt core_bias VBIAS VDD VSS
XM1 VBIAS VSS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XM2 VSS VSS VBIAS VBIAS sg13_lv_pmos w=2u l=1u ng=1 m=1
XM3 VBIAS VBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends"
    lassign [::sizer::layout::bias_units [::sizer::layout::parse_bias $netlist]] rows capacitors
    set ::sizer::layout::lines {}
    ::sizer::layout::draw_bias $rows $capacitors 0.0 0.0
    set wells {}
    foreach {layer box} [painted [join $::sizer::layout::lines \n]] {
        if {$layer eq "nwell"} { lappend wells $box }
    }
    lassign $wells first second
    list [llength $wells] [expr {[lindex $first 2] + 1.8 <= [lindex $second 0] || [lindex $second 2] + 1.8 <= [lindex $first 0]}]
} -result {2 1}

# pin pairs

proc label_centre {script name} {
    set box ""
    foreach line [split $script \n] {
        set line [string trim $line]
        if {[regexp {^box values (\S+)um (\S+)um (\S+)um (\S+)um$} $line -> x1 y1 x2 y2]} {
            set box [list $x1 $y1 $x2 $y2]
        } elseif {[regexp "^label $name " $line]} {
            lassign $box x1 y1 x2 y2
            return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return "no label $name"
}

test layout-pairs-1 {each pin pair is labelled at one distance from the quad's centre, to 5 nm} -body {
    set script [magic_script $sizes]
    set result {}
    foreach {first second} {IFP IFM LOP LOM RFP RFM} {
        lassign [label_centre $script $first] x1 y1
        lassign [label_centre $script $second] x2 y2
        lappend result [expr {abs(hypot($x1, $y1) - hypot($x2, $y2)) <= 0.005}]
    }
    set result
} -result {1 1 1}

test layout-side-1 {with IF on the emitters the quad stays common-centroid} -body {
    ::sizer::layout::centroid_error [::sizer::layout::quad_placement 10 1 emitter]
} -result {}

test layout-side-2 {with IF on the emitters IF leaves by the side straps and RF by the row straps} -body {
    set script [magic_script [with_size [with_size $sizes ring_if_side emitter] ring_if_cap_um 0]]
    set result {}
    foreach name {IFP IFM RFP RFM} {
        lassign [label_centre $script $name] x y
        lappend result $name [expr {$x < -1 ? "left" : $x > 1 ? "right" : $y > 0 ? "top" : "bottom"}]
    }
    set result
} -result {IFP left IFM right RFP top RFM bottom}

test layout-side-3 {an unknown IF side is refused} -body {
    refusal { ::sizer::layout::quad_placement 10 1 base }
} -match glob -result {*ring_if_side 'base' is not collector or emitter}

# LO feed

proc feed_paths {sizes} {
    set ::sizer::layout::lines {}
    set parts [::sizer::layout::draw_ring [::sizer::value $sizes ring_nx] [::sizer::value $sizes ring_parallel] \
        [::sizer::value $sizes ring_if_side]]
    return [dict get $parts lo_paths]
}

proc rounded {values} {
    dict map {name value} $values { format %.4f $value }
}

proc snapped {rect} {
    lmap value $rect { format %.3f [::sizer::layout::snap $value] }
}

# a copy of a path set with one metal element's start moved along x
proc moved_start {paths name index dx} {
    set path [dict get $paths $name]
    lassign [lindex $path $index] layer rect from to
    lassign $from x y
    lset path $index [list $layer $rect [list [expr {$x + $dx}] $y] $to]
    dict set paths $name $path
    return $paths
}

# the pin moved along its lane, which lengthens one branch and shortens the other
proc moved_pin {paths net dx} {
    foreach name [dict get {LOP {Q1 Q3} LOM {Q2 Q4}} $net] {
        set paths [moved_start $paths $name 0 $dx]
    }
    return $paths
}

# the previous route of the writer: one 0.6 um lane a net with its pin beside Q1 or Q4, a near stub and a far stub
set old_paths {
    Q1 {{metal3 {-12.475 0.4 13.475 1.0} {-11.375 0.7} {-11.675 0.7}} {via2 {-12.415 0.46 -10.935 0.94}}
        {metal2 {-12.475 0.4 -10.875 1.5} {-11.675 0.7} {-11.675 1.43}}}
    Q3 {{metal3 {-12.475 0.4 13.475 1.0} {-11.375 0.7} {12.675 0.7}} {via2 {11.935 0.46 13.415 0.94}}
        {metal2 {11.875 -1.5 13.475 1.0} {12.675 0.7} {12.675 -1.43}}}
    Q2 {{metal3 {-12.475 -1.0 13.475 -0.4} {-11.375 -0.7} {10.675 -0.7}} {via2 {9.935 -0.94 11.415 -0.46}}
        {metal2 {9.875 -1.0 11.475 1.5} {10.675 -0.7} {10.675 1.43}}}
    Q4 {{metal3 {-12.475 -1.0 13.475 -0.4} {-11.375 -0.7} {-11.675 -0.7}} {via2 {-12.415 -0.94 -10.935 -0.46}}
        {metal2 {-12.475 -1.5 -10.875 -0.4} {-11.675 -0.7} {-11.675 -1.43}}}
}

test layout-lo-1 {each base sees the hand-calculated resistance from its LO pin} -body {
    # 11.675 um of 1.08 um metal3 lane, 1.44 um of 5 um metal3 drop, 36 via2 cuts, 1.13 um of 5 um metal2 stub
    set hand [expr {0.088 * 11.675 / 1.08 + 0.088 * 1.44 / 5.0 + 9.0 / 36 + 0.088 * 1.13 / 5.0}]
    set result {}
    dict for {name value} [::sizer::layout::lo_resistances [feed_paths $sizes]] {
        lappend result $name [expr {abs($value - $hand) < 0.001}]
    }
    list [format %.4f $hand] $result
} -result {1.2465 {Q1 1 Q2 1 Q3 1 Q4 1}}

test layout-lo-2 {the four paths stay equal with IF on the emitters, at Nx 1 and with two devices a position} -body {
    set result {}
    foreach {key value} {ring_if_side emitter ring_nx 1 ring_parallel 2} {
        set paths [feed_paths [with_size $sizes $key $value]]
        set values [rounded [::sizer::layout::lo_resistances $paths]]
        lappend result [llength [lsort -unique [dict values $values]]] [::sizer::layout::lo_balance_error $paths]
    }
    set result
} -result {1 {} 1 {} 1 {}}

test layout-lo-3 {every rectangle of the LO paths is painted on its layer} -body {
    set script [magic_script $sizes]
    set boxes [painted $script]
    set missing {}
    dict for {name path} [feed_paths $sizes] {
        foreach element $path {
            lassign $element layer rect
            set found 0
            foreach {painted_layer box} $boxes {
                if {$painted_layer eq $layer && $box eq [snapped $rect]} { set found 1 }
            }
            if {!$found} { lappend missing $name $layer }
        }
    }
    set missing
} -result {}

# breaks in a path: its start off the pin, a metal element not starting where the last ended,
# a via outside the metals it joins, or an end off the base strap
proc path_breaks {path pin strap} {
    set breaks {}
    set point $pin
    set last_layer ""
    set last_rect ""
    for {set index 0} {$index < [llength $path]} {incr index} {
        lassign [lindex $path $index] layer rect from to
        if {[string match via* $layer]} {
            set level [string range $layer 3 end]
            lassign [lindex $path [expr {$index + 1}]] next_layer next_rect
            lassign $rect x1 y1 x2 y2
            foreach {metal around} [list $last_layer $last_rect $next_layer $next_rect] {
                lassign $around mx1 my1 mx2 my2
                if {$metal ni [list metal$level metal[expr {$level + 1}]] || $x1 < $mx1 || $y1 < $my1 || $x2 > $mx2 || $y2 > $my2} {
                    lappend breaks "$layer outside $metal"
                }
            }
            continue
        }
        if {abs([lindex $from 0] - [lindex $point 0]) > 1e-6 || abs([lindex $from 1] - [lindex $point 1]) > 1e-6} {
            lappend breaks [format "%s starts at %.3f %.3f, not %.3f %.3f" $layer {*}$from {*}$point]
        }
        set point $to
        set last_layer $layer
        set last_rect $rect
    }
    lassign $strap sx1 sy1 sx2 sy2
    lassign $point x y
    if {$x < $sx1 || $x > $sx2 || (abs($y - $sy1) > 1e-6 && abs($y - $sy2) > 1e-6)} {
        lappend breaks [format "ends at %.3f %.3f, off the strap" $x $y]
    }
    return $breaks
}

test layout-lo-4 {each LO path runs unbroken from its pin label to the edge of its base strap} -body {
    set ::sizer::layout::lines {}
    set parts [::sizer::layout::draw_ring 10 1 collector]
    set script [magic_script $sizes]
    set result {}
    dict for {name path} [dict get $parts lo_paths] {
        set net [dict get {Q1 LOP Q3 LOP Q2 LOM Q4 LOM} $name]
        set strap [::sizer::layout::union {*}[dict get $parts basestrap,$name]]
        lappend result $name [path_breaks $path [label_centre $script $net] $strap]
    }
    set result
} -result {Q1 {} Q2 {} Q3 {} Q4 {}}

test layout-lo-5 {the break check finds a path that does not start at its pin} -body {
    set ::sizer::layout::lines {}
    set parts [::sizer::layout::draw_ring 10 1 collector]
    set path [dict get [moved_start [dict get $parts lo_paths] Q1 0 0.5] Q1]
    path_breaks $path {-2.7 1.44} [::sizer::layout::union {*}[dict get $parts basestrap,Q1]]
} -result {{metal3 starts at -2.200 1.440, not -2.700 1.440}}

test layout-lo-6 {LOP and LOM are drawn with the same rectangles on each layer} -body {
    set paths [feed_paths $sizes]
    set shapes {}
    foreach {net names} {LOP {Q1 Q3} LOM {Q2 Q4}} {
        set rects {}
        foreach name $names {
            foreach element [dict get $paths $name] {
                lassign $element layer rect
                lassign $rect x1 y1 x2 y2
                lappend rects [list $layer [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]]]
            }
        }
        dict set shapes $net [lsort $rects]
    }
    list [expr {[dict get $shapes LOP] eq [dict get $shapes LOM]}] [llength [dict get $shapes LOP]]
} -result {1 8}

test layout-lo-7 {the previous route fails the balance check with its hand-calculated paths} -body {
    # Q1: 0.3 um of 0.6 um lane, 4 cuts, 0.73 um of 1.6 um stub; Q3: 24.05 um of lane, 4 cuts, 2.13 um of stub
    set hand_near [expr {0.088 * 0.3 / 0.6 + 9.0 / 4 + 0.088 * 0.73 / 1.6}]
    set hand_far [expr {0.088 * 24.05 / 0.6 + 9.0 / 4 + 0.088 * 2.13 / 1.6}]
    list [format "%.4f %.4f" $hand_near $hand_far] [rounded [::sizer::layout::lo_resistances $old_paths]] \
        [::sizer::layout::lo_balance_error $old_paths]
} -result {{2.3342 5.8945} {Q1 2.3342 Q2 5.6011 Q3 5.8945 Q4 2.3342} {Q1 sees 2.334 ohm and Q3 5.894 ohm, over 0.01 of the least}}

test layout-lo-8 {LOP's pin moved 0.08 um toward Q3, just past the 1 % limit, fails with Q1 the greatest} -body {
    ::sizer::layout::lo_balance_error [moved_pin [feed_paths $sizes] LOP 0.08]
} -result {Q3 sees 1.240 ohm and Q1 1.253 ohm, over 0.01 of the least}

test layout-lo-9 {LOP's pin moved 0.08 um toward Q1 fails with Q3 the greatest} -body {
    ::sizer::layout::lo_balance_error [moved_pin [feed_paths $sizes] LOP -0.08]
} -result {Q1 sees 1.240 ohm and Q3 1.253 ohm, over 0.01 of the least}

test layout-lo-10 {LOM's pin moved 0.07 um, inside the limit, passes} -body {
    ::sizer::layout::lo_balance_error [moved_pin [feed_paths $sizes] LOM 0.07]
} -result {}

test layout-lo-11 {a path set without Q4 is refused} -body {
    refusal { ::sizer::layout::lo_balance_error [dict remove [feed_paths $sizes] Q4] }
} -result {layout: LO path: no path to the base of Q4}

test layout-lo-12 {a garbled path element is refused} -body {
    set result {}
    foreach element {
        {metal9 {0 0 1 1} {0 0.5} {1 0.5}}
        {metal3 {0 0 1 x} {0 0.5} {1 0.5}}
        {metal3 {0 0 1 1} {0 0.5} {2 0.5}}
        {metal3 {0 0 1 1} {0 0} {1 1}}
        {via2 {0 0 0.15 0.15}}
    } {
        lappend result [refusal [list ::sizer::layout::element_resistance $element]]
    }
    join $result \n
} -result {layout: LO path: no resistance for layer 'metal9'
layout: LO path: '0 0 1 x' is not a rectangle
layout: LO path: point 2 0.5 lies outside its metal3 rectangle '0 0 1 1'
layout: LO path: a metal3 element runs along neither axis
layout: LO path: no via2 cut fits in '0 0 0.15 0.15'}

test layout-lo-13 {the writer refuses an unbalanced feed} -body {
    set saved $::sizer::layout::lo_tolerance
    set ::sizer::layout::lo_tolerance -0.001
    try {
        refusal { ::sizer::layout::writer $sizes }
    } finally {
        set ::sizer::layout::lo_tolerance $saved
    }
} -match glob -result {layout: the LO feed is not balanced: *}

test layout-lo-14 {the writer's sheet and cut resistances are the kit's typical ones} -body {
    set channel [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf] r]
    set kit {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^CONDUCTOR\s+(Metal[1-5])\s.*RPSQ=([0-9.]+)} $line -> name value] ||
                [regexp {^VIA\s+(Via[1-4])\s.*RPV=([0-9.]+)} $line -> name value]} {
            dict set kit [string tolower $name] $value
        }
    }
    close $channel
    set result {}
    dict for {layer value} $::sizer::layout::resistance {
        lappend result $layer [expr {[dict exists $kit $layer] && [dict get $kit $layer] == $value}]
    }
    set result
} -result {metal1 1 metal2 1 metal3 1 metal4 1 metal5 1 via1 1 via2 1 via3 1 via4 1}

proc straps_of_length {length} {
    set straps {}
    foreach {position sx sy} {-1,1 -1 1 1,1 1 1 1,-1 1 -1 -1,-1 -1 -1} {
        set xs [list [expr {$sx * 0.8}] [expr {$sx * (0.8 + $length)}]]
        set ys [list [expr {$sy * 1.13}] [expr {$sy * 1.98}]]
        dict set straps $position [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return $straps
}

test layout-lo-15 {base straps 1.19 um long, too short for two arrays 0.4 um wide, are refused} -body {
    refusal { ::sizer::layout::lo_frame [straps_of_length 1.19] }
} -result {layout: LO feed: the base straps leave no room for the lanes and arrays}

test layout-lo-16 {base straps 1.21 um long take two arrays 0.405 um wide} -body {
    format %.3f [dict get [::sizer::layout::lo_frame [straps_of_length 1.21]] width]
} -result {0.405}

test layout-lo-17 {a feed without a base strap at one position is refused} -body {
    refusal { ::sizer::layout::lo_frame [dict remove [straps_of_length 18.6] 1,-1] }
} -result {layout: LO feed: no base strap at position 1,-1}

# cut rule

set probe_rects {
    {0 0 2.0 2.0} {5 0 6.42 1.42} {10 0 11.43 1.43} {15 0 19.88 1.08} {20 0 21.48 0.48} {25 0 28.0 1.5}
}

test layout-cuts-1 {the cut rule, with 0.29 um spacing only past 1.42 um each way} -body {
    lmap rect $probe_rects { ::sizer::layout::cut_count $rect }
} -result {16 9 9 36 4 18}

# the two build steps, run on their own

proc run_tool {folder args} {
    set status 0
    if {[catch {exec -ignorestderr {*}$args < /dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

test layout-run-1 {the Magic script stops with status 1 when a PCell file is missing} -body {
    set folder [file join $root build tests layout missing]
    file delete -force $folder
    file mkdir [file join $folder layout]
    set channel [open [file join $folder layout ring_mixer.tcl] w]
    puts -nonewline $channel [magic_script $sizes]
    close $channel
    set here [pwd]
    cd $folder
    try {
        lassign [run_tool $folder env PDK=ihp-sg13g2 magic -dnull -noconsole \
            -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring_mixer.tcl] status output
    } finally {
        cd $here
    }
    list $status [regexp {layout: build/pcells/npn13G2_nx10.gds is missing} $output] [file exists [file join $folder build gds ring_mixer.gds]]
} -result {1 1 0}

test layout-run-2 {the PCell step stops when a shape the script connects to is not in the PCell} -body {
    set folder [file join $root build tests layout landing]
    file delete -force $folder
    file mkdir [file join $folder layout]
    set kinds [list ptap1_1u ptap1 {w 1u l 1u} {{8 0} {0.08 0.08 0.92 0.92}} \
        ptap1_shifted ptap1 {w 1u l 1u} {{8 0} {1.08 0.08 1.92 0.92}}]
    set channel [open [file join $folder layout pcells.py] w]
    puts -nonewline $channel [::sizer::layout::pcell_script $kinds]
    close $channel
    set here [pwd]
    cd $folder
    try {
        lassign [run_tool $folder env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK=ihp-sg13g2 \
            klayout -zz -r layout/pcells.py] status output
    } finally {
        cd $here
    }
    list $status [regexp {wrote build/pcells/ptap1_1u.gds} $output] \
        [regexp {pcells: ptap1_shifted has no 8/0 shape over 1.080 0.080 1.920 0.920} $output] \
        [file exists [file join $folder build pcells ptap1_shifted.gds]]
} -result {1 1 1 0}

# cut rule against Magic

test layout-cuts-magic {Magic writes the cuts the rule counts} -body {
    set folder [file join $root build tests layout cuts]
    file delete -force $folder
    file mkdir $folder
    set script "drc off\nproc draw {} {\n    load probe -silent\n"
    foreach rect $probe_rects {
        append script "    box values [join [lmap value $rect { format %.3fum $value }]]\n"
        append script "    paint metal2\n    paint metal3\n    paint via2\n"
    }
    append script "    gds write probe.gds\n}\n"
    append script "if {\[catch draw message\]} { puts stderr \$message; exit 1 }\nquit -noprompt\n"
    set channel [open [file join $folder probe.tcl] w]
    puts -nonewline $channel $script
    close $channel
    set here [pwd]
    cd $folder
    try {
        lassign [run_tool $folder env PDK=ihp-sg13g2 magic -dnull -noconsole \
            -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc probe.tcl] status
        lassign [run_tool $folder klayout -zz -rd gds=probe.gds -rd layer=29/0 \
            -rd boxes=[join [lmap rect $probe_rects { join $rect , }] {;}] \
            -r [file join $root tests cases layout count_cuts.py]] count_status output
    } finally {
        cd $here
    }
    set counts [lmap {word box count} [regexp -all -inline -line {^cuts (\S+) (\d+)$} $output] { set count }]
    list $status $count_status [expr {$counts eq [lmap rect $probe_rects { ::sizer::layout::cut_count $rect }]}] $counts
} -result {0 0 1 {16 9 9 36 4 18}}

test layout-cuts-missing {the cut count stops with status 1 on a missing GDS} -body {
    set folder [file join $root build tests layout cuts_missing]
    file delete -force $folder
    file mkdir $folder
    lassign [run_tool $folder klayout -zz -rd gds=[file join $folder none.gds] -rd layer=29/0 -rd boxes=0,0,1,1 \
        -r [file join $root tests cases layout count_cuts.py]] status output
    list $status [regexp {count_cuts: cannot read} $output]
} -result {1 1}

# the shunts' frames as the writer draws them for the project's quad, with the drawn lines kept apart
proc shunt_frames {} {
    set ::sizer::layout::lines {}
    set ring [::sizer::layout::draw_ring 10 1 collector]
    set frames {}
    foreach name {Q1 Q2 Q3 Q4} {
        dict set frames $name [::sizer::layout::base_shunt_frame $ring $name 8]
    }
    return $frames
}

proc shifted {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc shunt_moved {frames name key dx dy} {
    dict set frames $name $key [shifted [dict get $frames $name $key] $dx $dy]
    return $frames
}

test layout-shunts-1 {the drawn base shunts and IF shunt keep the placement rules} -body {
    ::sizer::layout::shunt_symmetry_error [shunt_frames] [::sizer::layout::if_shunt_mim 5]
} -result {}

test layout-shunts-2 {each base shunt lies across its quadrant's centre from its LO drop} -body {
    set result {}
    dict for {name frame} [shunt_frames] {
        lassign [dict get $frame mim] x1 y1 x2 y2
        lappend result $name [dict get $frame toward] [expr {$y1 > 0 ? "above" : "below"}]
    }
    set result
} -result {Q1 1 above Q2 -1 above Q3 1 below Q4 -1 below}

test layout-shunts-3 {Q1's shunt moved 0.0005 um along x, inside the tolerance, passes} -body {
    ::sizer::layout::shunt_symmetry_error [shunt_moved [shunt_frames] Q1 mim 0.0005 0.0] ""
} -result {}

test layout-shunts-4 {Q1's shunt moved 0.002 um along x breaks its mirror with Q2} -body {
    ::sizer::layout::shunt_symmetry_error [shunt_moved [shunt_frames] Q1 mim 0.002 0.0] ""
} -match glob -result {the shunts of Q1 and Q2 are no mirror images*}

test layout-shunts-5 {Q2's shunt moved 0.002 um along y breaks the same mirror} -body {
    ::sizer::layout::shunt_symmetry_error [shunt_moved [shunt_frames] Q2 mim 0.0 0.002] ""
} -match glob -result {the shunts of Q1 and Q2 are no mirror images*}

test layout-shunts-6 {Q3 and Q4 moved 0.002 um farther down, mirror kept, differ from the top row} -body {
    set frames [shunt_moved [shunt_frames] Q3 mim 0.0 -0.002]
    ::sizer::layout::shunt_symmetry_error [shunt_moved $frames Q4 mim 0.0 -0.002] ""
} -match glob -result {the distance from the centre line of the shunt of Q3 is 8.012 um against 8.010 um at Q1}

test layout-shunts-7 {Q1 and Q2 moved 0.002 um farther down, mirror kept, differ from the bottom row} -body {
    set frames [shunt_moved [shunt_frames] Q1 mim 0.0 0.002]
    ::sizer::layout::shunt_symmetry_error [shunt_moved $frames Q2 mim 0.0 0.002] ""
} -match glob -result {the distance from the centre line of the shunt of Q3 is 8.010 um against 8.012 um at Q1}

test layout-shunts-8 {Q3 and Q4 moved 0.002 um apart, mirror kept, stand farther from their risers} -body {
    set frames [shunt_moved [shunt_frames] Q3 mim 0.002 0.0]
    ::sizer::layout::shunt_symmetry_error [shunt_moved $frames Q4 mim -0.002 0.0] ""
} -match glob -result {the gap to the riser of the shunt of Q3 is 2.602 um against 2.600 um at Q1}

test layout-shunts-9 {a riser tapped 0.1 um past its via2 array is refused} -body {
    set frames [shunt_frames]
    lassign [dict get $frames Q4 array] ax1 ay1 ax2 ay2
    lassign [dict get $frames Q4 tap] tx1 ty1 tx2 ty2
    ::sizer::layout::shunt_symmetry_error [shunt_moved $frames Q4 tap 0.0 [expr {$ay2 - $ty2 + 0.1}]] ""
} -result {the riser of Q4 leaves the LO feed off its via2 array}

test layout-shunts-10 {base shunts without one for Q3 are refused} -body {
    set frames [shunt_frames]
    dict unset frames Q3
    ::sizer::layout::shunt_symmetry_error $frames ""
} -result {no base shunt for Q3}

test layout-shunts-11 {the IF shunt 0.0005 um off the centre line passes, 0.002 um fails} -body {
    set mim [::sizer::layout::if_shunt_mim 5]
    list [::sizer::layout::shunt_symmetry_error {} [shifted $mim 0.0 0.0005]] \
        [::sizer::layout::shunt_symmetry_error {} [shifted $mim 0.0 -0.002]]
} -result {{} {the IF shunt spans -2.502 to 2.498 um, off the centre line}}

test layout-shunts-14 {with IF on the emitters the base shunts keep the rules and an IF shunt is refused} -body {
    set trial [with_size [with_size [with_size $sizes ring_if_side emitter] ring_if_cap_um 5] ring_base_cap_um 8]
    list [regexp -all {identify XCB\d} [magic_script [with_size $trial ring_if_cap_um 0]]] \
        [refusal { magic_script $trial }]
} -match glob -result {4 {*IF shunt is drawn only with IF on the collectors, not on the emitters}}

test layout-shunts-15 {a base shunt missing from the quad's top right is refused} -body {
    set frames [shunt_frames]
    dict set frames Q2 column -1
    ::sizer::layout::shunt_symmetry_error $frames ""
} -result {no base shunt in the quad's position 1,1}

test layout-shunts-12 {the script places the five shunts at attempt 2's sizes and none at 0} -body {
    set result {}
    foreach {if_cap base_cap} {5 8 0 0 5 0} {
        set script [magic_script [with_size [with_size $sizes ring_if_cap_um $if_cap] ring_base_cap_um $base_cap]]
        lappend result [lsort [regexp -all -inline {XC(?:IF|B\d)} $script]]
    }
    set result
} -result {{XCB1 XCB2 XCB3 XCB4 XCIF} {} XCIF}

test layout-shunts-13 {the PCell step makes the shunts' cmims with their landings at attempt 2's sizes} -body {
    set pcells [dict get [::sizer::layout::writer [with_size [with_size $sizes ring_if_cap_um 5] ring_base_cap_um 8]] layout/pcells.py]
    list [regexp {\("cmim_w5_l5", "cmim", \{"w": "5u", "l": "5u"\}} $pcells] \
        [regexp {\("cmim_w8_l8", "cmim", \{"w": "8u", "l": "8u"\}} $pcells]
} -result {1 1}

cleanupTests
