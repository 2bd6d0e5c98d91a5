::sizer::require bench_lo_wait_ns number 1 1000
::sizer::require bench_lo_ramp_ns number 0.1 1000
::sizer::require bench_lo_run_ns number 100 100000
::sizer::require bench_lo_hold_ns number 1 100000
::sizer::require bench_lo_step_ns number 0.01 10
::sizer::require bench_lo_phases integer 4 64

namespace eval ::sizer::lo_start {
    namespace path ::sizer
}

# figure suffix of an LO amplitude, lo02 for 0.2 V
proc ::sizer::lo_start::suffix {amplitude} {
    return "lo[string map {. {}} [format %g $amplitude]]"
}

# the final LO amplitudes of the ramps, from the spec file
proc ::sizer::lo_start::amplitudes {spec} {
    return [list [dict get $spec lo_amp_v] [dict get $spec lo_amp_comp_v]]
}

proc ::sizer::lo_start::figures {spec} {
    set names {}
    foreach amplitude [amplitudes $spec] {
        set suffix [suffix $amplitude]
        lappend names settle_${suffix}_ns vbias_${suffix}_v
    }
    return $names
}

# one ramp from the LO-off operating point to the final amplitude
proc ::sizer::lo_start::ramp {amplitude} {
    return [string map [list @amplitude@ $amplitude @suffix@ [suffix $amplitude]] {
* ramp to @amplitude@ V
alter vfinal dc = @amplitude@
op
let vbias_final = v(vbias)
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
let outside = (deviation gt band) & (time ge start)
let last = vecmax(outside*vector(points))
if end_mv gt vbias_band_mv
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run of the @amplitude@ V ramp"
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
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run of the @amplitude@ V ramp, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: @amplitude@ V ramp, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns and ended $&end_mv mV from its final value"
    setplot const
    let settle_@suffix@_ns = {$tran_plot}.settle_ns
    let vbias_@suffix@_v = {$tran_plot}.final_v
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

    set ramps {}
    foreach amplitude [amplitudes $spec] {
        append ramps [ramp $amplitude]
    }
    return [string map [list \
        @made_by@ [made_by] \
        @settings@ "wait_ns=$wait ramp_ns=$ramp run_ns=$run hold_ns=$hold step_ns=[value $sizes bench_lo_step_ns] vbias_band_mv=[value $sizes bench_vbias_band_mv]" \
        @held_ring@ [::sizer::cells::held_ring] \
        @load@ $load \
        @ramps@ $ramps \
        @figures@ [join [figures $spec]]] {lo_start bench of ring_mixer, VBIAS after the LO starts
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
* An op takes the dc value of vfraction and a transient starts from its pwl at
* time 0, so op solves the final amplitude and the transient starts with the LO off.
Vfinal amp_final 0 dc 0
Vfraction amp_fraction 0 dc 1 pwl(0 0 {wait_ns*1e-9} 0 {(wait_ns + ramp_ns)*1e-9} 1)
Bamp amp 0 v = v(amp_fraction)*v(amp_final)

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
@ramps@
* figures
if $fault = 0
  setplot const
  print @figures@
end
.endc
.end
}]
}

# figures of a lo_start run; a negative settling time is unreadable too
proc ::sizer::lo_start_read {output {spec ""} {where "lo_start run"}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set figures [bench_read $output [lo_start::figures $spec] $where]
    dict for {name number} $figures {
        if {[string match settle_* $name] && $number < 0} {
            fail "$where: $name is $number, below zero"
        }
    }
    return $figures
}

proc ::sizer::lo_start::views {sizes} {
    return [list benches/lo_start.sp [deck $sizes]]
}

::sizer::writer ::sizer::lo_start::views
