* rx_dfemux: DFE select with a training override
.subckt rx_dfemux D1 D0 SEL FORCE FVAL Y VDD VSS

* override decode, sb = not(FORCE ? FVAL : SEL)
xmfn forceb FORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfp forceb FORCE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xman1 sb SEL n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xman2 n1 forceb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xman3 sb FVAL n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xman4 n2 FORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmap1 p1 SEL VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
xmap2 p1 forceb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmap3 sb FVAL p1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmap4 sb FORCE p1 VDD sg13_lv_pmos w=3u l=0.13u ng=2

* select true
xmsn s sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmsp s sb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* yb = not(D1 s + D0 sb)
xmd1n yb D1 m1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xms1n m1 s VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmd0n yb D0 m0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xms0n m0 sb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmd1p pu D1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
xms1p pu s VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
xmd0p yb D0 pu VDD sg13_lv_pmos w=3u l=0.13u ng=2
xms0p yb sb pu VDD sg13_lv_pmos w=3u l=0.13u ng=2

* output, drives the other phase's SEL and rx_deser
xmyn Y yb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmyp Y yb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

cwire_yb yb VSS 1f
.ends rx_dfemux
