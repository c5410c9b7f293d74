* transistor lane: DQ and DQS through pads and channel, the strobe path, the pin and 15 neighbours

* one of the other 15 pins, from its own DRAM drive through its own channel to its pad, rx_term and
* an rx_amp on VREF, so that its gate charge moves VREF and its current returns through the bumps.
* Its bias is a copy of bias_gen's sink on bias_gen's reference gate.
.subckt neighbour_pin DRIVE VREF BIAS VDD VSS
xdrv DRIVE near dram_drv
xch near pad channel
cpad pad VSS 143f
xterm pad VDD VSS rx_term
xamp pad VREF outp outn ib VDD VSS rx_amp
xsink ib BIAS VSS VSS sg13_lv_nmos w=2u l=3u
.ends neighbour_pin

.include die.sp
.include codes.inc
.include stim/dq.inc
.include stim/dqs_t.inc
.include stim/dqs_c.inc
.include stim/ck800.inc
.include stim/neighbours.inc
.include gate.inc

* DQ and DQS from the DRAM bench through the channel, 200 fF at each pad less rx_term's 57 fF
xdrv_dq drive_dq near_dq dram_drv
xch_dq near_dq pad channel
cpad_dq pad vssd 143f
xdrv_t drive_dqs_t near_t dram_drv
xch_t near_t padt channel
cpad_t padt vssd 143f
xdrv_c drive_dqs_c near_c dram_drv
xch_c near_c padc channel
cpad_c padc vssd 143f

* strobe path, with st_div's reset released between the CK800 edges at 1.25 and 2.5 ns
rck800 drive_ck800 ck800 50
vdivrst divrst_drive 0 pwl(0 0 1.85n 0 1.95n {vdd})
rdivrst divrst_drive divrst 1k
xstrobe padt padc ib2 ib3 ck800 divrst gpat0 gpat1 gpat2 gpat3 gpat4 gpat5 gpat6 gpat7 load
+ c0 c1 c2 c3 f0 f1 f2 f3 ckout gate rclk vdd_strobe vssd strobe

* the pin, and the other 15 pins' loads on the trunk and GATE
xpin pad vref ib0 ib1 ckout dsk0 dsk1 dsk2 dsk3 dsk4
+ s0l0 s0l1 s0l2 s0l3 s0l4 s0l5 s0l6 s0l7 s0h0 s0h1 s0h2 s0h3 s0h4 s0h5 s0h6 s0h7
+ s1l0 s1l1 s1l2 s1l3 s1l4 s1l5 s1l6 s1l7 s1h0 s1h1 s1h2 s1h3 s1h4 s1h5 s1h6 s1h7
+ s2l0 s2l1 s2l2 s2l3 s2l4 s2l5 s2l6 s2l7 s2h0 s2h1 s2h2 s2h3 s2h4 s2h5 s2h6 s2h7
+ s3l0 s3l1 s3l2 s3l3 s3l4 s3l5 s3l6 s3l7 s3h0 s3h1 s3h2 s3h3 s3h4 s3h5 s3h6 s3h7
+ rclk gate hsel0 hsel1 vssd vssd q0 q1 q2 q3 q4 q5 q6 q7 vdd_pin vssd rx_pin
xothers ckout gate vdd_load vssd other_pins

* neighbours
xn1 neighbour1_drive vref xbias.gate vdd_load vssd neighbour_pin
xn2 neighbour2_drive vref xbias.gate vdd_load vssd neighbour_pin
xn3 neighbour3_drive vref xbias.gate vdd_load vssd neighbour_pin
xn4 neighbour4_drive vref xbias.gate vdd_load vssd neighbour_pin
xn5 neighbour5_drive vref xbias.gate vdd_load vssd neighbour_pin
xn6 neighbour6_drive vref xbias.gate vdd_load vssd neighbour_pin
xn7 neighbour7_drive vref xbias.gate vdd_load vssd neighbour_pin
xn8 neighbour8_drive vref xbias.gate vdd_load vssd neighbour_pin
xn9 neighbour9_drive vref xbias.gate vdd_load vssd neighbour_pin
xn10 neighbour10_drive vref xbias.gate vdd_load vssd neighbour_pin
xn11 neighbour11_drive vref xbias.gate vdd_load vssd neighbour_pin
xn12 neighbour12_drive vref xbias.gate vdd_load vssd neighbour_pin
xn13 neighbour13_drive vref xbias.gate vdd_load vssd neighbour_pin
xn14 neighbour14_drive vref xbias.gate vdd_load vssd neighbour_pin
xn15 neighbour15_drive vref xbias.gate vdd_load vssd neighbour_pin

* The trunk rests low while the gate is closed. Without this hint the capture ring behind it
* finds no operating point.
.nodeset v(ckout)=0
