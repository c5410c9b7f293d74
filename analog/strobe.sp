* strobe path, DQS pads to the pin clock trunk and RCLK
.subckt strobe PADT PADC IBA IBR CK800 RSTB GPAT0 GPAT1 GPAT2 GPAT3 GPAT4 GPAT5 GPAT6 GPAT7 LOAD
+ C0 C1 C2 C3 F0 F1 F2 F3 CKOUT GATE RCLK VDD VSS

* pads
xtermt PADT VDD VSS rx_term
xtermc PADC VDD VSS rx_term

* receiver
xamp PADT PADC outp outn IBA VDD VSS rx_amp
xrestore outp outn IBR dqs VDD VSS st_restore

* gate
xgate dqs CK800 GPAT0 GPAT1 GPAT2 GPAT3 GPAT4 GPAT5 GPAT6 GPAT7 LOAD GATE gated VDD VSS st_gate

* delay and trunk
xdelay gated C0 C1 C2 C3 F0 F1 F2 F3 GATE delayed VDD VSS st_delay
xclkbuf delayed GATE CKOUT VDD VSS st_clkbuf

* read clock
xdiv CK800 RSTB RCLK VDD VSS st_div

.ends
