* lane characterisation at 27 C, operating point only

.include corner.inc
.include die.sp
.include front.sp

.control
set filetype=ascii
op
rusage time accept
write op.raw
.endc
.end
