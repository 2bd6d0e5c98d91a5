conv bench of ring_mixer with the former load solution
* the conv deck written by bin/sizer views spec/ring_mixer.sizes at commit 9ad13f6, which solved the ring load by substitution and regula falsi on the load current; tests/conv.test runs it as the second simulation of the bisection at 0.2 V

.param port_ohm=50 if_emf=0.02 lo_amp=0.2
.param step_ps=0.9765625 settle_ns=1 phase_points=64 bias_tolerance_uv=50 bias_passes=16 vbias_band_mv=1 tap_step_mv=1
.csparam iso_min_db={iso_min_db}
.csparam if_emf={if_emf}
.csparam lo_amp={lo_amp}
.csparam step_ps={step_ps}
.csparam settle_ns={settle_ns}
.csparam phase_points={phase_points}
.csparam bias_tolerance_uv={bias_tolerance_uv}
.csparam bias_passes={bias_passes}
.csparam vbias_band_mv={vbias_band_mv}
.csparam tap_step_mv={tap_step_mv}

xdut ifp ifm lop lom rfp rfm vbias vdd 0 ring_mixer
vdd vdd 0 {vdd}

* ring load on the bias pin
* The load carries the ring's swept mean current and its conductance about the
* solved vbias, so the generator sees its real output pole.
iload vbias 0 dc 0
gload vbias 0 vbias 0 0

* The nodeset starts each cold dc solution at the bias law's level. Without it
* the generator's Newton iteration does not converge on the extracted cell, and
* every solution falls back on gmin stepping, which fails in some mismatch draws.
.nodeset v(vbias)=0.6747

* tone frequencies in GHz and the LO phase in steps of the sweep
vlofrequency lofrequency 0 dc 55
viffrequency iffrequency 0 dc 17.125
vphase phase 0 dc 0

* IF port
bif ifemf 0 v = {if_emf}*sin(2*pi*v(iffrequency)*1e9*time)
rif ifemf ifsource {port_ohm}
xifbalun ifsource ifp ifm 0 balun

* The LO centre tap copies vbias, so the ring's base current comes from the
* bench and the pin carries only the quasi-static load in iload and gload.
* The kit's npn13G2 adds a false base current in transients that would
* otherwise load the current-limited generator. vtapstep moves the tap from
* vbias in the sweeps that measure the ring's conductance.
blo loemf 0 v = 2*{lo_amp}*sin(2*pi*v(lofrequency)*1e9*time + 2*pi*v(phase)/{phase_points})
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
let run_stop = tstop + 4*tmax
set run_start = "$&run_start"
set run_stop = "$&run_stop"
set tmax = "$&tmax"
set phase_last = "$&phase_last"

* A failed sweep, operating point or transient prints an error and sets
* failed, and the steps after it are skipped, so no figure comes from the
* values of an earlier pass.
setplot const
let failed = 0

* quasi-static ring load
* The load is solved on a log scale, by substitution until the residual changes
* sign and then by regula falsi with the Illinois step, because the ring current
* is exponential in vbias and a generator past its current limit makes plain
* substitution swing from side to side. The residual is held within a factor
* of e^2 so that a collapsed pass cannot stall the regula falsi. The state is
* kept in the const plot, because text variables hold only six digits. A pass
* converges when vbias moved less than the tolerance and the load is within
* 0.01 % of the swept ring current, or 1 pA of a ring that draws none. A pass
* whose sweep fails stops the load solution.
setplot const
let load = 1e-6
let log_a = 0
let residual_a = 0
let log_b = 0
let residual_b = 0
let bracketed = 0
let ring = 0
let vbias_last = -1
let pass = 0
let converged = 0
while (pass lt bias_passes) & (converged eq 0) & (failed eq 0)
  set load_text = "$&load"
  alter iload dc = $load_text
  setplot const
  let swept = 0
  dc vphase 0 $phase_last 1
  let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30))
  let vbias_now = v(vbias)[0]
  let ring_now = -mean(i(elotap))
  set sweep = $curplot
  setplot const
  let swept = {$sweep}.finite_points
  if swept lt phase_points
    echo "Error: conv: the dc sweep of load pass $&pass held $&swept of $&phase_points phases with finite values"
    let failed = 1
  end
  if failed eq 0
    let applied = $load_text
    let vbias_now = {$sweep}.vbias_now
    let ring = {$sweep}.ring_now
    let log_load = ln(applied)
    let residual = ln((ring gt 1e-15)*ring + (ring le 1e-15)*1e-15) - log_load
    let residual = (residual gt 2)*2 + (residual lt -2)*(-2) + (abs(residual) le 2)*residual
    let change = abs(vbias_now - vbias_last)
    let vbias_last = vbias_now
    echo "conv: pass $&pass, load $load_text A, vbias $&vbias_now V, ring $&ring A"
    let converged = (change lt bias_tolerance_uv*1e-6) & (abs(ring - applied) lt 1e-4*abs(ring) + 1e-12)
    if bracketed
      if residual*residual_b gt 0
        let residual_a = residual_a/2
      else
        let log_a = log_b
        let residual_a = residual_b
      end
    else
      if (pass gt 0) & (residual*residual_b lt 0)
        let bracketed = 1
        let log_a = log_b
        let residual_a = residual_b
      end
    end
    let log_b = log_load
    let residual_b = residual
    if bracketed
      let load = exp(log_b - residual_b*(log_b - log_a)/(residual_b - residual_a))
    else
      let load = (ring gt 1e-15)*ring + (ring le 1e-15)*1e-15
    end
    let pass = pass + 1
  end
end
set ring = "$&ring"

if failed eq 0
  * ring conductance
  * Two more sweeps move the tap from vbias by the step either way, with the pin
  * still under the last pass's load, and g is the slope of the swept ring
  * current against the mean tap voltage. The pin is then loaded by I0 - g v0
  * in iload and g in gload, which carry the last pass's ring current I0 at its
  * vbias v0 with the ring's slope about it.
  setplot const
  let vbias_solved = vbias_now
  let ring_solved = ring
  let tap_step = tap_step_mv*1e-3
  alter vtapstep dc = tap_step
  setplot const
  let swept = 0
  dc vphase 0 $phase_last 1
  let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30))
  let tap_now = mean(v(lotap))
  let ring_now = -mean(i(elotap))
  set sweep = $curplot
  setplot const
  let swept = {$sweep}.finite_points
  if swept lt phase_points
    echo "Error: conv: the dc sweep with the tap $&tap_step_mv mV above vbias held $&swept of $&phase_points phases with finite values"
    let failed = 1
  end
  if failed eq 0
    let tap_above = {$sweep}.tap_now
    let ring_above = {$sweep}.ring_now
    alter vtapstep dc = -tap_step
    setplot const
    let swept = 0
    dc vphase 0 $phase_last 1
    let finite_points = length(v(vbias))*mean((abs(v(vbias)) lt 1e30) & (abs(i(elotap)) lt 1e30))
    let tap_now = mean(v(lotap))
    let ring_now = -mean(i(elotap))
    set sweep = $curplot
    setplot const
    let swept = {$sweep}.finite_points
    if swept lt phase_points
      echo "Error: conv: the dc sweep with the tap $&tap_step_mv mV below vbias held $&swept of $&phase_points phases with finite values"
      let failed = 1
    end
  end
  alter vtapstep dc = 0
  if failed eq 0
    let tap_below = {$sweep}.tap_now
    let ring_below = {$sweep}.ring_now
    let conductance = (ring_above - ring_below)/(tap_above - tap_below)
    alter iload dc = ring_solved - conductance*vbias_solved
    alter gload gain = conductance
    echo "conv: ring conductance $&conductance S about vbias $&vbias_solved V, from taps $&tap_step_mv mV either side"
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
    echo "Error: conv: the operating point under the linearised ring load did not solve"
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
  echo "conv: operating point vbias $&vbias_op V, ring load $ring A, supply $&idd uA"
end

if failed eq 0
  echo "conv: ch1 at LO 55 GHz, IF 17.125 GHz, RF 72.125 GHz"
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
    echo "Error: conv: the ch1 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch1 = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch1 = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch1
  set samples_ch1 = "$&samples"
  set overshoot_ch1 = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[577])/72.125e9 - 1)
  set frequency_error_ch1 = "$&frequency_error"
  let rf_amplitude = mag(rf[577])
  let lo_amplitude = mag(rf[440])
  let cg = 20*log10(2*rf_amplitude/if_emf)
  let iso = 20*log10(lo_amp/lo_amplitude)
  set cg_ch1 = "$&cg"
  set iso_ch1 = "$&iso"
  echo "conv: ch1 window $samples_ch1 points, vbias drift $drift_ch1 mV, cg $&cg dB, iso $&iso dB"
end

if failed eq 0
  echo "conv: ch2 at LO 65 GHz, IF 19.625 GHz, RF 84.625 GHz"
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
    echo "Error: conv: the ch2 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch2 = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch2 = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch2
  set samples_ch2 = "$&samples"
  set overshoot_ch2 = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[677])/84.625e9 - 1)
  set frequency_error_ch2 = "$&frequency_error"
  let rf_amplitude = mag(rf[677])
  let lo_amplitude = mag(rf[520])
  let cg = 20*log10(2*rf_amplitude/if_emf)
  let iso = 20*log10(lo_amp/lo_amplitude)
  set cg_ch2 = "$&cg"
  set iso_ch2 = "$&iso"
  echo "conv: ch2 window $samples_ch2 points, vbias drift $drift_ch2 mV, cg $&cg dB, iso $&iso dB"
end

* checks
setplot const
set fault = 0
if failed ne 0
  set fault = 1
else
  if converged eq 0
    echo "Error: conv: vbias still moved more than $&bias_tolerance_uv uV after $&bias_passes passes"
    set fault = 1
  end
  if $op_held = 0
    echo "Error: conv: vbias under the linearised ring load is off the solved $&vbias_solved V by $&bias_tolerance_uv uV or more"
    set fault = 1
  end
  if $samples_ch1 ne $&points
    echo "Error: conv: the ch1 window holds $samples_ch1 points, not $&points"
    set fault = 1
  end
  if $overshoot_ch1 gt 1.25
    echo "Error: conv: the refilled ch1 window peaks at $overshoot_ch1 times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch1 gt 1e-4
    echo "Error: conv: bin of the ch1 RF tone is off its frequency by $frequency_error_ch1"
    set fault = 1
  end
  if $drift_ch1 gt $&vbias_band_mv
    echo "Error: conv: vbias moved $drift_ch1 mV from its operating point in the ch1 window"
    set fault = 1
  end
  if $samples_ch2 ne $&points
    echo "Error: conv: the ch2 window holds $samples_ch2 points, not $&points"
    set fault = 1
  end
  if $overshoot_ch2 gt 1.25
    echo "Error: conv: the refilled ch2 window peaks at $overshoot_ch2 times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch2 gt 1e-4
    echo "Error: conv: bin of the ch2 RF tone is off its frequency by $frequency_error_ch2"
    set fault = 1
  end
  if $drift_ch2 gt $&vbias_band_mv
    echo "Error: conv: vbias moved $drift_ch2 mV from its operating point in the ch2 window"
    set fault = 1
  end
end
* figures
if $fault = 0
  setplot const
  let cg_ch1_db = $cg_ch1
  let cg_ch2_db = $cg_ch2
  let iso_ch1_db = $iso_ch1
  let iso_ch2_db = $iso_ch2
  let iso_ok = (iso_ch1_db ge iso_min_db) & (iso_ch2_db ge iso_min_db)
  let idd_ua = $idd
  print cg_ch1_db cg_ch2_db iso_ch1_db iso_ch2_db iso_ok idd_ua
end
.endc
.end
