* strobe receiver, differential to CMOS
.subckt st_restore INP INN IB OUT VDD VSS

* local supply
* Ground bounce reaches the output edges through the supply, so the cell runs from VDD
* through an rppd with a cap_cmim to VSS, like the clock-path cells.
* The cell draws about 60 uA more with DQS resting low than while it toggles, so a low rppd
* keeps the first edges of a read close to the stream.
xrsup VDD vl VSS rppd w=24u l=3u b=0  $ 34 ohm, 11 mV drop
xcsup vl VSS cap_cmim w=142u l=142u  $ 30 pF, 1 ns with the rppd

* bias
xmb IB IB vl vl sg13_lv_pmos w=2u l=0.5u ng=1  $ diode for the 20 uA sink
xmt tail IB vl vl sg13_lv_pmos w=40u l=0.5u ng=20  $ 400 uA tail, 1:20
* IB is decoupled to vl because the tail swings about 0.35 V each edge and kicks IB through the
* tail gate. On a bare diode node the kicks rectify into a shift that builds over several edges and
* makes the first edges of a read slow against the stream.
xcib IB vl cap_cmim w=26u l=26u  $ 1 pF, 5 ns with the diode

* input pair
* The pair is small, so its drains load hz lightly. It still switches fully, since rx_amp
* swings about 0.55 V each side on the strobe.
xm1 dp INP tail vl sg13_lv_pmos w=8u l=0.13u ng=4
xm2 hz INN tail vl sg13_lv_pmos w=8u l=0.13u ng=4

* mirror load
* The rising edge of hz comes straight from the pair and the falling edge through the mirror.
* The mirror runs at 0.6 of the diode current to even out the two edges.
xm3 dp dp VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
xm5 hz dp VSS VSS sg13_lv_nmos w=6.2u l=0.13u ng=3  $ ratio sets the duty cycle

* restoring inverters
* hz swings from 0 to the tail voltage, about 0.9 V, so the first inverter has a low trip point.
xm9 mid hz VSS VSS sg13_lv_nmos w=1u l=0.13u
xm10 mid hz vl vl sg13_lv_pmos w=3u l=0.13u
xm11 OUT mid VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xm12 OUT mid vl vl sg13_lv_pmos w=3u l=0.13u

.ends
