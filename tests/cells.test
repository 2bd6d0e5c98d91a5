package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set runs [file join $root build tests cells]
# the sizes file read without the other writers' keys, which this file does not test
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]

proc views {sizes} {
    set ::sizer::command "bin/sizer views spec/ring_mixer.sizes"
    return [dict create {*}[::sizer::cells::write $sizes]]
}

proc with_size {sizes key value} {
    dict set sizes $key [list $value "test case"]
    return $sizes
}

proc tt_header {} {
    return [join {
        ".lib cornerMOSlv.lib mos_tt"
        ".lib cornerHBT.lib hbt_typ"
        ".lib cornerRES.lib res_typ"
        ".lib cornerCAP.lib cap_typ"
        ".temp 27"
        ".option seed=1"
        ".param vdd=1.2"
    } \n]
}

# every "name = number" line of a run; a named figure that is missing or not a number stops the reading
proc figures {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_]+)\s+=\s+(\S+)\s*$} $line -> name number]} {
            dict set found $name $number
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in the run"
        }
        if {![string is double -strict [dict get $found $name]]} {
            error "figure $name is not a number: [dict get $found $name]"
        }
    }
    return $found
}

# ring devices as written, by instance name, as collector base emitter substrate and Nx
proc ring_devices {text} {
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".subckt ring_core *" $line]} { set inside 1; continue }
        if {[string match ".ends*" $line]} { set inside 0; continue }
        if {!$inside || ![string match X* $line] || [string match "* cap_cmim *" $line]} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\s+Nx=(\d+)\s} $line -> name c b e s nx]} {
            error "ring line not understood: $line"
        }
        dict set devices $name [list $c $b $e $s $nx]
    }
    return $devices
}

# the connection table of the architecture, one row per ring position, IF on the collectors
set connections {
    XQ1 {IFP LOP RFP}
    XQ3 {IFM LOP RFM}
    XQ2 {IFP LOM RFM}
    XQ4 {IFM LOM RFP}
}

proc ring_mismatches {devices if_side parallel} {
    set wrong {}
    foreach {position nets} $::connections {
        lassign $nets if_net lo_net rf_net
        if {$if_side eq "collector"} {
            set expected [list $if_net $lo_net $rf_net VSS]
        } else {
            set expected [list $rf_net $lo_net $if_net VSS]
        }
        for {set copy 1} {$copy <= $parallel} {incr copy} {
            set name [expr {$copy == 1 ? $position : "${position}_$copy"}]
            if {![dict exists $devices $name]} {
                lappend wrong "$name missing"
                continue
            }
            if {[lrange [dict get $devices $name] 0 3] ne $expected} {
                lappend wrong "$name on [lrange [dict get $devices $name] 0 3]"
            }
        }
    }
    if {[dict size $devices] != 4 * $parallel} {
        lappend wrong "[dict size $devices] ring devices"
    }
    return $wrong
}

test cells-ring-collector "the ring connection table holds with IF on the collectors" -body {
    ring_mismatches [ring_devices [dict get [views $sizes] cells/ring_mixer.spice]] collector 1
} -result {}

test cells-ring-emitter "the ring connection table holds with IF on the emitters" -body {
    set text [dict get [views [with_size $sizes ring_if_side emitter]] cells/ring_core.spice]
    ring_mismatches [ring_devices $text] emitter 1
} -result {}

test cells-ring-parallel "two devices per position keep the table" -body {
    set text [dict get [views [with_size $sizes ring_parallel 2]] cells/ring_core.spice]
    ring_mismatches [ring_devices $text] collector 2
} -result {}

test cells-ring-planted-swap "the table check finds Q2's base moved to LOP" -body {
    set text [dict get [views $sizes] cells/ring_core.spice]
    regsub -line {^XQ2 IFP LOM RFM} $text {XQ2 IFP LOP RFM} text
    ring_mismatches [ring_devices $text] collector 1
} -result {{XQ2 on IFP LOP RFM VSS}}

test cells-ring-nx "ring_nx reaches every ring device" -body {
    set result {}
    foreach nx {3 10} {
        set devices [ring_devices [dict get [views [with_size $sizes ring_nx $nx]] cells/ring_mixer.spice]]
        set counts {}
        dict for {name fields} $devices { lappend counts [lindex $fields 4] }
        lappend result [lsort -unique $counts] [llength $counts]
    }
    set result
} -result {3 4 10 4}

# the ring's cmim lines as name, top, bottom, w and l
proc ring_capacitors {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "* cap_cmim *" $line]} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=1$} $line -> name top bottom w l]} {
            error "cmim line not understood: $line"
        }
        lappend found [list $name $top $bottom $w $l]
    }
    return [lsort -index 0 $found]
}

test cells-ring-shunts "the IF shunt spans IFP and IFM and each base shunt runs from its device's base to VSS" -body {
    ring_capacitors [dict get [views [with_size [with_size $sizes ring_if_cap_um 5] ring_base_cap_um 8]] cells/ring_core.spice]
} -result {{XCB1 LOP VSS 8u 8u} {XCB2 LOM VSS 8u 8u} {XCB3 LOP VSS 8u 8u} {XCB4 LOM VSS 8u 8u} {XCIF IFP IFM 5u 5u}}

test cells-ring-shunts-none "a side of 0 writes no shunt of its kind" -body {
    set result {}
    foreach {if_cap base_cap} {0 0 5 0 0 8} {
        set text [dict get [views [with_size [with_size $sizes ring_if_cap_um $if_cap] ring_base_cap_um $base_cap]] cells/ring_core.spice]
        lappend result [lmap capacitor [ring_capacitors $text] { lindex $capacitor 0 }]
    }
    set result
} -result {{} XCIF {XCB1 XCB2 XCB3 XCB4}}

test cells-ring-shunts-base-resistor "behind a base resistor the shunt sits on the device's base node" -body {
    set text [dict get [views [with_size [with_size [with_size $sizes ring_if_cap_um 5] ring_base_cap_um 8] ring_base_ohm 10]] cells/ring_core.spice]
    lmap capacitor [ring_capacitors $text] { lrange $capacitor 0 2 }
} -result {{XCB1 base_q1 VSS} {XCB2 base_q2 VSS} {XCB3 base_q3 VSS} {XCB4 base_q4 VSS} {XCIF IFP IFM}}

test cells-ring-shunts-parallel-resistor "base shunts with two resistor-fed devices a position are refused" -body {
    set trial [with_size [with_size [with_size $sizes ring_base_cap_um 8] ring_base_ohm 10] ring_parallel 2]
    catch {views $trial} message
    string match "*one base shunt a position*" $message
} -result 1

test cells-one-file "ring_mixer.spice holds all three subcircuits with their port orders" -body {
    set text [dict get [views $sizes] cells/ring_mixer.spice]
    lmap line [lsearch -all -inline [split $text \n] .subckt*] { lrange $line 1 end }
} -result {{ring_core IFP IFM LOP LOM RFP RFM VSS} {core_bias VBIAS VDD VSS} {ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS}}

test cells-made-by "every written file names the command on its first comment line" -body {
    set result {}
    dict for {path text} [views $sizes] {
        set first [lsearch -inline -glob [split $text \n] {\**}]
        if {$first ne "* made by bin/sizer views spec/ring_mixer.sizes"} { lappend result $path }
    }
    set result
} -result {}

test cells-no-ideal "no cell holds an ideal element" -body {
    set text [dict get [views $sizes] cells/ring_mixer.spice]
    lsearch -all -inline -regexp [split $text \n] {^[RCLVIEFGHBrclvuiefghb]}
} -result {}

# operating point of the written ring_mixer at tt, bases on VBIAS and no LO
test cells-op-tt "the written ring_mixer solves an operating point at tt" -body {
    set deck [join [list "ring_mixer operating point" [tt_header] \
        [dict get [views $sizes] cells/ring_mixer.spice] \
        "xdut 0 0 VBIAS VBIAS 0 0 VBIAS VDD 0 ring_mixer" \
        "Vsupply VDD 0 {vdd}" \
        ".control" "set num_threads=1" "op" \
        "let vbias_v = v(VBIAS)" "let idd_ua = -1e6*i(Vsupply)" \
        "print vbias_v idd_ua" ".endc" ".end"] \n]
    set found [figures [::sizer::spice_run [file join $::runs op] $deck] {vbias_v idd_ua}]
    expr {[dict get $found vbias_v] > 0.6 && [dict get $found vbias_v] < 0.8 && [dict get $found idd_ua] < 60}
} -result 1

# replica, divider and PTAT current at 27 C against the simulated VREF, by the rppd value of the law fit

test cells-law-divider "VREF from the divider formula within 2 mV of the simulated VREF at tt and 27 C" -body {
    set deck [join [list "core_bias divider check" [tt_header] \
        [dict get [views $sizes] cells/ring_mixer.spice] \
        "xdut 0 0 VBIAS VBIAS 0 0 VBIAS VDD 0 ring_mixer" \
        "Vsupply VDD 0 {vdd}" \
        ".control" "set num_threads=1" "op" \
        "let replica_v = v(xdut.xbias.replica)" "let vref_v = v(xdut.xbias.vref)" \
        "let source_res_v = v(xdut.xbias.source_res)" \
        "print replica_v vref_v source_res_v" ".endc" ".end"] \n]
    set found [figures [::sizer::spice_run [file join $::runs law] $deck] {replica_v vref_v source_res_v}]

    set divider [::sizer::law::divider $sizes [::sizer::value $sizes bias_div_top_l_um] 27]
    set source [::sizer::law::rppd_ohm [::sizer::value $sizes bias_res_w_um] [::sizer::value $sizes bias_ref_res_l_um] 27]
    set reference_current [expr {[dict get $found source_res_v] / $source}]
    set ptat_current [expr {$reference_current * [::sizer::value $sizes bias_ptat_w_um] / [::sizer::value $sizes bias_ref_pmos_w_um]}]
    set formula [expr {[dict get $divider alpha] * [dict get $found replica_v] + $ptat_current * [dict get $divider parallel]}]
    set difference [expr {1e3 * abs($formula - [dict get $found vref_v])}]
    if {$difference > 2.0} {
        error "formula [format %.4f $formula] V against simulated [format %.4f [dict get $found vref_v]] V"
    }
    set difference
} -match regexp -result {^[0-9.e+-]+$}

# XMP5's own gate branch copies XMN2, XRS and XMP2, so its gate sits on gate_p's voltage
test cells-limit-gate "the current limit's gate is within 1 mV of gate_p at tt" -body {
    set deck [join [list "core_bias limit gate check" [tt_header] \
        [dict get [views $sizes] cells/ring_mixer.spice] \
        "xdut 0 0 VBIAS VBIAS 0 0 VBIAS VDD 0 ring_mixer" \
        "Vsupply VDD 0 {vdd}" \
        ".control" "set num_threads=1" "op" \
        "let gate_p_v = v(xdut.xbias.gate_p)" "let gate_limit_v = v(xdut.xbias.gate_limit)" \
        "print gate_p_v gate_limit_v" ".endc" ".end"] \n]
    set found [figures [::sizer::spice_run [file join $::runs limit_gate] $deck] {gate_p_v gate_limit_v}]
    set difference [expr {1e3 * ([dict get $found gate_limit_v] - [dict get $found gate_p_v])}]
    puts "limit gate: [dict get $found gate_limit_v] V against gate_p [dict get $found gate_p_v] V, $difference mV"
    expr {abs($difference) < 1.0}
} -result 1

# the bias bench as signoff runs it, at tt
proc bench_run {name sizes {cells ""}} {
    set written [views $sizes]
    if {$cells eq ""} { set cells [dict get $written cells/ring_mixer.spice] }
    set bench [dict get $written benches/bias.sp]
    set deck [join [list [lindex [split $bench \n] 0] [tt_header] $cells [::sizer::deck_body $bench] .end] \n]
    return [figures [::sizer::spice_run [file join $::runs $name] $deck] \
        {vbias_v vbias_law_v vbias_error_mv idd_bias_ua ring_load_ua limit_ua}]
}

test cells-bench-tt "at tt VBIAS is within 10 mV of the law, under 200 uA, with the limit above the ring load" -body {
    set found [bench_run bench $sizes]
    list [expr {abs([dict get $found vbias_error_mv]) < 10.0}] \
        [expr {[dict get $found idd_bias_ua] < 200.0}] \
        [expr {[dict get $found limit_ua] > 2 * [dict get $found ring_load_ua]}]
} -result {1 1 1}

test cells-short-divider "R2 shorted pulls VBIAS below 0.43 V at tt" -body {
    set cells [dict get [views $sizes] cells/ring_mixer.spice]
    if {![regsub -line {^XR2(_1)? vref .*$} $cells "&\nRshort vref VSS 1m" cells]} {
        error "no XR2 line in the written netlist"
    }
    set found [bench_run short_divider $sizes $cells]
    expr {[dict get $found vbias_v] < 0.43}
} -result 1

test cells-short-reference "RS shorted raises VBIAS, so it is not the fault's resistor" -body {
    set cells [dict get [views $sizes] cells/ring_mixer.spice]
    if {![regsub -line {^XRS source_res VSS VSS rppd .*$} $cells {Rshort source_res VSS 1m} cells]} {
        error "no XRS line in the written netlist"
    }
    set found [bench_run short_reference $sizes $cells]
    expr {[dict get $found vbias_error_mv] > 20.0}
} -result 1

# the bench's twelve-phase ring load against a 256-phase DC sweep, at 0.68 V and tt
test cells-ring-load "the bench's ring load is within 1 % of the swept mean at tt" -body {
    set bench [split [dict get [views $sizes] benches/bias.sp] \n]
    set first [lsearch -glob $bench Bphase0*]
    set last [lsearch -glob $bench Bring*]
    set nx [::sizer::value $sizes ring_nx]
    set weight [expr {4 * [::sizer::value $sizes ring_parallel]}]
    set deck [join [list "ring load check" [tt_header] ".param lo_amp=0.2" \
        "Vbias VBIAS 0 0.68" {*}[lrange $bench $first [expr {$last - 1}]] \
        "Vphase phase 0 0" "Bsweep base 0 v = 0.68 + 0.2*sin(v(phase))" "Vsense base junction 0" \
        "Xsweep 0 junction 0 0 npn13G2 Nx=$nx le=0.9u we=0.07u" \
        ".control" "set num_threads=1" "op" \
        "let phases_ua = 1e6*[lindex [split [lindex $bench $last] =] 1]" \
        "set phases_text = \"\$&phases_ua\"" \
        "dc Vphase 0 6.258657 0.0245437" \
        "let swept_ua = 1e6*$weight*mean(i(Vsense))" \
        "echo \"phases_ua = \$phases_text\"" "print swept_ua" ".endc" ".end"] \n]
    set found [figures [::sizer::spice_run [file join $::runs ring_load] $deck] {phases_ua swept_ua}]
    set ratio [expr {[dict get $found phases_ua] / [dict get $found swept_ua]}]
    if {abs($ratio - 1.0) > 0.01} { error "twelve phases read [dict get $found phases_ua] uA against [dict get $found swept_ua] uA" }
    set ratio
} -match regexp -result {^[0-9.e+-]+$}

test cells-figures-missing "a bench output without limit_ua is refused" -body {
    figures "vbias_v = 0.68\nvbias_law_v = 0.68" {vbias_v limit_ua}
} -returnCodes error -result {no figure limit_ua in the run}

test cells-figures-garbled "a figure that is not a number is refused" -body {
    figures "vbias_v = nan(ind)" {vbias_v}
} -returnCodes error -result {figure vbias_v is not a number: nan(ind)}

cleanupTests
