* rx_ladder: 64-tap rppd threshold ladder on a mirrored V/R current
.subckt rx_ladder IB TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47
+ TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63
+ VDD VSS

* mirror 1:3
* The diode is rx_amp's, so the IB sink keeps rx_amp's headroom (about 0.57 V) and
* both sinks give the same current. L = 1u holds the ratio within 2.5 % although the
* output sees about 0.15 V more VSD than the diode.
xmdiode IB IB VDD VDD sg13_lv_pmos w=12u l=1u ng=2  $ 20 uA in
xmout TAP63 IB VDD VDD sg13_lv_pmos w=36u l=1u ng=6  $ 60 uA

* offset
xroff TAP0 VSS VSS rppd w=2u l=19.2u b=0  $ 2.5 kohm, TAP0 at 0.15 V, centres the taps on CM

* string
xr1 TAP1 TAP0 VSS rppd w=20u l=5.65u b=0  $ 77 ohm, 4.5 mV a step. Wide and long so the contact heads, which track the sheet differently, stay under 5 %
xr2 TAP2 TAP1 VSS rppd w=20u l=5.65u b=0
xr3 TAP3 TAP2 VSS rppd w=20u l=5.65u b=0
xr4 TAP4 TAP3 VSS rppd w=20u l=5.65u b=0
xr5 TAP5 TAP4 VSS rppd w=20u l=5.65u b=0
xr6 TAP6 TAP5 VSS rppd w=20u l=5.65u b=0
xr7 TAP7 TAP6 VSS rppd w=20u l=5.65u b=0
xr8 TAP8 TAP7 VSS rppd w=20u l=5.65u b=0
xr9 TAP9 TAP8 VSS rppd w=20u l=5.65u b=0
xr10 TAP10 TAP9 VSS rppd w=20u l=5.65u b=0
xr11 TAP11 TAP10 VSS rppd w=20u l=5.65u b=0
xr12 TAP12 TAP11 VSS rppd w=20u l=5.65u b=0
xr13 TAP13 TAP12 VSS rppd w=20u l=5.65u b=0
xr14 TAP14 TAP13 VSS rppd w=20u l=5.65u b=0
xr15 TAP15 TAP14 VSS rppd w=20u l=5.65u b=0
xr16 TAP16 TAP15 VSS rppd w=20u l=5.65u b=0
xr17 TAP17 TAP16 VSS rppd w=20u l=5.65u b=0
xr18 TAP18 TAP17 VSS rppd w=20u l=5.65u b=0
xr19 TAP19 TAP18 VSS rppd w=20u l=5.65u b=0
xr20 TAP20 TAP19 VSS rppd w=20u l=5.65u b=0
xr21 TAP21 TAP20 VSS rppd w=20u l=5.65u b=0
xr22 TAP22 TAP21 VSS rppd w=20u l=5.65u b=0
xr23 TAP23 TAP22 VSS rppd w=20u l=5.65u b=0
xr24 TAP24 TAP23 VSS rppd w=20u l=5.65u b=0
xr25 TAP25 TAP24 VSS rppd w=20u l=5.65u b=0
xr26 TAP26 TAP25 VSS rppd w=20u l=5.65u b=0
xr27 TAP27 TAP26 VSS rppd w=20u l=5.65u b=0
xr28 TAP28 TAP27 VSS rppd w=20u l=5.65u b=0
xr29 TAP29 TAP28 VSS rppd w=20u l=5.65u b=0
xr30 TAP30 TAP29 VSS rppd w=20u l=5.65u b=0
xr31 TAP31 TAP30 VSS rppd w=20u l=5.65u b=0
xr32 TAP32 TAP31 VSS rppd w=20u l=5.65u b=0
xr33 TAP33 TAP32 VSS rppd w=20u l=5.65u b=0
xr34 TAP34 TAP33 VSS rppd w=20u l=5.65u b=0
xr35 TAP35 TAP34 VSS rppd w=20u l=5.65u b=0
xr36 TAP36 TAP35 VSS rppd w=20u l=5.65u b=0
xr37 TAP37 TAP36 VSS rppd w=20u l=5.65u b=0
xr38 TAP38 TAP37 VSS rppd w=20u l=5.65u b=0
xr39 TAP39 TAP38 VSS rppd w=20u l=5.65u b=0
xr40 TAP40 TAP39 VSS rppd w=20u l=5.65u b=0
xr41 TAP41 TAP40 VSS rppd w=20u l=5.65u b=0
xr42 TAP42 TAP41 VSS rppd w=20u l=5.65u b=0
xr43 TAP43 TAP42 VSS rppd w=20u l=5.65u b=0
xr44 TAP44 TAP43 VSS rppd w=20u l=5.65u b=0
xr45 TAP45 TAP44 VSS rppd w=20u l=5.65u b=0
xr46 TAP46 TAP45 VSS rppd w=20u l=5.65u b=0
xr47 TAP47 TAP46 VSS rppd w=20u l=5.65u b=0
xr48 TAP48 TAP47 VSS rppd w=20u l=5.65u b=0
xr49 TAP49 TAP48 VSS rppd w=20u l=5.65u b=0
xr50 TAP50 TAP49 VSS rppd w=20u l=5.65u b=0
xr51 TAP51 TAP50 VSS rppd w=20u l=5.65u b=0
xr52 TAP52 TAP51 VSS rppd w=20u l=5.65u b=0
xr53 TAP53 TAP52 VSS rppd w=20u l=5.65u b=0
xr54 TAP54 TAP53 VSS rppd w=20u l=5.65u b=0
xr55 TAP55 TAP54 VSS rppd w=20u l=5.65u b=0
xr56 TAP56 TAP55 VSS rppd w=20u l=5.65u b=0
xr57 TAP57 TAP56 VSS rppd w=20u l=5.65u b=0
xr58 TAP58 TAP57 VSS rppd w=20u l=5.65u b=0
xr59 TAP59 TAP58 VSS rppd w=20u l=5.65u b=0
xr60 TAP60 TAP59 VSS rppd w=20u l=5.65u b=0
xr61 TAP61 TAP60 VSS rppd w=20u l=5.65u b=0
xr62 TAP62 TAP61 VSS rppd w=20u l=5.65u b=0
xr63 TAP63 TAP62 VSS rppd w=20u l=5.65u b=0

.ends rx_ladder
