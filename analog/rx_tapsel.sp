* rx_tapsel: one-of-64 threshold selector, two levels of one-hot NMOS pass gates
.subckt rx_tapsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47
+ TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63
+ L0 L1 L2 L3 L4 L5 L6 L7 H0 H1 H2 H3 H4 H5 H6 H7
+ TH VDD VSS

* taps onto the group nodes, switch k of every group on Lk
xl0_0 g0 L0 TAP0 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ NMOS alone: a PMOS would barely turn on at 0.15 to 0.48 V
xl0_1 g0 L1 TAP1 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ 2 um as in the binary tree, so each tap keeps its load
xl0_2 g0 L2 TAP2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl0_3 g0 L3 TAP3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl0_4 g0 L4 TAP4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl0_5 g0 L5 TAP5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl0_6 g0 L6 TAP6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl0_7 g0 L7 TAP7 VSS sg13_lv_nmos w=2u l=0.13u ng=1

xl1_0 g1 L0 TAP8 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl1_1 g1 L1 TAP9 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl1_2 g1 L2 TAP10 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl1_3 g1 L3 TAP11 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl1_4 g1 L4 TAP12 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl1_5 g1 L5 TAP13 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl1_6 g1 L6 TAP14 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl1_7 g1 L7 TAP15 VSS sg13_lv_nmos w=2u l=0.13u ng=1

xl2_0 g2 L0 TAP16 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl2_1 g2 L1 TAP17 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl2_2 g2 L2 TAP18 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl2_3 g2 L3 TAP19 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl2_4 g2 L4 TAP20 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl2_5 g2 L5 TAP21 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl2_6 g2 L6 TAP22 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl2_7 g2 L7 TAP23 VSS sg13_lv_nmos w=2u l=0.13u ng=1

xl3_0 g3 L0 TAP24 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl3_1 g3 L1 TAP25 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl3_2 g3 L2 TAP26 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl3_3 g3 L3 TAP27 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl3_4 g3 L4 TAP28 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl3_5 g3 L5 TAP29 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl3_6 g3 L6 TAP30 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl3_7 g3 L7 TAP31 VSS sg13_lv_nmos w=2u l=0.13u ng=1

xl4_0 g4 L0 TAP32 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl4_1 g4 L1 TAP33 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl4_2 g4 L2 TAP34 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl4_3 g4 L3 TAP35 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl4_4 g4 L4 TAP36 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl4_5 g4 L5 TAP37 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl4_6 g4 L6 TAP38 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl4_7 g4 L7 TAP39 VSS sg13_lv_nmos w=2u l=0.13u ng=1

xl5_0 g5 L0 TAP40 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl5_1 g5 L1 TAP41 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl5_2 g5 L2 TAP42 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl5_3 g5 L3 TAP43 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl5_4 g5 L4 TAP44 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl5_5 g5 L5 TAP45 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl5_6 g5 L6 TAP46 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl5_7 g5 L7 TAP47 VSS sg13_lv_nmos w=2u l=0.13u ng=1

xl6_0 g6 L0 TAP48 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl6_1 g6 L1 TAP49 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl6_2 g6 L2 TAP50 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl6_3 g6 L3 TAP51 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl6_4 g6 L4 TAP52 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl6_5 g6 L5 TAP53 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl6_6 g6 L6 TAP54 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl6_7 g6 L7 TAP55 VSS sg13_lv_nmos w=2u l=0.13u ng=1

xl7_0 g7 L0 TAP56 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl7_1 g7 L1 TAP57 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl7_2 g7 L2 TAP58 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl7_3 g7 L3 TAP59 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl7_4 g7 L4 TAP60 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl7_5 g7 L5 TAP61 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl7_6 g7 L6 TAP62 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xl7_7 g7 L7 TAP63 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* group nodes onto TH
xh0 TH H0 g0 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ 2 um: with two switches in series TH settles in 100 ns at slow
xh1 TH H1 g1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh2 TH H2 g2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh3 TH H3 g3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh4 TH H4 g4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh5 TH H5 g5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh6 TH H6 g6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh7 TH H7 g7 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* hold
xchold TH VSS cap_cmim w=32u l=32u  $ 1.5 pF, slicer kickback under 2 mV a decision

cwire_th TH VSS 10f
.ends rx_tapsel
