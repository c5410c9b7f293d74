* rx_deser: capture ring of 12 pairs written by the strobe, read on RCLK
* The decision of the k-th gated clock edge after RSTB rises (k = 0 the first CK0 rising edge, k = 1 the
* first CK1 rising edge after it, and so on) is stored at position k mod 24, and Q[b] = position 8*HSEL + b.
.subckt rx_deser Y0 Y1 CK0 CK1 RSTB RCLK HSEL0 HSEL1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* reset and pointer clock
* A closing gate turns off the data inputs of every write stack two gates before the pointer starts
* to clear: the pointer passes through other slots' states as it clears, and a live stack would
* overwrite an unread bit.
xmrsn rst RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ the only load on GATE
xmrsp rst RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
xmrtn rstb_i rst VSS VSS sg13_lv_nmos w=1u l=0.13u
xmrtp rstb_i rst VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrwn rstw rstb_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ delay only
xmrwp rstw rstb_i VDD VDD sg13_lv_pmos w=1u l=0.13u
xmrpn prstb rstw VSS VSS sg13_lv_nmos w=1u l=0.13u  $ seven NAND inputs
xmrpp prstb rstw VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrqn prst prstb VSS VSS sg13_lv_nmos w=1u l=0.13u  $ seven NOR inputs
xmrqp prst prstb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmpc1n p0b CK0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpc1p p0b CK0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmpc2n p0 p0b VSS VSS sg13_lv_nmos w=2u l=0.13u  $ 14 latches
xmpc2p p0 p0b VDD VDD sg13_lv_pmos w=4u l=0.13u

* pointer clock dummy on CK1, so that both pin clocks carry the same load
xmpd1n d0b CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpd1p d0b CK1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmpd2n d0 d0b VSS VSS sg13_lv_nmos w=2u l=0.13u
xmpd2p d0 d0b VDD VDD sg13_lv_pmos w=4u l=0.13u

* delayed capture clocks
* Y reaches the ring after the next edge of the other phase at slow and -40 C, so each front flop
* stores on that edge delayed by six gates, which puts the store about midway between the latest
* arrival of Y (slow, -40 C) and its earliest change (fast). RSTB holds both clocks low while the
* gate is closed.
xmc0n1 c0n CK1 c0_s VSS sg13_lv_nmos w=1u l=0.13u
xmc0n2 c0_s rstb_i VSS VSS sg13_lv_nmos w=1u l=0.13u
xmc0p1 c0n CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc0p2 c0n rstb_i VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc0in c0_d1 c0n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc0ip c0_d1 c0n VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc0jn c0_d2 c0_d1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc0jp c0_d2 c0_d1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc0kn c0_d3 c0_d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc0kp c0_d3 c0_d2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc0ln c0_d4 c0_d3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc0lp c0_d4 c0_d3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc0mn c0t c0_d4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc0mp c0t c0_d4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc1n1 c1n CK0 c1_s VSS sg13_lv_nmos w=1u l=0.13u
xmc1n2 c1_s rstb_i VSS VSS sg13_lv_nmos w=1u l=0.13u
xmc1p1 c1n CK0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc1p2 c1n rstb_i VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc1in c1_d1 c1n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc1ip c1_d1 c1n VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc1jn c1_d2 c1_d1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc1jp c1_d2 c1_d1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc1kn c1_d3 c1_d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc1kp c1_d3 c1_d2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc1ln c1_d4 c1_d3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc1lp c1_d4 c1_d3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmc1mn c1t c1_d4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmc1mp c1t c1_d4 VDD VDD sg13_lv_pmos w=1u l=0.13u

* front flops, Y0 on the CK1 clock and Y1 on the CK0 clock
* Y is a pass-gate mux output, so it sees only a small inverter.
xmf0yn f0_y Y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf0yp f0_y Y0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmf0mn f0_y c0_d4 f0_m VSS sg13_lv_nmos w=0.6u l=0.13u
xmf0mp f0_y c0t f0_m VDD sg13_lv_pmos w=0.6u l=0.13u
xmf0min f0_mb f0_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf0mip f0_mb f0_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmf0mkn1 f0mk_n f0_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmf0mkn2 f0_m c0t f0mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmf0mkp1 f0mk_p f0_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmf0mkp2 f0_m c0_d4 f0mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmf0sn f0_mb c0t f0_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmf0sp f0_mb c0_d4 f0_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmf0on f0_sb f0_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf0op f0_sb f0_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmf0skn1 f0sk_n f0_sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmf0skn2 f0_s c0_d4 f0sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmf0skp1 f0sk_p f0_sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmf0skp2 f0_s c0t f0sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* slot data, split so that RSTB turns off both halves of every stack
xmf0nn1 d0n f0_sb VSS VSS sg13_lv_nmos w=1u l=0.13u  $ twelve stack NMOS, NOR
xmf0nn2 d0n rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf0np1 d0n_p f0_sb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmf0np2 d0n rst d0n_p VDD sg13_lv_pmos w=2u l=0.13u
xmf0pn1 d0p f0_sb d0p_n VSS sg13_lv_nmos w=2u l=0.13u  $ twelve stack PMOS, NAND
xmf0pn2 d0p_n rstb_i VSS VSS sg13_lv_nmos w=2u l=0.13u
xmf0pp1 d0p f0_sb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xmf0pp2 d0p rstb_i VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmf1yn f1_y Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf1yp f1_y Y1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmf1mn f1_y c1_d4 f1_m VSS sg13_lv_nmos w=0.6u l=0.13u
xmf1mp f1_y c1t f1_m VDD sg13_lv_pmos w=0.6u l=0.13u
xmf1min f1_mb f1_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf1mip f1_mb f1_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmf1mkn1 f1mk_n f1_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmf1mkn2 f1_m c1t f1mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmf1mkp1 f1mk_p f1_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmf1mkp2 f1_m c1_d4 f1mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmf1sn f1_mb c1t f1_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmf1sp f1_mb c1_d4 f1_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmf1on f1_sb f1_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf1op f1_sb f1_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmf1skn1 f1sk_n f1_sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmf1skn2 f1_s c1_d4 f1sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmf1skp1 f1sk_p f1_sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmf1skp2 f1_s c1t f1sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* slot data, split so that RSTB turns off both halves of every stack
xmf1nn1 d1n f1_sb VSS VSS sg13_lv_nmos w=1u l=0.13u  $ twelve stack NMOS, NOR
xmf1nn2 d1n rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmf1np1 d1n_p f1_sb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmf1np2 d1n rst d1n_p VDD sg13_lv_pmos w=2u l=0.13u
xmf1pn1 d1p f1_sb d1p_n VSS sg13_lv_nmos w=2u l=0.13u  $ twelve stack PMOS, NAND
xmf1pn2 d1p_n rstb_i VSS VSS sg13_lv_nmos w=2u l=0.13u
xmf1pp1 d1p f1_sb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xmf1pp2 d1p rstb_i VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* write pointer, a six-stage twisted ring on CK0
* Every latch is cleared through the NAND or NOR in its loop, so reset works whatever the clock does.
* The pointer rests at slot 0, and the start flop holds the ring there until the first CK0 rising
* edge after RSTB rises, whether the clock rested high or low.
* start flop
xmstmn VDD p0b st_xm VSS sg13_lv_nmos w=0.5u l=0.13u
xmstmp VDD p0 st_xm VDD sg13_lv_pmos w=0.5u l=0.13u
xmstmn1 st_ym st_xm st_nm VSS sg13_lv_nmos w=0.6u l=0.13u
xmstmn2 st_nm prstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmstmp1 st_ym st_xm VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmstmp2 st_ym prstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmstmkn1 stmk_n st_ym VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmstmkn2 st_xm p0 stmk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmstmkp1 stmk_p st_ym VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmstmkp2 st_xm p0b stmk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmstsn st_ym p0 st_xs VSS sg13_lv_nmos w=0.5u l=0.13u
xmstsp st_ym p0b st_xs VDD sg13_lv_pmos w=0.5u l=0.13u
xmstsp1 st_ps st_xs VDD VDD sg13_lv_pmos w=1u l=0.13u
xmstsp2 st_ys prst st_ps VDD sg13_lv_pmos w=1u l=0.13u
xmstsn1 st_ys st_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmstsn2 st_ys prst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmstskn1 stsk_n st_ys VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmstskn2 st_xs p0b stsk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmstskp1 stsk_p st_ys VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmstskp2 st_xs p0 stsk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* stage 0 takes the twist only once started
xmtwp1 tw_p b5_ys VDD VDD sg13_lv_pmos w=1u l=0.13u
xmtwp2 b0_d st_xs tw_p VDD sg13_lv_pmos w=1u l=0.13u
xmtwn1 b0_d b5_ys VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmtwn2 b0_d st_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* stage 0
xmb0mn b0_d p0b b0_xm VSS sg13_lv_nmos w=0.5u l=0.13u
xmb0mp b0_d p0 b0_xm VDD sg13_lv_pmos w=0.5u l=0.13u
xmb0mn1 b0_ym b0_xm b0_nm VSS sg13_lv_nmos w=0.6u l=0.13u
xmb0mn2 b0_nm prstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb0mp1 b0_ym b0_xm VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb0mp2 b0_ym prstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb0mkn1 b0mk_n b0_ym VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb0mkn2 b0_xm p0 b0mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb0mkp1 b0mk_p b0_ym VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb0mkp2 b0_xm p0b b0mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmb0sn b0_ym p0 b0_xs VSS sg13_lv_nmos w=0.5u l=0.13u
xmb0sp b0_ym p0b b0_xs VDD sg13_lv_pmos w=0.5u l=0.13u
xmb0sp1 b0_ps b0_xs VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb0sp2 b0_ys prst b0_ps VDD sg13_lv_pmos w=1u l=0.13u
xmb0sn1 b0_ys b0_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb0sn2 b0_ys prst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb0skn1 b0sk_n b0_ys VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb0skn2 b0_xs p0b b0sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb0skp1 b0sk_p b0_ys VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb0skp2 b0_xs p0 b0sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* stage 1
xmb1mn b0_ys p0b b1_xm VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1mp b0_ys p0 b1_xm VDD sg13_lv_pmos w=0.5u l=0.13u
xmb1mn1 b1_ym b1_xm b1_nm VSS sg13_lv_nmos w=0.6u l=0.13u
xmb1mn2 b1_nm prstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb1mp1 b1_ym b1_xm VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb1mp2 b1_ym prstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb1mkn1 b1mk_n b1_ym VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb1mkn2 b1_xm p0 b1mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb1mkp1 b1mk_p b1_ym VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb1mkp2 b1_xm p0b b1mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmb1sn b1_ym p0 b1_xs VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1sp b1_ym p0b b1_xs VDD sg13_lv_pmos w=0.5u l=0.13u
xmb1sp1 b1_ps b1_xs VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb1sp2 b1_ys prst b1_ps VDD sg13_lv_pmos w=1u l=0.13u
xmb1sn1 b1_ys b1_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1sn2 b1_ys prst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1skn1 b1sk_n b1_ys VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb1skn2 b1_xs p0b b1sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb1skp1 b1sk_p b1_ys VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb1skp2 b1_xs p0 b1sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* stage 2
xmb2mn b1_ys p0b b2_xm VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2mp b1_ys p0 b2_xm VDD sg13_lv_pmos w=0.5u l=0.13u
xmb2mn1 b2_ym b2_xm b2_nm VSS sg13_lv_nmos w=0.6u l=0.13u
xmb2mn2 b2_nm prstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb2mp1 b2_ym b2_xm VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb2mp2 b2_ym prstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb2mkn1 b2mk_n b2_ym VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb2mkn2 b2_xm p0 b2mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb2mkp1 b2mk_p b2_ym VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb2mkp2 b2_xm p0b b2mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmb2sn b2_ym p0 b2_xs VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2sp b2_ym p0b b2_xs VDD sg13_lv_pmos w=0.5u l=0.13u
xmb2sp1 b2_ps b2_xs VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb2sp2 b2_ys prst b2_ps VDD sg13_lv_pmos w=1u l=0.13u
xmb2sn1 b2_ys b2_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2sn2 b2_ys prst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2skn1 b2sk_n b2_ys VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb2skn2 b2_xs p0b b2sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb2skp1 b2sk_p b2_ys VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb2skp2 b2_xs p0 b2sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* stage 3
xmb3mn b2_ys p0b b3_xm VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3mp b2_ys p0 b3_xm VDD sg13_lv_pmos w=0.5u l=0.13u
xmb3mn1 b3_ym b3_xm b3_nm VSS sg13_lv_nmos w=0.6u l=0.13u
xmb3mn2 b3_nm prstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb3mp1 b3_ym b3_xm VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb3mp2 b3_ym prstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb3mkn1 b3mk_n b3_ym VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb3mkn2 b3_xm p0 b3mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb3mkp1 b3mk_p b3_ym VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb3mkp2 b3_xm p0b b3mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmb3sn b3_ym p0 b3_xs VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3sp b3_ym p0b b3_xs VDD sg13_lv_pmos w=0.5u l=0.13u
xmb3sp1 b3_ps b3_xs VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb3sp2 b3_ys prst b3_ps VDD sg13_lv_pmos w=1u l=0.13u
xmb3sn1 b3_ys b3_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3sn2 b3_ys prst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3skn1 b3sk_n b3_ys VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb3skn2 b3_xs p0b b3sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb3skp1 b3sk_p b3_ys VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb3skp2 b3_xs p0 b3sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* stage 4
xmb4mn b3_ys p0b b4_xm VSS sg13_lv_nmos w=0.5u l=0.13u
xmb4mp b3_ys p0 b4_xm VDD sg13_lv_pmos w=0.5u l=0.13u
xmb4mn1 b4_ym b4_xm b4_nm VSS sg13_lv_nmos w=0.6u l=0.13u
xmb4mn2 b4_nm prstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb4mp1 b4_ym b4_xm VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb4mp2 b4_ym prstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb4mkn1 b4mk_n b4_ym VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb4mkn2 b4_xm p0 b4mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb4mkp1 b4mk_p b4_ym VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb4mkp2 b4_xm p0b b4mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmb4sn b4_ym p0 b4_xs VSS sg13_lv_nmos w=0.5u l=0.13u
xmb4sp b4_ym p0b b4_xs VDD sg13_lv_pmos w=0.5u l=0.13u
xmb4sp1 b4_ps b4_xs VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb4sp2 b4_ys prst b4_ps VDD sg13_lv_pmos w=1u l=0.13u
xmb4sn1 b4_ys b4_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb4sn2 b4_ys prst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb4skn1 b4sk_n b4_ys VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb4skn2 b4_xs p0b b4sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb4skp1 b4sk_p b4_ys VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb4skp2 b4_xs p0 b4sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
* stage 5
xmb5mn b4_ys p0b b5_xm VSS sg13_lv_nmos w=0.5u l=0.13u
xmb5mp b4_ys p0 b5_xm VDD sg13_lv_pmos w=0.5u l=0.13u
xmb5mn1 b5_ym b5_xm b5_nm VSS sg13_lv_nmos w=0.6u l=0.13u
xmb5mn2 b5_nm prstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmb5mp1 b5_ym b5_xm VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb5mp2 b5_ym prstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmb5mkn1 b5mk_n b5_ym VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb5mkn2 b5_xm p0 b5mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb5mkp1 b5mk_p b5_ym VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb5mkp2 b5_xm p0b b5mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmb5sn b5_ym p0 b5_xs VSS sg13_lv_nmos w=0.5u l=0.13u
xmb5sp b5_ym p0b b5_xs VDD sg13_lv_pmos w=0.5u l=0.13u
xmb5sp1 b5_ps b5_xs VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb5sp2 b5_ys prst b5_ps VDD sg13_lv_pmos w=1u l=0.13u
xmb5sn1 b5_ys b5_xs VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb5sn2 b5_ys prst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb5skn1 b5sk_n b5_ys VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmb5skn2 b5_xs p0b b5sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmb5skp1 b5sk_p b5_ys VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmb5skp2 b5_xs p0 b5sk_p VDD sg13_lv_pmos w=0.3u l=0.13u

* slots
* Y0 of pair p is written while the master state is p + 1, and Y1 of pair p while the slave state is
* p + 1, half a CK0 cycle after each store, because at slow and -40 C a front flop settles only
* about 70 ps before the store's own state ends.
* The keeper is weak so that the three-high write stack overrides it at every corner.
* With RSTB low no stack conducts, so the last lap of a read survives the gate closing until the
* logic has read it, wherever the pointer rests.
xmw0_0n1 x0_0 b0_xm w0_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw0_0n2 w0_0_n1 b1_ym w0_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw0_0n3 w0_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw0_0p1 x0_0 b0_ym w0_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw0_0p2 w0_0_p1 b1_xm w0_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw0_0p3 w0_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw0_0in x0_0b x0_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw0_0ip x0_0b x0_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw0_0kn x0_0 x0_0b VSS VSS sg13_lv_nmos w=0.15u l=1u  $ keeper
xmw0_0kp x0_0 x0_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw0_1n1 x0_1 b0_ys w0_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw0_1n2 w0_1_n1 b1_xs w0_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw0_1n3 w0_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw0_1p1 x0_1 b0_xs w0_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw0_1p2 w0_1_p1 b1_ys w0_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw0_1p3 w0_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw0_1in x0_1b x0_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw0_1ip x0_1b x0_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw0_1kn x0_1 x0_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw0_1kp x0_1 x0_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw1_0n1 x1_0 b1_xm w1_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw1_0n2 w1_0_n1 b2_ym w1_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw1_0n3 w1_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw1_0p1 x1_0 b1_ym w1_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw1_0p2 w1_0_p1 b2_xm w1_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw1_0p3 w1_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw1_0in x1_0b x1_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw1_0ip x1_0b x1_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw1_0kn x1_0 x1_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw1_0kp x1_0 x1_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw1_1n1 x1_1 b1_ys w1_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw1_1n2 w1_1_n1 b2_xs w1_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw1_1n3 w1_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw1_1p1 x1_1 b1_xs w1_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw1_1p2 w1_1_p1 b2_ys w1_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw1_1p3 w1_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw1_1in x1_1b x1_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw1_1ip x1_1b x1_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw1_1kn x1_1 x1_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw1_1kp x1_1 x1_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw2_0n1 x2_0 b2_xm w2_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw2_0n2 w2_0_n1 b3_ym w2_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw2_0n3 w2_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw2_0p1 x2_0 b2_ym w2_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw2_0p2 w2_0_p1 b3_xm w2_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw2_0p3 w2_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw2_0in x2_0b x2_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw2_0ip x2_0b x2_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw2_0kn x2_0 x2_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw2_0kp x2_0 x2_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw2_1n1 x2_1 b2_ys w2_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw2_1n2 w2_1_n1 b3_xs w2_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw2_1n3 w2_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw2_1p1 x2_1 b2_xs w2_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw2_1p2 w2_1_p1 b3_ys w2_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw2_1p3 w2_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw2_1in x2_1b x2_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw2_1ip x2_1b x2_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw2_1kn x2_1 x2_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw2_1kp x2_1 x2_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw3_0n1 x3_0 b3_xm w3_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw3_0n2 w3_0_n1 b4_ym w3_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw3_0n3 w3_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw3_0p1 x3_0 b3_ym w3_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw3_0p2 w3_0_p1 b4_xm w3_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw3_0p3 w3_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw3_0in x3_0b x3_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw3_0ip x3_0b x3_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw3_0kn x3_0 x3_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw3_0kp x3_0 x3_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw3_1n1 x3_1 b3_ys w3_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw3_1n2 w3_1_n1 b4_xs w3_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw3_1n3 w3_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw3_1p1 x3_1 b3_xs w3_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw3_1p2 w3_1_p1 b4_ys w3_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw3_1p3 w3_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw3_1in x3_1b x3_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw3_1ip x3_1b x3_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw3_1kn x3_1 x3_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw3_1kp x3_1 x3_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw4_0n1 x4_0 b4_xm w4_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw4_0n2 w4_0_n1 b5_ym w4_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw4_0n3 w4_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw4_0p1 x4_0 b4_ym w4_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw4_0p2 w4_0_p1 b5_xm w4_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw4_0p3 w4_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw4_0in x4_0b x4_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw4_0ip x4_0b x4_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw4_0kn x4_0 x4_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw4_0kp x4_0 x4_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw4_1n1 x4_1 b4_ys w4_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw4_1n2 w4_1_n1 b5_xs w4_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw4_1n3 w4_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw4_1p1 x4_1 b4_xs w4_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw4_1p2 w4_1_p1 b5_ys w4_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw4_1p3 w4_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw4_1in x4_1b x4_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw4_1ip x4_1b x4_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw4_1kn x4_1 x4_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw4_1kp x4_1 x4_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw5_0n1 x5_0 b5_xm w5_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw5_0n2 w5_0_n1 b0_xm w5_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw5_0n3 w5_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw5_0p1 x5_0 b5_ym w5_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw5_0p2 w5_0_p1 b0_ym w5_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw5_0p3 w5_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw5_0in x5_0b x5_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw5_0ip x5_0b x5_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw5_0kn x5_0 x5_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw5_0kp x5_0 x5_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw5_1n1 x5_1 b5_ys w5_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw5_1n2 w5_1_n1 b0_ys w5_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw5_1n3 w5_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw5_1p1 x5_1 b5_xs w5_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw5_1p2 w5_1_p1 b0_xs w5_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw5_1p3 w5_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw5_1in x5_1b x5_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw5_1ip x5_1b x5_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw5_1kn x5_1 x5_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw5_1kp x5_1 x5_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw6_0n1 x6_0 b0_ym w6_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw6_0n2 w6_0_n1 b1_xm w6_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw6_0n3 w6_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw6_0p1 x6_0 b0_xm w6_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw6_0p2 w6_0_p1 b1_ym w6_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw6_0p3 w6_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw6_0in x6_0b x6_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw6_0ip x6_0b x6_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw6_0kn x6_0 x6_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw6_0kp x6_0 x6_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw6_1n1 x6_1 b0_xs w6_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw6_1n2 w6_1_n1 b1_ys w6_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw6_1n3 w6_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw6_1p1 x6_1 b0_ys w6_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw6_1p2 w6_1_p1 b1_xs w6_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw6_1p3 w6_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw6_1in x6_1b x6_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw6_1ip x6_1b x6_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw6_1kn x6_1 x6_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw6_1kp x6_1 x6_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw7_0n1 x7_0 b1_ym w7_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw7_0n2 w7_0_n1 b2_xm w7_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw7_0n3 w7_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw7_0p1 x7_0 b1_xm w7_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw7_0p2 w7_0_p1 b2_ym w7_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw7_0p3 w7_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw7_0in x7_0b x7_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw7_0ip x7_0b x7_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw7_0kn x7_0 x7_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw7_0kp x7_0 x7_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw7_1n1 x7_1 b1_xs w7_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw7_1n2 w7_1_n1 b2_ys w7_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw7_1n3 w7_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw7_1p1 x7_1 b1_ys w7_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw7_1p2 w7_1_p1 b2_xs w7_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw7_1p3 w7_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw7_1in x7_1b x7_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw7_1ip x7_1b x7_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw7_1kn x7_1 x7_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw7_1kp x7_1 x7_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw8_0n1 x8_0 b2_ym w8_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw8_0n2 w8_0_n1 b3_xm w8_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw8_0n3 w8_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw8_0p1 x8_0 b2_xm w8_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw8_0p2 w8_0_p1 b3_ym w8_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw8_0p3 w8_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw8_0in x8_0b x8_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw8_0ip x8_0b x8_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw8_0kn x8_0 x8_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw8_0kp x8_0 x8_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw8_1n1 x8_1 b2_xs w8_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw8_1n2 w8_1_n1 b3_ys w8_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw8_1n3 w8_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw8_1p1 x8_1 b2_ys w8_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw8_1p2 w8_1_p1 b3_xs w8_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw8_1p3 w8_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw8_1in x8_1b x8_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw8_1ip x8_1b x8_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw8_1kn x8_1 x8_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw8_1kp x8_1 x8_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw9_0n1 x9_0 b3_ym w9_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw9_0n2 w9_0_n1 b4_xm w9_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw9_0n3 w9_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw9_0p1 x9_0 b3_xm w9_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw9_0p2 w9_0_p1 b4_ym w9_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw9_0p3 w9_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw9_0in x9_0b x9_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw9_0ip x9_0b x9_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw9_0kn x9_0 x9_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw9_0kp x9_0 x9_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw9_1n1 x9_1 b3_xs w9_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw9_1n2 w9_1_n1 b4_ys w9_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw9_1n3 w9_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw9_1p1 x9_1 b3_ys w9_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw9_1p2 w9_1_p1 b4_xs w9_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw9_1p3 w9_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw9_1in x9_1b x9_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw9_1ip x9_1b x9_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw9_1kn x9_1 x9_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw9_1kp x9_1 x9_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw10_0n1 x10_0 b4_ym w10_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw10_0n2 w10_0_n1 b5_xm w10_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw10_0n3 w10_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw10_0p1 x10_0 b4_xm w10_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw10_0p2 w10_0_p1 b5_ym w10_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw10_0p3 w10_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw10_0in x10_0b x10_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw10_0ip x10_0b x10_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw10_0kn x10_0 x10_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw10_0kp x10_0 x10_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw10_1n1 x10_1 b4_xs w10_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw10_1n2 w10_1_n1 b5_ys w10_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw10_1n3 w10_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw10_1p1 x10_1 b4_ys w10_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw10_1p2 w10_1_p1 b5_xs w10_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw10_1p3 w10_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw10_1in x10_1b x10_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw10_1ip x10_1b x10_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw10_1kn x10_1 x10_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw10_1kp x10_1 x10_1b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw11_0n1 x11_0 b0_ym w11_0_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw11_0n2 w11_0_n1 b5_ym w11_0_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw11_0n3 w11_0_n2 d0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw11_0p1 x11_0 b0_xm w11_0_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw11_0p2 w11_0_p1 b5_xm w11_0_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw11_0p3 w11_0_p2 d0p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw11_0in x11_0b x11_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw11_0ip x11_0b x11_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw11_0kn x11_0 x11_0b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw11_0kp x11_0 x11_0b VDD VDD sg13_lv_pmos w=0.15u l=1u
xmw11_1n1 x11_1 b0_xs w11_1_n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw11_1n2 w11_1_n1 b5_xs w11_1_n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xmw11_1n3 w11_1_n2 d1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmw11_1p1 x11_1 b0_ys w11_1_p1 VDD sg13_lv_pmos w=1u l=0.13u
xmw11_1p2 w11_1_p1 b5_ys w11_1_p2 VDD sg13_lv_pmos w=1u l=0.13u
xmw11_1p3 w11_1_p2 d1p VDD VDD sg13_lv_pmos w=1u l=0.13u
xmw11_1in x11_1b x11_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmw11_1ip x11_1b x11_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmw11_1kn x11_1 x11_1b VSS VSS sg13_lv_nmos w=0.15u l=1u
xmw11_1kp x11_1 x11_1b VDD VDD sg13_lv_pmos w=0.15u l=1u

* group select, HSEL 3 reads group 2
xmhs0n hsel0b HSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmhs0p hsel0b HSEL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmhs1n grp2b HSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmhs1p grp2b HSEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmhs2n grp2 grp2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmhs2p grp2 grp2b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmg0p1 g0_p HSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmg0p2 grp0 HSEL0 g0_p VDD sg13_lv_pmos w=1u l=0.13u
xmg0n1 grp0 HSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg0n2 grp0 HSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg0in grp0b grp0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg0ip grp0b grp0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmg1p1 g1_p HSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmg1p2 grp1 hsel0b g1_p VDD sg13_lv_pmos w=1u l=0.13u
xmg1n1 grp1 HSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg1n2 grp1 hsel0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg1in grp1b grp1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg1ip grp1b grp1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* read mux, position 8*HSEL + b onto u<b>
xmr0_0n x0_0b grp0 u0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr0_0p x0_0b grp0b u0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr0_1n x4_0b grp1 u0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr0_1p x4_0b grp1b u0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr0_2n x8_0b grp2 u0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr0_2p x8_0b grp2b u0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr1_0n x0_1b grp0 u1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr1_0p x0_1b grp0b u1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr1_1n x4_1b grp1 u1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr1_1p x4_1b grp1b u1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr1_2n x8_1b grp2 u1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr1_2p x8_1b grp2b u1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr2_0n x1_0b grp0 u2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2_0p x1_0b grp0b u2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr2_1n x5_0b grp1 u2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2_1p x5_0b grp1b u2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr2_2n x9_0b grp2 u2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2_2p x9_0b grp2b u2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr3_0n x1_1b grp0 u3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr3_0p x1_1b grp0b u3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr3_1n x5_1b grp1 u3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr3_1p x5_1b grp1b u3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr3_2n x9_1b grp2 u3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr3_2p x9_1b grp2b u3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr4_0n x2_0b grp0 u4 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr4_0p x2_0b grp0b u4 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr4_1n x6_0b grp1 u4 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr4_1p x6_0b grp1b u4 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr4_2n x10_0b grp2 u4 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr4_2p x10_0b grp2b u4 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr5_0n x2_1b grp0 u5 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr5_0p x2_1b grp0b u5 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr5_1n x6_1b grp1 u5 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr5_1p x6_1b grp1b u5 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr5_2n x10_1b grp2 u5 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr5_2p x10_1b grp2b u5 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr6_0n x3_0b grp0 u6 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr6_0p x3_0b grp0b u6 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr6_1n x7_0b grp1 u6 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr6_1p x7_0b grp1b u6 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr6_2n x11_0b grp2 u6 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr6_2p x11_0b grp2b u6 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr7_0n x3_1b grp0 u7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr7_0p x3_1b grp0b u7 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr7_1n x7_1b grp1 u7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr7_1p x7_1b grp1b u7 VDD sg13_lv_pmos w=0.5u l=0.13u
xmr7_2n x11_1b grp2 u7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmr7_2p x11_1b grp2b u7 VDD sg13_lv_pmos w=0.5u l=0.13u

* output flops on RCLK rising
xmrc1n rb RCLK VSS VSS sg13_lv_nmos w=1u l=0.13u
xmrc1p rb RCLK VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrc2n rt rb VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ eight flops
xmrc2p rt rb VDD VDD sg13_lv_pmos w=3u l=0.13u
xmq0mn u0 rb q0_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq0mp u0 rt q0_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq0min q0_mb q0_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq0mip q0_mb q0_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq0mkn1 q0mk_n q0_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq0mkn2 q0_m rt q0mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq0mkp1 q0mk_p q0_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq0mkp2 q0_m rb q0mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq0sn q0_mb rt q0_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq0sp q0_mb rb q0_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq0on Q0 q0_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq0op Q0 q0_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq0skn1 q0sk_n Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq0skn2 q0_s rb q0sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq0skp1 q0sk_p Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq0skp2 q0_s rt q0sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq1mn u1 rb q1_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq1mp u1 rt q1_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq1min q1_mb q1_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq1mip q1_mb q1_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq1mkn1 q1mk_n q1_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq1mkn2 q1_m rt q1mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq1mkp1 q1mk_p q1_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq1mkp2 q1_m rb q1mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq1sn q1_mb rt q1_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq1sp q1_mb rb q1_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq1on Q1 q1_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq1op Q1 q1_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq1skn1 q1sk_n Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq1skn2 q1_s rb q1sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq1skp1 q1sk_p Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq1skp2 q1_s rt q1sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq2mn u2 rb q2_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq2mp u2 rt q2_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq2min q2_mb q2_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq2mip q2_mb q2_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq2mkn1 q2mk_n q2_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq2mkn2 q2_m rt q2mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq2mkp1 q2mk_p q2_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq2mkp2 q2_m rb q2mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq2sn q2_mb rt q2_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq2sp q2_mb rb q2_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq2on Q2 q2_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq2op Q2 q2_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq2skn1 q2sk_n Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq2skn2 q2_s rb q2sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq2skp1 q2sk_p Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq2skp2 q2_s rt q2sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq3mn u3 rb q3_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq3mp u3 rt q3_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq3min q3_mb q3_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq3mip q3_mb q3_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq3mkn1 q3mk_n q3_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq3mkn2 q3_m rt q3mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq3mkp1 q3mk_p q3_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq3mkp2 q3_m rb q3mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq3sn q3_mb rt q3_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq3sp q3_mb rb q3_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq3on Q3 q3_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq3op Q3 q3_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq3skn1 q3sk_n Q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq3skn2 q3_s rb q3sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq3skp1 q3sk_p Q3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq3skp2 q3_s rt q3sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq4mn u4 rb q4_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq4mp u4 rt q4_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq4min q4_mb q4_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq4mip q4_mb q4_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq4mkn1 q4mk_n q4_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq4mkn2 q4_m rt q4mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq4mkp1 q4mk_p q4_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq4mkp2 q4_m rb q4mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq4sn q4_mb rt q4_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq4sp q4_mb rb q4_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq4on Q4 q4_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq4op Q4 q4_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq4skn1 q4sk_n Q4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq4skn2 q4_s rb q4sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq4skp1 q4sk_p Q4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq4skp2 q4_s rt q4sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq5mn u5 rb q5_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq5mp u5 rt q5_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq5min q5_mb q5_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq5mip q5_mb q5_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq5mkn1 q5mk_n q5_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq5mkn2 q5_m rt q5mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq5mkp1 q5mk_p q5_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq5mkp2 q5_m rb q5mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq5sn q5_mb rt q5_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq5sp q5_mb rb q5_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq5on Q5 q5_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq5op Q5 q5_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq5skn1 q5sk_n Q5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq5skn2 q5_s rb q5sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq5skp1 q5sk_p Q5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq5skp2 q5_s rt q5sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq6mn u6 rb q6_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq6mp u6 rt q6_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq6min q6_mb q6_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq6mip q6_mb q6_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq6mkn1 q6mk_n q6_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq6mkn2 q6_m rt q6mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq6mkp1 q6mk_p q6_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq6mkp2 q6_m rb q6mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq6sn q6_mb rt q6_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq6sp q6_mb rb q6_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq6on Q6 q6_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq6op Q6 q6_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq6skn1 q6sk_n Q6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq6skn2 q6_s rb q6sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq6skp1 q6sk_p Q6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq6skp2 q6_s rt q6sk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq7mn u7 rb q7_m VSS sg13_lv_nmos w=0.5u l=0.13u
xmq7mp u7 rt q7_m VDD sg13_lv_pmos w=0.5u l=0.13u
xmq7min q7_mb q7_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq7mip q7_mb q7_m VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq7mkn1 q7mk_n q7_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq7mkn2 q7_m rt q7mk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq7mkp1 q7mk_p q7_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq7mkp2 q7_m rb q7mk_p VDD sg13_lv_pmos w=0.3u l=0.13u
xmq7sn q7_mb rt q7_s VSS sg13_lv_nmos w=0.5u l=0.13u
xmq7sp q7_mb rb q7_s VDD sg13_lv_pmos w=0.5u l=0.13u
xmq7on Q7 q7_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq7op Q7 q7_s VDD VDD sg13_lv_pmos w=1u l=0.13u
xmq7skn1 q7sk_n Q7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmq7skn2 q7_s rb q7sk_n VSS sg13_lv_nmos w=0.3u l=0.13u
xmq7skp1 q7sk_p Q7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmq7skp2 q7_s rt q7sk_p VDD sg13_lv_pmos w=0.3u l=0.13u

cwire_p0 p0 VSS 8f
cwire_p0b p0b VSS 8f
cwire_d0n d0n VSS 12f
cwire_d0p d0p VSS 12f
cwire_d1n d1n VSS 12f
cwire_d1p d1p VSS 12f
cwire_rt rt VSS 6f
cwire_rb rb VSS 6f
cwire_u0 u0 VSS 3f
cwire_u1 u1 VSS 3f
cwire_u2 u2 VSS 3f
cwire_u3 u3 VSS 3f
cwire_u4 u4 VSS 3f
cwire_u5 u5 VSS 3f
cwire_u6 u6 VSS 3f
cwire_u7 u7 VSS 3f
cwire_q0 Q0 VSS 5f
cwire_q1 Q1 VSS 5f
cwire_q2 Q2 VSS 5f
cwire_q3 Q3 VSS 5f
cwire_q4 Q4 VSS 5f
cwire_q5 Q5 VSS 5f
cwire_q6 Q6 VSS 5f
cwire_q7 Q7 VSS 5f
.ends rx_deser
