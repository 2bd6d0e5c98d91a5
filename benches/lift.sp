lift bench of ring_mixer
* made by bin/sizer views spec/ring_mixer.sizes

.param floor_margin_db=20
.csparam floor_margin_db={floor_margin_db}
.param port_ohm=50 if_emf=0.02 lo_amp=0.2
.param step_ps=0.9765625 settle_ns=1 phase_points=64 bias_tolerance_uv=50 bias_steps=20 base_ceiling_v=1.1 vbias_band_mv=1 tap_step_mv=1
.csparam iso_min_db={iso_min_db}
.csparam if_emf={if_emf}
.csparam lo_amp={lo_amp}
.csparam step_ps={step_ps}
.csparam settle_ns={settle_ns}
.csparam phase_points={phase_points}
.csparam bias_tolerance_uv={bias_tolerance_uv}
.csparam bias_steps={bias_steps}
.csparam base_ceiling_v={base_ceiling_v}
.csparam vbias_band_mv={vbias_band_mv}
.csparam tap_step_mv={tap_step_mv}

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
.nodeset v(vbias)=0.6747

* tone frequencies in GHz, the LO phase in steps of the sweep, and the LO
* amplitude per side, which the load solution sets
vlofrequency lofrequency 0 dc 55
viffrequency iffrequency 0 dc 17.125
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

* ideal 1:1 balun
.subckt balun single plus minus tap
eplus plus_source tap single 0 0.5
vplus plus_source plus 0
eminus minus_source tap single 0 -0.5
vminus minus_source minus 0
fplus single 0 vplus 0.5
fminus single 0 vminus -0.5
.ends

.control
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
let period = 8e-9
let points = 32768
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

* quasi-static ring load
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
alter vloamp dc = lo_amp
alter rforce = 1
let low = 0
let high = base_ceiling_v - (lo_amp)

* A dc sweep sets time to the last swept phase, up to 62, so a tone's phase of
* 2 pi f time turns each Newton step's change of the frequency node into
* whole radians, which stopped sweeps at fast_cold. The load is therefore
* solved with both tones at 0 Hz, and each transient sets its own.
alter vlofrequency dc = 0
alter viffrequency dc = 0

* bracket ends
alter vforce dc = low
setplot const
let swept = 0
dc vphase 0 $phase_last 1
let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30) & (abs(i(vforce)) lt 1e30))
let vbias_now = mean(v(vbias))
let generator_now = mean(i(vforce))
let ring_now = -mean(i(elotap))
set sweep = $curplot
setplot const
let swept = {$sweep}.finite_points
if swept lt phase_points
  echo "Error: lift: the dc sweep at the bracket's low end held $&swept of $&phase_points phases with finite values"
  let failed = 1
end
if failed eq 0
  let vbias_low = {$sweep}.vbias_now
  let surplus_low = {$sweep}.generator_now - {$sweep}.ring_now
  alter vforce dc = high
  setplot const
  let swept = 0
  dc vphase 0 $phase_last 1
  let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30) & (abs(i(vforce)) lt 1e30))
  let vbias_now = mean(v(vbias))
  let generator_now = mean(i(vforce))
  let ring_now = -mean(i(elotap))
  set sweep = $curplot
  setplot const
  let swept = {$sweep}.finite_points
  if swept lt phase_points
    echo "Error: lift: the dc sweep at the bracket's high end held $&swept of $&phase_points phases with finite values"
    let failed = 1
  end
end
if failed eq 0
  let vbias_high = {$sweep}.vbias_now
  let surplus_high = {$sweep}.generator_now - {$sweep}.ring_now
  echo "lift: bracket from vbias $&vbias_low V, generator surplus $&surplus_low A, to $&vbias_high V, surplus $&surplus_high A"
  if (surplus_low le 0) | (surplus_high ge 0)
    echo "Error: lift: the generator's output current and the ring's mean current do not cross between vbias $&vbias_low and $&vbias_high V"
    let failed = 1
  end
end

let step = 0
while (step lt bias_steps) & (failed eq 0)
  let trial = (low + high)/2
  alter vforce dc = trial
  setplot const
  let swept = 0
  dc vphase 0 $phase_last 1
  let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30) & (abs(i(vforce)) lt 1e30))
  let vbias_now = mean(v(vbias))
  let generator_now = mean(i(vforce))
  let ring_now = -mean(i(elotap))
  set sweep = $curplot
  setplot const
  let swept = {$sweep}.finite_points
  if swept lt phase_points
    echo "Error: lift: the dc sweep of step $&step held $&swept of $&phase_points phases with finite values"
    let failed = 1
  end
  if failed eq 0
    let vbias_now = {$sweep}.vbias_now
    let generator = {$sweep}.generator_now
    let ring = {$sweep}.ring_now
    echo "lift: step $&step, vbias $&vbias_now V, generator $&generator A, ring $&ring A"
    if generator gt ring
      let low = trial
    else
      let high = trial
    end
    let step = step + 1
  end
end
set ring = "$&ring"

if failed eq 0
  * ring conductance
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
  setplot const
  let swept = 0
  dc vphase 0 $phase_last 1
  let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30) & (abs(i(vforce)) lt 1e30))
  let tap_now = mean(v(lotap))
  let ring_now = -mean(i(elotap))
  set sweep = $curplot
  setplot const
  let swept = {$sweep}.finite_points
  if swept lt phase_points
    echo "Error: lift: the dc sweep with the tap $&tap_step_mv mV above vbias held $&swept of $&phase_points phases with finite values"
    let failed = 1
  end
  if failed eq 0
    let tap_above = {$sweep}.tap_now
    let ring_above = {$sweep}.ring_now
    alter vtapstep dc = -tap_step
    setplot const
    let swept = 0
    dc vphase 0 $phase_last 1
    let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30) & (abs(i(vforce)) lt 1e30))
    let tap_now = mean(v(lotap))
    let ring_now = -mean(i(elotap))
    set sweep = $curplot
    setplot const
    let swept = {$sweep}.finite_points
    if swept lt phase_points
      echo "Error: lift: the dc sweep with the tap $&tap_step_mv mV below vbias held $&swept of $&phase_points phases with finite values"
      let failed = 1
    end
  end
  alter vtapstep dc = 0
  alter rforce = 1e12
  if failed eq 0
    let tap_below = {$sweep}.tap_now
    let ring_below = {$sweep}.ring_now
    let conductance = (ring_above - ring_below)/(tap_above - tap_below)
    alter iload dc = ring_solved - conductance*vbias_solved
    alter gload gain = conductance
    echo "lift: ring conductance $&conductance S about vbias $&vbias_solved V, from taps $&tap_step_mv mV either side"
  end
end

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
    echo "Error: lift: the operating point under the linearised ring load did not solve"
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
  echo "lift: operating point vbias $&vbias_op V, ring load $ring A, supply $&idd uA"
end

if failed eq 0
  echo "lift: ch1 at LO 55 GHz, IF 17.125 GHz, RF 72.125 GHz"
  alter vlofrequency dc = 55
  alter viffrequency dc = 17.125
  setplot const
  let reached = 0
  tran $dt $run_stop $run_start $tmax
  let transient_whole = (vecmax(time) gt run_stop - tmax)*mean((abs(v(rfload)) lt 1e30) & (abs(v(vbias)) lt 1e30))
  set tran_plot = $curplot
  setplot const
  let reached = {$tran_plot}.transient_whole
  if reached lt 1
    echo "Error: lift: the ch1 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch1_bias = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch1_bias = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch1_bias
  set samples_ch1_bias = "$&samples"
  set overshoot_ch1_bias = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[577])/72.125e9 - 1)
  set frequency_error_ch1_bias = "$&frequency_error"
  let rf_amplitude = mag(rf[577])
  let lo_amplitude = mag(rf[440])
  let cg = 20*log10(2*rf_amplitude/if_emf)
  let iso = 20*log10(lo_amp/lo_amplitude)
  set cg_ch1_bias = "$&cg"
  set iso_ch1_bias = "$&iso"
  echo "lift: ch1_bias window $samples_ch1_bias points, vbias drift $drift_ch1_bias mV, cg $&cg dB, iso $&iso dB"
end

if failed eq 0
  echo "lift: ch2 at LO 65 GHz, IF 19.625 GHz, RF 84.625 GHz"
  alter vlofrequency dc = 65
  alter viffrequency dc = 19.625
  setplot const
  let reached = 0
  tran $dt $run_stop $run_start $tmax
  let transient_whole = (vecmax(time) gt run_stop - tmax)*mean((abs(v(rfload)) lt 1e30) & (abs(v(vbias)) lt 1e30))
  set tran_plot = $curplot
  setplot const
  let reached = {$tran_plot}.transient_whole
  if reached lt 1
    echo "Error: lift: the ch2 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch2_bias = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch2_bias = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch2_bias
  set samples_ch2_bias = "$&samples"
  set overshoot_ch2_bias = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[677])/84.625e9 - 1)
  set frequency_error_ch2_bias = "$&frequency_error"
  let rf_amplitude = mag(rf[677])
  let lo_amplitude = mag(rf[520])
  let cg = 20*log10(2*rf_amplitude/if_emf)
  let iso = 20*log10(lo_amp/lo_amplitude)
  set cg_ch2_bias = "$&cg"
  set iso_ch2_bias = "$&iso"
  echo "lift: ch2_bias window $samples_ch2_bias points, vbias drift $drift_ch2_bias mV, cg $&cg dB, iso $&iso dB"
end

* LO centre tap on 0 V
if failed eq 0
  alter elotap gain = 0
  echo "lift: LO centre tap on 0 V"
end

if failed eq 0
  echo "lift: ch1 at LO 55 GHz, IF 17.125 GHz, RF 72.125 GHz"
  alter vlofrequency dc = 55
  alter viffrequency dc = 17.125
  setplot const
  let reached = 0
  tran $dt $run_stop $run_start $tmax
  let transient_whole = (vecmax(time) gt run_stop - tmax)*mean((abs(v(rfload)) lt 1e30) & (abs(v(vbias)) lt 1e30))
  set tran_plot = $curplot
  setplot const
  let reached = {$tran_plot}.transient_whole
  if reached lt 1
    echo "Error: lift: the ch1 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch1_zero = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch1_zero = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch1_zero
  set samples_ch1_zero = "$&samples"
  set overshoot_ch1_zero = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[577])/72.125e9 - 1)
  set frequency_error_ch1_zero = "$&frequency_error"
  let rf_amplitude = mag(rf[577])
  let lo_amplitude = mag(rf[440])
  let cg = 20*log10(2*rf_amplitude/if_emf)
  let iso = 20*log10(lo_amp/lo_amplitude)
  set cg_ch1_zero = "$&cg"
  set iso_ch1_zero = "$&iso"
  echo "lift: ch1_zero window $samples_ch1_zero points, vbias drift $drift_ch1_zero mV, cg $&cg dB, iso $&iso dB"
end
if failed eq 0
  let below = vecmax(mag(rf[561,576]))
  let above = vecmax(mag(rf[578,593]))
  let floor = (below gt above)*below + (below le above)*above
  let floor_gain = 20*log10(2*floor/if_emf)
  set floor_ch1_zero = "$&floor_gain"
  echo "lift: ch1_zero floor $&floor_gain dB, the largest of bins 561 to 593 less the tone"
end

if failed eq 0
  echo "lift: ch2 at LO 65 GHz, IF 19.625 GHz, RF 84.625 GHz"
  alter vlofrequency dc = 65
  alter viffrequency dc = 19.625
  setplot const
  let reached = 0
  tran $dt $run_stop $run_start $tmax
  let transient_whole = (vecmax(time) gt run_stop - tmax)*mean((abs(v(rfload)) lt 1e30) & (abs(v(vbias)) lt 1e30))
  set tran_plot = $curplot
  setplot const
  let reached = {$tran_plot}.transient_whole
  if reached lt 1
    echo "Error: lift: the ch2 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch2_zero = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch2_zero = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch2_zero
  set samples_ch2_zero = "$&samples"
  set overshoot_ch2_zero = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[677])/84.625e9 - 1)
  set frequency_error_ch2_zero = "$&frequency_error"
  let rf_amplitude = mag(rf[677])
  let lo_amplitude = mag(rf[520])
  let cg = 20*log10(2*rf_amplitude/if_emf)
  let iso = 20*log10(lo_amp/lo_amplitude)
  set cg_ch2_zero = "$&cg"
  set iso_ch2_zero = "$&iso"
  echo "lift: ch2_zero window $samples_ch2_zero points, vbias drift $drift_ch2_zero mV, cg $&cg dB, iso $&iso dB"
end
if failed eq 0
  let below = vecmax(mag(rf[661,676]))
  let above = vecmax(mag(rf[678,693]))
  let floor = (below gt above)*below + (below le above)*above
  let floor_gain = 20*log10(2*floor/if_emf)
  set floor_ch2_zero = "$&floor_gain"
  echo "lift: ch2_zero floor $&floor_gain dB, the largest of bins 661 to 693 less the tone"
end

* checks
setplot const
set fault = 0
if failed ne 0
  set fault = 1
else
  if $op_held = 0
    echo "Error: lift: vbias under the linearised ring load is off the solved $&vbias_solved V by $&bias_tolerance_uv uV or more"
    set fault = 1
  end
  if $samples_ch1_bias ne $&points
    echo "Error: lift: the ch1_bias window holds $samples_ch1_bias points, not $&points"
    set fault = 1
  end
  if $overshoot_ch1_bias gt 1.25
    echo "Error: lift: the refilled ch1_bias window peaks at $overshoot_ch1_bias times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch1_bias gt 1e-4
    echo "Error: lift: bin of the ch1_bias RF tone is off its frequency by $frequency_error_ch1_bias"
    set fault = 1
  end
  if $drift_ch1_bias gt $&vbias_band_mv
    echo "Error: lift: vbias moved $drift_ch1_bias mV from its operating point in the ch1_bias window"
    set fault = 1
  end
  if $samples_ch1_zero ne $&points
    echo "Error: lift: the ch1_zero window holds $samples_ch1_zero points, not $&points"
    set fault = 1
  end
  if $overshoot_ch1_zero gt 1.25
    echo "Error: lift: the refilled ch1_zero window peaks at $overshoot_ch1_zero times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch1_zero gt 1e-4
    echo "Error: lift: bin of the ch1_zero RF tone is off its frequency by $frequency_error_ch1_zero"
    set fault = 1
  end
  if $drift_ch1_zero gt $&vbias_band_mv
    echo "Error: lift: vbias moved $drift_ch1_zero mV from its operating point in the ch1_zero window"
    set fault = 1
  end
  if $samples_ch2_bias ne $&points
    echo "Error: lift: the ch2_bias window holds $samples_ch2_bias points, not $&points"
    set fault = 1
  end
  if $overshoot_ch2_bias gt 1.25
    echo "Error: lift: the refilled ch2_bias window peaks at $overshoot_ch2_bias times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch2_bias gt 1e-4
    echo "Error: lift: bin of the ch2_bias RF tone is off its frequency by $frequency_error_ch2_bias"
    set fault = 1
  end
  if $drift_ch2_bias gt $&vbias_band_mv
    echo "Error: lift: vbias moved $drift_ch2_bias mV from its operating point in the ch2_bias window"
    set fault = 1
  end
  if $samples_ch2_zero ne $&points
    echo "Error: lift: the ch2_zero window holds $samples_ch2_zero points, not $&points"
    set fault = 1
  end
  if $overshoot_ch2_zero gt 1.25
    echo "Error: lift: the refilled ch2_zero window peaks at $overshoot_ch2_zero times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch2_zero gt 1e-4
    echo "Error: lift: bin of the ch2_zero RF tone is off its frequency by $frequency_error_ch2_zero"
    set fault = 1
  end
  if $drift_ch2_zero gt $&vbias_band_mv
    echo "Error: lift: vbias moved $drift_ch2_zero mV from its operating point in the ch2_zero window"
    set fault = 1
  end
  let margin = $cg_ch1_zero - $floor_ch1_zero
  if margin lt floor_margin_db
    echo "Error: lift: the ch1_zero tone is $&margin dB above the floor, under $&floor_margin_db dB"
    set fault = 1
  end
  let margin = $cg_ch2_zero - $floor_ch2_zero
  if margin lt floor_margin_db
    echo "Error: lift: the ch2_zero tone is $&margin dB above the floor, under $&floor_margin_db dB"
    set fault = 1
  end
end
* figures
if $fault = 0
  setplot const
  let cg_ch1_bias_db = $cg_ch1_bias
  let cg_ch1_zero_db = $cg_ch1_zero
  let floor_ch1_zero_db = $floor_ch1_zero
  let lift_ch1_db = cg_ch1_bias_db - cg_ch1_zero_db
  let cg_ch2_bias_db = $cg_ch2_bias
  let cg_ch2_zero_db = $cg_ch2_zero
  let floor_ch2_zero_db = $floor_ch2_zero
  let lift_ch2_db = cg_ch2_bias_db - cg_ch2_zero_db
  print lift_ch1_db cg_ch1_bias_db cg_ch1_zero_db floor_ch1_zero_db lift_ch2_db cg_ch2_bias_db cg_ch2_zero_db floor_ch2_zero_db
end
.endc
.end
