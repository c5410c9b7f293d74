* receiver reference, VDD/8
.subckt vref_gen VREF VDD VSS
* divider, 7 units over 1, unit 15k (w=1u l=57u)
xrtop1 VDD n1 VSS rppd w=1u l=57u b=0
xrtop2 n1 n2 VSS rppd w=1u l=57u b=0
xrtop3 n2 n3 VSS rppd w=1u l=57u b=0
xrtop4 n3 n4 VSS rppd w=1u l=57u b=0
xrtop5 n4 n5 VSS rppd w=1u l=57u b=0
xrtop6 n5 n6 VSS rppd w=1u l=57u b=0
xrtop7 n6 VREF VSS rppd w=1u l=57u b=0
xrbot VREF VSS VSS rppd w=1u l=57u b=0

* Equal decoupling to both rails, so a VSS step faster than the divider
* time constant (about 400 ns) moves VREF by half of it, as it moves PAD.
* 15 pF a side also holds the charge that the 16 amplifiers leave on VREF
* while their outputs settle, about 8 fC a pin for 300 ps after each edge.
xctop VREF VDD cap_cmim w=100u l=100u
xcbot VREF VSS cap_cmim w=100u l=100u
.ends vref_gen
