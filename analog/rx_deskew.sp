* rx_deskew: per-pin clock delay with switched cap_cmim loads
.subckt rx_deskew CKIN CODE0 CODE1 CODE2 CODE3 CODE4 GATE CK0 CK1 VDD VSS

* local supply
* The bleeder tracks the running current only to about 15 % over corners, so the rppd is low
* to keep that error out of the first edges of a read.
xrsup VDD vl VSS rppd w=8u l=1.6u b=0  $ about 55 ohm
xcsup vl VSS cap_cmim w=103u l=103u  $ 16 pF, 0.9 ns with the rppd

* bleeder while the gate is closed
* It stays on after GATE rises until the first edge arrives on CKIN, because the cell draws
* nothing before that edge and vl would otherwise rise ahead of it.
xrbl vl bl VSS rppd w=0.5u l=7u b=0  $ about the running current at mid code
xmbl bl bon VSS VSS sg13_lv_nmos w=2u l=0.13u
xmbp bon GATE vl vl sg13_lv_pmos w=0.3u l=0.13u  $ one of 16 loads on GATE
xmbt bon CKIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* input, one of 16 loads on st_clkbuf
xminp ckb CKIN vl vl sg13_lv_pmos w=1u l=0.13u
xminn ckb CKIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* delay stages
* The rppd in series makes most of the added delay an rppd-cap_cmim product, which
* moves less over corners than a transistor resistance, so the slow step stays small.
xmd1p dr1 ckb vl vl sg13_lv_pmos w=6u l=0.13u  $ strong and balanced, the rppd sets the slope
xmd1n dr1 ckb VSS VSS sg13_lv_nmos w=2u l=0.13u
xrd1 dr1 dn1 VSS rppd w=0.5u l=3.8u b=0  $ about 2 kohm
* Bits 0 and 1 sit on this node only, so the LSB is one minimum cap_cmim. Bits 2 to 4
* are split over both nodes, trimmed to the weights read at slow.
xms10 sw10 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum cap_cmim, 2.13 fF, the LSB
xcs10 dn1 sw10 cap_cmim w=1.14u l=1.14u
xms11 sw11 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcs11 dn1 sw11 cap_cmim w=1.634u l=1.634u
xms12 sw12 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcs12 dn1 sw12 cap_cmim w=1.538u l=1.538u
xms13 sw13 CODE3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ trimmed, see above
xcs13 dn1 sw13 cap_cmim w=2.205u l=2.205u
xms14 sw14 CODE4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ switch width follows the weight
xcs14 dn1 sw14 cap_cmim w=3.064u l=3.064u

* second node, opposite edge
* Two restoring inverters give the second driver the same sharp input as the first,
* so a cap_cmim adds about the same delay on either node.
xmm1p mid1 dn1 vl vl sg13_lv_pmos w=2u l=0.13u
xmm1n mid1 dn1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmm2p mid2 mid1 vl vl sg13_lv_pmos w=2u l=0.13u
xmm2n mid2 mid1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmd2p dr2 mid2 vl vl sg13_lv_pmos w=6u l=0.13u
xmd2n dr2 mid2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xrd2 dr2 dn2 VSS rppd w=0.5u l=3.8u b=0
xms22 sw22 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcs22 dn2 sw22 cap_cmim w=1.538u l=1.538u
xms23 sw23 CODE3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcs23 dn2 sw23 cap_cmim w=2.205u l=2.205u
xms24 sw24 CODE4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xcs24 dn2 sw24 cap_cmim w=3.064u l=3.064u

* idle plate ties
* dn2 rests high, so the plate of an unselected cap there would rest near VSS and be clamped by
* its switch junction on the first falling edge of a read, which makes the first CK0 edge about
* 15 ps late. While the gate is closed each such plate is tied to vl. The ties are minimum size
* with the GATE device at the plate, because their junctions add to the idle caps and cut the range.
xmt22a sw22 GATE t22 vl sg13_lv_pmos w=0.15u l=0.13u
xmt22b t22 CODE2 vl vl sg13_lv_pmos w=0.15u l=0.13u
xmt23a sw23 GATE t23 vl sg13_lv_pmos w=0.15u l=0.13u
xmt23b t23 CODE3 vl vl sg13_lv_pmos w=0.15u l=0.13u
xmt24a sw24 GATE t24 vl sg13_lv_pmos w=0.15u l=0.13u
xmt24b t24 CODE4 vl vl sg13_lv_pmos w=0.15u l=0.13u

* restore
xmrp e dn2 vl vl sg13_lv_pmos w=2u l=0.13u
xmrn e dn2 VSS VSS sg13_lv_nmos w=1u l=0.13u

* complementary outputs
* The pass gate matches the first inverter, and the weak cross-coupled pair pulls
* a and b into crossing together.
xma1p a e vl vl sg13_lv_pmos w=2u l=0.13u
xma1n a e VSS VSS sg13_lv_nmos w=1u l=0.13u
xmtgn e vl b VSS sg13_lv_nmos w=1u l=0.13u
xmtgp e VSS b vl sg13_lv_pmos w=2u l=0.13u
xmxap b a vl vl sg13_lv_pmos w=0.6u l=0.13u  $ weak, only aligns the crossing
xmxan b a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmxbp a b vl vl sg13_lv_pmos w=0.6u l=0.13u
xmxbn a b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmo0p CK0 a vl vl sg13_lv_pmos w=4u l=0.13u  $ two rx_slicer CK, rx_deser and wire
xmo0n CK0 a VSS VSS sg13_lv_nmos w=2u l=0.13u
xmo1p CK1 b vl vl sg13_lv_pmos w=4u l=0.13u
xmo1n CK1 b VSS VSS sg13_lv_nmos w=2u l=0.13u

cwire_ck0 CK0 VSS 10f
cwire_ck1 CK1 VSS 10f
.ends rx_deskew
