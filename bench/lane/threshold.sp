* lane characterisation: effective thresholds at one set of codes

.include corner.inc
.include die.sp
.include codes.inc
.include ../char_front/op.nodeset

* A slow ramp of the DRAM drive through the channel (codes.inc), with both phases clocked,
* because the reset of one phase kicks OUTP while the other decides
xdrv_dq drive_dq near_dq dram_drv
xch_dq near_dq pad channel
cpad_dq pad vssd 143f
rpark2 vdd_load ib2 1k
rpark3 vdd_load ib3 1k

* 800 MHz from st_clkbuf onto the trunk, as the strobe path drives it
vck ck_drive 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
xckp ck_mid ck_drive vdd_strobe vdd_strobe sg13_lv_pmos w=2u l=0.13u
xckn ck_mid ck_drive vssd vssd sg13_lv_nmos w=1u l=0.13u
xclkbuf ck_mid vdd_strobe ckout vdd_strobe vssd st_clkbuf
xothers ckout vdd_strobe vdd_load vssd other_pins

* the pin up to its slice with the gate open, the ring's input gates on Y and the clocks
xpin pad vref ib0 ib1 ckout dsk0 dsk1 dsk2 dsk3 dsk4
+ s0l0 s0l1 s0l2 s0l3 s0l4 s0l5 s0l6 s0l7 s0h0 s0h1 s0h2 s0h3 s0h4 s0h5 s0h6 s0h7
+ s1l0 s1l1 s1l2 s1l3 s1l4 s1l5 s1l6 s1l7 s1h0 s1h1 s1h2 s1h3 s1h4 s1h5 s1h6 s1h7
+ s2l0 s2l1 s2l2 s2l3 s2l4 s2l5 s2l6 s2l7 s2h0 s2h1 s2h2 s2h3 s2h4 s2h5 s2h6 s2h7
+ s3l0 s3l1 s3l2 s3l3 s3l4 s3l5 s3l6 s3l7 s3h0 s3h1 s3h2 s3h3 s3h4 s3h5 s3h6 s3h7
+ vdd_pin vssd vssd y0 y1 ck0 ck1 vdd_pin vssd rx_front
xring y0 y1 ck0 ck1 vdd_pin vssd ring_inputs

.control
set wr_singlescale
set wr_vecnames
save v(ck0) v(ck1) v(xpin.outp) v(xpin.th0) v(xpin.th1) v(xpin.th2) v(xpin.th3)
+ v(xpin.xslice.q0) v(xpin.xslice.q1) v(xpin.xslice.q2) v(xpin.xslice.q3)
tran 10p $&ramp_stop
rusage time accept
linearize v(ck0) v(ck1) v(xpin.outp) v(xpin.th0) v(xpin.th1) v(xpin.th2) v(xpin.th3)
+ v(xpin.xslice.q0) v(xpin.xslice.q1) v(xpin.xslice.q2) v(xpin.xslice.q3)
wrdata thresholds.txt v(ck0) v(ck1) v(xpin.outp) v(xpin.th0) v(xpin.th1) v(xpin.th2) v(xpin.th3)
+ v(xpin.xslice.q0) v(xpin.xslice.q1) v(xpin.xslice.q2) v(xpin.xslice.q3)
.endc
.end
