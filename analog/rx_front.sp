* rx_front: one DQ receiver, termination to the slice outputs and pin clocks
.subckt rx_front PAD VREF IBA IBL CKIN CODE0 CODE1 CODE2 CODE3 CODE4
+ S0L0 S0L1 S0L2 S0L3 S0L4 S0L5 S0L6 S0L7 S0H0 S0H1 S0H2 S0H3 S0H4 S0H5 S0H6 S0H7
+ S1L0 S1L1 S1L2 S1L3 S1L4 S1L5 S1L6 S1L7 S1H0 S1H1 S1H2 S1H3 S1H4 S1H5 S1H6 S1H7
+ S2L0 S2L1 S2L2 S2L3 S2L4 S2L5 S2L6 S2L7 S2H0 S2H1 S2H2 S2H3 S2H4 S2H5 S2H6 S2H7
+ S3L0 S3L1 S3L2 S3L3 S3L4 S3L5 S3L6 S3L7 S3H0 S3H1 S3H2 S3H3 S3H4 S3H5 S3H6 S3H7
+ RSTB FORCE FVAL Y0 Y1 CK0 CK1 VDD VSS

* front end
xterm PAD VDD VSS rx_term
xamp PAD VREF outp outn IBA VDD VSS rx_amp

* INN neutralisation
* OUTN returns the charge that a PAD step pushes through the INN device onto VREF
* (about 32 fC a pin, with 16 pins on VREF). The cap sits here, not in rx_amp,
* because the strobe's amplifier has PADC on INN, where it adds about 5 ps of duty error.
xcneut outn VREF cap_cmim w=6.8u l=6.8u  $ 69 fF

* OUTN sees the four slicer inputs that OUTP drives, so both outputs settle alike
xdummy0 VDD outn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3  $ input device of a slicer
xdummy1 VDD outn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
xdummy2 VDD outn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
xdummy3 VDD outn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
xdummy4 VDD outn VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=8  $ kickback dummies of the four slicers

* thresholds
xladder IBL tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35
+ tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 VDD VSS rx_ladder
xsel0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18
+ tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54
+ tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ S0L0 S0L1 S0L2 S0L3 S0L4 S0L5 S0L6 S0L7 S0H0 S0H1 S0H2 S0H3 S0H4 S0H5 S0H6 S0H7 th0 VDD VSS rx_tapsel
xsel1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18
+ tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54
+ tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ S1L0 S1L1 S1L2 S1L3 S1L4 S1L5 S1L6 S1L7 S1H0 S1H1 S1H2 S1H3 S1H4 S1H5 S1H6 S1H7 th1 VDD VSS rx_tapsel
xsel2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18
+ tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54
+ tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ S2L0 S2L1 S2L2 S2L3 S2L4 S2L5 S2L6 S2L7 S2H0 S2H1 S2H2 S2H3 S2H4 S2H5 S2H6 S2H7 th2 VDD VSS rx_tapsel
xsel3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18
+ tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54
+ tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ S3L0 S3L1 S3L2 S3L3 S3L4 S3L5 S3L6 S3L7 S3H0 S3H1 S3H2 S3H3 S3H4 S3H5 S3H6 S3H7 th3 VDD VSS rx_tapsel
cwire_taps tap32 VSS 20f  $ ladder bus to four selectors
* sampling and DFE
xslice outp th0 th1 th2 th3 CK0 CK1 RSTB FORCE FVAL Y0 Y1 VDD VSS rx_slice
xdeskew CKIN CODE0 CODE1 CODE2 CODE3 CODE4 RSTB CK0 CK1 VDD VSS rx_deskew
.ends rx_front
