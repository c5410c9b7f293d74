* rx_pin: one DQ receiver, termination to word
.subckt rx_pin PAD VREF IBA IBL CKIN CODE0 CODE1 CODE2 CODE3 CODE4
+ S0L0 S0L1 S0L2 S0L3 S0L4 S0L5 S0L6 S0L7 S0H0 S0H1 S0H2 S0H3 S0H4 S0H5 S0H6 S0H7
+ S1L0 S1L1 S1L2 S1L3 S1L4 S1L5 S1L6 S1L7 S1H0 S1H1 S1H2 S1H3 S1H4 S1H5 S1H6 S1H7
+ S2L0 S2L1 S2L2 S2L3 S2L4 S2L5 S2L6 S2L7 S2H0 S2H1 S2H2 S2H3 S2H4 S2H5 S2H6 S2H7
+ S3L0 S3L1 S3L2 S3L3 S3L4 S3L5 S3L6 S3L7 S3H0 S3H1 S3H2 S3H3 S3H4 S3H5 S3H6 S3H7
+ RCLK RSTB HSEL0 HSEL1 FORCE FVAL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
xfront PAD VREF IBA IBL CKIN CODE0 CODE1 CODE2 CODE3 CODE4
+ S0L0 S0L1 S0L2 S0L3 S0L4 S0L5 S0L6 S0L7 S0H0 S0H1 S0H2 S0H3 S0H4 S0H5 S0H6 S0H7
+ S1L0 S1L1 S1L2 S1L3 S1L4 S1L5 S1L6 S1L7 S1H0 S1H1 S1H2 S1H3 S1H4 S1H5 S1H6 S1H7
+ S2L0 S2L1 S2L2 S2L3 S2L4 S2L5 S2L6 S2L7 S2H0 S2H1 S2H2 S2H3 S2H4 S2H5 S2H6 S2H7
+ S3L0 S3L1 S3L2 S3L3 S3L4 S3L5 S3L6 S3L7 S3H0 S3H1 S3H2 S3H3 S3H4 S3H5 S3H6 S3H7
+ RSTB FORCE FVAL y0 y1 ck0 ck1 VDD VSS rx_front
xdeser y0 y1 ck0 ck1 RSTB RCLK HSEL0 HSEL1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS rx_deser
.ends rx_pin
