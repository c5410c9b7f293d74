* rx_srlatch: NOR set/reset latch with clear
.subckt rx_srlatch S R RSTB Q VDD VSS

* qb = not((S or Q) and RSTB), so RSTB low holds qb high and Q low
xmsn qb S ns VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmqn qb Q ns VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmen ns RSTB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xmsp qb1 S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ S and R see equal gate loads
xmqp qb Q qb1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmep qb RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* Q = nor(R, qb)
xmrn Q R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmbn Q qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmrp q1 R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmbp Q qb q1 VDD sg13_lv_pmos w=4u l=0.13u ng=2

cwire_qb qb VSS 1f
.ends rx_srlatch
