* lane characterisation: pulse, transfer and taps

.include corner.inc
.include die.sp
.include front.sp
.include warm.inc

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
rusage time accept
write op.raw
dc vdrv 0 $&vddq 10m
rusage time accept
wrdata transfer.txt v(pad) v(xpin.outp)
wrdata taps.txt
+ v(xpin.tap0) v(xpin.tap1) v(xpin.tap2) v(xpin.tap3) v(xpin.tap4) v(xpin.tap5) v(xpin.tap6) v(xpin.tap7) v(xpin.tap8) v(xpin.tap9) v(xpin.tap10) v(xpin.tap11) v(xpin.tap12) v(xpin.tap13) v(xpin.tap14) v(xpin.tap15)
+ v(xpin.tap16) v(xpin.tap17) v(xpin.tap18) v(xpin.tap19) v(xpin.tap20) v(xpin.tap21) v(xpin.tap22) v(xpin.tap23) v(xpin.tap24) v(xpin.tap25) v(xpin.tap26) v(xpin.tap27) v(xpin.tap28) v(xpin.tap29) v(xpin.tap30) v(xpin.tap31)
+ v(xpin.tap32) v(xpin.tap33) v(xpin.tap34) v(xpin.tap35) v(xpin.tap36) v(xpin.tap37) v(xpin.tap38) v(xpin.tap39) v(xpin.tap40) v(xpin.tap41) v(xpin.tap42) v(xpin.tap43) v(xpin.tap44) v(xpin.tap45) v(xpin.tap46) v(xpin.tap47)
+ v(xpin.tap48) v(xpin.tap49) v(xpin.tap50) v(xpin.tap51) v(xpin.tap52) v(xpin.tap53) v(xpin.tap54) v(xpin.tap55) v(xpin.tap56) v(xpin.tap57) v(xpin.tap58) v(xpin.tap59) v(xpin.tap60) v(xpin.tap61) v(xpin.tap62) v(xpin.tap63)
* The pulse's tail falls off slowly (about 1 mV 12 ns after launch), so the run goes on to 30 ns
* after it, where the cursors sum to within about 1 % of the DC step.
save v(pad) v(xpin.outp) v(vssd)
tran 10p 32n
rusage time accept
linearize v(pad) v(xpin.outp) v(vssd)
wrdata pulse.txt v(pad) v(xpin.outp) v(vssd)
.endc
.end
