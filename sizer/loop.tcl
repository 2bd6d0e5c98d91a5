namespace eval ::sizer::loop {
    namespace path ::sizer

    # LO amplitudes per side shown at every corner, off to compression drive
    variable amplitudes {0 0.1 0.2 0.6}

    # The onset of the current limit is bisected between the lowest and highest
    # amplitudes, and the table holds it and the points this far either side.
    variable onset_steps 10
    variable onset_offset_v 0.02

    # the project's least acceptable margins of the VBIAS loop at any corner and LO drive
    variable least_phase_margin_deg 60
    variable least_gain_margin_db 10

    # a loop phase past this at the first frequency feeds back positively
    variable positive_phase_deg 90

    variable sweep {per_decade 40 start_hz 1e3 stop_hz 1e10}

    # the second reading of the onset at tt, from the DC solution against the bias law
    variable law_corner tt
    variable law_departure_mv 5
    variable law_sweep {start_v 0 stop_v 0.6 step_v 0.001}
}

proc ::sizer::loop::deck {sizes} {
    variable sweep
    lassign [::sizer::cells::ring_load $sizes 12] load
    set points [dict get $sweep per_decade]
    set start [format %g [dict get $sweep start_hz]]
    set stop [format %g [dict get $sweep stop_hz]]
    return "core_bias loop gain, broken at the sense gate, with the ring's quasi-static load
* [made_by]
.include corner.inc
.include core_bias_break.spice
.param lo_amp=0.2 extra_decap=0
xbias VBIAS VDD 0 fb core_bias_break
Vsupply VDD 0 {vdd}
Cextra VBIAS 0 {extra_decap}

* the break closes at DC and opens at every analysis frequency
* core_bias_break is core_bias with the gate of XMN4 moved from VBIAS to the port fb
Lbreak VBIAS fb 1g
Cinject fb inject 1
Vinject inject 0 dc 0 ac 1

* mean base current of the ring over the LO phase
$load

.control
set num_threads=1
op
let vbias_v = v(VBIAS)
print vbias_v

* the sizer reads the margins from the frequency, real and imaginary part of the loop
ac dec $points $start $stop
let loop = -v(VBIAS)/v(fb)
wrdata loop.data loop
.endc
.end
"
}

proc ::sizer::loop::views {sizes} {
    return [list benches/loop_break.sp [deck $sizes]]
}
::sizer::writer ::sizer::loop::views

# core_bias with the gate of XMN4 on its own port
proc ::sizer::loop::break_netlist {text} {
    set replaced 0
    incr replaced [regsub -line {^\.subckt core_bias VBIAS VDD VSS$} $text {.subckt core_bias_break VBIAS VDD VSS fb} text]
    incr replaced [regsub -line {^(XMN4 sense) VBIAS (tail .*)$} $text {\1 fb \2} text]
    incr replaced [regsub -line {^\.ends core_bias$} $text {.ends core_bias_break} text]
    if {$replaced != 3} {
        fail "loop: core_bias is not drawn as the loop break expects (the sense device XMN4 with its gate on VBIAS)"
    }
    return $text
}

proc ::sizer::loop::header {corner} {
    set lines [list ".lib cornerMOSlv.lib mos_[dict get $corner process]"]
    foreach {library part} {cornerHBT.lib hbt cornerRES.lib res cornerCAP.lib cap} {
        lappend lines ".lib $library ${part}_[dict get $corner $part]"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".option seed=1"
    return [join $lines \n]
}

proc ::sizer::loop::sweep_points {} {
    variable sweep
    set decades [expr {log10([dict get $sweep stop_hz] / [dict get $sweep start_hz])}]
    return [expr {int(round($decades * [dict get $sweep per_decade])) + 1}]
}

# the rows of a data file that a run wrote, refused when missing or of another length
proc ::sizer::loop::data_rows {folder name run expected} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        fail "loop: $run in $folder wrote no $name"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] != $expected} {
        fail "loop: $name of the run in $folder holds [llength $lines] rows, not the $expected of the sweep"
    }
    return $lines
}

# frequencies, gains in dB and phases in degrees of a run's loop.data
proc ::sizer::loop::response {folder} {
    variable sweep
    set lines [data_rows $folder loop.data "the run" [sweep_points]]
    set frequencies {}
    set gains {}
    set phases {}
    set row 0
    foreach line $lines {
        incr row
        set numbers [regexp -all -inline {\S+} $line]
        set good [expr {[llength $numbers] == 3}]
        foreach number $numbers {
            if {![string is double -strict $number] || abs($number) > 1e300} { set good 0 }
        }
        if {$good} {
            lassign $numbers frequency real imaginary
            set good [expr {$frequency > 0 && hypot($real, $imaginary) > 0
                && ($row == 1 || $frequency > [lindex $frequencies end])}]
        }
        if {!$good} {
            fail "loop: row $row of loop.data of the run in $folder is not a frequency with a loop gain: '[string trim $line]'"
        }
        lappend frequencies $frequency
        lappend gains [expr {20.0 * log10(hypot($real, $imaginary))}]
        lappend phases [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    }
    foreach {end key} {0 start_hz end stop_hz} {
        if {abs([lindex $frequencies $end] / [dict get $sweep $key] - 1.0) > 1e-6} {
            fail "loop: loop.data of the run in $folder runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not over the sweep"
        }
    }
    return [list $frequencies $gains $phases]
}

# a phase in degrees into (-180, 180]
proc ::sizer::loop::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# a continuous phase from the wrapped first reading, whatever multiple of 360 degrees each reading carries
proc ::sizer::loop::unwrap {phases} {
    set previous [lindex $phases 0]
    set level [wrap $previous]
    set continuous [list $level]
    foreach phase [lrange $phases 1 end] {
        set level [expr {$level + [wrap [expr {$phase - $previous}]]}]
        lappend continuous $level
        set previous $phase
    }
    return $continuous
}

# the frequency between two readings at a share of the way, on a log scale
proc ::sizer::loop::between {low high share} {
    return [expr {$low * pow($high / $low, $share)}]
}

# crossings of 0 dB, each with its wrapped phase and margin, and of odd multiples of 180 degrees, each with its gain
proc ::sizer::loop::crossings {frequencies gains continuous} {
    set unity {}
    set phase {}
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set low [lindex $frequencies $k-1]
        set high [lindex $frequencies $k]
        set gain0 [lindex $gains $k-1]
        set gain1 [lindex $gains $k]
        set phase0 [lindex $continuous $k-1]
        set phase1 [lindex $continuous $k]

        # 0 dB
        if {($gain0 > 0) != ($gain1 > 0)} {
            set share [expr {double($gain0) / ($gain0 - $gain1)}]
            set wrapped [wrap [expr {$phase0 + $share * ($phase1 - $phase0)}]]
            lappend unity [list [between $low $high $share] $wrapped [expr {180.0 - abs($wrapped)}]]
        }

        # +-180 degrees
        set band0 [expr {floor(($phase0 - 180.0) / 360.0)}]
        set band1 [expr {floor(($phase1 - 180.0) / 360.0)}]
        for {set band [expr {min($band0, $band1)}]} {$band < max($band0, $band1)} {set band [expr {$band + 1}]} {
            set boundary [expr {180.0 + 360.0 * ($band + 1)}]
            set share [expr {($boundary - $phase0) / ($phase1 - $phase0)}]
            set gain [expr {$gain0 + $share * ($gain1 - $gain0)}]
            set sense [expr {$phase1 < $phase0 ? -180 : 180}]
            lappend phase [list [between $low $high $share] $gain $sense]
        }
    }
    return [list $unity $phase]
}

# the figures of one response, with the least margins when the loop gain rises above 0 dB
proc ::sizer::loop::margins {frequencies gains phases} {
    set continuous [unwrap $phases]
    lassign [crossings $frequencies $gains $continuous] unity phase
    set point [dict create loop_dc_db [lindex $gains 0] start_deg [lindex $continuous 0] \
        end_db [lindex $gains end] unity $unity phase $phase state open]
    foreach gain $gains {
        if {$gain > 0} { dict set point state closed }
    }
    if {[dict get $point state] eq "open"} {
        return $point
    }

    foreach crossing $unity {
        lassign $crossing frequency wrapped margin
        if {![dict exists $point pm_deg] || $margin < [dict get $point pm_deg]} {
            dict set point pm_deg $margin
            dict set point unity_hz $frequency
        }
    }
    foreach crossing $phase {
        lassign $crossing frequency gain
        if {$gain < 0 && (![dict exists $point gain_margin_db] || -$gain < [dict get $point gain_margin_db])} {
            dict set point gain_margin_db [expr {-$gain}]
            dict set point phase_hz $frequency
        }
    }
    return $point
}

# one point of the table from its run folder and printed output
proc ::sizer::loop::reading {output folder} {
    variable positive_phase_deg
    set where "loop: run in $folder"
    set printed [bench_read $output {vbias_v} $where]
    set point [margins {*}[response $folder]]
    dict set point vbias_v [dict get $printed vbias_v]

    set start [dict get $point start_deg]
    if {abs($start) > $positive_phase_deg} {
        fail "$where: the loop phase at the first frequency is [format %.1f $start] degrees, so the feedback is positive"
    }
    return $point
}

# the reasons a point falls short of the least margins, empty when it holds or is open
proc ::sizer::loop::shortfall {point} {
    variable least_phase_margin_deg
    variable least_gain_margin_db
    if {[dict get $point state] eq "open"} {
        return {}
    }
    set reasons {}
    if {[dict get $point end_db] > 0} {
        lappend reasons "the loop gain stays above 0 dB to the end of the sweep"
    }
    foreach crossing [dict get $point phase] {
        lassign $crossing frequency gain boundary
        if {$gain >= 0} {
            lappend reasons [format "the phase passes %+.0f degrees at %.3g MHz with the loop gain at %.1f dB" \
                $boundary [expr {$frequency / 1e6}] $gain]
        }
    }
    set unity [dict get $point unity]
    if {[llength $unity] > 1} {
        set first [lindex $unity 0 0]
        set last [lindex $unity end 0]
        set inside 0
        foreach crossing [dict get $point phase] {
            if {[lindex $crossing 0] > $first && [lindex $crossing 0] < $last} { incr inside }
        }
        if {$inside} {
            lappend reasons "the loop gain crosses 0 dB [llength $unity] times with the phase past 180 degrees between"
        }
    }
    if {[dict exists $point pm_deg] && [dict get $point pm_deg] < $least_phase_margin_deg} {
        lappend reasons "phase margin [format %.1f [dict get $point pm_deg]] degrees"
    }
    if {[dict exists $point gain_margin_db] && [dict get $point gain_margin_db] < $least_gain_margin_db} {
        lappend reasons "gain margin [format %.1f [dict get $point gain_margin_db]] dB"
    }
    return $reasons
}

# the row of least margin of a figure among the points that have one
proc ::sizer::loop::least {rows {name pm_deg}} {
    set worst ""
    foreach row $rows {
        set point [lindex $row 2]
        if {![dict exists $point $name]} { continue }
        if {$worst eq "" || [dict get $point $name] < [dict get [lindex $worst 2] $name]} {
            set worst $row
        }
    }
    return $worst
}

# an amplitude as the decks and the table give it, to 0.1 mV
proc ::sizer::loop::label {amplitude} {
    return [format %g [format %.4f $amplitude]]
}

# the run folder with the inputs every loop run shares
proc ::sizer::loop::prepare {sizes spec folder bias} {
    file delete -force $folder
    set inputs [file join $folder inputs]
    emit [file join $inputs core_bias_break.spice] [break_netlist $bias]\n
    foreach corner [::sizer::spec::corners $spec] {
        emit [file join $inputs [dict get $corner name] corner.inc] [header $corner]\n
    }
    return [dict create folder $folder text [deck $sizes]]
}

# one row a corner and amplitude, from pairs of corner name and amplitude
proc ::sizer::loop::measure {setup pairs workers} {
    set folder [dict get $setup folder]
    set inputs [file join $folder inputs]
    set jobs {}
    set names {}
    foreach pair $pairs {
        lassign $pair name amplitude
        set amplitude [label $amplitude]
        set point_folder [file join $folder ${name}_lo$amplitude]
        set text [string map [list "lo_amp=0.2 " "lo_amp=$amplitude "] [dict get $setup text]]
        lappend jobs $point_folder $text \
            [list [file join $inputs $name corner.inc] [file join $inputs core_bias_break.spice]]
        lappend names $name $amplitude $point_folder
    }
    set outputs [::sizer::gummel::run $jobs $workers]
    set rows {}
    foreach {name amplitude point_folder} $names {
        lappend rows [list $name $amplitude [reading [dict get $outputs $point_folder] $point_folder]]
    }
    return $rows
}

proc ::sizer::loop::row_at {rows name amplitude} {
    foreach row $rows {
        if {[lindex $row 0] eq $name && [lindex $row 1] == $amplitude} { return $row }
    }
    fail "loop: no run at $name and $amplitude V"
}

# the first bracket of the onset at each corner, the lowest and highest amplitudes with their loop gains
proc ::sizer::loop::brackets {names fixed} {
    variable amplitudes
    variable sweep
    set brackets [dict create]
    foreach name $names {
        set bracket {}
        foreach amplitude [list [lindex $amplitudes 0] [lindex $amplitudes end]] {
            lappend bracket [label $amplitude] [dict get [lindex [row_at $fixed $name $amplitude] 2] loop_dc_db]
        }
        lassign $bracket low low_db high high_db
        if {!($low_db > 0 && $high_db <= 0)} {
            fail "loop: at $name the loop gain at [format %g [dict get $sweep start_hz]] Hz is [format %.1f $low_db] dB at $low V and [format %.1f $high_db] dB at $high V, so it does not fall through 0 dB between them"
        }
        dict set brackets $name $bracket
    }
    return $brackets
}

# The onset is the LO amplitude at which the loop gain at the first frequency of the
# sweep falls through 0 dB, where the pass device's limit takes over from the loop.
proc ::sizer::loop::onsets {setup names fixed workers} {
    variable onset_steps
    set brackets [brackets $names $fixed]

    for {set step 1} {$step <= $onset_steps} {incr step} {
        set pairs {}
        dict for {name bracket} $brackets {
            lassign $bracket low low_db high high_db
            lappend pairs [list $name [expr {($low + $high) / 2.0}]]
        }
        foreach row [measure $setup $pairs $workers] {
            lassign $row name amplitude point
            lassign [dict get $brackets $name] low low_db high high_db
            set gain [dict get $point loop_dc_db]
            if {$gain > 0} {
                dict set brackets $name [list $amplitude $gain $high $high_db]
            } else {
                dict set brackets $name [list $low $low_db $amplitude $gain]
            }
        }
        puts "loop: onset step $step of $onset_steps done at [llength $pairs] corners"
    }

    set onsets [dict create]
    dict for {name bracket} $brackets {
        lassign $bracket low low_db high high_db
        set onset [label [expr {($low + $high) / 2.0}]]
        puts "loop: onset at $name [format %.4f $onset] V, between $low V ([format %.2f $low_db] dB) and $high V ([format %.2f $high_db] dB)"
        dict set onsets $name [list $onset {*}$bracket]
    }
    return $onsets
}

# the amplitudes of the table at a corner, lowest first
proc ::sizer::loop::corner_amplitudes {onset} {
    variable amplitudes
    variable onset_offset_v
    set list [lmap amplitude $amplitudes { label $amplitude }]
    foreach offset [list -$onset_offset_v 0 $onset_offset_v] {
        lappend list [label [expr {$onset + $offset}]]
    }
    return [lsort -real -unique $list]
}

# rows of the table in the limits file's corner order and the onset at each corner
proc ::sizer::loop::run {sizes spec folder {workers 2} {bias ""}} {
    variable amplitudes
    variable law_corner
    if {$bias eq ""} {
        set bias [::sizer::cells::core_bias $sizes]
    }
    set setup [prepare $sizes $spec $folder $bias]
    set names [lmap corner [::sizer::spec::corners $spec] { dict get $corner name }]

    set pairs {}
    foreach name $names {
        foreach amplitude $amplitudes { lappend pairs [list $name $amplitude] }
    }
    set fixed [measure $setup $pairs $workers]
    puts "loop: [llength $fixed] points at the fixed amplitudes done"
    set onsets [onsets $setup $names $fixed $workers]

    set pairs {}
    foreach name $names {
        set onset [lindex [dict get $onsets $name] 0]
        foreach amplitude [corner_amplitudes $onset] {
            if {$amplitude ni [lmap value $amplitudes { label $value }]} { lappend pairs [list $name $amplitude] }
        }
    }
    set near [measure $setup $pairs $workers]
    puts "loop: [llength $near] points about the onsets done"

    set law [law_run $sizes $spec $law_corner [file join $folder law] $bias]
    puts "loop: onset at $law_corner by the bias law [format %.4f $law] V"

    set rows {}
    foreach name $names {
        foreach amplitude [corner_amplitudes [lindex [dict get $onsets $name] 0]] {
            lappend rows [row_at [concat $fixed $near] $name $amplitude]
        }
    }
    return [dict create rows $rows onsets $onsets law_onset [list $law_corner $law]]
}

proc ::sizer::loop::cell {point name} {
    if {![dict exists $point $name]} { return - }
    set value [dict get $point $name]
    switch -- $name {
        vbias_v { return [format %.4f $value] }
        unity_hz { return [format %.3f [expr {$value / 1e6}]] }
        default { return [format %.1f $value] }
    }
}

proc ::sizer::loop::verdict {point} {
    if {[dict get $point state] eq "open"} {
        return "open loop in the limit"
    }
    set reasons [shortfall $point]
    if {$reasons eq ""} {
        return "closed, margins met"
    }
    return "short: [join $reasons {, }]"
}

proc ::sizer::loop::table {rows} {
    set format "%-10s  %-7s  %-8s  %-8s  %-10s  %-10s  %-8s  %s"
    set lines [list [format $format corner "LO V" "VBIAS V" "loop dB" "unity MHz" "phase deg" "gain dB" reading]]
    foreach row $rows {
        lassign $row corner amplitude point
        set cells [lmap name {vbias_v loop_dc_db unity_hz pm_deg gain_margin_db} { cell $point $name }]
        lappend lines [format $format $corner $amplitude {*}$cells [verdict $point]]
    }
    return [join $lines \n]
}

proc ::sizer::loop::onset_table {onsets} {
    set format "%-10s  %-8s  %-8s  %-8s  %-8s  %s"
    set lines [list [format $format corner "onset V" "below V" "loop dB" "above V" "loop dB"]]
    dict for {name entry} $onsets {
        lassign $entry onset low low_db high high_db
        lappend lines [format $format $name [format %.4f $onset] [format %.4f $low] [format %.2f $low_db] \
            [format %.4f $high] [format %.2f $high_db]]
    }
    return [join $lines \n]
}

# the committed table file, as bin/sizer loop writes it and the sizing log reads it
proc ::sizer::loop::table_text {result} {
    set text "# [made_by]\n[table [dict get $result rows]]\n\n[onset_table [dict get $result onsets]]\n"
    if {[dict exists $result law_onset]} {
        variable law_departure_mv
        lassign [dict get $result law_onset] name amplitude
        append text "\nlaw onset at $name [format %.4f $amplitude] V, where VBIAS falls $law_departure_mv mV below the bias law\n"
    }
    return $text
}

# The second reading of the onset: the LO-start bench's circuit in its DC solution,
# swept in LO amplitude, with the sag of VBIAS below the bias law.
proc ::sizer::loop::law_deck {sizes} {
    variable law_sweep
    lassign [::sizer::cells::ring_load $sizes 12 v(amp)] load
    return "ring_mixer core bias at the ring's quasi-static load, against the bias law over the LO amplitude
* [made_by]
.include corner.inc
.include ring_mixer.spice

[::sizer::cells::held_ring]

* LO amplitude per side
Vamp amp 0 0

* mean base current of the ring over the LO phase
$load

* bias law at the run's temperature
[::sizer::cells::law_source $sizes]

.control
set num_threads=1
dc Vamp [dict get $law_sweep start_v] [dict get $law_sweep stop_v] [dict get $law_sweep step_v]
let sag_mv = 1e3*(v(law) - v(VBIAS))
wrdata law.data sag_mv
.endc
.end
"
}

# the amplitude at which the sag first reaches the departure, between two rows of the sweep
proc ::sizer::loop::law_onset {folder} {
    variable law_sweep
    variable law_departure_mv
    dict with law_sweep {
        set expected [expr {int(round(($stop_v - $start_v) / $step_v)) + 1}]
    }
    set lines [data_rows $folder law.data "the law run" $expected]
    set previous {}
    set row 0
    foreach line $lines {
        incr row
        set numbers [regexp -all -inline {\S+} $line]
        if {[llength $numbers] != 2 || ![string is double -strict [lindex $numbers 0]]
                || ![string is double -strict [lindex $numbers 1]] || abs([lindex $numbers 1]) > 1e300} {
            fail "loop: row $row of law.data of the run in $folder is not an amplitude with a sag: '[string trim $line]'"
        }
        lassign $numbers amplitude sag
        if {$sag >= $law_departure_mv} {
            if {$previous eq ""} {
                fail "loop: in the law run in $folder VBIAS is already [format %.2f $sag] mV below the law at [format %g $amplitude] V"
            }
            lassign $previous low low_sag
            return [expr {$low + ($law_departure_mv - $low_sag) / ($sag - $low_sag) * ($amplitude - $low)}]
        }
        set previous [list $amplitude $sag]
    }
    fail "loop: in the law run in $folder VBIAS stays within $law_departure_mv mV below the law up to [format %g [lindex $previous 0]] V"
}

proc ::sizer::loop::law_run {sizes spec name folder bias} {
    set corner ""
    foreach candidate [::sizer::spec::corners $spec] {
        if {[dict get $candidate name] eq $name} { set corner $candidate }
    }
    if {$corner eq ""} {
        fail "loop: the limits file has no corner $name for the law run"
    }
    file delete -force $folder
    set cells [join [list [::sizer::cells::ring_core $sizes] $bias [::sizer::cells::ring_mixer]] \n\n]
    emit [file join $folder ring_mixer.spice] $cells\n
    emit [file join $folder corner.inc] [header $corner]\n
    bench_read [spice_run $folder [law_deck $sizes]] {} "loop: law run in $folder"
    return [law_onset $folder]
}

# rows, onsets and the law onset of the committed table, refused when a line does not parse
proc ::sizer::loop::parse_table {lines where} {
    set headers [list [lindex [split [table {}] \n] 0] [lindex [split [onset_table {}] \n] 0]]
    set result [dict create rows {} onsets {}]
    set section 0
    set number {[-+]?[0-9]*\.?[0-9]+}
    foreach line $lines {
        if {[string trim $line] eq ""} { continue }
        if {$section < 2 && $line eq [lindex $headers $section]} {
            incr section
            continue
        }
        set good 0
        if {$section == 1} {
            set good [regexp "^(\\S+)\\s+($number)\\s+($number)\\s+($number)\\s+($number|-)\\s+($number|-)\\s+($number|-)\\s+(\\S.*)\$" \
                $line -> corner amplitude vbias gain unity phase margin verdict]
            if {$good} {
                dict lappend result rows [list $corner $amplitude [dict create vbias_v $vbias loop_dc_db $gain \
                    unity_mhz $unity pm_deg $phase gain_margin_db $margin verdict $verdict]]
            }
        } elseif {$section == 2} {
            if {[regexp "^(\\S+)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\$" \
                    $line -> corner onset low low_db high high_db]} {
                set good 1
                dict set result onsets $corner [list $onset $low $low_db $high $high_db]
            } elseif {[regexp "^law onset at (\\S+) ($number) V, " $line -> corner amplitude]} {
                set good 1
                dict set result law_onset [list $corner $amplitude]
            }
        }
        if {!$good} {
            fail "$where: line '$line' is not a line of the loop table"
        }
    }
    if {$section < 2 || ![llength [dict get $result rows]] || ![dict size [dict get $result onsets]]
            || ![dict exists $result law_onset]} {
        fail "$where: the loop table lacks its points, its onsets or the onset by the bias law"
    }
    return $result
}

# the least of a figure over the parsed table's rows that give it, as the figure, corner and amplitude
proc ::sizer::loop::table_least {rows name} {
    set least {}
    foreach row $rows {
        lassign $row corner amplitude figures
        set value [dict get $figures $name]
        if {$value eq "-"} { continue }
        if {![llength $least] || $value < [lindex $least 0]} {
            set least [list $value $corner $amplitude]
        }
    }
    return $least
}
