namespace eval ::sizer {
    # available IF power of the conversion-gain figure
    variable if_dbm -30
    variable period_ns 8
    variable window_points 32768
    variable conv_figures {cg_ch1_db cg_ch2_db iso_ch1_db iso_ch2_db iso_ok idd_ua}
}

::sizer::require bench_step_ps number 0.1 2.0
::sizer::require bench_settle_ns number 0.1 20
::sizer::require bench_phase_points integer 16 1024
::sizer::require bench_bias_tolerance_uv number 1 1000
::sizer::require bench_bias_steps integer 8 40
::sizer::require bench_base_ceiling_v number 0.8 1.5
::sizer::require bench_vbias_band_mv number 0.01 50
::sizer::require bench_tap_step_mv number 0.1 10

# lines of a control block under an if, two spaces in
proc ::sizer::indent {text {prefix "  "}} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        lappend lines [expr {$line eq "" ? "" : "$prefix$line"}]
    }
    return [join $lines \n]\n
}

# tone bin in the coherent window
proc ::sizer::conv_bin {ghz} {
    variable period_ns
    set bin [expr {$ghz * $period_ns}]
    if {abs($bin - round($bin)) > 1e-9} {
        fail "conv bench: $ghz GHz is not a whole number of cycles in $period_ns ns"
    }
    return [expr {round($bin)}]
}

# one channel's transient, under a run label of the bench's own
proc ::sizer::channel_transient {name channel bench} {
    set lo [dict get $channel lo_ghz]
    set if [dict get $channel if_ghz]
    set rf [dict get $channel rf_ghz]
    return [string map [list @bench@ $bench @name@ $name @lo@ $lo @if@ $if @rf@ $rf] {echo "@bench@: @name@ at LO @lo@ GHz, IF @if@ GHz, RF @rf@ GHz"
alter vlofrequency dc = @lo@
alter viffrequency dc = @if@
setplot const
let reached = 0
tran $dt $run_stop $run_start $tmax
let transient_whole = (vecmax(time) gt run_stop - tmax)*mean((abs(v(rfload)) lt 1e30) & (abs(v(vbias)) lt 1e30))
set tran_plot = $curplot
setplot const
let reached = {$tran_plot}.transient_whole
if reached lt 1
  echo "Error: @bench@: the @name@ transient did not reach $run_stop s with finite values"
  let failed = 1
end
}]
}

# the run's drift and refilled window, and its spectrum checked at a tone's bin
proc ::sizer::channel_spectrum {label bin ghz} {
    return [string map [list @run@ $label @bin@ $bin @ghz@ $ghz] {setplot $tran_plot
let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
set drift_@run@ = "$&drift"
let peak = vecmax(abs(v(rfload)))
set peak_@run@ = "$&peak"

setplot new
let time = tstart + dt*vector(points)
settype time time
setscale time
let rf = interpolate({$tran_plot}.v(rfload))
let samples = length(rf)
let overshoot = vecmax(abs(rf))/$peak_@run@
set samples_@run@ = "$&samples"
set overshoot_@run@ = "$&overshoot"
fft rf
let frequency_error = abs(real(frequency[@bin@])/@ghz@e9 - 1)
set frequency_error_@run@ = "$&frequency_error"
}]
}

# one channel's transient and its reading, under a run label of the bench's own
proc ::sizer::conv_channel {name channel {bench conv} {label ""}} {
    if {$label eq ""} { set label $name }
    set lo [dict get $channel lo_ghz]
    set if [dict get $channel if_ghz]
    set rf [dict get $channel rf_ghz]
    if {abs($lo + $if - $rf) > 1e-9} {
        fail "conv bench: channel $name has RF $rf GHz, not LO plus IF"
    }
    set lo_bin [conv_bin $lo]
    set rf_bin [conv_bin $rf]
    conv_bin $if
    set run [channel_transient $name $channel $bench]
    set reading [channel_spectrum $label $rf_bin $rf]
    append reading [string map [list @bench@ $bench @run@ $label @lo_bin@ $lo_bin @rf_bin@ $rf_bin] {let rf_amplitude = mag(rf[@rf_bin@])
let lo_amplitude = mag(rf[@lo_bin@])
let cg = 20*log10(2*rf_amplitude/if_emf)
let iso = 20*log10(lo_amp/lo_amplitude)
set cg_@run@ = "$&cg"
set iso_@run@ = "$&iso"
echo "@bench@: @run@ window $samples_@run@ points, vbias drift $drift_@run@ mV, cg $&cg dB, iso $&iso dB"
}]
    return "\nif failed eq 0\n[indent $run]end\nif failed eq 0\n[indent $reading]end\n"
}

# The transient runs at its largest step throughout, so the circuit's harmonics
# alias against the step's rate. A step that divides the window puts every alias
# on a bin of the FFT; at 0.98 ps one landed a quarter bin from the 65 GHz LO.
proc ::sizer::conv_step {step_ps} {
    variable period_ns
    set steps [expr {$period_ns * 1000.0 / $step_ps}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "conv bench: a step of $step_ps ps is not a whole fraction of the $period_ns ns window, so its aliases fall between bins"
    }
    return [expr {round($steps)}]
}

# channels ch1, ch2 and on, in the spec file's order
proc ::sizer::conv_channels {spec} {
    set channels {}
    set number 0
    foreach lo [dict get $spec lo_ghz] if [dict get $spec if_ghz] rf [dict get $spec rf_ghz] {
        lappend channels ch[incr number] [dict create lo_ghz $lo if_ghz $if rf_ghz $rf]
    }
    return $channels
}

# one phase sweep read into the const plot, stopped unless every phase has finite values
# A failed analysis leaves an empty or short plot, and reading it prints ngspice
# errors and creates nothing, so the count is set to zero before the sweep.
proc ::sizer::load_sweep {bench what reads} {
    return [string map [list @bench@ $bench @what@ $what @reads@ $reads] {setplot const
let swept = 0
dc vphase 0 $phase_last 1
let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30) & (abs(i(vforce)) lt 1e30))
@reads@
set sweep = $curplot
setplot const
let swept = {$sweep}.finite_points
if swept lt phase_points
  echo "Error: @bench@: the dc sweep @what@ held $&swept of $&phase_points phases with finite values"
  let failed = 1
end
}]
}

# the forced pin's voltage, the generator's output current and the ring's mean current
proc ::sizer::load_reads {} {
    return "let vbias_now = mean(v(vbias))\nlet generator_now = mean(i(vforce))\nlet ring_now = -mean(i(elotap))"
}

# both ends of the bracket, which must hold the crossing of the two currents
proc ::sizer::load_ends {bench} {
    set reads [load_reads]
    set low [load_sweep $bench {at the bracket's low end} $reads]
    set high [indent [load_sweep $bench {at the bracket's high end} $reads]]
    return [string map [list @bench@ $bench @low@ $low @high@ $high] {* bracket ends
alter vforce dc = low
@low@if failed eq 0
  let vbias_low = {$sweep}.vbias_now
  let surplus_low = {$sweep}.generator_now - {$sweep}.ring_now
  alter vforce dc = high
@high@end
if failed eq 0
  let vbias_high = {$sweep}.vbias_now
  let surplus_high = {$sweep}.generator_now - {$sweep}.ring_now
  echo "@bench@: bracket from vbias $&vbias_low V, generator surplus $&surplus_low A, to $&vbias_high V, surplus $&surplus_high A"
  if (surplus_low le 0) | (surplus_high ge 0)
    echo "Error: @bench@: the generator's output current and the ring's mean current do not cross between vbias $&vbias_low and $&vbias_high V"
    let failed = 1
  end
end
}]
}

# solution of the quasi-static ring load at an LO amplitude, in the control section
# The amplitude is a control-section expression, so each RF bench names its own.
proc ::sizer::load_solution {bench amplitude} {
    set sweep [indent [load_sweep $bench {of step $&step} [load_reads]]]
    return [string map [list @bench@ $bench @amplitude@ $amplitude @ends@ [load_ends $bench] @sweep@ $sweep] {* quasi-static ring load
* The pin is forced through 1 ohm, and each step sweeps the LO phase once at
* the forced vbias. The forcing source then carries the generator's output
* current and the tap the ring's mean current, and the sign of their
* difference halves the bracket. Past its current limit the generator's vbias
* falls steeply with its load, so the solution bisects on vbias and never
* iterates on the load. The bracket runs from VSS to the base ceiling less the
* LO amplitude, so the LO peak at its high end reaches the same base voltage
* at any amplitude. The state is kept in the const plot, because text
* variables hold only six digits.
setplot const
let vbias_now = 0
let ring = 0
alter iload dc = 0
alter gload gain = 0
alter vloamp dc = @amplitude@
alter rforce = 1
let low = 0
let high = base_ceiling_v - (@amplitude@)

* A dc sweep sets time to the last swept phase, up to 62, so a tone's phase of
* 2 pi f time turns each Newton step's change of the frequency node into
* whole radians, which stopped sweeps at fast_cold. The load is therefore
* solved with both tones at 0 Hz, and each transient sets its own.
alter vlofrequency dc = 0
alter viffrequency dc = 0

@ends@
let step = 0
while (step lt bias_steps) & (failed eq 0)
  let trial = (low + high)/2
  alter vforce dc = trial
@sweep@  if failed eq 0
    let vbias_now = {$sweep}.vbias_now
    let generator = {$sweep}.generator_now
    let ring = {$sweep}.ring_now
    echo "@bench@: step $&step, vbias $&vbias_now V, generator $&generator A, ring $&ring A"
    if generator gt ring
      let low = trial
    else
      let high = trial
    end
    let step = step + 1
  end
end
set ring = "$&ring"
}]
}

# ring conductance about the solved vbias, and the pin's load made from it
proc ::sizer::load_conductance {bench} {
    set reads "let tap_now = mean(v(lotap))\nlet ring_now = -mean(i(elotap))"
    set above [load_sweep $bench {with the tap $&tap_step_mv mV above vbias} $reads]
    set below [indent [load_sweep $bench {with the tap $&tap_step_mv mV below vbias} $reads]]
    return [string map [list @bench@ $bench @above@ $above @below@ $below] {* ring conductance
* Two more sweeps move the tap from vbias by the step either way, with the pin
* still forced at the last step, and g is the slope of the swept ring current
* against the mean tap voltage. The forcing source is then opened, and the pin
* is loaded by I0 - g v0 in iload and g in gload, which carry the last step's
* ring current I0 at its vbias v0 with the ring's slope about it.
setplot const
let vbias_solved = vbias_now
let ring_solved = ring
let tap_step = tap_step_mv*1e-3
alter vtapstep dc = tap_step
@above@if failed eq 0
  let tap_above = {$sweep}.tap_now
  let ring_above = {$sweep}.ring_now
  alter vtapstep dc = -tap_step
@below@end
alter vtapstep dc = 0
alter rforce = 1e12
if failed eq 0
  let tap_below = {$sweep}.tap_now
  let ring_below = {$sweep}.ring_now
  let conductance = (ring_above - ring_below)/(tap_above - tap_below)
  alter iload dc = ring_solved - conductance*vbias_solved
  alter gload gain = conductance
  echo "@bench@: ring conductance $&conductance S about vbias $&vbias_solved V, from taps $&tap_step_mv mV either side"
end
}]
}

# the bench's 1:1 balun, two VCVS with CCCS that reflect the secondary currents
proc ::sizer::balun {} {
    return [string trimright {* ideal 1:1 balun
.subckt balun single plus minus tap
eplus plus_source tap single 0 0.5
vplus plus_source plus 0
eminus minus_source tap single 0 -0.5
vminus minus_source minus 0
fplus single 0 vplus 0.5
fminus single 0 vminus -0.5
.ends
} \n]
}

# the checks of one channel's run, after its figures are read
proc ::sizer::channel_checks {bench run} {
    return [string map [list @bench@ $bench @run@ $run] {if $samples_@run@ ne $&points
  echo "Error: @bench@: the @run@ window holds $samples_@run@ points, not $&points"
  set fault = 1
end
if $overshoot_@run@ gt 1.25
  echo "Error: @bench@: the refilled @run@ window peaks at $overshoot_@run@ times the simulated peak"
  set fault = 1
end
if $frequency_error_@run@ gt 1e-4
  echo "Error: @bench@: bin of the @run@ RF tone is off its frequency by $frequency_error_@run@"
  set fault = 1
end
if $drift_@run@ gt $&vbias_band_mv
  echo "Error: @bench@: vbias moved $drift_@run@ mV from its operating point in the @run@ window"
  set fault = 1
end
}]
}

# the check that the operating point holds the solved vbias
proc ::sizer::operating_check {bench {held op_held}} {
    return [string map [list @bench@ $bench @held@ $held] {if $@held@ = 0
  echo "Error: @bench@: vbias under the linearised ring load is off the solved $&vbias_solved V by $&bias_tolerance_uv uV or more"
  set fault = 1
end
}]
}

# the RF benches' parameters, circuit and sources, after the title line
proc ::sizer::rf_netlist {sizes spec {parameters {}}} {
    variable if_dbm
    set channels [conv_channels $spec]
    conv_step [value $sizes bench_step_ps]
    set port_ohm [dict get $spec port_ohm]
    set if_emf [format %.6g [expr {sqrt(8.0 * $port_ohm * 1e-3 * pow(10.0, $if_dbm / 10.0))}]]
    set settings {}
    foreach key {bench_step_ps bench_settle_ns bench_phase_points bench_bias_tolerance_uv bench_bias_steps bench_base_ceiling_v bench_vbias_band_mv bench_tap_step_mv} {
        lappend settings "[string range $key 6 end]=[value $sizes $key]"
    }
    set csparams {}
    foreach name [list {*}$parameters iso_min_db if_emf lo_amp step_ps settle_ns phase_points bias_tolerance_uv bias_steps base_ceiling_v vbias_band_mv tap_step_mv] {
        lappend csparams ".csparam $name=\{$name\}"
    }

    return [string map [list \
        @balun@ [balun] \
        @settings@ [join $settings " "] \
        @csparams@ [join $csparams \n] \
        @port_ohm@ $port_ohm \
        @if_emf@ $if_emf \
        @lo_amp@ [dict get $spec lo_amp_v] \
        @vbias_guess@ [value $sizes law_vbias_v] \
        @lo_ghz@ [dict get [lindex $channels 1] lo_ghz] \
        @if_ghz@ [dict get [lindex $channels 1] if_ghz]] {.param port_ohm=@port_ohm@ if_emf=@if_emf@ lo_amp=@lo_amp@
.param @settings@
@csparams@

xdut ifp ifm lop lom rfp rfm vbias vdd 0 ring_mixer
vdd vdd 0 {vdd}

* ring load on the bias pin
* The load carries the ring's swept mean current and its conductance about the
* solved vbias, so the generator sees its real output pole.
iload vbias 0 dc 0
gload vbias 0 vbias 0 0

* forcing source of the load solution, open once the load is solved
rforce vbias force 1e12
vforce force 0 dc 0

* The nodeset starts each cold dc solution at the bias law's level. Without it
* the generator's Newton iteration does not converge on the extracted cell, and
* every solution falls back on gmin stepping, which fails in some mismatch draws.
.nodeset v(vbias)=@vbias_guess@

* tone frequencies in GHz, the LO phase in steps of the sweep, and the LO
* amplitude per side, which the load solution sets
vlofrequency lofrequency 0 dc @lo_ghz@
viffrequency iffrequency 0 dc @if_ghz@
vphase phase 0 dc 0
vloamp loamp 0 dc 0

* IF port, with its EMF on a node so that a bench can step the level
vifamp ifamp 0 dc {if_emf}
bif ifemf 0 v = v(ifamp)*sin(2*pi*v(iffrequency)*1e9*time)
rif ifemf ifsource {port_ohm}
xifbalun ifsource ifp ifm 0 balun

* The LO centre tap copies vbias, so the ring's base current comes from the
* bench and the pin carries only the quasi-static load in iload and gload.
* The kit's npn13G2 adds a false base current in transients that would
* otherwise load the current-limited generator. vtapstep moves the tap from
* vbias in the sweeps that measure the ring's conductance.
blo loemf 0 v = 2*v(loamp)*sin(2*pi*v(lofrequency)*1e9*time + 2*pi*v(phase)/{phase_points})
elotap lotapsource 0 vbias 0 1
vtapstep lotap lotapsource dc 0
xlobalun loemf lop lom lotap balun

* RF port
rrf rfload 0 {port_ohm}
xrfbalun rfload rfp rfm 0 balun

@balun@
}]
}

# the control section's start, with the window of the RF benches
proc ::sizer::rf_window {} {
    variable period_ns
    variable window_points
    return [string map [list @period@ ${period_ns}e-9 @points@ $window_points] {.control
set num_threads=1
set specwindow=none

* ngspice takes the last state of a transient from power-up as the solution of
* a point that its other methods cannot solve, whether or not it is one. A
* step of 0 turns that fallback off, so such a point fails its analysis.
optran 1 1 1 0 1u 0

* window
* The window is refilled by cubic interpolation on a grid of its own, since
* linearize interpolates linearly and reads an 85 GHz tone 0.2 dB low at a
* 1 ps step. The run reaches four steps past each end of the window because
* the interpolation fails at the ends of its data. A refilled peak above 1.25
* times the largest simulated point marks a failed interpolation, which the
* true waveform between time points cannot reach at this step.
* The run stops half a step later still. A stop on a whole number of steps,
* rounded to the six digits of a text variable, left a last step of 4 fs, in
* which some transients at 0.6 V of LO gave up with their step too small.
set polydegree=3
let period = @period@
let points = @points@
let dt = period/points
let tstop = settle_ns*1e-9 + period
let tstart = tstop - (points - 1)*dt
let tmax = step_ps*1e-12
let phase_last = phase_points - 1
set dt = "$&dt"
let run_start = tstart - 4*tmax
let run_stop = tstop + 4.5*tmax
set run_start = "$&run_start"
set run_stop = "$&run_stop"
set tmax = "$&tmax"
set phase_last = "$&phase_last"

* A failed sweep, operating point or transient prints an error and sets
* failed, and the steps after it are skipped, so no figure comes from the
* values of an earlier step.
setplot const
let failed = 0
}]
}

# the ring load solved at an LO amplitude, and the operating point under it
proc ::sizer::rf_operating {bench amplitude} {
    return [string map [list @bench@ $bench @load@ [load_solution $bench $amplitude] @conductance@ [indent [load_conductance $bench]]] {@load@
if failed eq 0
@conductance@end

* operating point under the ring load
* The sweep holds no frequency, so this supply current serves both channels.
if failed eq 0
  setplot const
  let solved = 0
  op
  let op_finite = (abs(v(vbias)) lt 1e30) & (abs(i(vdd)) lt 1e30)
  set op_plot = $curplot
  setplot const
  let solved = {$op_plot}.op_finite
  if solved eq 0
    echo "Error: @bench@: the operating point under the linearised ring load did not solve"
    let failed = 1
  end
end
if failed eq 0
  setplot $op_plot
  let idd = -i(vdd)*1e6
  let vbias_op = v(vbias)
  let op_held = abs(vbias_op - vbias_solved) lt bias_tolerance_uv*1e-6
  set idd = "$&idd"
  set vbias_op = "$&vbias_op"
  set op_held = "$&op_held"
  echo "@bench@: operating point vbias $&vbias_op V, ring load $ring A, supply $&idd uA"
end
}]
}

# the checks and figures that end a control section
proc ::sizer::rf_end {checks figures} {
    return [string map [list @checks@ [indent $checks] @figures@ [indent $figures]] {
* checks
setplot const
set fault = 0
if failed ne 0
  set fault = 1
else
@checks@end
* figures
if $fault = 0
@figures@end
.endc
.end
}]
}

# With transients 0 the deck stops after the operating point under the ring
# load and prints its vbias and supply current, for tests of the load alone.
proc ::sizer::conv_deck {sizes {spec ""} {transients 1}} {
    if {$spec eq ""} {
        set spec [::sizer::spec::read [file join $::sizer::root spec ring_mixer.spec]]
    }
    set channel_blocks {}
    set checks [operating_check conv]
    foreach {name channel} [expr {$transients ? [conv_channels $spec] : {}}] {
        append channel_blocks [conv_channel $name $channel]
        append checks [channel_checks conv $name]
    }
    set figures [expr {$transients ? [conv_print] : [conv_print_operating]}]
    return "conv bench of ring_mixer\n* [made_by]\n\n[rf_netlist $sizes $spec]\n[rf_window]\n[rf_operating conv lo_amp]$channel_blocks[rf_end $checks $figures]"
}

proc ::sizer::conv_print {} {
    return {setplot const
let cg_ch1_db = $cg_ch1
let cg_ch2_db = $cg_ch2
let iso_ch1_db = $iso_ch1
let iso_ch2_db = $iso_ch2
let iso_ok = (iso_ch1_db ge iso_min_db) & (iso_ch2_db ge iso_min_db)
let idd_ua = $idd
print cg_ch1_db cg_ch2_db iso_ch1_db iso_ch2_db iso_ok idd_ua
}
}

proc ::sizer::conv_print_operating {} {
    return {setplot const
let vbias_op_v = {$op_plot}.vbias_op
let idd_ua = {$op_plot}.idd
print vbias_op_v idd_ua
}
}

proc ::sizer::conv_views {sizes} {
    return [list benches/conv.sp [conv_deck $sizes]]
}
::sizer::writer ::sizer::conv_views

# the deck less its title line and .end, as signoff and the tests place it after their own header
proc ::sizer::deck_body {text} {
    set lines [lrange [split $text \n] 1 end]
    set kept {}
    foreach line $lines {
        if {[string tolower [string trim $line]] eq ".end"} { continue }
        lappend kept $line
    }
    return [join $kept \n]
}

# one ngspice run in its own folder, with the kit's start-up file beside the deck
proc ::sizer::spice_run {folder deck} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "ngspice run in $folder: PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        fail "ngspice run in $folder: the kit's .spiceinit is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice run in $folder: ngspice is not installed"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel

    set saved [array get env PDK]
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    # The error stream is kept apart and added after the output, since a
    # shared pipe let ngspice's unbuffered errors split a buffered output line.
    try {
        set status [catch {exec ngspice -b deck.sp 2> errors.log} output options]
        set channel [open errors.log r]
        set errors [read $channel]
        close $channel
    } finally {
        cd $here
        if {$saved eq ""} { unset env(PDK) } else { array set env $saved }
    }
    if {[string trim $errors] ne ""} {
        append output \n [string trimright $errors \n]
    }
    set log [open [file join $folder run.log] w]
    puts $log $output
    close $log
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "ngspice run in $folder did not finish: $output"
    }
    if {$status} {
        set cause [lsearch -inline -regexp [split $output \n] {(?i)error|undefined|unable|cannot}]
        fail "ngspice run in $folder exited with status [lindex [dict get $options -errorcode] 2] ([string trim $cause]); see run.log"
    }
    return $output
}

# named figures of a bench run, stopped by an error line or by a missing or unreadable figure
proc ::sizer::bench_read {output names where} {
    set error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such (vector|variable|command)|is not a valid .* line|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit}
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp -- $error_pattern $line]} {
            fail "$where: ngspice reported '[string trim $line]'"
        }
        if {![regexp {^\s*(?:[a-z]+[0-9]*\.)?([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> name text]} { continue }
        if {$name ni $names} { continue }
        set text [string trim $text]
        if {![string is double -strict $text] || [catch {expr {double($text)}} number] || abs($number) > 1e300} {
            fail "$where: line '[string trim $line]' holds no number"
        }
        if {[dict exists $figures $name]} {
            fail "$where: $name is printed more than once"
        }
        dict set figures $name $number
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$where: no value for $name"
        }
    }
    return $figures
}

proc ::sizer::conv_read {output {where "conv run"}} {
    variable conv_figures
    set figures [bench_read $output $conv_figures $where]
    if {[dict get $figures iso_ok] ni {0.0 1.0}} {
        fail "$where: iso_ok is [dict get $figures iso_ok], not 0 or 1"
    }
    return $figures
}
