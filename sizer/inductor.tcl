namespace eval ::sizer::inductor {
    namespace path ::sizer

    variable defaults {d_um 15.48 w_um 2.0 s_um 2.1 turns 1 frequency_ghz 78.0}
    variable limits {w_um {2.0 30.0} d_um {14.0 300.0} turns {1 1} frequency_ghz {0.1 300.0}}

    # octagon coefficients of the current-sheet and modified Wheeler expressions
    variable sheet {c1 1.07 c2 2.29 c3 0.00 c4 0.19}
    variable wheeler {k1 2.25 k2 3.55}

    # The PCell keeps 30 um between the turn and the edge of its IND box and runs both leads
    # across that gap to pins on the edge, so each lead is 30 um plus half a width long.
    variable lead_um 30.0

    variable mu0 [expr {4e-7 * acos(-1)}]
    variable epsilon0 8.8541878e-12
    variable itf_path ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
    variable pcell_script [file join [file dirname [file normalize [info script]]] inductor_pcell.py]
}

# the PCell's smallest d for one turn, which it takes in place of a smaller one without a word
proc ::sizer::inductor::smallest_d {w s} {
    set half [expr {floor((($s + 2.0 * $w) * (1.0 + sqrt(2.0)) / 2.0 + 0.02) * 100.0 + 1e-6) / 100.0}]
    return [expr {2.0 * $half}]
}

proc ::sizer::inductor::on_grid {value} {
    expr {abs($value * 100.0 - round($value * 100.0)) < 1e-6}
}

proc ::sizer::inductor::checked {args} {
    variable defaults
    variable limits
    set geometry [dict merge $defaults $args]
    dict for {key value} $geometry {
        if {![dict exists $defaults $key]} {
            fail "inductor: no parameter $key"
        }
        if {![string is double -strict $value]} {
            fail "inductor: $key is '$value', not a number"
        }
    }
    dict for {key range} $limits {
        lassign $range low high
        set value [dict get $geometry $key]
        if {$value < $low || $value > $high} {
            fail "inductor: $key of $value is outside $low to $high"
        }
    }
    if {![string is integer -strict [dict get $geometry turns]]} {
        fail "inductor: turns of [dict get $geometry turns] is not a whole number"
    }
    dict with geometry {
        foreach {name value} [list d $d_um w $w_um s $s_um] {
            if {![on_grid $value]} {
                fail "inductor: $name of $value um is off the PCell's 0.01 um grid"
            }
        }
        set least [smallest_d $w_um $s_um]
        if {$d_um < $least - 1e-9} {
            fail "inductor: d of $d_um um is below [format %.2f $least] um, where the PCell draws a larger turn"
        }
    }
    return $geometry
}

# the ITF's TopMetal2 and the dielectrics under it, down to the substrate
proc ::sizer::inductor::read_stack {path} {
    if {![file isfile $path]} {
        fail "inductor: no ITF at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set metal {}
    set below {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{(.*)\}\s*$} $line -> kind name fields]} {
            if {[regexp {^(DIELECTRIC|CONDUCTOR)\M} $line]} {
                fail "inductor: $path: cannot read '$line'"
            }
            continue
        }
        set values [dict create]
        foreach {- key number} [regexp -all -inline {(\w+)=(\S+)} $fields] {
            dict set values $key $number
        }
        if {$kind eq "CONDUCTOR" && $name eq "TopMetal2"} {
            foreach key {THICKNESS RPSQ} {
                if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                    fail "inductor: $path: TopMetal2 has no number for $key"
                }
            }
            set metal [dict create thickness_um [dict get $values THICKNESS] ohm_square [dict get $values RPSQ]]
            continue
        }
        if {$kind eq "DIELECTRIC" && [dict size $metal]} {
            foreach key {THICKNESS ER} {
                if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                    fail "inductor: $path: dielectric $name has no number for $key"
                }
            }
            lappend below [list $name [dict get $values THICKNESS] [dict get $values ER]]
        }
    }
    if {![dict size $metal]} {
        fail "inductor: $path has no TopMetal2"
    }
    if {![llength $below]} {
        fail "inductor: $path has no dielectric under TopMetal2"
    }
    return [dict merge $metal [dict create below $below]]
}

# capacitance a square um under TopMetal2, with the layers in series; the metals below are
# left out of the inductor by the PCell, and their dielectric is taken as the ITF lists it
proc ::sizer::inductor::area_capacitance {stack} {
    variable epsilon0
    set height 0.0
    set sum 0.0
    foreach layer [dict get $stack below] {
        lassign $layer name thickness relative
        set height [expr {$height + $thickness}]
        set sum [expr {$sum + $thickness / $relative}]
    }
    return [list [expr {$epsilon0 / ($sum * 1e-6) * 1e-12}] $height]
}

# Current-sheet expression of "Simple Accurate Expressions for Planar Spiral Inductances",
# section on the current-sheet approximation, octagon coefficients of its table.
proc ::sizer::inductor::current_sheet_h {n d_in d_out} {
    variable sheet
    variable mu0
    dict with sheet {}
    set average [expr {($d_out + $d_in) / 2.0 * 1e-6}]
    set fill [expr {($d_out - $d_in) / ($d_out + $d_in)}]
    return [expr {$mu0 * $n * $n * $average * $c1 / 2.0 * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}]
}

# modified Wheeler expression of the same paper, section on that expression
proc ::sizer::inductor::wheeler_h {n d_in d_out} {
    variable wheeler
    variable mu0
    dict with wheeler {}
    set average [expr {($d_out + $d_in) / 2.0 * 1e-6}]
    set fill [expr {($d_out - $d_in) / ($d_out + $d_in)}]
    return [expr {$k1 * $mu0 * $n * $n * $average / (1.0 + $k2 * $fill)}]
}

# Two parallel leads that carry opposite currents, from the self inductance of a straight bar and the
# mutual inductance of two bars at their geometric mean distance in "Design of Planar Rectangular
# Microelectronic Inductors", section on the calculation of self and mutual inductance.
proc ::sizer::inductor::lead_pair_h {length width thickness pitch} {
    variable mu0
    set factor [expr {$mu0 / (2.0 * acos(-1)) * $length * 1e-6}]
    set section [expr {$width + $thickness}]
    set self [expr {$factor * (log(2.0 * $length / $section) + 0.50049 + $section / (3.0 * $length))}]
    set ratio [expr {$pitch / $width}]
    set distance [expr {$pitch * exp(-1.0 / (12.0 * pow($ratio, 2)) - 1.0 / (60.0 * pow($ratio, 4)) \
        - 1.0 / (168.0 * pow($ratio, 6)) - 1.0 / (360.0 * pow($ratio, 8)))}]
    set q [expr {$length / $distance}]
    set mutual [expr {$factor * (log($q + sqrt(1.0 + $q * $q)) - sqrt(1.0 + 1.0 / ($q * $q)) + 1.0 / $q)}]
    return [expr {2.0 * ($self - $mutual)}]
}

# Skin depth of the metal from its sheet resistance and thickness. With the depth well under the
# width and thickness, the current is taken to flow in one depth around the whole perimeter, after
# the incremental-inductance rule of "Formulas for the Skin Effect" for a conductor far from its return.
proc ::sizer::inductor::skin_factor {ohm_square thickness_um width_um frequency_ghz} {
    variable mu0
    set resistivity [expr {$ohm_square * $thickness_um * 1e-6}]
    set depth [expr {sqrt($resistivity / (acos(-1) * $frequency_ghz * 1e9 * $mu0)) * 1e6}]
    set factor [expr {$width_um * $thickness_um / (2.0 * ($width_um + $thickness_um) * $depth)}]
    return [list [expr {max(1.0, $factor)}] $depth]
}

# every element of one inductor2 as the PCell draws it, in SI units
proc ::sizer::inductor::elements {geometry stack} {
    variable lead_um
    dict with geometry {}
    set thickness [dict get $stack thickness_um]
    set d_out [expr {$d_um + 2.0 * $w_um}]
    set average [expr {$d_um + $w_um}]

    # the turn's mean octagon less the span between the two lead centres
    set turn_um [expr {8.0 * tan(acos(-1) / 8.0) * $average - ($w_um + $s_um)}]
    set lead_length [expr {$lead_um + $w_um / 2.0}]
    set length [expr {$turn_um + 2.0 * $lead_length}]

    set turn_h [current_sheet_h $turns $d_um $d_out]
    set leads_h [lead_pair_h $lead_length $w_um $thickness [expr {$w_um + $s_um}]]
    set dc_ohm [expr {[dict get $stack ohm_square] * $length / $w_um}]
    lassign [skin_factor [dict get $stack ohm_square] $thickness $w_um $frequency_ghz] rise depth
    lassign [area_capacitance $stack] farad_um2 height
    set oxide_f [expr {$farad_um2 * $w_um * $length}]

    return [dict create \
        turn_h $turn_h \
        leads_h $leads_h \
        total_h [expr {$turn_h + $leads_h}] \
        wheeler_h [wheeler_h $turns $d_um $d_out] \
        turn_dc_ohm [expr {[dict get $stack ohm_square] * $turn_um / $w_um}] \
        dc_ohm $dc_ohm \
        ac_ohm [expr {$dc_ohm * $rise}] \
        skin_um $depth \
        oxide_f $oxide_f \
        oxide_um $height \
        length_um $length \
        box_um [expr {$d_out + 2.0 * $lead_um + 0.02}]]
}

# the resistance holds at one frequency, so the name carries it and models of two frequencies can meet
proc ::sizer::inductor::name {geometry} {
    set words {}
    foreach {key letter} {d_um d w_um w} {
        lappend words $letter[string map {. p} [format %g [dict get $geometry $key]]]
    }
    lappend words [string map {. p} [format %g [dict get $geometry frequency_ghz]]]ghz
    return inductor2_[join $words _]
}

proc ::sizer::inductor::subcircuit {geometry stack} {
    set parts [elements $geometry $stack]
    set name [name $geometry]
    dict with parts {}
    set ghz [format %g [dict get $geometry frequency_ghz]]
    return [join [list \
        "* inductor2 d [dict get $geometry d_um] um, w [dict get $geometry w_um] um, s [dict get $geometry s_um] um, [dict get $geometry turns] turn" \
        "* turn [format %.2f [expr {$turn_h * 1e12}]] pH, leads [format %.2f [expr {$leads_h * 1e12}]] pH, dc [format %.4f $dc_ohm] ohm, skin depth [format %.3f $skin_um] um at $ghz GHz" \
        ".subckt $name la lb sub" \
        "rseries la n1 [format %.6g $ac_ohm]" \
        "lturn n1 n2 [format %.6g $turn_h]" \
        "lleads n2 lb [format %.6g $leads_h]" \
        "cla la sub [format %.6g [expr {$oxide_f / 2.0}]]" \
        "clb lb sub [format %.6g [expr {$oxide_f / 2.0}]]" \
        ".ends $name" \
        ""] \n]
}

# geometries given as d/w in um, such as 15.48/2
proc ::sizer::inductor::parse_geometry {word frequency_ghz} {
    if {![regexp {^([0-9.]+)/([0-9.]+)$} $word -> d w]} {
        fail "inductor: '$word' is not d/w in um"
    }
    return [checked d_um $d w_um $w frequency_ghz $frequency_ghz]
}

proc ::sizer::inductor::model_text {geometries stack} {
    set text "* [made_by]\n"
    append text "* Resistance is the skin-effect value at one frequency. Capacitance is the oxide's parallel plate under the trace.\n\n"
    foreach geometry $geometries {
        append text [subcircuit $geometry $stack] \n
    }
    return $text
}

proc ::sizer::inductor::stack_path {} {
    variable itf_path
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "inductor: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) $itf_path]
}

# lEstim, rEstim and the box of the kit's PCell, drawn through klayout -zz
proc ::sizer::inductor::pcell_estimate {geometry folder} {
    variable pcell_script
    global env
    if {[auto_execok klayout] eq ""} {
        fail "inductor: klayout is not installed"
    }
    set technology [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    file mkdir $folder
    set saved [array get env KLAYOUT_PATH]
    set env(KLAYOUT_PATH) $technology
    try {
        set status [catch {exec klayout -zz -rd d=[dict get $geometry d_um]u -rd w=[dict get $geometry w_um]u \
            -rd s=[dict get $geometry s_um]u -r $pcell_script 2>@1} output]
    } finally {
        unset env(KLAYOUT_PATH)
        array set env $saved
    }
    if {$status} {
        fail "inductor: klayout failed on the PCell: [string trim $output]"
    }
    return [read_estimate $output]
}

# the script's lines, with the kit's units: pH for lEstim and an engineering suffix for rEstim
proc ::sizer::inductor::read_estimate {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(lEstim|rEstim|box_um) = (\S+)$} [string trim $line] -> key text]} { continue }
        if {[dict exists $found $key]} {
            fail "inductor: the PCell script printed $key twice"
        }
        dict set found $key [engineering $text]
    }
    foreach key {lEstim rEstim box_um} {
        if {![dict exists $found $key]} {
            fail "inductor: the PCell script printed no $key"
        }
    }
    return $found
}

proc ::sizer::inductor::engineering {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)(H)?$} $text -> number prefix unit]} {
        fail "inductor: '$text' is not a number with a unit prefix"
    }
    return [expr {$number * [dict get $scale $prefix]}]
}

# Q of the subcircuit at one frequency from an ngspice AC run, with lb and sub grounded
proc ::sizer::inductor::q_deck {geometry stack} {
    set ghz [dict get $geometry frequency_ghz]
    return "Q of [name $geometry] from an AC run
[subcircuit $geometry $stack]
xl la 0 0 [name $geometry]
idrive 0 la dc 0 ac 1
.control
set num_threads=1
ac lin 1 ${ghz}e9 ${ghz}e9
let reactance = imag(v(la))
let resistance = real(v(la))
let q = reactance/resistance
print q reactance resistance
.endc
.end
"
}

proc ::sizer::inductor::q_run {geometry stack folder} {
    set outputs [::sizer::gummel::run [list $folder [q_deck $geometry $stack] {}] 1]
    return [::sizer::bench_read [dict get $outputs $folder] {q reactance resistance} "inductor: Q run in $folder"]
}
