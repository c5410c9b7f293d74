* strobe clock trunk driver
.subckt st_clkbuf IN GATE OUT VDD VSS

* local supply
* Fast bounce on VSS is carried onto vl through the cap, so the inverters see it on both rails.
* Each rising edge takes its trunk charge from the cap, and vl recovers before the next one, so
* the cap is large to keep the first edge of a read close to the stream.
xrsup VDD vl VSS rppd w=24u l=3u b=0  $ 34 ohm, about 7 mV drop at 800 MHz
xcsup vl VSS cap_cmim w=142u l=142u  $ 30 pF, 1 ns with the rppd

* bleeder while the gate is closed, held on until the first edge reaches OUT
xrbl vl bl VSS rppd w=0.5u l=9.5u b=0  $ about the 210 uA the buffer draws at 800 MHz
xmbl bl bon VSS VSS sg13_lv_nmos w=2u l=0.13u
xmbp bon GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmbt bon OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* two stages of about equal fanout
* The first PMOS is narrow on purpose. It lengthens the high time at OUT by about 9 ps at
* slow and 4 ps at fast, which brings CK1 one UI after CK0 over the whole strobe path, where
* st_restore and rx_deskew leave CK0 short.
xm1n n1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u
xm1p n1 IN vl vl sg13_lv_pmos w=3.9u l=0.13u ng=2  $ one fanout of the st_delay output stage
xm2n OUT n1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5  $ 16 deskew inputs and the trunk, 130 fF
xm2p OUT n1 vl vl sg13_lv_pmos w=20u l=0.13u ng=10

* trunk to the 16 pins
cwire_out OUT VSS 100f

.ends
