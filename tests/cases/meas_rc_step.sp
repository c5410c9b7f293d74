RC step for the waveform reader and crossings (R = 1k, C = 1p, tau = 1 ns)
vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 2p 6n 0 2p
wrdata meas_rc_step.txt v(in) v(out)
.endc
.end
