* a capacitor whose value cannot be read
.subckt slice A B VSS
Cw0 A VSS two
.ends
