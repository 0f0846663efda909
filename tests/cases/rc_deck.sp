rc network for the transient checks of the trim run
V1 in 0 pulse(0 1 10n 1n 1n 100n 200n)
R1 in out 1k
C1 out 0 10p
.end
