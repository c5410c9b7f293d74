* rx_pin: one DQ receiver, termination to word
.subckt rx_pin PAD VREF IBA IBL CKIN CODE0 CODE1 CODE2 CODE3 CODE4 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14
+ S15 S20 S21 S22 S23 S24 S25 S30 S31 S32 S33 S34 S35 RCLK RSTB HSEL0 HSEL1 FORCE FVAL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
xfront PAD VREF IBA IBL CKIN CODE0 CODE1 CODE2 CODE3 CODE4 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14
+ S15 S20 S21 S22 S23 S24 S25 S30 S31 S32 S33 S34 S35 RSTB FORCE FVAL y0 y1 ck0 ck1 VDD VSS rx_front
xdeser y0 y1 ck0 ck1 RSTB RCLK HSEL0 HSEL1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS rx_deser
.ends rx_pin
