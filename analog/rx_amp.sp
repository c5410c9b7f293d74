* receiver input amplifier, PMOS pair with resistive loads
.subckt rx_amp INP INN OUTP OUTN IB VDD VSS
* bias mirror, 1:33 from the 20 uA sink on IB
* The two load units in the diode drain lower its VSD toward the tail's,
* which holds the mirror ratio within 1 % from slow to fast.
xmdiode diode IB VDD VDD sg13_lv_pmos w=12u l=1u ng=2  $ gm/ID 9.4 at 20 uA
xrdiode1 diode mid VSS rppd w=2u l=10.25u b=0
xrdiode2 mid IB VSS rppd w=2u l=10.25u b=0
xmtail tail IB VDD VDD sg13_lv_pmos w=396u l=1u ng=66  $ 660 uA

* pair; OUTP is the drain of the INN device, so it rises with INP
xminp OUTN INP tail VDD sg13_lv_pmos w=132u l=0.13u ng=22  $ gm/ID 16 at 330 uA
xminn OUTP INN tail VDD sg13_lv_pmos w=132u l=0.13u ng=22

* loads, 2/3 of a bias_gen resistor unit each, so CM is 0.55 of the bias_gen reference drop
xrloadp1 OUTP lp1 VSS rppd w=2u l=10.25u b=0
xrloadp2 lp1 VSS VSS rppd w=2u l=10.25u b=0
xrloadp3 OUTP lp2 VSS rppd w=2u l=10.25u b=0
xrloadp4 lp2 VSS VSS rppd w=2u l=10.25u b=0
xrloadp5 OUTP lp3 VSS rppd w=2u l=10.25u b=0
xrloadp6 lp3 VSS VSS rppd w=2u l=10.25u b=0
xrloadn1 OUTN ln1 VSS rppd w=2u l=10.25u b=0
xrloadn2 ln1 VSS VSS rppd w=2u l=10.25u b=0
xrloadn3 OUTN ln2 VSS rppd w=2u l=10.25u b=0
xrloadn4 ln2 VSS VSS rppd w=2u l=10.25u b=0
xrloadn5 OUTN ln3 VSS rppd w=2u l=10.25u b=0
xrloadn6 ln3 VSS VSS rppd w=2u l=10.25u b=0

* route to the four slicers of the pin
cwire_outp OUTP VSS 15f
cwire_outn OUTN VSS 15f
.ends rx_amp
