ip3 bench of ring_mixer
* made by bin/sizer views spec/ring_mixer.sizes

.param low_dbm=-22 high_dbm=-12
.csparam low_dbm={low_dbm}
.csparam high_dbm={high_dbm}
.csparam port_ohm={port_ohm}
.param port_ohm=50 if_emf=0.02 lo_amp=0.2
.param step_ps=0.48828125 settle_ns=1 phase_points=64 bias_tolerance_uv=50 bias_steps=20 base_ceiling_v=1.1 vbias_band_mv=1 tap_step_mv=1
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
vifspacing ifspacing 0 dc 0.25
bif ifemf 0 v = v(ifamp)*(sin(2*pi*(v(iffrequency) - v(ifspacing)/2)*1e9*time) + sin(2*pi*(v(iffrequency) + v(ifspacing)/2)*1e9*time))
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
  echo "Error: ip3: the dc sweep at the bracket's low end held $&swept of $&phase_points phases with finite values"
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
    echo "Error: ip3: the dc sweep at the bracket's high end held $&swept of $&phase_points phases with finite values"
    let failed = 1
  end
end
if failed eq 0
  let vbias_high = {$sweep}.vbias_now
  let surplus_high = {$sweep}.generator_now - {$sweep}.ring_now
  echo "ip3: bracket from vbias $&vbias_low V, generator surplus $&surplus_low A, to $&vbias_high V, surplus $&surplus_high A"
  if (surplus_low le 0) | (surplus_high ge 0)
    echo "Error: ip3: the generator's output current and the ring's mean current do not cross between vbias $&vbias_low and $&vbias_high V"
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
    echo "Error: ip3: the dc sweep of step $&step held $&swept of $&phase_points phases with finite values"
    let failed = 1
  end
  if failed eq 0
    let vbias_now = {$sweep}.vbias_now
    let generator = {$sweep}.generator_now
    let ring = {$sweep}.ring_now
    echo "ip3: step $&step, vbias $&vbias_now V, generator $&generator A, ring $&ring A"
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
    echo "Error: ip3: the dc sweep with the tap $&tap_step_mv mV above vbias held $&swept of $&phase_points phases with finite values"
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
      echo "Error: ip3: the dc sweep with the tap $&tap_step_mv mV below vbias held $&swept of $&phase_points phases with finite values"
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
    echo "ip3: ring conductance $&conductance S about vbias $&vbias_solved V, from taps $&tap_step_mv mV either side"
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
    echo "Error: ip3: the operating point under the linearised ring load did not solve"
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
  echo "ip3: operating point vbias $&vbias_op V, ring load $ring A, supply $&idd uA"
end

* ch1 at -22 dBm a tone
if failed eq 0
  alter vifamp dc = 0.0502377
  echo "ip3: ch1 at LO 55 GHz, IF 17.125 GHz, RF 72.125 GHz"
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
    echo "Error: ip3: the ch1 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch1_low = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch1_low = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch1_low
  set samples_ch1_low = "$&samples"
  set overshoot_ch1_low = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[576])/72.0e9 - 1)
  set frequency_error_ch1_low = "$&frequency_error"
  let tone = mag(rf[576])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_low_ch1_low = "$&power"
  let tone = mag(rf[578])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_high_ch1_low = "$&power"
  let tone = mag(rf[574])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_low_ch1_low = "$&power"
  let tone = mag(rf[580])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_high_ch1_low = "$&power"
  let floor = mag(rf[561])
  let floor = (floor gt mag(rf[563]))*floor + (floor le mag(rf[563]))*mag(rf[563])
  let floor = (floor gt mag(rf[565]))*floor + (floor le mag(rf[565]))*mag(rf[565])
  let floor = (floor gt mag(rf[567]))*floor + (floor le mag(rf[567]))*mag(rf[567])
  let floor = (floor gt mag(rf[569]))*floor + (floor le mag(rf[569]))*mag(rf[569])
  let floor = (floor gt mag(rf[571]))*floor + (floor le mag(rf[571]))*mag(rf[571])
  let floor = (floor gt mag(rf[573]))*floor + (floor le mag(rf[573]))*mag(rf[573])
  let floor = (floor gt mag(rf[575]))*floor + (floor le mag(rf[575]))*mag(rf[575])
  let floor = (floor gt mag(rf[577]))*floor + (floor le mag(rf[577]))*mag(rf[577])
  let floor = (floor gt mag(rf[579]))*floor + (floor le mag(rf[579]))*mag(rf[579])
  let floor = (floor gt mag(rf[581]))*floor + (floor le mag(rf[581]))*mag(rf[581])
  let floor = (floor gt mag(rf[583]))*floor + (floor le mag(rf[583]))*mag(rf[583])
  let floor = (floor gt mag(rf[585]))*floor + (floor le mag(rf[585]))*mag(rf[585])
  let floor = (floor gt mag(rf[587]))*floor + (floor le mag(rf[587]))*mag(rf[587])
  let floor = (floor gt mag(rf[589]))*floor + (floor le mag(rf[589]))*mag(rf[589])
  let floor = (floor gt mag(rf[591]))*floor + (floor le mag(rf[591]))*mag(rf[591])
  let floor = (floor gt mag(rf[593]))*floor + (floor le mag(rf[593]))*mag(rf[593])
  let power = 10*log10(floor*floor/(2*port_ohm)/1e-3)
  set floor_ch1_low = "$&power"
  echo "ip3: ch1_low wanted $wanted_low_ch1_low and $wanted_high_ch1_low dBm, products $product_low_ch1_low and $product_high_ch1_low dBm, floor $floor_ch1_low dBm"
end

* ch1 at -12 dBm a tone
if failed eq 0
  alter vifamp dc = 0.158866
  echo "ip3: ch1 at LO 55 GHz, IF 17.125 GHz, RF 72.125 GHz"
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
    echo "Error: ip3: the ch1 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch1_high = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch1_high = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch1_high
  set samples_ch1_high = "$&samples"
  set overshoot_ch1_high = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[576])/72.0e9 - 1)
  set frequency_error_ch1_high = "$&frequency_error"
  let tone = mag(rf[576])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_low_ch1_high = "$&power"
  let tone = mag(rf[578])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_high_ch1_high = "$&power"
  let tone = mag(rf[574])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_low_ch1_high = "$&power"
  let tone = mag(rf[580])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_high_ch1_high = "$&power"
  let floor = mag(rf[561])
  let floor = (floor gt mag(rf[563]))*floor + (floor le mag(rf[563]))*mag(rf[563])
  let floor = (floor gt mag(rf[565]))*floor + (floor le mag(rf[565]))*mag(rf[565])
  let floor = (floor gt mag(rf[567]))*floor + (floor le mag(rf[567]))*mag(rf[567])
  let floor = (floor gt mag(rf[569]))*floor + (floor le mag(rf[569]))*mag(rf[569])
  let floor = (floor gt mag(rf[571]))*floor + (floor le mag(rf[571]))*mag(rf[571])
  let floor = (floor gt mag(rf[573]))*floor + (floor le mag(rf[573]))*mag(rf[573])
  let floor = (floor gt mag(rf[575]))*floor + (floor le mag(rf[575]))*mag(rf[575])
  let floor = (floor gt mag(rf[577]))*floor + (floor le mag(rf[577]))*mag(rf[577])
  let floor = (floor gt mag(rf[579]))*floor + (floor le mag(rf[579]))*mag(rf[579])
  let floor = (floor gt mag(rf[581]))*floor + (floor le mag(rf[581]))*mag(rf[581])
  let floor = (floor gt mag(rf[583]))*floor + (floor le mag(rf[583]))*mag(rf[583])
  let floor = (floor gt mag(rf[585]))*floor + (floor le mag(rf[585]))*mag(rf[585])
  let floor = (floor gt mag(rf[587]))*floor + (floor le mag(rf[587]))*mag(rf[587])
  let floor = (floor gt mag(rf[589]))*floor + (floor le mag(rf[589]))*mag(rf[589])
  let floor = (floor gt mag(rf[591]))*floor + (floor le mag(rf[591]))*mag(rf[591])
  let floor = (floor gt mag(rf[593]))*floor + (floor le mag(rf[593]))*mag(rf[593])
  let power = 10*log10(floor*floor/(2*port_ohm)/1e-3)
  set floor_ch1_high = "$&power"
  echo "ip3: ch1_high wanted $wanted_low_ch1_high and $wanted_high_ch1_high dBm, products $product_low_ch1_high and $product_high_ch1_high dBm, floor $floor_ch1_high dBm"
end

if failed eq 0
  setplot const
  let slope_low = ($product_low_ch1_high - $product_low_ch1_low)/(high_dbm - low_dbm)
  let slope_high = ($product_high_ch1_high - $product_high_ch1_low)/(high_dbm - low_dbm)
  let intercept_low = $wanted_low_ch1_low + ($wanted_low_ch1_low - $product_low_ch1_low)/2
  let intercept_high = $wanted_high_ch1_low + ($wanted_high_ch1_low - $product_high_ch1_low)/2
  let oip3_ch1 = (intercept_low lt intercept_high)*intercept_low + (intercept_low ge intercept_high)*intercept_high
  set slope_low_ch1 = "$&slope_low"
  set slope_high_ch1 = "$&slope_high"
  echo "ip3: ch1 intercepts $&intercept_low and $&intercept_high dBm, slopes $&slope_low and $&slope_high dB per dB"
end

* ch2 at -22 dBm a tone
if failed eq 0
  alter vifamp dc = 0.0502377
  echo "ip3: ch2 at LO 65 GHz, IF 19.625 GHz, RF 84.625 GHz"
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
    echo "Error: ip3: the ch2 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch2_low = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch2_low = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch2_low
  set samples_ch2_low = "$&samples"
  set overshoot_ch2_low = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[676])/84.5e9 - 1)
  set frequency_error_ch2_low = "$&frequency_error"
  let tone = mag(rf[676])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_low_ch2_low = "$&power"
  let tone = mag(rf[678])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_high_ch2_low = "$&power"
  let tone = mag(rf[674])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_low_ch2_low = "$&power"
  let tone = mag(rf[680])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_high_ch2_low = "$&power"
  let floor = mag(rf[661])
  let floor = (floor gt mag(rf[663]))*floor + (floor le mag(rf[663]))*mag(rf[663])
  let floor = (floor gt mag(rf[665]))*floor + (floor le mag(rf[665]))*mag(rf[665])
  let floor = (floor gt mag(rf[667]))*floor + (floor le mag(rf[667]))*mag(rf[667])
  let floor = (floor gt mag(rf[669]))*floor + (floor le mag(rf[669]))*mag(rf[669])
  let floor = (floor gt mag(rf[671]))*floor + (floor le mag(rf[671]))*mag(rf[671])
  let floor = (floor gt mag(rf[673]))*floor + (floor le mag(rf[673]))*mag(rf[673])
  let floor = (floor gt mag(rf[675]))*floor + (floor le mag(rf[675]))*mag(rf[675])
  let floor = (floor gt mag(rf[677]))*floor + (floor le mag(rf[677]))*mag(rf[677])
  let floor = (floor gt mag(rf[679]))*floor + (floor le mag(rf[679]))*mag(rf[679])
  let floor = (floor gt mag(rf[681]))*floor + (floor le mag(rf[681]))*mag(rf[681])
  let floor = (floor gt mag(rf[683]))*floor + (floor le mag(rf[683]))*mag(rf[683])
  let floor = (floor gt mag(rf[685]))*floor + (floor le mag(rf[685]))*mag(rf[685])
  let floor = (floor gt mag(rf[687]))*floor + (floor le mag(rf[687]))*mag(rf[687])
  let floor = (floor gt mag(rf[689]))*floor + (floor le mag(rf[689]))*mag(rf[689])
  let floor = (floor gt mag(rf[691]))*floor + (floor le mag(rf[691]))*mag(rf[691])
  let floor = (floor gt mag(rf[693]))*floor + (floor le mag(rf[693]))*mag(rf[693])
  let power = 10*log10(floor*floor/(2*port_ohm)/1e-3)
  set floor_ch2_low = "$&power"
  echo "ip3: ch2_low wanted $wanted_low_ch2_low and $wanted_high_ch2_low dBm, products $product_low_ch2_low and $product_high_ch2_low dBm, floor $floor_ch2_low dBm"
end

* ch2 at -12 dBm a tone
if failed eq 0
  alter vifamp dc = 0.158866
  echo "ip3: ch2 at LO 65 GHz, IF 19.625 GHz, RF 84.625 GHz"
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
    echo "Error: ip3: the ch2 transient did not reach $run_stop s with finite values"
    let failed = 1
  end
end
if failed eq 0
  setplot $tran_plot
  let drift = vecmax(abs(v(vbias) - $vbias_op))*1e3
  set drift_ch2_high = "$&drift"
  let peak = vecmax(abs(v(rfload)))
  set peak_ch2_high = "$&peak"

  setplot new
  let time = tstart + dt*vector(points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  let samples = length(rf)
  let overshoot = vecmax(abs(rf))/$peak_ch2_high
  set samples_ch2_high = "$&samples"
  set overshoot_ch2_high = "$&overshoot"
  fft rf
  let frequency_error = abs(real(frequency[676])/84.5e9 - 1)
  set frequency_error_ch2_high = "$&frequency_error"
  let tone = mag(rf[676])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_low_ch2_high = "$&power"
  let tone = mag(rf[678])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set wanted_high_ch2_high = "$&power"
  let tone = mag(rf[674])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_low_ch2_high = "$&power"
  let tone = mag(rf[680])
  let power = 10*log10(tone*tone/(2*port_ohm)/1e-3)
  set product_high_ch2_high = "$&power"
  let floor = mag(rf[661])
  let floor = (floor gt mag(rf[663]))*floor + (floor le mag(rf[663]))*mag(rf[663])
  let floor = (floor gt mag(rf[665]))*floor + (floor le mag(rf[665]))*mag(rf[665])
  let floor = (floor gt mag(rf[667]))*floor + (floor le mag(rf[667]))*mag(rf[667])
  let floor = (floor gt mag(rf[669]))*floor + (floor le mag(rf[669]))*mag(rf[669])
  let floor = (floor gt mag(rf[671]))*floor + (floor le mag(rf[671]))*mag(rf[671])
  let floor = (floor gt mag(rf[673]))*floor + (floor le mag(rf[673]))*mag(rf[673])
  let floor = (floor gt mag(rf[675]))*floor + (floor le mag(rf[675]))*mag(rf[675])
  let floor = (floor gt mag(rf[677]))*floor + (floor le mag(rf[677]))*mag(rf[677])
  let floor = (floor gt mag(rf[679]))*floor + (floor le mag(rf[679]))*mag(rf[679])
  let floor = (floor gt mag(rf[681]))*floor + (floor le mag(rf[681]))*mag(rf[681])
  let floor = (floor gt mag(rf[683]))*floor + (floor le mag(rf[683]))*mag(rf[683])
  let floor = (floor gt mag(rf[685]))*floor + (floor le mag(rf[685]))*mag(rf[685])
  let floor = (floor gt mag(rf[687]))*floor + (floor le mag(rf[687]))*mag(rf[687])
  let floor = (floor gt mag(rf[689]))*floor + (floor le mag(rf[689]))*mag(rf[689])
  let floor = (floor gt mag(rf[691]))*floor + (floor le mag(rf[691]))*mag(rf[691])
  let floor = (floor gt mag(rf[693]))*floor + (floor le mag(rf[693]))*mag(rf[693])
  let power = 10*log10(floor*floor/(2*port_ohm)/1e-3)
  set floor_ch2_high = "$&power"
  echo "ip3: ch2_high wanted $wanted_low_ch2_high and $wanted_high_ch2_high dBm, products $product_low_ch2_high and $product_high_ch2_high dBm, floor $floor_ch2_high dBm"
end

if failed eq 0
  setplot const
  let slope_low = ($product_low_ch2_high - $product_low_ch2_low)/(high_dbm - low_dbm)
  let slope_high = ($product_high_ch2_high - $product_high_ch2_low)/(high_dbm - low_dbm)
  let intercept_low = $wanted_low_ch2_low + ($wanted_low_ch2_low - $product_low_ch2_low)/2
  let intercept_high = $wanted_high_ch2_low + ($wanted_high_ch2_low - $product_high_ch2_low)/2
  let oip3_ch2 = (intercept_low lt intercept_high)*intercept_low + (intercept_low ge intercept_high)*intercept_high
  set slope_low_ch2 = "$&slope_low"
  set slope_high_ch2 = "$&slope_high"
  echo "ip3: ch2 intercepts $&intercept_low and $&intercept_high dBm, slopes $&slope_low and $&slope_high dB per dB"
end

* checks
setplot const
set fault = 0
if failed ne 0
  set fault = 1
else
  if $op_held = 0
    echo "Error: ip3: vbias under the linearised ring load is off the solved $&vbias_solved V by $&bias_tolerance_uv uV or more"
    set fault = 1
  end
  if $samples_ch1_low ne $&points
    echo "Error: ip3: the ch1_low window holds $samples_ch1_low points, not $&points"
    set fault = 1
  end
  if $overshoot_ch1_low gt 1.25
    echo "Error: ip3: the refilled ch1_low window peaks at $overshoot_ch1_low times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch1_low gt 1e-4
    echo "Error: ip3: bin of the ch1_low RF tone is off its frequency by $frequency_error_ch1_low"
    set fault = 1
  end
  if $drift_ch1_low gt $&vbias_band_mv
    echo "Error: ip3: vbias moved $drift_ch1_low mV from its operating point in the ch1_low window"
    set fault = 1
  end
  if $samples_ch1_high ne $&points
    echo "Error: ip3: the ch1_high window holds $samples_ch1_high points, not $&points"
    set fault = 1
  end
  if $overshoot_ch1_high gt 1.25
    echo "Error: ip3: the refilled ch1_high window peaks at $overshoot_ch1_high times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch1_high gt 1e-4
    echo "Error: ip3: bin of the ch1_high RF tone is off its frequency by $frequency_error_ch1_high"
    set fault = 1
  end
  if $drift_ch1_high gt $&vbias_band_mv
    echo "Error: ip3: vbias moved $drift_ch1_high mV from its operating point in the ch1_high window"
    set fault = 1
  end
  if ($slope_low_ch1 lt 2.7) | ($slope_low_ch1 gt 3.3)
    echo "Error: ip3: the ch1 product at LO + 2 flow rises $slope_low_ch1 dB per dB, outside 2.7 to 3.3"
    set fault = 1
  end
  let height = $product_low_ch1_low - $floor_ch1_low
  if height lt 20
    echo "Error: ip3: the ch1 product at LO + 2 flow is $&height dB over the floor at the low level, under 20 dB"
    set fault = 1
  end
  let height = $product_low_ch1_high - $floor_ch1_high
  if height lt 20
    echo "Error: ip3: the ch1 product at LO + 2 flow is $&height dB over the floor at the high level, under 20 dB"
    set fault = 1
  end
  if ($slope_high_ch1 lt 2.7) | ($slope_high_ch1 gt 3.3)
    echo "Error: ip3: the ch1 product at LO + 2 fhigh rises $slope_high_ch1 dB per dB, outside 2.7 to 3.3"
    set fault = 1
  end
  let height = $product_high_ch1_low - $floor_ch1_low
  if height lt 20
    echo "Error: ip3: the ch1 product at LO + 2 fhigh is $&height dB over the floor at the low level, under 20 dB"
    set fault = 1
  end
  let height = $product_high_ch1_high - $floor_ch1_high
  if height lt 20
    echo "Error: ip3: the ch1 product at LO + 2 fhigh is $&height dB over the floor at the high level, under 20 dB"
    set fault = 1
  end
  if $samples_ch2_low ne $&points
    echo "Error: ip3: the ch2_low window holds $samples_ch2_low points, not $&points"
    set fault = 1
  end
  if $overshoot_ch2_low gt 1.25
    echo "Error: ip3: the refilled ch2_low window peaks at $overshoot_ch2_low times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch2_low gt 1e-4
    echo "Error: ip3: bin of the ch2_low RF tone is off its frequency by $frequency_error_ch2_low"
    set fault = 1
  end
  if $drift_ch2_low gt $&vbias_band_mv
    echo "Error: ip3: vbias moved $drift_ch2_low mV from its operating point in the ch2_low window"
    set fault = 1
  end
  if $samples_ch2_high ne $&points
    echo "Error: ip3: the ch2_high window holds $samples_ch2_high points, not $&points"
    set fault = 1
  end
  if $overshoot_ch2_high gt 1.25
    echo "Error: ip3: the refilled ch2_high window peaks at $overshoot_ch2_high times the simulated peak"
    set fault = 1
  end
  if $frequency_error_ch2_high gt 1e-4
    echo "Error: ip3: bin of the ch2_high RF tone is off its frequency by $frequency_error_ch2_high"
    set fault = 1
  end
  if $drift_ch2_high gt $&vbias_band_mv
    echo "Error: ip3: vbias moved $drift_ch2_high mV from its operating point in the ch2_high window"
    set fault = 1
  end
  if ($slope_low_ch2 lt 2.7) | ($slope_low_ch2 gt 3.3)
    echo "Error: ip3: the ch2 product at LO + 2 flow rises $slope_low_ch2 dB per dB, outside 2.7 to 3.3"
    set fault = 1
  end
  let height = $product_low_ch2_low - $floor_ch2_low
  if height lt 20
    echo "Error: ip3: the ch2 product at LO + 2 flow is $&height dB over the floor at the low level, under 20 dB"
    set fault = 1
  end
  let height = $product_low_ch2_high - $floor_ch2_high
  if height lt 20
    echo "Error: ip3: the ch2 product at LO + 2 flow is $&height dB over the floor at the high level, under 20 dB"
    set fault = 1
  end
  if ($slope_high_ch2 lt 2.7) | ($slope_high_ch2 gt 3.3)
    echo "Error: ip3: the ch2 product at LO + 2 fhigh rises $slope_high_ch2 dB per dB, outside 2.7 to 3.3"
    set fault = 1
  end
  let height = $product_high_ch2_low - $floor_ch2_low
  if height lt 20
    echo "Error: ip3: the ch2 product at LO + 2 fhigh is $&height dB over the floor at the low level, under 20 dB"
    set fault = 1
  end
  let height = $product_high_ch2_high - $floor_ch2_high
  if height lt 20
    echo "Error: ip3: the ch2 product at LO + 2 fhigh is $&height dB over the floor at the high level, under 20 dB"
    set fault = 1
  end
end
* figures
if $fault = 0
  setplot const
  let oip3_ch1_dbm = oip3_ch1
  let oip3_ch2_dbm = oip3_ch2
  print oip3_ch1_dbm oip3_ch2_dbm
end
.endc
.end
