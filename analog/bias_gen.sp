* V/R bias current reference, four 20 uA sinks
.subckt bias_gen IB0 IB1 IB2 IB3 VDD VSS
* divider, 5 units over 6, so ref sits at 6/11 VDD
xrd1 VDD d1 VSS rppd w=1u l=40u b=0
xrd2 d1 d2 VSS rppd w=1u l=40u b=0
xrd3 d2 d3 VSS rppd w=1u l=40u b=0
xrd4 d3 d4 VSS rppd w=1u l=40u b=0
xrd5 d4 ref VSS rppd w=1u l=40u b=0
xrd6 ref d6 VSS rppd w=1u l=40u b=0
xrd7 d6 d7 VSS rppd w=1u l=40u b=0
xrd8 d7 d8 VSS rppd w=1u l=40u b=0
xrd9 d8 d9 VSS rppd w=1u l=40u b=0
xrd10 d9 d10 VSS rppd w=1u l=40u b=0
xrd11 d10 VSS VSS rppd w=1u l=40u b=0

* Current-setting resistor, 20 of the rppd units that rx_amp's loads are
* built from, so 5/11 VDD across it gives 20 uA at tt and the load drops
* are resistor ratios.
xrs1 VDD s1 VSS rppd w=2u l=10.25u b=0
xrs2 s1 s2 VSS rppd w=2u l=10.25u b=0
xrs3 s2 s3 VSS rppd w=2u l=10.25u b=0
xrs4 s3 s4 VSS rppd w=2u l=10.25u b=0
xrs5 s4 s5 VSS rppd w=2u l=10.25u b=0
xrs6 s5 s6 VSS rppd w=2u l=10.25u b=0
xrs7 s6 s7 VSS rppd w=2u l=10.25u b=0
xrs8 s7 s8 VSS rppd w=2u l=10.25u b=0
xrs9 s8 s9 VSS rppd w=2u l=10.25u b=0
xrs10 s9 s10 VSS rppd w=2u l=10.25u b=0
xrs11 s10 s11 VSS rppd w=2u l=10.25u b=0
xrs12 s11 s12 VSS rppd w=2u l=10.25u b=0
xrs13 s12 s13 VSS rppd w=2u l=10.25u b=0
xrs14 s13 s14 VSS rppd w=2u l=10.25u b=0
xrs15 s14 s15 VSS rppd w=2u l=10.25u b=0
xrs16 s15 s16 VSS rppd w=2u l=10.25u b=0
xrs17 s16 s17 VSS rppd w=2u l=10.25u b=0
xrs18 s17 s18 VSS rppd w=2u l=10.25u b=0
xrs19 s18 s19 VSS rppd w=2u l=10.25u b=0
xrs20 s19 sense VSS rppd w=2u l=10.25u b=0

* reference device, mirrored from the diode that the loop feeds
xmref sense gate VSS VSS sg13_lv_nmos w=2u l=3u  $ gm/ID 5 at 20 uA, for matching
xmdiode gate gate VSS VSS sg13_lv_nmos w=2u l=3u
xmpass gate drive VDD VDD sg13_lv_pmos w=20u l=2u  $ gm/ID 9, 2.5x the load at 2.5x its current

* error amplifier, NMOS pair at 6/11 VDD
* The tail is a resistor, so the amplifier is biased before the loop carries
* current. The pass device matches the load's current density, so the
* output rests at the load diode voltage and the systematic offset is small.
xrtail1 tail t1 VSS rppd w=1u l=40u b=0  $ about 16 uA
xrtail2 t1 VSS VSS rppd w=1u l=40u b=0
xmin1 mir ref tail VSS sg13_lv_nmos w=4u l=1u  $ gm/ID 14 at 8 uA
xmin2 drive sense tail VSS sg13_lv_nmos w=4u l=1u
xmld1 mir mir VDD VDD sg13_lv_pmos w=8u l=2u  $ gm/ID 9, low VSG keeps the pair out of triode at slow
xmld2 drive mir VDD VDD sg13_lv_pmos w=8u l=2u
xcdrive drive VDD cap_cmim w=60u l=60u  $ dominant pole, 5.4 pF

* start-up: pushes current into the diode while the gate is low
xmweak kick VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
xmsense kick gate VSS VSS sg13_lv_nmos w=1u l=0.5u
xmkick VDD kick gate VSS sg13_lv_nmos w=0.5u l=0.5u

* sinks, copies of the reference device
xmib0 IB0 gate VSS VSS sg13_lv_nmos w=2u l=3u
xmib1 IB1 gate VSS VSS sg13_lv_nmos w=2u l=3u
xmib2 IB2 gate VSS VSS sg13_lv_nmos w=2u l=3u
xmib3 IB3 gate VSS VSS sg13_lv_nmos w=2u l=3u
.ends bias_gen
