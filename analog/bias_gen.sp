* V/R bias current reference, four 20 uA sinks
.subckt bias_gen IB0 IB1 IB2 IB3 VDD VSS
* reference: ref is tied to VDD, VSS and w = VDD - VSG through 5, 9 and 4 units,
* so the drop across the current-setting resistor is 0.20 VDD + 0.45 VSG
* The VSG share lowers the supply sensitivity of the common mode and the ladder. The
* diode runs on a copy of the reference current, since a resistor would add its own supply term.
xrtop1 VDD top1 VSS rppd w=1u l=40u b=0
xrtop2 top1 top2 VSS rppd w=1u l=40u b=0
xrtop3 top2 top3 VSS rppd w=1u l=40u b=0
xrtop4 top3 top4 VSS rppd w=1u l=40u b=0
xrtop5 top4 ref VSS rppd w=1u l=40u b=0
xrbot1 ref bot1 VSS rppd w=1u l=40u b=0
xrbot2 bot1 bot2 VSS rppd w=1u l=40u b=0
xrbot3 bot2 bot3 VSS rppd w=1u l=40u b=0
xrbot4 bot3 bot4 VSS rppd w=1u l=40u b=0
xrbot5 bot4 bot5 VSS rppd w=1u l=40u b=0
xrbot6 bot5 bot6 VSS rppd w=1u l=40u b=0
xrbot7 bot6 bot7 VSS rppd w=1u l=40u b=0
xrbot8 bot7 bot8 VSS rppd w=1u l=40u b=0
xrbot9 bot8 VSS VSS rppd w=1u l=40u b=0
xrmix1 ref mix1 VSS rppd w=1u l=40u b=0
xrmix2 mix1 mix2 VSS rppd w=1u l=40u b=0
xrmix3 mix2 mix3 VSS rppd w=1u l=40u b=0
xrmix4 mix3 w VSS rppd w=1u l=40u b=0
xmvsg w w VDD VDD sg13_lv_pmos w=6.5u l=2u  $ VSG 0.69 V at 16 uA, flat over temperature
xmwsink w gate VSS VSS sg13_lv_nmos w=2u l=3u  $ copy of the reference device

* ref filter, to VDD so that a supply step reaches the sinks only through the loop
xcref ref VDD cap_cmim w=20u l=20u  $ 0.6 pF

* Current-setting resistor, 20 of the rppd units that rx_amp's loads are
* built from, so 0.545 V across it gives 20 uA at tt and the load drops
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

* error amplifier, NMOS pair at ref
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
