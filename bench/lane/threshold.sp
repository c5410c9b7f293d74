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
+ s00 s01 s02 s03 s04 s05 s10 s11 s12 s13 s14 s15 s20 s21 s22 s23 s24 s25 s30 s31 s32 s33 s34 s35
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
