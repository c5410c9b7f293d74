* rx_dfemux: DFE select with a training override
.subckt rx_dfemux D1 D0 SEL FORCE FVAL Y VDD VSS

* override decode, sb = not(FORCE ? FVAL : SEL)
xmfn forceb FORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfp forceb FORCE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xman1 sb SEL n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xman2 n1 forceb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xman3 sb FVAL n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xman4 n2 FORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmap1 p1 SEL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmap2 p1 forceb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmap3 sb FVAL p1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmap4 sb FORCE p1 VDD sg13_lv_pmos w=3u l=0.13u ng=2

* select true
xmsn s sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmsp s sb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Pass gates instead of a gate and inverter save two stages of CK to Y. Both gates
* conduct for a moment while SEL changes, so the latch outputs behind them are sized
* to hold their state against each other through the two gates.
xmt1n D1 s Y VSS sg13_lv_nmos w=3u l=0.13u ng=2
xmt1p D1 sb Y VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmt0n D0 sb Y VSS sg13_lv_nmos w=3u l=0.13u ng=2
xmt0p D0 s Y VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends rx_dfemux
