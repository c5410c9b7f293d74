* lane characterisation: strobe path at code 0

.include corner.inc
.include die.sp

* the pin's clocks: its rx_deskew at code 0, loaded by its slice's clock inputs and the ring's
.subckt pin_clocks CKIN GATE VDD VSS
xdeskew CKIN VSS VSS VSS VSS VSS GATE ck0 ck1 VDD VSS rx_deskew
xload ck0 ck1 VDD VSS pin_clock_load
.ends pin_clocks

* DQS pair from the DRAM bench through the channel, eight cycles
vdqs_t drive_dqs_t 0 pulse(0 {vddq} {strobe_launch - edge/2} {edge} {edge} {ui - edge} {2*ui} 8)
vdqs_c drive_dqs_c 0 pulse({vddq} 0 {strobe_launch - edge/2} {edge} {edge} {ui - edge} {2*ui} 8)
xdrv_t drive_dqs_t near_t dram_drv
xch_t near_t padt channel
cpad_t padt vssd 143f
xdrv_c drive_dqs_c near_c dram_drv
xch_c near_c padc channel
cpad_c padc vssd 143f

* The DQ pin's pad path, its drive idle low. Its termination damps VSS_die's ringing, which
* halves the bounce sensitivity at slow when it is left out.
vdrv drive_dq 0 dc 0
xdrv_dq drive_dq near_dq dram_drv
xch_dq near_dq pad channel
cpad_dq pad vssd 143f
xterm_dq pad vdd_pin vssd rx_term

* gate held open, CK800 running
vck800 drive_ck800 0 pulse(0 {vdd} 0.6n 83p 83p 542p 1.25n)
rck800 drive_ck800 ck800 50
vdivrst divrst_drive 0 pwl(0 0 1.85n 0 1.95n {vdd})
rdivrst divrst_drive divrst 1k
xstrobe padt padc ib2 ib3 ck800 divrst vdd_strobe vdd_strobe vdd_strobe vdd_strobe vdd_strobe vdd_strobe
+ vdd_strobe vdd_strobe vdd_strobe vssd vssd vssd vssd vssd vssd vssd vssd ckout gate rclk vdd_strobe vssd strobe

* the pin's and the other 15 pins' loads on the trunk and GATE, the data path's bias sinks parked
xpin ckout gate vdd_pin vssd pin_clocks
xgate_load gate vdd_pin vssd pin_gate_load
xothers ckout gate vdd_load vssd other_pins
rpark0 vdd_load ib0 1k
rpark1 vdd_load ib1 1k

* The second run steps a current into VSS_die after the first edges, and the bump network rings
* with it as it does under 16 switching pins (the model's bounce sensitivity).
ivss 0 vssd pwl(0 0 1n 0)

.nodeset v(ckout)=0

.control
set wr_singlescale
set wr_vecnames
save v(xpin.ck0) v(xpin.ck1) v(xstrobe.dqs) v(vssd)
tran 10p 14n
rusage time accept
linearize v(xpin.ck0) v(xpin.ck1) v(xstrobe.dqs) v(vssd)
wrdata strobe_path.txt v(xpin.ck0) v(xpin.ck1) v(xstrobe.dqs) v(vssd)
alter @ivss[pwl] = [ 0 0 4.25e-9 0 4.35e-9 0.045 ]
save v(xpin.ck0) v(xpin.ck1) v(xstrobe.dqs) v(vssd)
tran 10p 14n
rusage time accept
linearize v(xpin.ck0) v(xpin.ck1) v(xstrobe.dqs) v(vssd)
wrdata strobe_path_bounce.txt v(xpin.ck0) v(xpin.ck1) v(xstrobe.dqs) v(vssd)
.endc
.end
