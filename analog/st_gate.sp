* st_gate: strobe gate pattern register and gate
.subckt st_gate DQS CK800 GPAT0 GPAT1 GPAT2 GPAT3 GPAT4 GPAT5 GPAT6 GPAT7 LOAD GATE GATED VDD VSS

* clock phases
xmcan ck_a CK800 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmcap ck_a CK800 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmcbn ck ck_a VSS VSS sg13_lv_nmos w=2u l=0.13u
xmcbp ck ck_a VDD VDD sg13_lv_pmos w=4u l=0.13u  $ about 30 fF of switch gates
xmccn ck_c CK800 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmccp ck_c CK800 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmcdn ck_d ck_c VSS VSS sg13_lv_nmos w=1u l=0.13u
xmcdp ck_d ck_c VDD VDD sg13_lv_pmos w=2u l=0.13u
xmcen ckb ck_d VSS VSS sg13_lv_nmos w=2u l=0.13u
xmcep ckb ck_d VDD VDD sg13_lv_pmos w=4u l=0.13u  $ one stage more than ck, sized to land with it

* LOAD retimed on the CK800 falling edge
* LOAD comes from the 200 MHz logic a short delay after a CK800 rising edge. Taking it on
* the falling edge gives half a cycle of setup and hold, so the last loading edge is always
* the falling edge that follows the CLK edge on which LOAD falls.
xmlmn l_ma ck LOAD VSS sg13_lv_nmos w=0.5u l=0.13u
xmlmp l_ma ckb LOAD VDD sg13_lv_pmos w=0.5u l=0.13u
xmlmin l_mb l_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmlmip l_mb l_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xmlmkn l_ma l_mb VSS VSS sg13_lv_nmos w=0.15u l=2u
xmlmkp l_ma l_mb VDD VDD sg13_lv_pmos w=0.15u l=2u  $ weak keeper, must lose to a 1k source through two switches
xmlsn l_sa ckb l_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xmlsp l_sa ck l_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xmlsin lq l_sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmlsip lq l_sa VDD VDD sg13_lv_pmos w=1u l=0.13u
xmlbn ld_b lq VSS VSS sg13_lv_nmos w=1u l=0.13u
xmlbp ld_b lq VDD VDD sg13_lv_pmos w=2u l=0.13u
xmlan ld ld_b VSS VSS sg13_lv_nmos w=1u l=0.13u
xmlap ld ld_b VDD VDD sg13_lv_pmos w=2u l=0.13u  $ 18 switch gates

* Even bits move on falling edges and are shown while CK800 is high, odd bits move on
* rising edges and are shown while it is low. The odd register starts with GPAT0 as well,
* so the gate shows GPAT0 on both phases while LOAD is high.
* Each flop keeps a weak static keeper on the latch that is closed while CK800 is low,
* so the operating point is defined with the clock stopped low. The other latch is dynamic
* and is refreshed on every CK800 cycle.

* even bits, falling edge
xme0ldn e0_d ld GPAT0 VSS sg13_lv_nmos w=0.5u l=0.13u
xme0ldp e0_d ld_b GPAT0 VDD sg13_lv_pmos w=0.5u l=0.13u
xme0shn e0_d ld_b e1 VSS sg13_lv_nmos w=0.5u l=0.13u
xme0shp e0_d ld e1 VDD sg13_lv_pmos w=0.5u l=0.13u
xme0mn e0_ma ck e0_d VSS sg13_lv_nmos w=0.5u l=0.13u
xme0mp e0_ma ckb e0_d VDD sg13_lv_pmos w=0.5u l=0.13u
xme0min e0_mb e0_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xme0mip e0_mb e0_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xme0mkn e0_ma e0_mb VSS VSS sg13_lv_nmos w=0.15u l=2u
xme0mkp e0_ma e0_mb VDD VDD sg13_lv_pmos w=0.15u l=2u
xme0sn e0_sa ckb e0_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xme0sp e0_sa ck e0_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xme0sin e0 e0_sa VSS VSS sg13_lv_nmos w=1u l=0.13u
xme0sip e0 e0_sa VDD VDD sg13_lv_pmos w=2u l=0.13u  $ drives the gate mux
xme1ldn e1_d ld GPAT2 VSS sg13_lv_nmos w=0.5u l=0.13u
xme1ldp e1_d ld_b GPAT2 VDD sg13_lv_pmos w=0.5u l=0.13u
xme1shn e1_d ld_b e2 VSS sg13_lv_nmos w=0.5u l=0.13u
xme1shp e1_d ld e2 VDD sg13_lv_pmos w=0.5u l=0.13u
xme1mn e1_ma ck e1_d VSS sg13_lv_nmos w=0.5u l=0.13u
xme1mp e1_ma ckb e1_d VDD sg13_lv_pmos w=0.5u l=0.13u
xme1min e1_mb e1_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xme1mip e1_mb e1_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xme1mkn e1_ma e1_mb VSS VSS sg13_lv_nmos w=0.15u l=2u
xme1mkp e1_ma e1_mb VDD VDD sg13_lv_pmos w=0.15u l=2u
xme1sn e1_sa ckb e1_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xme1sp e1_sa ck e1_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xme1sin e1 e1_sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xme1sip e1 e1_sa VDD VDD sg13_lv_pmos w=1u l=0.13u
xme2ldn e2_d ld GPAT4 VSS sg13_lv_nmos w=0.5u l=0.13u
xme2ldp e2_d ld_b GPAT4 VDD sg13_lv_pmos w=0.5u l=0.13u
xme2shn e2_d ld_b e3 VSS sg13_lv_nmos w=0.5u l=0.13u
xme2shp e2_d ld e3 VDD sg13_lv_pmos w=0.5u l=0.13u
xme2mn e2_ma ck e2_d VSS sg13_lv_nmos w=0.5u l=0.13u
xme2mp e2_ma ckb e2_d VDD sg13_lv_pmos w=0.5u l=0.13u
xme2min e2_mb e2_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xme2mip e2_mb e2_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xme2mkn e2_ma e2_mb VSS VSS sg13_lv_nmos w=0.15u l=2u
xme2mkp e2_ma e2_mb VDD VDD sg13_lv_pmos w=0.15u l=2u
xme2sn e2_sa ckb e2_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xme2sp e2_sa ck e2_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xme2sin e2 e2_sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xme2sip e2 e2_sa VDD VDD sg13_lv_pmos w=1u l=0.13u
xme3ldn e3_d ld GPAT6 VSS sg13_lv_nmos w=0.5u l=0.13u
xme3ldp e3_d ld_b GPAT6 VDD sg13_lv_pmos w=0.5u l=0.13u
xme3shn e3_d ld_b h7 VSS sg13_lv_nmos w=0.5u l=0.13u
xme3shp e3_d ld h7 VDD sg13_lv_pmos w=0.5u l=0.13u
xme3mn e3_ma ck e3_d VSS sg13_lv_nmos w=0.5u l=0.13u
xme3mp e3_ma ckb e3_d VDD sg13_lv_pmos w=0.5u l=0.13u
xme3min e3_mb e3_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xme3mip e3_mb e3_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xme3mkn e3_ma e3_mb VSS VSS sg13_lv_nmos w=0.15u l=2u
xme3mkp e3_ma e3_mb VDD VDD sg13_lv_pmos w=0.15u l=2u
xme3sn e3_sa ckb e3_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xme3sp e3_sa ck e3_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xme3sin e3 e3_sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xme3sip e3 e3_sa VDD VDD sg13_lv_pmos w=1u l=0.13u

* odd bits, rising edge
xmo0ldn o0_d ld GPAT0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo0ldp o0_d ld_b GPAT0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo0shn o0_d ld_b o1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo0shp o0_d ld o1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo0mn o0_ma ckb o0_d VSS sg13_lv_nmos w=0.5u l=0.13u
xmo0mp o0_ma ck o0_d VDD sg13_lv_pmos w=0.5u l=0.13u
xmo0min o0_mb o0_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmo0mip o0_mb o0_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xmo0sn o0_sa ck o0_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xmo0sp o0_sa ckb o0_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xmo0sin o0 o0_sa VSS VSS sg13_lv_nmos w=1u l=0.13u
xmo0sip o0 o0_sa VDD VDD sg13_lv_pmos w=2u l=0.13u  $ drives the gate mux
xmo0skn o0_sa o0 VSS VSS sg13_lv_nmos w=0.15u l=2u
xmo0skp o0_sa o0 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmo1ldn o1_d ld GPAT1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo1ldp o1_d ld_b GPAT1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo1shn o1_d ld_b o2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo1shp o1_d ld o2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo1mn o1_ma ckb o1_d VSS sg13_lv_nmos w=0.5u l=0.13u
xmo1mp o1_ma ck o1_d VDD sg13_lv_pmos w=0.5u l=0.13u
xmo1min o1_mb o1_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmo1mip o1_mb o1_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xmo1sn o1_sa ck o1_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xmo1sp o1_sa ckb o1_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xmo1sin o1 o1_sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmo1sip o1 o1_sa VDD VDD sg13_lv_pmos w=1u l=0.13u
xmo1skn o1_sa o1 VSS VSS sg13_lv_nmos w=0.15u l=2u
xmo1skp o1_sa o1 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmo2ldn o2_d ld GPAT3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo2ldp o2_d ld_b GPAT3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo2shn o2_d ld_b o3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo2shp o2_d ld o3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo2mn o2_ma ckb o2_d VSS sg13_lv_nmos w=0.5u l=0.13u
xmo2mp o2_ma ck o2_d VDD sg13_lv_pmos w=0.5u l=0.13u
xmo2min o2_mb o2_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmo2mip o2_mb o2_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xmo2sn o2_sa ck o2_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xmo2sp o2_sa ckb o2_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xmo2sin o2 o2_sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmo2sip o2 o2_sa VDD VDD sg13_lv_pmos w=1u l=0.13u
xmo2skn o2_sa o2 VSS VSS sg13_lv_nmos w=0.15u l=2u
xmo2skp o2_sa o2 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmo3ldn o3_d ld GPAT5 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo3ldp o3_d ld_b GPAT5 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo3shn o3_d ld_b h7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmo3shp o3_d ld h7 VDD sg13_lv_pmos w=0.5u l=0.13u
xmo3mn o3_ma ckb o3_d VSS sg13_lv_nmos w=0.5u l=0.13u
xmo3mp o3_ma ck o3_d VDD sg13_lv_pmos w=0.5u l=0.13u
xmo3min o3_mb o3_ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmo3mip o3_mb o3_ma VDD VDD sg13_lv_pmos w=1u l=0.13u
xmo3sn o3_sa ck o3_mb VSS sg13_lv_nmos w=0.5u l=0.13u
xmo3sp o3_sa ckb o3_mb VDD sg13_lv_pmos w=0.5u l=0.13u
xmo3sin o3 o3_sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmo3sip o3 o3_sa VDD VDD sg13_lv_pmos w=1u l=0.13u
xmo3skn o3_sa o3 VSS VSS sg13_lv_nmos w=0.15u l=2u
xmo3skp o3_sa o3 VDD VDD sg13_lv_pmos w=0.15u l=2u

* GPAT7 hold latch, open while loading
* It feeds both registers once the pattern has run out and holds for as long as LOAD stays low,
* so it is static.
xmhn h7_a ld GPAT7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmhp h7_a ld_b GPAT7 VDD sg13_lv_pmos w=0.5u l=0.13u
xmhin h7_b h7_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmhip h7_b h7_a VDD VDD sg13_lv_pmos w=1u l=0.13u
xmhkp1 h7_kp h7_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmhkp2 h7_a ld h7_kp VDD sg13_lv_pmos w=0.3u l=0.13u
xmhkn2 h7_a ld_b h7_kn VSS sg13_lv_nmos w=0.3u l=0.13u
xmhkn1 h7_kn h7_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmhon h7 h7_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmhop h7 h7_b VDD VDD sg13_lv_pmos w=1u l=0.13u

* gate, even bit while CK800 is high, odd bit while it is low
xmgen g ck e0 VSS sg13_lv_nmos w=1u l=0.13u
xmgep g ckb e0 VDD sg13_lv_pmos w=1u l=0.13u
xmgon g ckb o0 VSS sg13_lv_nmos w=1u l=0.13u
xmgop g ck o0 VDD sg13_lv_pmos w=1u l=0.13u

* GATE output, also the reset of the latches, deserialisers and divider
xmgan gate_b g VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xmgap gate_b g VDD VDD sg13_lv_pmos w=3u l=0.13u
xmgbn GATE gate_b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xmgbp GATE gate_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4  $ 16 pins of reset inputs and the trunk
cwire_gate GATE VSS 100f

* GATED = DQS and gate
* The gate only moves while DQS is low (preamble and postamble), so no retiming is needed.
xman1 nd DQS nd_x VSS sg13_lv_nmos w=1u l=0.13u
xman2 nd_x g VSS VSS sg13_lv_nmos w=1u l=0.13u
xmap1 nd DQS VDD VDD sg13_lv_pmos w=1u l=0.13u
xmap2 nd g VDD VDD sg13_lv_pmos w=1u l=0.13u
xmaon GATED nd VSS VSS sg13_lv_nmos w=1u l=0.13u
xmaop GATED nd VDD VDD sg13_lv_pmos w=2u l=0.13u

.ends
