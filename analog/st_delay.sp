* st_delay: strobe delay line, entry-point coarse chains and fine switched loads

* bleeder leg
* An rppd and an NMOS switch, whose gate is a dynamic node that GATE low precharges and the first
* edge at TRIG discharges. The leg's select switches go between TAIL and VSS.
.subckt st_delay_leg VL TAIL GATE TRIG VSS resistor_length=12u switch_width=2u
xrl VL l VSS rppd w=0.5u l={resistor_length} b=0
xml l b TAIL VSS sg13_lv_nmos w={switch_width} l=0.13u
xmp b GATE VL VL sg13_lv_pmos w=0.3u l=0.13u
xmt b TRIG VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends st_delay_leg

* select complement
.subckt st_delay_complement A Y VL VSS
xmp Y A VL VL sg13_lv_pmos w=0.6u l=0.13u
xmn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends st_delay_complement

* one-hot select, NOR2
.subckt st_delay_select A B Y VL VSS
xmpa mid A VL VL sg13_lv_pmos w=0.6u l=0.13u
xmpb Y B mid VL sg13_lv_pmos w=0.6u l=0.13u
xmna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends st_delay_select

* entry gate, NAND2 of the chain input and its select
.subckt st_delay_entry IN SEL Y VL VSS
xmpa Y IN VL VL sg13_lv_pmos w=2.25u l=0.13u  $ sets the rise-fall balance of the whole strobe path
xmpb Y SEL VL VL sg13_lv_pmos w=2.4u l=0.13u
xmna Y IN mid VSS sg13_lv_nmos w=2u l=0.13u
xmnb mid SEL VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends st_delay_entry

* delay cell
* Two equal NAND2 gates with equal cap_cmim loads, the second with one input tied high. Each edge
* passes one pull-up and one pull-down of the same size in every cell, so the rise-fall difference
* does not grow with code.
.subckt st_delay_cell IN EN MID OUT VL VSS
xmnpa MID IN VL VL sg13_lv_pmos w=3u l=0.13u
xmnpb MID EN VL VL sg13_lv_pmos w=3u l=0.13u
xmnna MID IN ns VSS sg13_lv_nmos w=2u l=0.13u
xmnnb ns EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xcm MID VSS cap_cmim w=1.75u l=1.75u  $ sets the coarse step
xmupa OUT MID VL VL sg13_lv_pmos w=3u l=0.13u
xmupb OUT VL VL VL sg13_lv_pmos w=3u l=0.13u
xmuna OUT MID us VSS sg13_lv_nmos w=2u l=0.13u
xmunb us VL VSS VSS sg13_lv_nmos w=2u l=0.13u
xcd OUT VSS cap_cmim w=1.75u l=1.75u
.ends st_delay_cell

* chain output merge, NAND2
.subckt st_delay_merge A B Y VL VSS
xmpa Y A VL VL sg13_lv_pmos w=4.4u l=0.13u  $ drives the next chain or the fine stage
xmpb Y B VL VL sg13_lv_pmos w=4.4u l=0.13u
xmna Y A mid VSS sg13_lv_nmos w=3.5u l=0.13u
xmnb mid B VSS VSS sg13_lv_nmos w=3.5u l=0.13u
.ends st_delay_merge

* fine node: an rppd into the switched loads, and its receiver
.subckt st_delay_fine_node IN NODE OUT VL VSS
xr IN NODE VSS rppd w=0.5u l=0.6u b=0
xmp OUT NODE VL VL sg13_lv_pmos w=4u l=0.13u
xmn OUT NODE VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends st_delay_fine_node

* fine bit: equal switched cap_cmim on fx and fy, the fy plate kept at vl while the bit is off
.subckt st_delay_fine_bit FX FY F VL VSS switch_width=0.5u side=1.19u
xmfx px F VSS VSS sg13_lv_nmos w={switch_width} l=0.13u
xcfx FX px cap_cmim w={side} l={side}
xmfy py F VSS VSS sg13_lv_nmos w={switch_width} l=0.13u
xcfy FY py cap_cmim w={side} l={side}
xmky py F VL VL sg13_lv_pmos w=0.15u l=4u  $ weak keeper
.ends st_delay_fine_bit

.subckt st_delay IN C0 C1 C2 C3 F0 F1 F2 F3 GATE OUT VDD VSS

* local supply
* The supply is stiff because at code 255 the line moves by about 3 ps/mV at slow, and the
* bleeder's error over corners must not show in the first edges of a read.
xrsup VDD vl VSS rppd w=53u l=1.8u b=0  $ 10 ohm, about 9 mV drop at code 255
xcsup vl VSS cap_cmim w=234u l=234u  $ 82 pF, 0.8 ns with the rppd

* bleeder while the gate is closed
* One leg stands for each part of the line (entries and merges, each chain a segment of four
* cells, each chain b cell) and draws only while its part is in the path. A leg stays on after
* GATE rises until the first edge reaches its part, since the part draws nothing before, so vl
* does not rise while the first edge of a read is still in the line.
xlbase vl VSS GATE oa VSS st_delay_leg  $ entries, merges and fine stage
xla3 vl la3s GATE ma3_0 VSS st_delay_leg  $ four cells, about 135 uA at tt
xmsa3 la3s sa3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xla2 vl la2s GATE ma2_0 VSS st_delay_leg
xmsa2 la2s C3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xla1 vl la1s GATE ma1_0 VSS st_delay_leg
xmsa1a la1s C2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmsa1b la1s C3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xlb3 vl lb3s GATE mb3_0 VSS st_delay_leg resistor_length=49.7u switch_width=0.5u  $ one cell, about 34 uA at tt
xmsb3 lb3s sb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xlb2 vl lb2s GATE mb2_0 VSS st_delay_leg resistor_length=49.7u switch_width=0.5u
xmsb2 lb2s C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xlb1 vl lb1s GATE mb1_0 VSS st_delay_leg resistor_length=49.7u switch_width=0.5u
xmsb1a lb1s C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsb1b lb1s C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* select complements
xsc0 C0 cb0 vl VSS st_delay_complement
xsc1 C1 cb1 vl VSS st_delay_complement
xsc2 C2 cb2 vl VSS st_delay_complement
xsc3 C3 cb3 vl VSS st_delay_complement

* chain a, selects and entry gates
* The edge enters at the selected entry and passes every cell after it, so code 0
* passes no cell. An unselected entry gate holds its output high, so an idle tap
* cannot couple into the path. Chain a steps four cells at a time (C2, C3), chain b
* one cell (C0, C1).
xsa0 C2 C3 sa0 vl VSS st_delay_select
xsa1 cb2 C3 sa1 vl VSS st_delay_select
xsa2 C2 cb3 sa2 vl VSS st_delay_select
xsa3 cb2 cb3 sa3 vl VSS st_delay_select
xea0 IN sa0 ea0 vl VSS st_delay_entry
xea1 IN sa1 ea1 vl VSS st_delay_entry
xea2 IN sa2 ea2 vl VSS st_delay_entry
xea3 IN sa3 ea3 vl VSS st_delay_entry

* chain a, delay cells from the far end
xa30 vl ea3 ma3_0 da3_0 vl VSS st_delay_cell
xa31 da3_0 vl ma3_1 da3_1 vl VSS st_delay_cell
xa32 da3_1 vl ma3_2 da3_2 vl VSS st_delay_cell
xa33 da3_2 vl ma3_3 da3_3 vl VSS st_delay_cell
xa20 da3_3 ea2 ma2_0 da2_0 vl VSS st_delay_cell
xa21 da2_0 vl ma2_1 da2_1 vl VSS st_delay_cell
xa22 da2_1 vl ma2_2 da2_2 vl VSS st_delay_cell
xa23 da2_2 vl ma2_3 da2_3 vl VSS st_delay_cell
xa10 da2_3 ea1 ma1_0 da1_0 vl VSS st_delay_cell
xa11 da1_0 vl ma1_1 da1_1 vl VSS st_delay_cell
xa12 da1_1 vl ma1_2 da1_2 vl VSS st_delay_cell
xa13 da1_2 vl ma1_3 da1_3 vl VSS st_delay_cell

* chain a, output merge
xoa da1_3 ea0 oa vl VSS st_delay_merge

* chain b, selects and entry gates
xsb0 C0 C1 sb0 vl VSS st_delay_select
xsb1 cb0 C1 sb1 vl VSS st_delay_select
xsb2 C0 cb1 sb2 vl VSS st_delay_select
xsb3 cb0 cb1 sb3 vl VSS st_delay_select
xeb0 oa sb0 eb0 vl VSS st_delay_entry
xeb1 oa sb1 eb1 vl VSS st_delay_entry
xeb2 oa sb2 eb2 vl VSS st_delay_entry
xeb3 oa sb3 eb3 vl VSS st_delay_entry

* chain b, delay cells from the far end
xb30 vl eb3 mb3_0 db3_0 vl VSS st_delay_cell
xb20 db3_0 eb2 mb2_0 db2_0 vl VSS st_delay_cell
xb10 db2_0 eb1 mb1_0 db1_0 vl VSS st_delay_cell

* chain b, output merge
xob db1_0 eb0 ob vl VSS st_delay_merge

* fine loads, binary in F
* Each bit has equal cap_cmim on fx and fy, which carry opposite edges through equal rppd and
* equal receivers, so a fine step delays both edges alike. The rppd keeps the fine step
* tracking the coarse step over corners. fy rests high, so the plates of its idle bits are
* held at vl. They would otherwise rest near VSS and be clamped by the switch junction on
* the first falling edge after idle, which slows that edge alone.
xfx ob fx gy vl VSS st_delay_fine_node
xfy gy fy OUT vl VSS st_delay_fine_node  $ OUT also drives st_clkbuf
xf0 fx fy F0 vl VSS st_delay_fine_bit switch_width=0.5u side=1.19u  $ switch width follows the weight
xf1 fx fy F1 vl VSS st_delay_fine_bit switch_width=1u side=1.67u
xf2 fx fy F2 vl VSS st_delay_fine_bit switch_width=2u side=2.38u
xf3 fx fy F3 vl VSS st_delay_fine_bit switch_width=4u side=3.37u

cwire_out OUT VSS 5f
.ends st_delay
