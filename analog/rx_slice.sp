* rx_slice: one-tap loop-unrolled half-rate DFE slice
.subckt rx_slice IN TH0 TH1 TH2 TH3 CK0 CK1 RSTB FORCE FVAL Y0 Y1 VDD VSS

* phase 0, Vref+h1 and Vref-h1
xs0 IN TH0 CK0 s0p s0n VDD VSS rx_slicer
xs1 IN TH1 CK0 s1p s1n VDD VSS rx_slicer
xl0 s0p s0n RSTB q0 VDD VSS rx_srlatch
xl1 s1p s1n RSTB q1 VDD VSS rx_srlatch

* phase 1
xs2 IN TH2 CK1 s2p s2n VDD VSS rx_slicer
xs3 IN TH3 CK1 s3p s3n VDD VSS rx_slicer
xl2 s2p s2n RSTB q2 VDD VSS rx_srlatch
xl3 s3p s3n RSTB q3 VDD VSS rx_srlatch

* feedback, each phase selected by the other's decision
xm0 q0 q1 Y1 FORCE FVAL Y0 VDD VSS rx_dfemux
xm1 q2 q3 Y0 FORCE FVAL Y1 VDD VSS rx_dfemux

* wire estimates
cwire_in IN VSS 15f
cwire_ck0 CK0 VSS 10f
cwire_ck1 CK1 VSS 10f
cwire_q0 q0 VSS 3f
cwire_q1 q1 VSS 3f
cwire_q2 q2 VSS 3f
cwire_q3 q3 VSS 3f
cwire_y0 Y0 VSS 8f  $ crosses to the phase-1 mux and to rx_deser
cwire_y1 Y1 VSS 8f
.ends rx_slice
