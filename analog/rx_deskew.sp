* rx_deskew: per-pin clock delay with switched cap_cmim loads
.subckt rx_deskew CKIN CODE0 CODE1 CODE2 CODE3 CODE4 CK0 CK1 VDD VSS

* local supply
xrsup VDD vl VSS rppd w=4u l=1.6u b=0  $ about 110 ohm
xcsup vl VSS cap_cmim w=73u l=73u  $ 8 pF, 0.9 ns with the rppd

* input, one of 16 loads on st_clkbuf
xminp ckb CKIN vl vl sg13_lv_pmos w=1u l=0.13u
xminn ckb CKIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* delay node
* The rppd makes most of the added delay an rppd-cap_cmim product, which moves less
* over corners than a transistor resistance, so the slow step stays small.
xmdp dr ckb vl vl sg13_lv_pmos w=4u l=0.13u  $ strong, the rppd sets the slope
xmdn dr ckb VSS VSS sg13_lv_nmos w=2u l=0.13u
xrd dr dn VSS rppd w=0.5u l=3.8u b=0  $ about 2 kohm
xms0 sw0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum cap_cmim, 2.13 fF, the LSB
xcs0 dn sw0 cap_cmim w=1.14u l=1.14u
xms1 sw1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcs1 dn sw1 cap_cmim w=1.634u l=1.634u
xms2 sw2 CODE2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcs2 dn sw2 cap_cmim w=2.33u l=2.33u
xms3 sw3 CODE3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ switch width follows the weight
xcs3 dn sw3 cap_cmim w=3.318u l=3.318u
xms4 sw4 CODE4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xcs4 dn sw4 cap_cmim w=4.67u l=4.67u

* complementary outputs
* The pass gate matches the inverter, and the weak cross-coupled pair pulls a and b
* into crossing together.
xmap a dn vl vl sg13_lv_pmos w=2u l=0.13u
xman a dn VSS VSS sg13_lv_nmos w=1u l=0.13u
xmtgn dn vl b VSS sg13_lv_nmos w=1u l=0.13u
xmtgp dn VSS b vl sg13_lv_pmos w=2u l=0.13u
xmxap b a vl vl sg13_lv_pmos w=0.6u l=0.13u  $ weak, only aligns the crossing
xmxan b a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmxbp a b vl vl sg13_lv_pmos w=0.6u l=0.13u
xmxbn a b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmo0p CK0 a vl vl sg13_lv_pmos w=6u l=0.13u  $ two rx_slicer CK, rx_deser and wire
xmo0n CK0 a VSS VSS sg13_lv_nmos w=3u l=0.13u
xmo1p CK1 b vl vl sg13_lv_pmos w=6u l=0.13u
xmo1n CK1 b VSS VSS sg13_lv_nmos w=3u l=0.13u

cwire_ck0 CK0 VSS 10f
cwire_ck1 CK1 VSS 10f
.ends rx_deskew
