* transistor lane: one segment of reads, PRBS7 through pads and channel

.include corner.inc
.include lane_circuit.sp
.include segment.inc
.include ../op/op.nodeset

* Newton iteration from the lane's operating point. Where it fails, the pseudo-transient of op.sp
* runs in its place, without gmin or source stepping, which take minutes to fail here.
.control
set wr_singlescale
set wr_vecnames
optran 1 0 0 100p 600n 0
save v(xpin.ck0) v(xpin.ck1) v(xpin.xfront.outp)
+ v(xpin.xfront.th0) v(xpin.xfront.th1) v(xpin.xfront.th2) v(xpin.xfront.th3) v(rclk) v(gate)
+ v(hsel0) v(hsel1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(pad) v(vssd) v(vref)
+ i(v.xfeed_pin.vsupply) i(v.xfeed_strobe.vsupply) i(v.xfeed_bias.vsupply)
tran 10p $&stop
rusage time accept
if energy_window > 0
  meas tran i_pin avg i(v.xfeed_pin.vsupply) from=$&energy_from to=$&energy_to
  meas tran i_strobe avg i(v.xfeed_strobe.vsupply) from=$&energy_from to=$&energy_to
  meas tran i_bias avg i(v.xfeed_bias.vsupply) from=$&energy_from to=$&energy_to
  echo "pin_amps = $&i_pin" > power.txt
  echo "strobe_amps = $&i_strobe" >> power.txt
  echo "bias_amps = $&i_bias" >> power.txt
  echo "window_s = $&energy_window" >> power.txt
end
linearize v(xpin.ck0) v(xpin.ck1) v(xpin.xfront.outp)
+ v(xpin.xfront.th0) v(xpin.xfront.th1) v(xpin.xfront.th2) v(xpin.xfront.th3) v(rclk) v(gate)
+ v(hsel0) v(hsel1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(pad) v(vssd) v(vref)
wrdata lane.txt v(xpin.ck0) v(xpin.ck1) v(xpin.xfront.outp)
+ v(xpin.xfront.th0) v(xpin.xfront.th1) v(xpin.xfront.th2) v(xpin.xfront.th3) v(rclk) v(gate)
+ v(hsel0) v(hsel1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(pad) v(vssd) v(vref)
.endc
.end
