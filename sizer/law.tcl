namespace eval ::sizer::law {
    namespace path ::sizer

    # The rppd at res_typ, from the rppd subcircuit, its res_rppd model and rsh_rppd in the
    # kit's ngspice models. The body is w + 0.012 um wide, 0.006 um from the subcircuit and
    # 0.006 um from the model's xw. The xschem symbol's formula adds only the first and reads
    # a 0.5 um rppd 1.2 % high.
    variable rppd {
        sheet_ohm 260.0
        width_offset_um 0.012
        end_ohm_m 35e-6
        tc1 170e-6
        tc2 0.4e-6
        end_tc1 -950e-6
        nominal_c 27.0
    }

    # the kit's drawing grid, on which the PCells take rppd lengths and MOS widths
    variable grid_um 0.005

    # drains of the mirror copies, from below the replica's VBE and VREF up to VDD at tt
    variable mirror_sweep {start 0.2 stop 1.2 step 0.005}

    # runs of the reference, each with XMP4's copy at the width the last fit drew
    variable most_rounds 4

    variable inputs {
        law_vbias_v law_temp_c law_slope_mv_per_k bias_res_w_um bias_ref_nmos_w_um bias_ref_nmos_l_um
        bias_ref_ratio bias_ref_pmos_w_um bias_ref_pmos_l_um bias_ref_res_l_um bias_start_pull_w_um
        bias_start_pull_l_um bias_start_kick_w_um bias_rep_nx bias_rep_feed_m bias_div_top_l_um
        bias_div_bottom_l_um bias_div_bottom_segments bias_ptat_w_um
    }
    variable outputs {bias_div_top_l_um bias_ptat_w_um}
}

proc ::sizer::law::check_inputs {sizes} {
    variable inputs
    foreach key $inputs {
        check_entry sizes $key [dict get $::sizer::keys $key] [value $sizes $key]
    }
}

proc ::sizer::law::rppd_ohm {w_um l_um temp_c} {
    variable rppd
    set step [expr {$temp_c - [dict get $rppd nominal_c]}]
    set body [expr {[dict get $rppd sheet_ohm] * $l_um / ($w_um + [dict get $rppd width_offset_um])
        * (1.0 + [dict get $rppd tc1] * $step + [dict get $rppd tc2] * $step ** 2)}]
    set ends [expr {2.0 * [dict get $rppd end_ohm_m] / ($w_um * 1e-6) * (1.0 + [dict get $rppd end_tc1] * $step)}]
    return [expr {$body + $ends}]
}

proc ::sizer::law::rppd_length_um {w_um ohm temp_c} {
    set ends [rppd_ohm $w_um 0.0 $temp_c]
    set per_um [expr {[rppd_ohm $w_um 1.0 $temp_c] - $ends}]
    return [expr {($ohm - $ends) / $per_um}]
}

proc ::sizer::law::divider {sizes length_um temp_c} {
    set width [value $sizes bias_res_w_um]
    set segments [value $sizes bias_div_bottom_segments]
    set top [rppd_ohm $width $length_um $temp_c]
    set bottom [expr {$segments * [rppd_ohm $width [expr {double([value $sizes bias_div_bottom_l_um]) / $segments}] $temp_c]}]
    return [dict create top $top bottom $bottom alpha [expr {$bottom / ($top + $bottom)}] \
        parallel [expr {$top * $bottom / ($top + $bottom)}]]
}

proc ::sizer::law::law_v {sizes temp_c} {
    return [expr {[value $sizes law_vbias_v]
        + 1e-3 * [value $sizes law_slope_mv_per_k] * ($temp_c - [value $sizes law_temp_c])}]
}

# the typical corner at the ends of the spec's range and at the law's temperature
proc ::sizer::law::points {spec sizes} {
    set nominal [::sizer::guess::nominal_corner [::sizer::spec::corners $spec]]
    lassign [dict get $spec temp_c] cold hot
    set reference [value $sizes law_temp_c]
    if {$reference < $cold || $reference > $hot} {
        fail "law: law_temp_c of $reference C lies outside the spec's $cold to $hot C"
    }
    if {$reference == $cold} {
        set name tt_cold
    } elseif {$reference == $hot} {
        set name tt_hot
    } elseif {$reference == [dict get $nominal temp]} {
        set name tt
    } else {
        set name tt_law
    }
    set points {}
    foreach {role name temp} [list cold tt_cold $cold reference $name $reference hot tt_hot $hot] {
        set point $nominal
        dict set point name $name
        dict set point temp $temp
        dict set point role $role
        lappend points $point
    }
    return $points
}

proc ::sizer::law::unique {points} {
    set chosen [dict create]
    foreach point $points {
        dict set chosen [dict get $point name] $point
    }
    return [dict values $chosen]
}

# the reference with copies of the replica feed XMP3 and the PTAT source XMP4, their drains swept together
proc ::sizer::law::reference_deck {sizes corner ptat_width} {
    variable mirror_sweep
    set pw [value $sizes bias_ref_pmos_w_um]
    set pl [value $sizes bias_ref_pmos_l_um]
    set copies [list [::sizer::cells::pmos XMP3 feed gate_p VDD $pw $pl 1 [value $sizes bias_rep_feed_m]] \
        [::sizer::cells::pmos XMP4 ptat gate_p VDD $ptat_width $pl 1 1]]
    return "core_bias reference and its mirrors at [dict get $corner name], [dict get $corner temp] C
* [made_by]
[::sizer::loop::header $corner]
.subckt core_reference VDD VSS feed ptat
[join [::sizer::cells::reference $sizes] \n]
* copies of the mirrors into the replica and into VREF
[join $copies \n]
.ends core_reference
xreference VDD 0 feed ptat core_reference
Vsupply VDD 0 {vdd}
Vdrain drain 0 dc [dict get $mirror_sweep start]
Vfeed drain feed 0
Vptat drain ptat 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
op
let source_res_v = v(xreference.source_res)
print source_res_v
dc Vdrain [dict get $mirror_sweep start] [dict get $mirror_sweep stop] [dict get $mirror_sweep step]
wrdata mirrors.txt i(vfeed) i(vptat)
.endc
.end
"
}

# Iref as the voltage across RS over the rppd value at the run's temperature, and the mirror tables
proc ::sizer::law::reference_read {sizes corner output path ptat_width where} {
    variable mirror_sweep
    set voltage [dict get [::sizer::bench_read $output {source_res_v} $where] source_res_v]
    if {$voltage <= 0.001} {
        fail "$where: the reference did not start, source_res is at $voltage V"
    }
    set resistance [rppd_ohm [value $sizes bias_res_w_um] [value $sizes bias_ref_res_l_um] [dict get $corner temp]]
    set sweep $mirror_sweep
    dict set sweep points [expr {round(([dict get $sweep stop] - [dict get $sweep start]) / [dict get $sweep step]) + 1}]
    set table [::sizer::gummel::read_table $path {i(vfeed) i(vptat)} $sweep]

    # the copies source current into the meters' minus nodes
    set drains {}
    for {set index 0} {$index < [dict get $sweep points]} {incr index} {
        lappend drains [expr {[dict get $sweep start] + $index * [dict get $sweep step]}]
    }
    set feed [lmap current [dict get $table i(vfeed)] { expr {-$current} }]
    set ptat [lmap current [dict get $table i(vptat)] { expr {-$current} }]
    return [dict create iref [expr {$voltage / $resistance}] ptat_width $ptat_width drains $drains feed $feed ptat $ptat]
}

proc ::sizer::law::reference_runs {sizes points folder ptat_width} {
    set jobs {}
    foreach corner [unique $points] {
        lappend jobs [file join $folder reference_[dict get $corner name]] [reference_deck $sizes $corner $ptat_width] {}
    }
    set outputs [::sizer::gummel::run $jobs 2]
    set measured [dict create]
    foreach {run text files} $jobs corner [unique $points] {
        dict set measured [dict get $corner name] [reference_read $sizes $corner [dict get $outputs $run] \
            [file join $run mirrors.txt] $ptat_width "law: reference run in $run"]
    }
    return $measured
}

# A mirror's current at a drain voltage, linear between sweep points and held at the
# sweep's ends beyond them. The hold keeps VREF rising with I2 while the searches find
# their brackets, and operating refuses a result that lies beyond the sweep.
proc ::sizer::law::mirror {point kind voltage} {
    set drains [dict get $point drains]
    set currents [dict get $point $kind]
    set first [lindex $drains 0]
    set step [expr {([lindex $drains end] - $first) / ([llength $drains] - 1)}]
    set position [expr {min(max(($voltage - $first) / $step, 0.0), [llength $drains] - 1.0)}]
    set index [expr {min(int(floor($position)), [llength $drains] - 2)}]
    set fraction [expr {$position - $index}]
    set low [lindex $currents $index]
    return [expr {$low + $fraction * ([lindex $currents $index+1] - $low)}]
}

# IC + IB of the diode-connected replica at a VBE, log-linear between sweep points
proc ::sizer::law::table_current {data nx point vbe} {
    set name [dict get $point name]
    set table [::sizer::gummel::table $data $name forward $nx]
    set where "law: corner $name, Nx $nx"
    return [expr {[::sizer::gummel::value_at $table ic $vbe $where] + [::sizer::gummel::value_at $table ib $vbe $where]}]
}

# the x between low and high where the command's value crosses zero, by false position with the Illinois step
proc ::sizer::law::root {command low high tolerance what} {
    if {abs($high - $low) < $tolerance} {
        return [expr {0.5 * ($low + $high)}]
    }
    set f_low [{*}$command $low]
    set f_high [{*}$command $high]
    if {$f_low == 0} { return $low }
    if {$f_high == 0} { return $high }
    if {($f_low > 0) == ($f_high > 0)} {
        fail "law: $what does not change sign between $low and $high"
    }
    set side 0
    set last $low
    for {set step 0} {$step < 100} {incr step} {
        set x [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        set f [{*}$command $x]
        if {$f == 0 || abs($x - $last) < $tolerance} { return $x }
        set last $x
        if {($f > 0) == ($f_high > 0)} {
            set high $x
            set f_high $f
            if {$side == -1} { set f_low [expr {$f_low / 2.0}] }
            set side -1
        } else {
            set low $x
            set f_low $f
            if {$side == 1} { set f_high [expr {$f_high / 2.0}] }
            set side 1
        }
    }
    fail "law: $what did not settle in 100 steps"
}

# The node equations of the replica and VREF reduce to one in VBE,
# IQ(VBE) = feed(VBE) - (VBE - I2 R2) / (R1 + R2), whose left side rises and right side falls.
proc ::sizer::law::replica_balance {sizes point command divider ratio vbe} {
    lassign [vref_of $sizes $point $divider $ratio $vbe] vref ptat
    set feed [mirror $point feed $vbe]
    set sum [expr {[dict get $divider top] + [dict get $divider bottom]}]
    return [expr {[{*}$command $point $vbe] - $feed + ($vbe - $ptat * [dict get $divider bottom]) / $sum}]
}

# VREF and I2 at a VBE, I2 read at VREF from its mirror's table
proc ::sizer::law::vref_of {sizes point divider ratio vbe} {
    set scale [expr {$ratio * [value $sizes bias_ref_pmos_w_um] / [dict get $point ptat_width]}]
    set divided [expr {[dict get $divider alpha] * $vbe}]
    if {$scale == 0} {
        return [list $divided 0.0]
    }
    set largest [tcl::mathfunc::max {*}[lmap current [dict get $point ptat] { expr {abs($current)} }]]
    set reach [expr {1.001 * abs($scale * $largest * [dict get $divider parallel]) + 1e-9}]
    set vref [root [list ::sizer::law::vref_balance $point $divider $scale $divided] \
        [expr {$divided - $reach}] [expr {$divided + $reach}] 1e-12 "VREF at [dict get $point temp] C"]
    return [list $vref [expr {$scale * [mirror $point ptat $vref]}]]
}

proc ::sizer::law::vref_balance {point divider scale divided vref} {
    return [expr {$vref - $divided - $scale * [mirror $point ptat $vref] * [dict get $divider parallel]}]
}

# replica current, VBE and VREF at one point for an R1 length and a PTAT ratio W / unit
proc ::sizer::law::operating {sizes point command length ratio {strict 1}} {
    set temp [dict get $point temp]
    set divider [divider $sizes $length $temp]
    set balance [list ::sizer::law::replica_balance $sizes $point $command $divider $ratio]
    set vbe [root $balance [dict get $point vbe_low] [dict get $point vbe_high] 1e-9 \
        "the replica's current balance at $temp C"]
    lassign [vref_of $sizes $point $divider $ratio $vbe] vref ptat
    if {$strict} {
        set drains [dict get $point drains]
        foreach {name voltage} [list VREF $vref VBE $vbe] {
            if {$voltage < [lindex $drains 0] || $voltage > [lindex $drains end]} {
                fail "law: at $temp C $name of [format %.4f $voltage] V lies outside the mirrors' sweep of [lindex $drains 0] to [lindex $drains end] V"
            }
        }
    }
    set unit [expr {[mirror $point ptat $vref] * [value $sizes bias_ref_pmos_w_um] / [dict get $point ptat_width]}]
    return [dict merge $point $divider [dict create vbe $vbe vref $vref ptat_current $ptat unit_current $unit \
        feed_current [mirror $point feed $vbe] current [{*}$command $point $vbe] \
        shift [expr {$ptat * [dict get $divider parallel]}]]]
}

proc ::sizer::law::predict {sizes points command length ratio} {
    return [lmap point $points { operating $sizes $point $command $length $ratio }]
}

proc ::sizer::law::point_of {points role} {
    foreach point $points {
        if {[dict get $point role] eq $role} { return $point }
    }
    fail "law: no $role point"
}

proc ::sizer::law::law_text {sizes} {
    return "[value $sizes law_vbias_v] V at [value $sizes law_temp_c] C with [value $sizes law_slope_mv_per_k] mV/K"
}

proc ::sizer::law::widest_ratio {sizes} {
    return [expr {[lindex [dict get $::sizer::devices sg13_lv_pmos w_um] 1] / double([value $sizes bias_ref_pmos_w_um])}]
}

# VREF less the law at one point, with the mirror tables held at their ends while searching
proc ::sizer::law::level_error {sizes point command length ratio} {
    set vref [dict get [operating $sizes $point $command $length $ratio 0] vref]
    return [expr {$vref - [law_v $sizes [dict get $point temp]]}]
}

proc ::sizer::law::level_error_by_length {sizes point command ratio length} {
    return [level_error $sizes $point $command $length $ratio]
}

# the PTAT ratio that puts VREF on the law's level at one R1, or below or above when no ratio the kit draws does
proc ::sizer::law::level_ratio {sizes point command length} {
    set widest [widest_ratio $sizes]
    if {[level_error $sizes $point $command $length 0.0] > 0} { return below }
    if {[level_error $sizes $point $command $length $widest] < 0} { return above }
    return [root [list ::sizer::law::level_error $sizes $point $command $length] 0.0 $widest 1e-9 \
        "VREF at the law's level with R1 $length um long"]
}

proc ::sizer::law::slope_at {sizes points command length ratio} {
    set cold [operating $sizes [point_of $points cold] $command $length $ratio 0]
    set hot [operating $sizes [point_of $points hot] $command $length $ratio 0]
    return [expr {1e3 * ([dict get $hot vref] - [dict get $cold vref]) / ([dict get $hot temp] - [dict get $cold temp])}]
}

proc ::sizer::law::sample {sizes points command length kind} {
    set ratio [level_ratio $sizes [point_of $points reference] $command $length]
    if {$ratio in {below above}} {
        return [dict create length $length status $ratio kind $kind]
    }
    return [dict create length $length status ok kind $kind ratio $ratio slope [slope_at $sizes $points $command $length $ratio]]
}

proc ::sizer::law::slope_error {sizes points command length} {
    set ratio [level_ratio $sizes [point_of $points reference] $command $length]
    if {$ratio in {below above}} {
        fail "law: [law_text $sizes] leaves the PTAT ratios the kit draws with R1 $length um long"
    }
    return [expr {[slope_at $sizes $points $command $length $ratio] - [value $sizes law_slope_mv_per_k]}]
}

# The law's slope at its level, over R1 from a short (alpha = 1) to the kit's longest rppd,
# with the ends of the range of PTAT ratios refined where they fall between samples.
proc ::sizer::law::curve {sizes points command} {
    set reference [point_of $points reference]
    set width [value $sizes bias_res_w_um]
    lassign [dict get $::sizer::devices rppd l_um] shortest longest
    set lengths [list [rppd_length_um $width 0.0 [dict get $reference temp]]]
    for {set length $shortest} {$length < $longest} {set length [expr {$length * sqrt(2.0)}]} {
        lappend lengths $length
    }
    lappend lengths $longest

    set samples {}
    foreach length $lengths {
        set kind [expr {$length == [lindex $lengths 0] ? "shorted" : ($length == $longest ? "longest" : "inside")}]
        set sample [sample $sizes $points $command $length $kind]
        if {[llength $samples]} {
            set last [lindex $samples end]
            set pair [list [dict get $last status] [dict get $sample status]]
            foreach {edge ratio kind} [list below 0.0 no_ptat above [widest_ratio $sizes] widest] {
                if {$edge in $pair && "ok" in $pair} {
                    set boundary [root [list ::sizer::law::level_error_by_length $sizes $reference $command $ratio] \
                        [dict get $last length] $length 1e-6 "the end of the PTAT ratios the kit draws"]
                    lappend samples [dict create length $boundary status ok kind $kind ratio $ratio \
                        slope [slope_at $sizes $points $command $boundary $ratio]]
                }
            }
        }
        lappend samples $sample
    }
    return $samples
}

# the longest R1 where the slope meets the law, or the reason none does
proc ::sizer::law::solve {sizes points command} {
    set target [value $sizes law_slope_mv_per_k]
    set samples [curve $sizes $points $command]
    set found {}
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        if {[dict get $a status] ne "ok" || [dict get $b status] ne "ok"} { continue }
        if {([dict get $a slope] > $target) == ([dict get $b slope] > $target)} { continue }
        lappend found [root [list ::sizer::law::slope_error $sizes $points $command] \
            [dict get $a length] [dict get $b length] 1e-6 "the law's slope"]
    }
    if {![llength $found]} {
        fail [unreachable $sizes $samples]
    }
    set found [longest $found]
    set reference [point_of $points reference]
    set ratio [level_ratio $sizes $reference $command $found]
    return [dict create length_um $found ratio $ratio \
        alpha [dict get [divider $sizes $found [dict get $reference temp]] alpha]]
}

# Where the slope meets the law twice, the longer R1 is taken, on the branch where the slope rises with R1.
proc ::sizer::law::longest {lengths} {
    return [lindex [lsort -real $lengths] end]
}

proc ::sizer::law::length_text {sample} {
    if {[dict get $sample kind] eq "shorted"} { return "R1 shorted" }
    return [format "R1 %.3f um long" [dict get $sample length]]
}

proc ::sizer::law::unreachable {sizes samples} {
    set law [law_text $sizes]
    set feasible [lmap sample $samples { expr {[dict get $sample status] eq "ok" ? $sample : [continue]} }]
    if {![llength $feasible]} {
        switch -- [lsort -unique [lmap sample $samples { dict get $sample status }]] {
            below {
                return "law: $law needs a negative PTAT current into VREF at every R1 up to the kit's longest rppd, and XMP4 can only source current"
            }
            above {
                return "law: $law needs XMP4 wider than the kit's [lindex [dict get $::sizer::devices sg13_lv_pmos w_um] 1] um at every R1"
            }
        }
        return "law: $law is met by no PTAT ratio the kit draws at any R1 length sampled"
    }
    set ordered [lsort -real -index 0 [lmap sample $feasible { list [dict get $sample slope] $sample }]]
    set steepest [lindex $ordered 0 1]
    set flattest [lindex $ordered end 1]
    set range "[format %.3f [dict get $steepest slope]] to [format %.3f [dict get $flattest slope]] mV/K"
    if {[value $sizes law_slope_mv_per_k] < [dict get $steepest slope]} {
        set where [length_text $steepest]
        set why [dict get {
            shorted "its steepest with R1 shorted, so a steeper slope needs alpha = R2 / (R1 + R2) above 1"
            no_ptat "its steepest where the PTAT current falls to zero, so a steeper slope needs a negative PTAT current into VREF"
            inside "its steepest"
            longest "its steepest"
            widest "its steepest"
        } [dict get $steepest kind]]
    } else {
        set where [length_text $flattest]
        set why [dict get {
            longest "its flattest with R1 at the kit's longest rppd"
            widest "its flattest with XMP4 at the kit's widest PMOS"
            inside "its flattest"
            shorted "its flattest"
            no_ptat "its flattest"
        } [dict get $flattest kind]]
    }
    return "law: $law lies outside the $range the generator reaches at this level, $why ($where)"
}

proc ::sizer::law::snap {value} {
    variable grid_um
    return [expr {round($value / $grid_um) * $grid_um}]
}

# R1's length and XMP4's width on the grid, inside the kit's device table
proc ::sizer::law::drawn {sizes length_um ratio} {
    set length [snap $length_um]
    set width [snap [expr {$ratio * [value $sizes bias_ref_pmos_w_um]}]]
    foreach {what device axis value} [list "R1" rppd l_um $length "XMP4" sg13_lv_pmos w_um $width] {
        lassign [dict get $::sizer::devices $device $axis] low high
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            set name [expr {$axis eq "l_um" ? "long" : "wide"}]
            fail "law: [law_text $sizes] needs $what [format %g $value] um $name, outside the $low to $high um the kit draws"
        }
    }
    return [list [format %g $length] [format %g $width]]
}

# VBE tables of the replica and runs of the reference, then the law's two sizes
proc ::sizer::law::fit {sizes spec folder {quiet 1}} {
    variable most_rounds
    check_inputs $sizes
    set points [points $spec $sizes]
    set corners [lmap point [unique $points] { dict filter $point key name hbt temp }]
    set data [::sizer::gummel::extract $corners {*}$::sizer::guess::sweep \
        -cache [file join $::sizer::root build cache] -quiet $quiet]
    set command [list ::sizer::law::table_current $data [value $sizes bias_rep_nx]]
    set sweep [dict create {*}$::sizer::guess::sweep]

    set width [value $sizes bias_ptat_w_um]
    for {set round 1} {$round <= $most_rounds} {incr round} {
        set measured [reference_runs $sizes $points [file join $folder round$round] $width]
        set run_points [lmap point $points {
            dict merge $point [dict get $measured [dict get $point name]] \
                [dict create vbe_low [dict get $sweep -start] vbe_high [dict get $sweep -stop]]
        }]
        set solution [solve $sizes $run_points $command]
        lassign [drawn $sizes [dict get $solution length_um] [dict get $solution ratio]] length drawn_width
        if {$drawn_width == $width} {
            set ratio [expr {$width / double([value $sizes bias_ref_pmos_w_um])}]
            set states [predict $sizes $run_points $command $length $ratio]
            set entries [lmap point [unique $points] { ::sizer::guess::cache_entry $data [dict get $point name] }]
            return [dict create law [law_text $sizes] solution $solution length_um $length width_um $width \
                states $states entries $entries sizes $sizes rounds $round]
        }
        set width $drawn_width
    }
    fail "law: XMP4's width did not settle in $most_rounds runs of the reference, the last fit drew $drawn_width um"
}

proc ::sizer::law::microamps {states key} {
    return [lmap state $states { format %.3g [expr {1e6 * [dict get $state $key]}] }]
}

proc ::sizer::law::listed {items} {
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::sizer::law::volts {states key} {
    return [lmap state $states { format %.4f [dict get $state $key] }]
}

# the two sizes with reasons that give the equation and its inputs
proc ::sizer::law::entries {fit} {
    set sizes [dict get $fit sizes]
    set states [dict get $fit states]
    set reference [lindex $states 1]
    set temp [dict get $reference temp]
    set temps "[listed [lmap state $states { dict get $state temp }]] C"
    set alpha [dict get $reference alpha]
    set unit [value $sizes bias_ref_pmos_w_um]
    set bottom [format %.2f [expr {[dict get $reference bottom] / 1e3}]]
    set command "bin/sizer law"

    set top "R1 = R2 (1 - alpha) / alpha = $bottom kohm x [format %.4f [expr {1 - $alpha}]] / [format %.4f $alpha] = [format %.3f [expr {[dict get $reference top] / 1e3}]] kohm at $temp C,"
    append top " drawn [dict get $fit length_um] um long on the 0.005 um grid by the rppd value 260 ohm x l / (w + 0.012 um) + 140 ohm of the kit's models at res_typ and 27 C."
    append top " R1 and I2 solve VREF = alpha VBE + I2 R1 R2 / (R1 + R2) for the law, [dict get $fit law], at $temps."
    append top " The replica carries IQ = I3 - (VBE - I2 R2) / (R1 + R2), [listed [microamps $states current]] uA at VBE of [listed [volts $states vbe]] V"
    append top " ([join [dict get $fit entries] {, }]), where XMP3 feeds I3 of [listed [microamps $states feed_current]] uA."
    append top " The mirror currents are read from the reference at tt with copies of XMP3 and XMP4 swept at their drains ($command)"

    set errors [lmap state $states {
        string map {-0.0 +0.0} [format %+.1f [expr {1e3 * ([dict get $state vref] - [law_v $sizes [dict get $state temp]])}]]
    }]
    set ptat "I2 = J W / $unit um, where J is the current of a $unit um unit of the gate_p mirror at VREF, [listed [microamps $states unit_current]] uA at $temps"
    append ptat " against Iref of [listed [microamps $states iref]] uA, the voltage across RS over its rppd value."
    append ptat " The law needs I2 = [format %.4f [dict get $fit solution ratio]] J, so W = [dict get $fit width_um] um on the 0.005 um grid and I2 = [format %.3f [expr {1e6 * [dict get $reference ptat_current]}]] uA at $temp C."
    append ptat " At the drawn sizes I2 R1 R2 / (R1 + R2) adds [format %.1f [expr {1e3 * [dict get $reference shift]}]] mV to alpha VBE = [format %.4f [expr {$alpha * [dict get $reference vbe]}]] V at $temp C,"
    append ptat " and VREF = [listed [volts $states vref]] V at $temps is [listed $errors] mV from the law. The replica's figures are under bias_div_top_l_um ($command)"

    return [dict create bias_div_top_l_um [list [dict get $fit length_um] $top] \
        bias_ptat_w_um [list [dict get $fit width_um] $ptat]]
}

proc ::sizer::law::table {fit} {
    set lines [list "law: [dict get $fit law]"]
    lappend lines [format "%-7s  %-8s  %-10s  %-8s  %-8s  %-8s  %-8s  %s" \
        "temp C" "Iref uA" "replica uA" "VBE V" "alpha" "PTAT mV" "VREF V" "from law mV"]
    foreach state [dict get $fit states] {
        lappend lines [format "%-7s  %-8.3f  %-10.3f  %-8.4f  %-8.5f  %-8.2f  %-8.4f  %+.2f" [dict get $state temp] \
            [expr {1e6 * [dict get $state iref]}] [expr {1e6 * [dict get $state current]}] [dict get $state vbe] \
            [dict get $state alpha] [expr {1e3 * [dict get $state shift]}] [dict get $state vref] \
            [expr {1e3 * ([dict get $state vref] - [law_v [dict get $fit sizes] [dict get $state temp]])}]]
    }
    set sizes [dict get $fit sizes]
    lappend lines "" "bias_div_top_l_um  [value $sizes bias_div_top_l_um] -> [dict get $fit length_um] um (unrounded [format %.4f [dict get $fit solution length_um]] um)"
    lappend lines "bias_ptat_w_um     [value $sizes bias_ptat_w_um] -> [dict get $fit width_um] um (unrounded [format %.4f [expr {[dict get $fit solution ratio] * [value $sizes bias_ref_pmos_w_um]}]] um)"
    return [join $lines \n]
}

# the sizes file with only the law's two lines replaced, each key on a line of its own
proc ::sizer::law::rewrite {path entries} {
    variable outputs
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: file missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    foreach key $outputs {
        if {![dict exists $entries $key]} {
            fail "law: no new entry for $key"
        }
        lassign [dict get $entries $key] value reason
        if {[regexp {["{}\\]} $reason]} {
            fail "law: the reason of $key holds a quote, brace or backslash"
        }
        set found [lsearch -all -regexp $lines "^$key\\s"]
        if {[llength $found] != 1} {
            fail "$path: [llength $found] lines for $key, where the law rewrites one"
        }
        lset lines [lindex $found 0] "$key {$value \"$reason\"}"
    }

    # the new file is read back before it replaces the old
    set temporary "$path.law"
    set channel [open $temporary w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    try {
        set written [::sizer::read_sizes $temporary]
        foreach key $outputs {
            lassign [dict get $written $key] value reason
            if {$value ne [lindex [dict get $entries $key] 0] || $reason ne [lindex [dict get $entries $key] 1]} {
                fail "law: $key reads back as '[dict get $written $key]'"
            }
        }
    } on error {message options} {
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $path
}
