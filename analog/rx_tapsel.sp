* rx_tapsel: one-of-64 threshold selector, NMOS pass-gate tree
.subckt rx_tapsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47
+ TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 TH VDD VSS

* select complements
xmsn0 selb0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp0 selb0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsn1 selb1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp1 selb1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsn2 selb2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp2 selb2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsn3 selb3 SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp3 selb3 SEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsn4 selb4 SEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp4 selb4 SEL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsn5 selb5 SEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp5 selb5 SEL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* level 0
xn0_0a n0_0 selb0 TAP0 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ NMOS alone: a PMOS would barely turn on at 0.15 to 0.48 V
xn0_0b n0_0 SEL0 TAP1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_1a n0_1 selb0 TAP2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_1b n0_1 SEL0 TAP3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_2a n0_2 selb0 TAP4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_2b n0_2 SEL0 TAP5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_3a n0_3 selb0 TAP6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_3b n0_3 SEL0 TAP7 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_4a n0_4 selb0 TAP8 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_4b n0_4 SEL0 TAP9 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_5a n0_5 selb0 TAP10 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_5b n0_5 SEL0 TAP11 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_6a n0_6 selb0 TAP12 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_6b n0_6 SEL0 TAP13 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_7a n0_7 selb0 TAP14 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_7b n0_7 SEL0 TAP15 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_8a n0_8 selb0 TAP16 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_8b n0_8 SEL0 TAP17 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_9a n0_9 selb0 TAP18 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_9b n0_9 SEL0 TAP19 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_10a n0_10 selb0 TAP20 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_10b n0_10 SEL0 TAP21 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_11a n0_11 selb0 TAP22 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_11b n0_11 SEL0 TAP23 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_12a n0_12 selb0 TAP24 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_12b n0_12 SEL0 TAP25 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_13a n0_13 selb0 TAP26 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_13b n0_13 SEL0 TAP27 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_14a n0_14 selb0 TAP28 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_14b n0_14 SEL0 TAP29 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_15a n0_15 selb0 TAP30 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_15b n0_15 SEL0 TAP31 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_16a n0_16 selb0 TAP32 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_16b n0_16 SEL0 TAP33 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_17a n0_17 selb0 TAP34 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_17b n0_17 SEL0 TAP35 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_18a n0_18 selb0 TAP36 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_18b n0_18 SEL0 TAP37 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_19a n0_19 selb0 TAP38 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_19b n0_19 SEL0 TAP39 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_20a n0_20 selb0 TAP40 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_20b n0_20 SEL0 TAP41 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_21a n0_21 selb0 TAP42 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_21b n0_21 SEL0 TAP43 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_22a n0_22 selb0 TAP44 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_22b n0_22 SEL0 TAP45 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_23a n0_23 selb0 TAP46 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_23b n0_23 SEL0 TAP47 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_24a n0_24 selb0 TAP48 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_24b n0_24 SEL0 TAP49 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_25a n0_25 selb0 TAP50 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_25b n0_25 SEL0 TAP51 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_26a n0_26 selb0 TAP52 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_26b n0_26 SEL0 TAP53 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_27a n0_27 selb0 TAP54 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_27b n0_27 SEL0 TAP55 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_28a n0_28 selb0 TAP56 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_28b n0_28 SEL0 TAP57 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_29a n0_29 selb0 TAP58 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_29b n0_29 SEL0 TAP59 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_30a n0_30 selb0 TAP60 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_30b n0_30 SEL0 TAP61 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_31a n0_31 selb0 TAP62 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn0_31b n0_31 SEL0 TAP63 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* level 1
xn1_0a n1_0 selb1 n0_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_0b n1_0 SEL1 n0_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_1a n1_1 selb1 n0_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_1b n1_1 SEL1 n0_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_2a n1_2 selb1 n0_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_2b n1_2 SEL1 n0_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_3a n1_3 selb1 n0_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_3b n1_3 SEL1 n0_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_4a n1_4 selb1 n0_8 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_4b n1_4 SEL1 n0_9 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_5a n1_5 selb1 n0_10 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_5b n1_5 SEL1 n0_11 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_6a n1_6 selb1 n0_12 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_6b n1_6 SEL1 n0_13 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_7a n1_7 selb1 n0_14 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_7b n1_7 SEL1 n0_15 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_8a n1_8 selb1 n0_16 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_8b n1_8 SEL1 n0_17 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_9a n1_9 selb1 n0_18 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_9b n1_9 SEL1 n0_19 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_10a n1_10 selb1 n0_20 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_10b n1_10 SEL1 n0_21 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_11a n1_11 selb1 n0_22 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_11b n1_11 SEL1 n0_23 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_12a n1_12 selb1 n0_24 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_12b n1_12 SEL1 n0_25 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_13a n1_13 selb1 n0_26 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_13b n1_13 SEL1 n0_27 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_14a n1_14 selb1 n0_28 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_14b n1_14 SEL1 n0_29 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_15a n1_15 selb1 n0_30 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn1_15b n1_15 SEL1 n0_31 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* level 2
xn2_0a n2_0 selb2 n1_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_0b n2_0 SEL2 n1_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_1a n2_1 selb2 n1_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_1b n2_1 SEL2 n1_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_2a n2_2 selb2 n1_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_2b n2_2 SEL2 n1_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_3a n2_3 selb2 n1_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_3b n2_3 SEL2 n1_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_4a n2_4 selb2 n1_8 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_4b n2_4 SEL2 n1_9 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_5a n2_5 selb2 n1_10 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_5b n2_5 SEL2 n1_11 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_6a n2_6 selb2 n1_12 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_6b n2_6 SEL2 n1_13 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_7a n2_7 selb2 n1_14 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn2_7b n2_7 SEL2 n1_15 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* level 3
xn3_0a n3_0 selb3 n2_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3_0b n3_0 SEL3 n2_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3_1a n3_1 selb3 n2_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3_1b n3_1 SEL3 n2_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3_2a n3_2 selb3 n2_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3_2b n3_2 SEL3 n2_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3_3a n3_3 selb3 n2_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn3_3b n3_3 SEL3 n2_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* level 4
xn4_0a n4_0 selb4 n3_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn4_0b n4_0 SEL4 n3_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn4_1a n4_1 selb4 n3_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn4_1b n4_1 SEL4 n3_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* level 5
xn5_0a TH selb5 n4_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xn5_0b TH SEL5 n4_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* hold
xchold TH VSS cap_cmim w=32u l=32u  $ 1.5 pF, slicer kickback under 2 mV a decision

cwire_th TH VSS 10f
.ends rx_tapsel
