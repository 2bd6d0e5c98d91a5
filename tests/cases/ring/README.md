# Ring study

ring_study.sp runs the bare ring at tt and 27 C on channel ch1 with ideal 1:1 baluns and an ideal bias source.
It sweeps the side that carries IF, the emitter count Nx and the bias, and prints the conversion gain read from the FFT bin of the RF tone.
Its figures are the reasons given for ring_nx, ring_if_side and law_vbias_v in the sizes file.
It is run from a folder holding a copy of the kit's .spiceinit, with PDK=ihp-sg13g2, as `ngspice -b ring_study.sp`.
