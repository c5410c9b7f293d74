* rx_deser: 1:8 deserialiser, two 1:4 shift registers and a retimed parallel load
.subckt rx_deser Y0 Y1 CK0 CK1 RCLK RSTB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* clock buffers, equal on both phases
xmk0ap k0b CK0 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ one input per pin on each phase
xmk0an k0b CK0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmk0bp k0 k0b VDD VDD sg13_lv_pmos w=4u l=0.13u
xmk0bn k0 k0b VSS VSS sg13_lv_nmos w=2u l=0.13u
xmk1ap k1b CK1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmk1an k1b CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmk1bp k1 k1b VDD VDD sg13_lv_pmos w=4u l=0.13u
xmk1bn k1 k1b VSS VSS sg13_lv_nmos w=2u l=0.13u
xmrsp rst RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
xmrsn rst RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* phase 0 shift register, captures Y0 on CK1 rising
* Y0 is valid for only about one UI after CK0, because SEL follows phase 1, so it is
* captured by the other phase's clock.
xma0p1 a0_a Y0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u  $ wide first stage, little setup at slow
xma0p2 a0_x k1 a0_a VDD sg13_lv_pmos w=1.5u l=0.13u
xma0n1 a0_x Y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xma0nr a0_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xma0p3 a0_y k1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xma0n2 a0_y a0_x a0_b VSS sg13_lv_nmos w=1u l=0.13u
xma0n3 a0_b k1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xma0p4 a0b a0_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xma0n4 a0b k1 a0_c VSS sg13_lv_nmos w=0.8u l=0.13u
xma0n5 a0_c a0_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xma0pr a0b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xma0op s00 a0b VDD VDD sg13_lv_pmos w=1u l=0.13u
xma0on s00 a0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xma1p1 a1_a s00 VDD VDD sg13_lv_pmos w=1u l=0.13u
xma1p2 a1_x k1 a1_a VDD sg13_lv_pmos w=1u l=0.13u
xma1n1 a1_x s00 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xma1nr a1_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xma1p3 a1_y k1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xma1n2 a1_y a1_x a1_b VSS sg13_lv_nmos w=1u l=0.13u
xma1n3 a1_b k1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xma1p4 a1b a1_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xma1n4 a1b k1 a1_c VSS sg13_lv_nmos w=0.8u l=0.13u
xma1n5 a1_c a1_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xma1pr a1b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xma1op s01 a1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xma1on s01 a1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xma2p1 a2_a s01 VDD VDD sg13_lv_pmos w=1u l=0.13u
xma2p2 a2_x k1 a2_a VDD sg13_lv_pmos w=1u l=0.13u
xma2n1 a2_x s01 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xma2nr a2_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xma2p3 a2_y k1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xma2n2 a2_y a2_x a2_b VSS sg13_lv_nmos w=1u l=0.13u
xma2n3 a2_b k1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xma2p4 a2b a2_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xma2n4 a2b k1 a2_c VSS sg13_lv_nmos w=0.8u l=0.13u
xma2n5 a2_c a2_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xma2pr a2b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xma2op s02 a2b VDD VDD sg13_lv_pmos w=1u l=0.13u
xma2on s02 a2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xma3p1 a3_a s02 VDD VDD sg13_lv_pmos w=1u l=0.13u
xma3p2 a3_x k1 a3_a VDD sg13_lv_pmos w=1u l=0.13u
xma3n1 a3_x s02 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xma3nr a3_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xma3p3 a3_y k1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xma3n2 a3_y a3_x a3_b VSS sg13_lv_nmos w=1u l=0.13u
xma3n3 a3_b k1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xma3p4 a3b a3_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xma3n4 a3b k1 a3_c VSS sg13_lv_nmos w=0.8u l=0.13u
xma3n5 a3_c a3_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xma3pr a3b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xma3op s03 a3b VDD VDD sg13_lv_pmos w=1u l=0.13u
xma3on s03 a3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* phase 1 shift register, captures Y1 on CK0 rising
xmb0p1 b0_a Y1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xmb0p2 b0_x k0 b0_a VDD sg13_lv_pmos w=1.5u l=0.13u
xmb0n1 b0_x Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb0nr b0_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb0p3 b0_y k0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmb0n2 b0_y b0_x b0_b VSS sg13_lv_nmos w=1u l=0.13u
xmb0n3 b0_b k0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmb0p4 b0b b0_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb0n4 b0b k0 b0_c VSS sg13_lv_nmos w=0.8u l=0.13u
xmb0n5 b0_c b0_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmb0pr b0b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb0op s10 b0b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb0on s10 b0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1p1 b1_a s10 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb1p2 b1_x k0 b1_a VDD sg13_lv_pmos w=1u l=0.13u
xmb1n1 b1_x s10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1nr b1_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb1p3 b1_y k0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmb1n2 b1_y b1_x b1_b VSS sg13_lv_nmos w=1u l=0.13u
xmb1n3 b1_b k0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmb1p4 b1b b1_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb1n4 b1b k0 b1_c VSS sg13_lv_nmos w=0.8u l=0.13u
xmb1n5 b1_c b1_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmb1pr b1b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb1op s11 b1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb1on s11 b1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2p1 b2_a s11 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb2p2 b2_x k0 b2_a VDD sg13_lv_pmos w=1u l=0.13u
xmb2n1 b2_x s11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2nr b2_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb2p3 b2_y k0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmb2n2 b2_y b2_x b2_b VSS sg13_lv_nmos w=1u l=0.13u
xmb2n3 b2_b k0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmb2p4 b2b b2_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb2n4 b2b k0 b2_c VSS sg13_lv_nmos w=0.8u l=0.13u
xmb2n5 b2_c b2_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmb2pr b2b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb2op s12 b2b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb2on s12 b2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3p1 b3_a s12 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb3p2 b3_x k0 b3_a VDD sg13_lv_pmos w=1u l=0.13u
xmb3n1 b3_x s12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3nr b3_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb3p3 b3_y k0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmb3n2 b3_y b3_x b3_b VSS sg13_lv_nmos w=1u l=0.13u
xmb3n3 b3_b k0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmb3p4 b3b b3_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb3n4 b3b k0 b3_c VSS sg13_lv_nmos w=0.8u l=0.13u
xmb3n5 b3_c b3_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmb3pr b3b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb3op s13 b3b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb3on s13 b3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* RCLK retimed on CK1
* RCLK moves with CK0 rising to within the deskew range, so CK1 rising samples it far
* from its edges at every code. The load window is the CK1 low half after the edge
* that first sees RCLK high.
xmr1p1 r1_a RCLK VDD VDD sg13_lv_pmos w=1u l=0.13u
xmr1p2 r1_x k1 r1_a VDD sg13_lv_pmos w=1u l=0.13u
xmr1n1 r1_x RCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr1nr r1_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmr1p3 r1_y k1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmr1n2 r1_y r1_x r1_b VSS sg13_lv_nmos w=1u l=0.13u
xmr1n3 r1_b k1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmr1p4 r1b r1_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xmr1n4 r1b k1 r1_c VSS sg13_lv_nmos w=0.8u l=0.13u
xmr1n5 r1_c r1_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmr1pr r1b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmr1op r1q r1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmr1on r1q r1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2p1 r2_a r1q VDD VDD sg13_lv_pmos w=1u l=0.13u
xmr2p2 r2_x k1 r2_a VDD sg13_lv_pmos w=1u l=0.13u
xmr2n1 r2_x r1q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2nr r2_x rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmr2p3 r2_y k1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmr2n2 r2_y r2_x r2_b VSS sg13_lv_nmos w=1u l=0.13u
xmr2n3 r2_b k1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmr2p4 r2b r2_y VDD VDD sg13_lv_pmos w=1u l=0.13u
xmr2n4 r2b k1 r2_c VSS sg13_lv_nmos w=0.8u l=0.13u
xmr2n5 r2_c r2_y VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmr2pr r2b RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmldpa ldb r1q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmldpb ldb r2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmldna ldb r1q ld_s VSS sg13_lv_nmos w=0.6u l=0.13u
xmldnb ld_s r2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* The window closes one gate after k1 rises, ahead of the phase 0 register, which
* changes a flop delay after the same edge.
xmgpa g_s ldb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmgpb g k1 g_s VDD sg13_lv_pmos w=2u l=0.13u
xmgna g ldb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmgnb g k1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmgbp gb g VDD VDD sg13_lv_pmos w=2u l=0.13u  $ drives eight latches
xmgbn gb g VSS VSS sg13_lv_nmos w=1u l=0.13u

* output latches, open in the load window
xmq0pa q0_a s03 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq0pb q0_m gb q0_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq0nb q0_m g q0_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq0na q0_s s03 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq0pr q0_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ clear, the window is shut while RSTB is low
xmq0op Q0 q0_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq0on Q0 q0_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq1pa q1_a s13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq1pb q1_m gb q1_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq1nb q1_m g q1_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq1na q1_s s13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq1pr q1_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq1op Q1 q1_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq1on Q1 q1_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq2pa q2_a s02 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq2pb q2_m gb q2_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq2nb q2_m g q2_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq2na q2_s s02 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq2pr q2_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq2op Q2 q2_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq2on Q2 q2_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq3pa q3_a s12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq3pb q3_m gb q3_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq3nb q3_m g q3_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq3na q3_s s12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq3pr q3_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq3op Q3 q3_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq3on Q3 q3_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq4pa q4_a s01 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq4pb q4_m gb q4_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq4nb q4_m g q4_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq4na q4_s s01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq4pr q4_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq4op Q4 q4_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq4on Q4 q4_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq5pa q5_a s11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq5pb q5_m gb q5_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq5nb q5_m g q5_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq5na q5_s s11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq5pr q5_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq5op Q5 q5_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq5on Q5 q5_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq6pa q6_a s00 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq6pb q6_m gb q6_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq6nb q6_m g q6_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq6na q6_s s00 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq6pr q6_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq6op Q6 q6_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq6on Q6 q6_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq7pa q7_a s10 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmq7pb q7_m gb q7_a VDD sg13_lv_pmos w=0.6u l=0.13u
xmq7nb q7_m g q7_s VSS sg13_lv_nmos w=0.3u l=0.13u
xmq7na q7_s s10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq7pr q7_m RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq7op Q7 q7_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq7on Q7 q7_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u

cwire_k0 k0 VSS 4f
cwire_k1 k1 VSS 5f
cwire_q0 Q0 VSS 5f
cwire_q1 Q1 VSS 5f
cwire_q2 Q2 VSS 5f
cwire_q3 Q3 VSS 5f
cwire_q4 Q4 VSS 5f
cwire_q5 Q5 VSS 5f
cwire_q6 Q6 VSS 5f
cwire_q7 Q7 VSS 5f
.ends rx_deser
