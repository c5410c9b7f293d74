* transistor lane: operating point of every segment

.include corner.inc
.include lane_circuit.sp
.include start.nodeset

* A pseudo-transient alone, from char_front's operating point. Newton iteration and gmin and source
* stepping do not converge here with the capture ring and the first-edge bleeders, and from rest the
* pseudo-transient stops at bias_gen's zero-current state.
.control
set filetype=ascii
optran 0 0 0 100p 200n 0
op
rusage time accept
write op.raw
.endc
.end
