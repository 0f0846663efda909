rc network for the transient checks of the trim run
V1  in  0  pulse(0 1 10n 1n 1n 100n 200n)
R1  in  out  1k
C1  out 0  10p
* trim sources that the trim run alters
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
.end
