* rx_slicer: PMOS-input StrongARM comparator
.subckt rx_slicer INP INN CK OUTP OUTN VDD VSS

* clock inverters
xmckn ckb CK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ its fall starts the evaluation
xmckp ckb CK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmdckn ckd CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ deliberately slow, see the dummies
xmdckp ckd CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* tail and input pair
xmtail tail ckb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8  $ triode switch, 0.15 V drop at ss -40 C
xminp xn INP tail VDD sg13_lv_pmos w=6u l=0.13u ng=3  $ sigma(dVt) 3.5 mV for the pair. Four INP gates must stay within the rx_amp bandwidth
xminn xp INN tail VDD sg13_lv_pmos w=6u l=0.13u ng=3

* kickback dummies
* The tail step at evaluate pulls charge onto both pair gates. INN sits on the tapsel
* hold cap but INP sits on the amplifier's resistive output, so that charge alone gives
* tens of mV of offset. These dummies turn off as ckd falls and release the opposite
* charge. ckd comes from a weak inverter so that the release lines up with the tail step.
xmdp ckd INP ckd VDD sg13_lv_pmos w=4.8u l=0.13u ng=2
xmdn ckd INN ckd VDD sg13_lv_pmos w=4.8u l=0.13u ng=2

* regenerative latch
xmlpp OUTP OUTN xp VDD sg13_lv_pmos w=3u l=0.13u ng=2
xmlpn OUTN OUTP xn VDD sg13_lv_pmos w=3u l=0.13u ng=2
xmlnp OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ small, the outputs carry the SR latch and must rise fast
xmlnn OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* reset to ground
xmrop OUTP ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmron OUTN ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrxp xp ckb VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
xmrxn xn ckb VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1

cwire_ckb ckb VSS 3f
cwire_tail tail VSS 2f
cwire_outp OUTP VSS 2f
cwire_outn OUTN VSS 2f
.ends rx_slicer
