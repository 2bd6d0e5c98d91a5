* Ideal multiplier in place of the ring. The RF Thevenin voltage is
* 5 (v(ifp) - v(ifm)) (v(lop) - v(lom)) behind 50 ohm and the IF port is 50 ohm,
* so the gain is 20 log10(0.5) = -6.02 dB. Each LO node is 100k to ground, so the
* LO tap draws 2 vbias / 100k over the LO phase.
rmultif ifp ifm 50
bmultproduct product 0 v = 5*(v(ifp) - v(ifm))*(v(lop) - v(lom))
emultrf rfp inner product 0 1
rmultrf inner rfm 50
rmultlop lop 0 100k
rmultlom lom 0 100k
