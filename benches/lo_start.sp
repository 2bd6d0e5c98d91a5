lo_start bench of ring_mixer, VBIAS after the LO starts, changes and stops
* made by bin/sizer views spec/ring_mixer.sizes

.param wait_ns=20 ramp_ns=10 run_ns=3000 hold_ns=500 step_ns=1 vbias_band_mv=1
.csparam wait_ns={wait_ns}
.csparam ramp_ns={ramp_ns}
.csparam run_ns={run_ns}
.csparam hold_ns={hold_ns}
.csparam step_ns={step_ns}
.csparam vbias_band_mv={vbias_band_mv}

* the ring's own bases follow VBIAS with no LO and are fed by the bench
xdut IFP IFM LOP LOM RFP RFM VBIAS VDD 0 ring_mixer
Vsupply VDD 0 {vdd}
Vif_p IFP 0 0
Vif_m IFM 0 0
Vrf_p RFP 0 0
Vrf_m RFM 0 0
Elo_p LOP 0 VBIAS 0 1
Elo_m LOM 0 VBIAS 0 1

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
Bphase0 base0 0 v = v(VBIAS) + v(amp)*0.991444861
Vphase0 base0 junction0 0
Xphase0 0 junction0 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase1 base1 0 v = v(VBIAS) + v(amp)*0.923879533
Vphase1 base1 junction1 0
Xphase1 0 junction1 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase2 base2 0 v = v(VBIAS) + v(amp)*0.793353340
Vphase2 base2 junction2 0
Xphase2 0 junction2 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase3 base3 0 v = v(VBIAS) + v(amp)*0.608761429
Vphase3 base3 junction3 0
Xphase3 0 junction3 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase4 base4 0 v = v(VBIAS) + v(amp)*0.382683432
Vphase4 base4 junction4 0
Xphase4 0 junction4 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase5 base5 0 v = v(VBIAS) + v(amp)*0.130526192
Vphase5 base5 junction5 0
Xphase5 0 junction5 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase6 base6 0 v = v(VBIAS) + v(amp)*-0.130526192
Vphase6 base6 junction6 0
Xphase6 0 junction6 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase7 base7 0 v = v(VBIAS) + v(amp)*-0.382683432
Vphase7 base7 junction7 0
Xphase7 0 junction7 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase8 base8 0 v = v(VBIAS) + v(amp)*-0.608761429
Vphase8 base8 junction8 0
Xphase8 0 junction8 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase9 base9 0 v = v(VBIAS) + v(amp)*-0.793353340
Vphase9 base9 junction9 0
Xphase9 0 junction9 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase10 base10 0 v = v(VBIAS) + v(amp)*-0.923879533
Vphase10 base10 junction10 0
Xphase10 0 junction10 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase11 base11 0 v = v(VBIAS) + v(amp)*-0.991444861
Vphase11 base11 junction11 0
Xphase11 0 junction11 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bring VBIAS 0 i = 4*(i(Vphase0)+i(Vphase1)+i(Vphase2)+i(Vphase3)+i(Vphase4)+i(Vphase5)+i(Vphase6)+i(Vphase7)+i(Vphase8)+i(Vphase9)+i(Vphase10)+i(Vphase11))/12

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

* LO from off to 0.2 V
reset
alter vstart dc = 0
alter vfinal dc = 0.2
dc vfinal 0 0.2 0.025
let swept = length(v(vbias)) - 1
let vbias_final = v(vbias)[swept]
let amp_end = v(amp)[swept]
if abs(amp_end - 0.2) gt 1e-9
  echo "Error: lo_start: the sweep to the final operating point ends at an LO of $&amp_end V in the run from off to 0.2 V"
  set fault = 1
end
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
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run from off to 0.2 V"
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
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run from off to 0.2 V, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: LO from off to 0.2 V, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns with $&overshoot_mv mV of overshoot and ended $&end_mv mV from its final value"
    setplot const
    let settle_lo02_ns = {$tran_plot}.settle_ns
    let overshoot_lo02_mv = {$tran_plot}.overshoot_mv
    let vbias_lo02_v = {$tran_plot}.final_v
  end
end

* LO from off to 0.6 V
reset
alter vstart dc = 0
alter vfinal dc = 0.6
dc vfinal 0 0.6 0.075
let swept = length(v(vbias)) - 1
let vbias_final = v(vbias)[swept]
let amp_end = v(amp)[swept]
if abs(amp_end - 0.6) gt 1e-9
  echo "Error: lo_start: the sweep to the final operating point ends at an LO of $&amp_end V in the run from off to 0.6 V"
  set fault = 1
end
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
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run from off to 0.6 V"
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
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run from off to 0.6 V, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: LO from off to 0.6 V, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns with $&overshoot_mv mV of overshoot and ended $&end_mv mV from its final value"
    setplot const
    let settle_lo06_ns = {$tran_plot}.settle_ns
    let overshoot_lo06_mv = {$tran_plot}.overshoot_mv
    let vbias_lo06_v = {$tran_plot}.final_v
  end
end

* LO from 0.2 V to 0.6 V
reset
alter vstart dc = 0.2
alter vfinal dc = 0.6
dc vfinal 0 0.6 0.075
let swept = length(v(vbias)) - 1
let vbias_final = v(vbias)[swept]
let amp_end = v(amp)[swept]
if abs(amp_end - 0.6) gt 1e-9
  echo "Error: lo_start: the sweep to the final operating point ends at an LO of $&amp_end V in the run from 0.2 V to 0.6 V"
  set fault = 1
end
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
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run from 0.2 V to 0.6 V"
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
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run from 0.2 V to 0.6 V, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: LO from 0.2 V to 0.6 V, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns with $&overshoot_mv mV of overshoot and ended $&end_mv mV from its final value"
    setplot const
    let settle_lo02_lo06_ns = {$tran_plot}.settle_ns
    let overshoot_lo02_lo06_mv = {$tran_plot}.overshoot_mv
  end
end

* LO from 0.6 V to 0.2 V
reset
alter vstart dc = 0.6
alter vfinal dc = 0.2
dc vfinal 0 0.2 0.025
let swept = length(v(vbias)) - 1
let vbias_final = v(vbias)[swept]
let amp_end = v(amp)[swept]
if abs(amp_end - 0.2) gt 1e-9
  echo "Error: lo_start: the sweep to the final operating point ends at an LO of $&amp_end V in the run from 0.6 V to 0.2 V"
  set fault = 1
end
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
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run from 0.6 V to 0.2 V"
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
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run from 0.6 V to 0.2 V, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: LO from 0.6 V to 0.2 V, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns with $&overshoot_mv mV of overshoot and ended $&end_mv mV from its final value"
    setplot const
    let settle_lo06_lo02_ns = {$tran_plot}.settle_ns
    let overshoot_lo06_lo02_mv = {$tran_plot}.overshoot_mv
  end
end

* LO from 0.6 V to off
reset
alter vstart dc = 0.6
alter vfinal dc = 0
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
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run from 0.6 V to off"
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
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run from 0.6 V to off, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: LO from 0.6 V to off, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns with $&overshoot_mv mV of overshoot and ended $&end_mv mV from its final value"
    setplot const
    let settle_lo06_off_ns = {$tran_plot}.settle_ns
    let overshoot_lo06_off_mv = {$tran_plot}.overshoot_mv
  end
end

* LO from 0.2 V to off
reset
alter vstart dc = 0.2
alter vfinal dc = 0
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
  echo "Error: lo_start: vbias ends $&end_mv mV from its final value in the run from 0.2 V to off"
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
    echo "Error: lo_start: vbias last leaves the band at $&leaves_ns ns in the run from 0.2 V to off, inside its last $&hold_ns ns"
    set fault = 1
  else
    echo "lo_start: LO from 0.2 V to off, vbias from $&start_v V to $&final_v V, between $&dip_v and $&peak_v V, settled in $&settle_ns ns with $&overshoot_mv mV of overshoot and ended $&end_mv mV from its final value"
    setplot const
    let settle_lo02_off_ns = {$tran_plot}.settle_ns
    let overshoot_lo02_off_mv = {$tran_plot}.overshoot_mv
  end
end

* figures
if $fault = 0
  setplot const
  print settle_lo02_ns vbias_lo02_v overshoot_lo02_mv settle_lo06_ns vbias_lo06_v overshoot_lo06_mv settle_lo02_lo06_ns overshoot_lo02_lo06_mv settle_lo06_lo02_ns overshoot_lo06_lo02_mv settle_lo06_off_ns overshoot_lo06_off_mv settle_lo02_off_ns overshoot_lo02_off_mv
end
.endc
.end
