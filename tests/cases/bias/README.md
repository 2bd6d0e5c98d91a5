# Core-bias run decks

These decks are the record behind the bias_* sizes in spec/ring_mixer.sizes.
Each reads `corner.inc` from its run folder, which holds the corner's model sections, temperature, supply and seed, in the form below for slow_cold.

```
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.08
.option seed=1
```

The other corners take their sections, temperature and supply from the locked limits file.
Every run folder also holds a copy of the kit's .spiceinit and is run with PDK=ihp-sg13g2.

| deck | shows | other files in the run folder |
| --- | --- | --- |
| ring_load.sp | the ring's mean base current over a 256-point DC sweep of LO phase, against VBIAS, at 0.2 V and 0.6 V LO | none |
| startup.sp | ring_mixer powers up from all nodes at 0 V, for the ramp time tramp (10 ns and 20 us were run) | ring_mixer.spice, copied from cells |
| lo_off_kick.sp | ring_mixer with no LO, kicked by 1 uA for 10 ns into VBIAS at 200 ns, with the peak-to-peak swing of VBIAS between 1 and 2 us and between 5 and 6 us | ring_mixer.spice |
| onset_kick.sp | ring_mixer held on copies of VBIAS with the 12-phase ring load at the onset of the current limit, kicked by 1 uA for 10 ns into VBIAS at 200 ns, with the peak-to-peak swing of VBIAS between 3.2 and 4.2 us | ring_mixer.spice, onset.inc (lo_amp), held_ring.inc and ring_load.inc, written by tests/loop.test |

The loop-gain deck of the generator is written by the sizer as benches/loop_break.sp, and `bin/sizer loop spec/ring_mixer.sizes` runs it at every corner, at fixed LO amplitudes and around the onset of the current limit (tests/loop.test).
core_bias_first.spice is the generator of the first block, compensated from drive to VDD, which the LO-off kick case must find unstable at slow_cold.

The DC figures at each corner (VBIAS, the law, the supply current, the ring load and the current limit) come from benches/bias.sp after the same header and the cells.
The rppd short is run the same way, with a 1 mohm resistor from vref to VSS across the segments of XR2.
