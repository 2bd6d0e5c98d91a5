ring load on VBIAS, the mean base current of the four ring devices over a DC sweep of LO phase
* collectors and emitters at 0 V, bases at VBIAS + lo sin(phase), 256 phases over one period
.include corner.inc
.param ring_nx=10
Vphase phase 0 0
Vbias bias 0 0.68
Vlo lo 0 0.2
Bbase base 0 v = v(bias) + v(lo)*sin(v(phase))
Vsense base junction 0
Xring 0 junction 0 0 npn13G2 Nx={ring_nx} le=0.9u we=0.07u

.control
set num_threads=1
echo "lo_v vbias_v ring_load_ua" > ring_load.txt
foreach amplitude 0.2 0.6
  alter Vlo dc = $amplitude
  if $amplitude = 0.2
    let levels = 0.50 + 0.01*vector(36)
  else
    let levels = 0.25 + 0.025*vector(17)
  end
  let k = 0
  while k < length(levels)
    let level = levels[k]
    alter Vbias dc = $&level
    dc Vphase 0 6.258657 0.0245437
    let ring = 4e6*mean(i(Vsense))
    echo "$amplitude $&level $&ring" >> ring_load.txt
    destroy
    let k = k + 1
  end
end
.endc
.end
