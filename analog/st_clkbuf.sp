* strobe clock trunk driver
.subckt st_clkbuf IN OUT VDD VSS

* local supply
* Fast bounce on VSS is carried onto vl through the cap, so the inverters see it on both rails.
xrsup VDD vl VSS rppd w=8u l=3u b=0  $ 101 ohm, about 26 mV drop at 800 MHz
xcsup vl VSS cap_cmim w=82u l=82u  $ 10 pF, 1 ns with the rppd, 17 mV droop per rising edge

* two stages, fanout about 5
* Two wide stages beat four of fanout 2.6 here, because the wire load is large against the
* input and each extra stage adds its own drain capacitance.
xm1n n1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u  $ about 6 fF, one fanout of the st_delay output stage
xm1p n1 IN vl vl sg13_lv_pmos w=4u l=0.13u ng=2
xm2n OUT n1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5  $ 16 deskew inputs and the trunk, 130 fF
xm2p OUT n1 vl vl sg13_lv_pmos w=20u l=0.13u ng=10

* trunk to the 16 pins
cwire_out OUT VSS 100f

.ends
