* two nets with known wiring, and a second cell that must not count
.subckt other A B VSS
Cw0 A B 100f
.ends
.subckt slice A B VSS
Cw0 A VSS 2f
Cw1 A B 1.5e-15
Cw2 B VSS 0.001p
X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
