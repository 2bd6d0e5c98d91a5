* First-order stand-in for ring_mixer. VBIAS is a stiff copy of node x, which
* follows its target through an RC of tau_ns. The target steps from level_v to
* level_v + rise_mv once the load drawn from VBIAS passes switch_ua and holds
* while the LO is on, so VBIAS = level_v + rise_mv (1 - exp(-(t - ts) / tau_ns))
* from the moment ts at which the ramp passes the switch. A gaussian bump of
* bump_mv at bump_ns, bump_width_ns wide, and a second of second_mv at
* second_ns, second_width_ns wide, ride on VBIAS, and are nil in op.
* The test gives every parameter.
* The load is smoothed over 0.5 ns before the switch, since the phase devices'
* currents ring from step to step after a fast ramp under the trapezoidal rule,
* and the ringing would toggle the switch.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
bload load VSS v = i(vsense)/({switch_ua}*1e-6)
rsmooth load smooth 1k
csmooth smooth VSS 0.5p
btarget target VSS v = {level_v} + {rise_mv}*1e-3*0.5*(1 + tanh(10*(v(smooth) - 1)))
rfilter target x 1k
cfilter x VSS {tau_ns*1e-12}
bout out VSS v = v(x) + {bump_mv}*1e-3*exp(-((time - {bump_ns}*1e-9)/({bump_width_ns}*1e-9))*((time - {bump_ns}*1e-9)/({bump_width_ns}*1e-9)))
+ + {second_mv}*1e-3*exp(-((time - {second_ns}*1e-9)/({second_width_ns}*1e-9))*((time - {second_ns}*1e-9)/({second_width_ns}*1e-9)))
vsense out VBIAS 0
.ends
