* st_div: CK800 divided by four into RCLK (200 MHz) for the capture rings and the logic
.subckt st_div CKIN RSTB RCLK VDD VSS

* clock and reset phases
xmcan ckb CKIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmcap ckb CKIN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmcbn ck ckb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmcbp ck ckb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrn clr RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmrp clr RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
xmsn clr_b clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsp clr_b clr VDD VDD sg13_lv_pmos w=1u l=0.13u

* Two flops form a twisted ring (00, 10, 11, 01), so RCLK is the first flop and has a
* 50 % duty cycle. Reset clears both: the master through a NAND, the slave through a NOR.

* first flop, D = not second
xmaim a_m ckb qbb VSS sg13_lv_nmos w=0.5u l=0.13u
xmaip a_m ck qbb VDD sg13_lv_pmos w=0.5u l=0.13u
xman1 a_n a_m a_x VSS sg13_lv_nmos w=0.6u l=0.13u
xman2 a_x clr_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmap1 a_n a_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmap2 a_n clr_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmahp1 a_hp a_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ clocked keepers, minimum
xmahp2 a_m ckb a_hp VDD sg13_lv_pmos w=0.3u l=0.13u
xmahn2 a_m ck a_hn VSS sg13_lv_nmos w=0.3u l=0.13u
xmahn1 a_hn a_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmasn a_s ck a_n VSS sg13_lv_nmos w=0.5u l=0.13u
xmasp a_s ckb a_n VDD sg13_lv_pmos w=0.5u l=0.13u
xmaon1 qa a_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmaon2 qa clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmaop1 a_y a_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ series pair of the NOR
xmaop2 qa clr a_y VDD sg13_lv_pmos w=1.2u l=0.13u
xmaqp1 a_qp qa VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmaqp2 a_s ck a_qp VDD sg13_lv_pmos w=0.3u l=0.13u
xmaqn2 a_s ckb a_qn VSS sg13_lv_nmos w=0.3u l=0.13u
xmaqn1 a_qn qa VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* second flop, D = first
xmbim b_m ckb qa VSS sg13_lv_nmos w=0.5u l=0.13u
xmbip b_m ck qa VDD sg13_lv_pmos w=0.5u l=0.13u
xmbn1 b_n b_m b_x VSS sg13_lv_nmos w=0.6u l=0.13u
xmbn2 b_x clr_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmbp1 b_n b_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmbp2 b_n clr_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmbhp1 b_hp b_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmbhp2 b_m ckb b_hp VDD sg13_lv_pmos w=0.3u l=0.13u
xmbhn2 b_m ck b_hn VSS sg13_lv_nmos w=0.3u l=0.13u
xmbhn1 b_hn b_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmbsn b_s ck b_n VSS sg13_lv_nmos w=0.5u l=0.13u
xmbsp b_s ckb b_n VDD sg13_lv_pmos w=0.5u l=0.13u
xmbon1 qb b_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmbon2 qb clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmbop1 b_y b_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xmbop2 qb clr b_y VDD sg13_lv_pmos w=1.2u l=0.13u
xmbqp1 b_qp qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmbqp2 b_s ck b_qp VDD sg13_lv_pmos w=0.3u l=0.13u
xmbqn2 b_s ckb b_qn VSS sg13_lv_nmos w=0.3u l=0.13u
xmbqn1 b_qn qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmbbn qbb qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmbbp qbb qb VDD VDD sg13_lv_pmos w=1u l=0.13u

* RCLK driver
xmo1n rclk_b qa VSS VSS sg13_lv_nmos w=1u l=0.13u
xmo1p rclk_b qa VDD VDD sg13_lv_pmos w=2u l=0.13u
xmo2n RCLK rclk_b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ 16 capture rings, the logic clock buffer and the trunk
xmo2p RCLK rclk_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
cwire_rclk RCLK VSS 100f

.ends
