::sizer::require bench_lo_wait_ns number 1 1000
::sizer::require bench_lo_ramp_ns number 0.1 1000
::sizer::require bench_lo_run_ns number 100 100000
::sizer::require bench_lo_hold_ns number 1 100000
::sizer::require bench_lo_step_ns number 0.01 10
::sizer::require bench_lo_phases integer 4 64

namespace eval ::sizer::lo_start {
    namespace path ::sizer

    # the project's aim for VBIAS after every LO change
    variable aim {settle_ns 500 overshoot_mv 50}
}

# figure suffix of an LO amplitude, lo02 for 0.2 V and off for none
proc ::sizer::lo_start::suffix {amplitude} {
    if {$amplitude == 0} {
        return off
    }
    return "lo[string map {. {}} [format %g $amplitude]]"
}

# the LO amplitudes in use, from the spec file
proc ::sizer::lo_start::amplitudes {spec} {
    return [list [dict get $spec lo_amp_v] [dict get $spec lo_amp_comp_v]]
}

# every change between off and the two amplitudes, the starts first
proc ::sizer::lo_start::moves {spec} {
    lassign [amplitudes $spec] low high
    return [list [list 0 $low] [list 0 $high] [list $low $high] [list $high $low] [list $high 0] [list $low 0]]
}

# A start keeps the name of its final amplitude, lo02; other moves name both ends, lo06_lo02.
proc ::sizer::lo_start::move_name {move} {
    lassign $move from to
    if {$from == 0} {
        return [suffix $to]
    }
    return "[suffix $from]_[suffix $to]"
}

proc ::sizer::lo_start::move_text {move} {
    lassign $move from to
    set ends {}
    foreach amplitude $move {
        lappend ends [expr {$amplitude == 0 ? "off" : "$amplitude V"}]
    }
    return "from [lindex $ends 0] to [lindex $ends 1]"
}

proc ::sizer::lo_start::move_figures {move} {
    set name [move_name $move]
    set names [list settle_${name}_ns]
    if {[lindex $move 0] == 0} {
        lappend names vbias_${name}_v
    }
    lappend names overshoot_${name}_mv
    return $names
}

proc ::sizer::lo_start::figures {spec} {
    set names {}
    foreach move [moves $spec] {
        lappend names {*}[move_figures $move]
    }
    return $names
}

# one LO change, from the operating point at its first amplitude to its last
proc ::sizer::lo_start::run {move} {
    lassign $move from to
    set name [move_name $move]
    set keep "let settle_${name}_ns = {\$tran_plot}.settle_ns\n    let overshoot_${name}_mv = {\$tran_plot}.overshoot_mv"
    if {$from == 0} {
        append keep "\n    let vbias_${name}_v = {\$tran_plot}.final_v"
    }
    # The final operating point under an LO is reached by a sweep of its amplitude
    # from LO off, in eight steps so that the last falls on it exactly. At
    # slow_hot on the extracted cell an op under 0.6 V of LO failed from a cold
    # start, and a sweep after an earlier run ended 40 mV away unless reset.
    if {$to > 0} {
        set final [string map [list @to@ $to @step@ [expr {$to / 8.0}] @move@ [move_text $move]] {dc vfinal 0 @to@ @step@
let swept = length(v(vbias)) - 1
let vbias_final = v(vbias)[swept]
let amp_end = v(amp)[swept]
if abs(amp_end - @to@) gt 1e-9
  echo "Error: lo_start: the sweep to the final operating point ends at an LO of $&amp_end V in the run @move@"
  set fault = 1
end}]
    } else {
        set final "op\nlet vbias_final = v(vbias)"
    }
    return [string map [list @from@ $from @to@ $to @final@ $final @move@ [move_text $move] @keep@ $keep] {
* LO @move@
reset
alter vstart dc = @from@
alter vfinal dc = @to@
@final@
set op_plot = $curplot
tran $tmax $tstop 0 $tmax
set tran_plot = $curplot
let final_v = {$op_plot}.vbias_final
let deviation = abs(v(vbias) - final_v)
let points = length(time)
let end_mv = 1e3*deviation[points - 1]
let start_v = v(vbias)[0]
let dip_v = vecmin(v(vbias))
let peak_v = vecmax(v(vbias))
* VBIAS settles where it last leaves the band around the final operating point
let after = time ge start
let outside = (deviation gt band) & after
let last = vecmax(outside*vector(points))
* A move of VBIAS smaller than the band has no direction, so its overshoot is
* its largest excursion from the final value either way.
let move_v = final_v - start_v
if abs(move_v) lt band
  let excursion = deviation*after
else
  let sense = move_v/abs(move_v)
  let excursion = sense*(v(vbias) - final_v)*after
end
let overshoot_mv = 1e3*vecmax(excursion)
if end_mv gt vbias_band_mv
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run @move@"
  set fault = 1
else
  if mean(outside) gt 0
    let share = (deviation[last] - band)/(deviation[last] - deviation[last + 1])
    let leaves = time[last] + share*(time[last + 1] - time[last])
  else
    let leaves = start
  end
  let settle_ns = 1e9*(leaves - start)
  if leaves gt hold_from
    let leaves_ns = 1e9*leaves
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run @move@, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: LO @move@, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns with $&overshoot_mv mV of overshoot and ended $&end_mv mV from its final value"
    setplot const
    @keep@
  end
end
}]
}

proc ::sizer::lo_start::deck {sizes {spec ""}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set wait [value $sizes bench_lo_wait_ns]
    set ramp [value $sizes bench_lo_ramp_ns]
    set run [value $sizes bench_lo_run_ns]
    set hold [value $sizes bench_lo_hold_ns]
    if {$wait + $ramp + $hold >= $run} {
        fail "lo_start bench: the run of $run ns leaves no time to settle between the ramp, which ends at [expr {$wait + $ramp}] ns, and the last $hold ns"
    }
    lassign [::sizer::cells::ring_load $sizes [value $sizes bench_lo_phases] v(amp)] load

    set runs {}
    foreach move [moves $spec] {
        append runs [run $move]
    }
    return [string map [list \
        @made_by@ [made_by] \
        @settings@ "wait_ns=$wait ramp_ns=$ramp run_ns=$run hold_ns=$hold step_ns=[value $sizes bench_lo_step_ns] vbias_band_mv=[value $sizes bench_vbias_band_mv]" \
        @held_ring@ [::sizer::cells::held_ring] \
        @load@ $load \
        @runs@ $runs \
        @figures@ [join [figures $spec]]] {lo_start bench of ring_mixer, VBIAS after the LO starts, changes and stops
* @made_by@

.param @settings@
.csparam wait_ns={wait_ns}
.csparam ramp_ns={ramp_ns}
.csparam run_ns={run_ns}
.csparam hold_ns={hold_ns}
.csparam step_ns={step_ns}
.csparam vbias_band_mv={vbias_band_mv}

@held_ring@

* LO amplitude
* A DC analysis takes the dc value of vfraction and a transient starts from its
* pwl at time 0, so DC solves the final amplitude and the transient starts from the first.
Vstart amp_start 0 dc 0
Vfinal amp_final 0 dc 0
Vfraction amp_fraction 0 dc 1 pwl(0 0 {wait_ns*1e-9} 0 {(wait_ns + ramp_ns)*1e-9} 1)
Bamp amp 0 v = v(amp_start) + v(amp_fraction)*(v(amp_final) - v(amp_start))

* ring base current and conductance, one device per LO phase
* Each phase device follows VBIAS, so the generator sees the ring's conductance
* and base charge as well as its mean current.
@load@

.control
set num_threads=1
let start = wait_ns*1e-9
let band = vbias_band_mv*1e-3
let tstop = run_ns*1e-9
let tmax = step_ns*1e-9
set tstop = "$&tstop"
set tmax = "$&tmax"
let hold_from = tstop - hold_ns*1e-9
set fault = 0
@runs@
* figures
if $fault = 0
  setplot const
  print @figures@
end
.endc
.end
}]
}

# figures of a lo_start run; a negative settling time or overshoot is unreadable too
proc ::sizer::lo_start_read {output {spec ""} {where "lo_start run"}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set figures [bench_read $output [lo_start::figures $spec] $where]
    dict for {name number} $figures {
        if {[regexp {^(settle|overshoot)_} $name] && $number < 0} {
            fail "$where: $name is $number, below zero"
        }
    }
    return $figures
}

# the LO changes of a reading that miss the aim, each with its figures
proc ::sizer::lo_start::misses {figures spec} {
    variable aim
    set misses {}
    foreach move [moves $spec] {
        set name [move_name $move]
        set failed {}
        foreach {figure unit} {settle ns overshoot mv} {
            set key ${figure}_${name}_$unit
            if {![dict exists $figures $key]} {
                fail "lo_start aim: no value for $key"
            }
            set number [dict get $figures $key]
            if {![string is double -strict $number]} {
                fail "lo_start aim: $key is '$number', not a number"
            }
            if {$number > [dict get $aim ${figure}_$unit]} {
                lappend failed "$key $number"
            }
        }
        if {[llength $failed] > 0} {
            lappend misses [list $name {*}$failed]
        }
    }
    return $misses
}

proc ::sizer::lo_start::views {sizes} {
    return [list benches/lo_start.sp [deck $sizes]]
}

::sizer::writer ::sizer::lo_start::views
