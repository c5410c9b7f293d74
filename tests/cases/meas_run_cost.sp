* run cost reader: two transients of an RC, one after a reset
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p

.control
tran 10p 40n
rusage time accept
reset
tran 10p 20n
rusage time accept
.endc
.end
