# core-bias sizes
::sizer::require bias_res_w_um geometry rppd w_um
::sizer::require bias_ref_nmos_w_um geometry sg13_lv_nmos w_um
::sizer::require bias_ref_nmos_l_um geometry sg13_lv_nmos l_um
::sizer::require bias_ref_ratio integer 2 32
::sizer::require bias_ref_pmos_w_um geometry sg13_lv_pmos w_um
::sizer::require bias_ref_pmos_l_um geometry sg13_lv_pmos l_um
::sizer::require bias_ref_res_l_um geometry rppd l_um
::sizer::require bias_start_pull_w_um geometry sg13_lv_pmos w_um
::sizer::require bias_start_pull_l_um geometry sg13_lv_pmos l_um
::sizer::require bias_start_kick_w_um geometry sg13_lv_nmos w_um
::sizer::require bias_rep_nx geometry npn13G2 nx
::sizer::require bias_rep_feed_m integer 1 16
::sizer::require bias_div_top_l_um geometry rppd l_um
::sizer::require bias_div_bottom_l_um geometry rppd l_um
::sizer::require bias_div_bottom_segments integer 1 8
::sizer::require bias_ptat_w_um geometry sg13_lv_pmos w_um
::sizer::require bias_tail_m integer 1 16
::sizer::require bias_pair_w_um geometry sg13_lv_nmos w_um
::sizer::require bias_pair_l_um geometry sg13_lv_nmos l_um
::sizer::require bias_pair_m integer 1 16
::sizer::require bias_load_w_um geometry sg13_lv_pmos w_um
::sizer::require bias_load_l_um geometry sg13_lv_pmos l_um
::sizer::require bias_limit_w_um geometry sg13_lv_pmos w_um
::sizer::require bias_limit_l_um geometry sg13_lv_pmos l_um
::sizer::require bias_limit_ng geometry sg13_lv_pmos ng
::sizer::require bias_limit_m integer 1 16
::sizer::require bias_pass_w_um geometry sg13_lv_pmos w_um
::sizer::require bias_pass_l_um geometry sg13_lv_pmos l_um
::sizer::require bias_pass_ng geometry sg13_lv_pmos ng
::sizer::require bias_comp_side_um geometry cap_cmim w_um
::sizer::require bias_null_l_um geometry rppd l_um
::sizer::require bias_decap_side_um geometry cap_cmim w_um
::sizer::require bias_bleed_m integer 1 8

namespace eval ::sizer::cells {
    namespace path ::sizer

    # the kit's rsil as cornerRES.lib and its PCell give it at typ and 27 C: R = sheet l / (w + offset) + 2 end / w
    # A base resistor is 2 um wide, so its ends take 4.5 ohm and its PCell allows 4 mA.
    variable rsil {sheet_ohm 7.0 end_ohm_um 4.5 width_offset_um 0.01 width_um 2.0}
}

proc ::sizer::cells::um {number} {
    return "[format %g $number]u"
}

proc ::sizer::cells::nmos {name drain gate source w l ng m} {
    return "$name $drain $gate $source VSS sg13_lv_nmos w=[um $w] l=[um $l] ng=$ng m=$m"
}

proc ::sizer::cells::pmos {name drain gate source w l ng m} {
    return "$name $drain $gate $source VDD sg13_lv_pmos w=[um $w] l=[um $l] ng=$ng m=$m"
}

proc ::sizer::cells::rppd {name plus minus w l} {
    return "$name $plus $minus VSS rppd w=[um $w] l=[um $l] m=1 b=0"
}

# one rppd drawn as equal segments in series, so that a long resistor folds in the layout
proc ::sizer::cells::rppd_chain {name plus minus w l segments} {
    if {$segments == 1} {
        return [list [rppd $name $plus $minus $w $l]]
    }
    set lines {}
    set top $plus
    for {set segment 1} {$segment <= $segments} {incr segment} {
        set bottom [expr {$segment == $segments ? $minus : "[string tolower $name]_$segment"}]
        lappend lines [rppd ${name}_$segment $top $bottom $w [expr {double($l) / $segments}]]
        set top $bottom
    }
    return $lines
}

proc ::sizer::cells::npn {name collector base emitter nx} {
    return "$name $collector $base $emitter VSS npn13G2 Nx=$nx le=0.9u we=0.07u"
}

proc ::sizer::cells::rsil {name plus minus w l} {
    return "$name $plus $minus VSS rsil w=[um $w] l=[um $l] m=1 b=0"
}

# length of the base resistor for its resistance at typ and 27 C, on the 5 nm grid
proc ::sizer::cells::base_length_um {ohm} {
    variable rsil
    dict with rsil {
        set ends [expr {2.0 * $end_ohm_um / $width_um}]
        set length [expr {round(($ohm - $ends) * ($width_um + $width_offset_um) / $sheet_ohm / 0.005) * 0.005}]
    }
    lassign [dict get $::sizer::devices rsil l_um] shortest longest
    if {$length < $shortest - 1e-9 || $length > $longest + 1e-9} {
        set least [base_ohm $shortest]
        fail "cells: a base resistor of $ohm ohm needs an rsil [format %.3f $length] um long, outside $shortest to $longest um (the least is [format %.2f $least] ohm)"
    }
    return [format %.3f $length]
}

proc ::sizer::cells::base_ohm {length} {
    variable rsil
    dict with rsil {
        return [expr {$sheet_ohm * $length / ($width_um + $width_offset_um) + 2.0 * $end_ohm_um / $width_um}]
    }
}

# the base node of a ring device and the resistor line that feeds it, none when the size is 0 ohm
proc ::sizer::cells::base_feed {name lo_net ohm} {
    variable rsil
    if {$ohm == 0} {
        return [list $lo_net {}]
    }
    set node base_[string tolower $name]
    return [list $node [rsil XR$name $lo_net $node [dict get $rsil width_um] [base_length_um $ohm]]]
}

proc ::sizer::cells::cmim {name plus minus side} {
    return "$name $plus $minus cap_cmim w=[um $side] l=[um $side] m=1"
}

# ring devices by position, as collector base emitter on the IF-on-collector side
proc ::sizer::cells::ring_table {} {
    return {
        Q1 {IFP LOP RFP}
        Q3 {IFM LOP RFM}
        Q2 {IFP LOM RFM}
        Q4 {IFM LOM RFP}
    }
}

proc ::sizer::cells::ring_core {sizes} {
    set nx [value $sizes ring_nx]
    set parallel [value $sizes ring_parallel]
    set side [value $sizes ring_if_side]
    set le [value $sizes ring_le_um]
    set we [value $sizes ring_we_um]
    set ohm [value $sizes ring_base_ohm]
    set if_cap [value $sizes ring_if_cap_um]
    set base_cap [value $sizes ring_base_cap_um]
    if {$base_cap > 0 && $ohm > 0 && $parallel != 1} {
        fail "cells: the $parallel devices of a position have a base each behind their resistors, and one base shunt a position is drawn"
    }

    set lines [list ".subckt ring_core IFP IFM LOP LOM RFP RFM VSS"]
    dict for {position nets} [ring_table] {
        lassign $nets if_net lo_net rf_net
        for {set copy 1} {$copy <= $parallel} {incr copy} {
            set name $position
            if {$copy > 1} { append name _$copy }
            lassign [base_feed $name $lo_net $ohm] base resistor
            if {$side eq "collector"} {
                set terminals [list $if_net $base $rf_net]
            } else {
                set terminals [list $rf_net $base $if_net]
            }
            if {$resistor ne ""} { lappend lines $resistor }
            lappend lines "X$name [join $terminals] VSS npn13G2 Nx=$nx le=[um $le] we=[um $we]"
        }
        if {$base_cap > 0} {
            lassign [base_feed $position $lo_net $ohm] base
            lappend lines [cmim XCB[string range $position 1 end] $base VSS $base_cap]
        }
    }
    if {$if_cap > 0} {
        lappend lines [cmim XCIF IFP IFM $if_cap]
    }
    lappend lines ".ends ring_core"
    return [join $lines \n]
}

# the beta multiplier and its start-up, which the law fit also runs alone
proc ::sizer::cells::reference {sizes} {
    foreach key {res_w_um ref_nmos_w_um ref_nmos_l_um ref_ratio ref_pmos_w_um ref_pmos_l_um
                 ref_res_l_um start_pull_w_um start_pull_l_um start_kick_w_um} {
        set $key [value $sizes bias_$key]
    }
    set nw $ref_nmos_w_um
    set nl $ref_nmos_l_um
    set pw $ref_pmos_w_um
    set pl $ref_pmos_l_um

    set lines [list "* reference"]
    lappend lines [nmos XMN1 gate_n gate_n VSS $nw $nl 1 1]
    lappend lines [nmos XMN2 gate_p gate_n source_res $nw $nl 1 $ref_ratio]
    lappend lines [rppd XRS source_res VSS $res_w_um $ref_res_l_um]
    lappend lines [pmos XMP1 gate_n gate_p VDD $pw $pl 1 1]
    lappend lines [pmos XMP2 gate_p gate_p VDD $pw $pl 1 1]

    lappend lines "* start-up"
    lappend lines [pmos XMS1 start VSS VDD $start_pull_w_um $start_pull_l_um 1 1]
    lappend lines [nmos XMS2 start gate_n VSS $nw $nl 1 1]
    lappend lines [nmos XMS3 gate_p start gate_n $start_kick_w_um $nl 1 1]
    return $lines
}

proc ::sizer::cells::core_bias {sizes} {
    foreach key {res_w_um ref_nmos_w_um ref_nmos_l_um ref_ratio ref_pmos_w_um ref_pmos_l_um ref_res_l_um rep_nx rep_feed_m
                 div_top_l_um div_bottom_l_um div_bottom_segments ptat_w_um tail_m pair_w_um pair_l_um pair_m
                 load_w_um load_l_um limit_w_um limit_l_um limit_ng limit_m pass_w_um pass_l_um pass_ng
                 comp_side_um null_l_um decap_side_um bleed_m} {
        set $key [value $sizes bias_$key]
    }
    set nw $ref_nmos_w_um
    set nl $ref_nmos_l_um
    set pw $ref_pmos_w_um
    set pl $ref_pmos_l_um

    set lines [list ".subckt core_bias VBIAS VDD VSS"]
    lappend lines {*}[reference $sizes]

    lappend lines "* replica and divider"
    lappend lines [pmos XMP3 replica gate_p VDD $pw $pl 1 $rep_feed_m]
    lappend lines [npn XQR replica replica VSS $rep_nx]

    # The dummies' collectors are left open. With all four terminals on VSS an
    # Nx 1 npn13G2 is a point that ngspice's Newton iteration cannot reach from
    # its junction start, so every cold DC solution of the cell fell back on gmin
    # stepping, which failed in a few mismatch draws.
    lappend lines [npn XQD1 dummy_collector_1 VSS VSS $rep_nx]
    lappend lines [npn XQD2 dummy_collector_2 VSS VSS $rep_nx]
    lappend lines [rppd XR1 replica vref $res_w_um $div_top_l_um]
    lappend lines {*}[rppd_chain XR2 vref VSS $res_w_um $div_bottom_l_um $div_bottom_segments]
    lappend lines [pmos XMP4 vref gate_p VDD $ptat_w_um $pl 1 1]

    lappend lines "* error amplifier"
    lappend lines [nmos XMN3 tail gate_n VSS $nw $nl 1 $tail_m]
    lappend lines [nmos XMN4 sense VBIAS tail $pair_w_um $pair_l_um 1 $pair_m]
    lappend lines [nmos XMN5 drive vref tail $pair_w_um $pair_l_um 1 $pair_m]
    lappend lines [pmos XMP6 sense sense VDD $load_w_um $load_l_um 1 1]
    lappend lines [pmos XMP7 drive sense VDD $load_w_um $load_l_um 1 1]

    # XMP5 takes its gate from a copy of the reference's XMN2 branch and not from
    # gate_p. The limit node swings some 0.4 V as the pass device enters and
    # leaves the limit, and the charge this moves on XMP5's gate displaced the
    # reference and vref for some 600 ns.
    lappend lines "* current limit and pass device"
    lappend lines [nmos XMN7 gate_limit gate_n source_limit $nw $nl 1 $ref_ratio]
    lappend lines [rppd XRL source_limit VSS $res_w_um $ref_res_l_um]
    lappend lines [pmos XMP9 gate_limit gate_limit VDD $pw $pl 1 1]
    lappend lines [pmos XMP5 limit gate_limit VDD $limit_w_um $limit_l_um $limit_ng $limit_m]
    lappend lines [pmos XMP8 VBIAS drive limit $pass_w_um $pass_l_um $pass_ng 1]
    lappend lines [nmos XMN6 VBIAS gate_n VSS $nw $nl 1 $bleed_m]

    lappend lines "* miller compensation and decoupling"
    lappend lines [rppd XRZ drive miller $res_w_um $null_l_um]
    lappend lines [cmim XCC miller VBIAS $comp_side_um]
    lappend lines [cmim XCD VBIAS VSS $decap_side_um]

    lappend lines ".ends core_bias"
    return [join $lines \n]
}

proc ::sizer::cells::ring_mixer {} {
    return [join {
        ".subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS"
        "Xcore IFP IFM LOP LOM RFP RFM VSS ring_core"
        "Xbias VBIAS VDD VSS core_bias"
        ".ends ring_mixer"
    } \n]
}

# quasi-static ring load, one device per LO phase, at an LO amplitude given as an expression
proc ::sizer::cells::ring_load {sizes phases {amplitude lo_amp}} {
    set nx [value $sizes ring_nx]
    set geometry "le=[um [value $sizes ring_le_um]] we=[um [value $sizes ring_we_um]]"
    set weight [expr {4 * [value $sizes ring_parallel]}]
    set lines {}
    set sum {}
    for {set k 0} {$k < $phases} {incr k} {
        set offset [format %.9f [expr {cos(($k + 0.5) * acos(-1) / $phases)}]]
        lappend lines "Bphase$k base$k 0 v = v(VBIAS) + $amplitude*$offset"
        lappend lines "Vphase$k base$k junction$k 0"
        lappend lines "Xphase$k 0 junction$k 0 0 npn13G2 Nx=$nx $geometry"
        lappend sum "i(Vphase$k)"
    }
    set mean "$weight*([join $sum +])/$phases"
    lappend lines "Bring VBIAS 0 i = $mean"
    return [list [join $lines \n] $mean]
}

# ring_mixer in a generator bench, its own bases on VBIAS so the bench carries the ring's load
proc ::sizer::cells::held_ring {} {
    return {* the ring's own bases follow VBIAS with no LO and are fed by the bench
xdut IFP IFM LOP LOM RFP RFM VBIAS VDD 0 ring_mixer
Vsupply VDD 0 {vdd}
Vif_p IFP 0 0
Vif_m IFM 0 0
Vrf_p RFP 0 0
Vrf_m RFM 0 0
Elo_p LOP 0 VBIAS 0 1
Elo_m LOM 0 VBIAS 0 1}
}

# the bias law at the run's temperature as a bench source on node law
proc ::sizer::cells::law_source {sizes} {
    set level [value $sizes law_vbias_v]
    set slope [value $sizes law_slope_mv_per_k]
    set reference [value $sizes law_temp_c]
    return "Blaw law 0 v = $level + ($slope)*1e-3*(temper - $reference)"
}

proc ::sizer::cells::bias_bench {sizes} {
    lassign [ring_load $sizes 12] load mean

    return "ring_mixer core bias at the ring's quasi-static load
* [made_by]
.param lo_amp=0.2

[held_ring]

* mean base current of the ring over the LO phase
$load

* bias law at the run's temperature
[law_source $sizes]

* forcing source for the current limit, open until switched in
Rforce VBIAS force 1e12
Vforce force 0 0.4

.control
set num_threads=1
op
let vbias_v = v(VBIAS)
let vbias_law_v = v(law)
let vbias_error_mv = 1e3*(vbias_v - vbias_law_v)
let idd_bias_ua = -1e6*i(Vsupply)
let ring_load_ua = 1e6*$mean
print vbias_v vbias_law_v vbias_error_mv idd_bias_ua ring_load_ua

alter Rforce 1
op
let limit_ua = 1e6*(i(Vforce) + $mean)
print limit_ua
.endc
.end
"
}

proc ::sizer::cells::write {sizes} {
    set banner "* [made_by]"
    set core [ring_core $sizes]
    set bias [core_bias $sizes]
    set top [ring_mixer]
    return [list \
        cells/ring_core.spice "$banner\n$core\n" \
        cells/core_bias.spice "$banner\n$bias\n" \
        cells/ring_mixer.spice "$banner\n$core\n\n$bias\n\n$top\n" \
        benches/bias.sp [bias_bench $sizes]]
}

::sizer::writer ::sizer::cells::write
