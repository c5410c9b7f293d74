* rx_srlatch: NOR set/reset latch with clear
.subckt rx_srlatch S R RSTB Q VDD VSS

* Stale-decision guard. A slicer that idled in evaluation while the gate was closed
* still drives S high when RSTB rises. arm rises only once RSTB is high and S has
* been low, so that stale decision is never taken as a fresh one.
xmin sbar S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmip sbar S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmrdn VSS R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ gate load on R equal to the guard inverter on S
xmrdp VDD R VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmgn1 armb RSTB ga VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn2 ga arm VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn3 ga sbar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgp1 armb RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp2 gb arm VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp3 armb sbar gb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xman arm armb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmap arm armb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* qb = not((S or Q) and arm), so arm low holds qb high and Q low
xmsn qb S ns VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmqn qb Q ns VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmen ns arm VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmsp qb1 S VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ S and R see equal gate loads
xmqp qb Q qb1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmep qb arm VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* Q = nor(R, qb), sized to drive the mux and Y through its pass gate
xmrn Q R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmbn Q qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmrp q1 R VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmbp Q qb q1 VDD sg13_lv_pmos w=6u l=0.13u ng=3

cwire_qb qb VSS 1f
.ends rx_srlatch
