* Bench fixtures shared by the lane and the block benches

* An m on a subcircuit instance replaces every m below it in ngspice, so m stands only on device
* lines here, and no fixture is instantiated with m.

* Gates of the capture ring on its inputs: the front flops' input inverters on Y0 and Y1, the
* pointer clock inverter and a capture clock input on CK0, the other capture clock input and the
* pointer clock dummy on CK1
.subckt ring_inputs Y0 Y1 CK0 CK1 VDD VSS
xy0n y0b Y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xy0p y0b Y0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xy1n y1b Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xy1p y1b Y1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr0n r0 CK0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xr0p r0 CK0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xc0n c0 CK0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xc0p c0 CK0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xc1n c1 CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xc1p c1 CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xd1n d1 CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xd1p d1 CK1 VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ring_inputs

* Clock loads of one pin on CK0 and CK1: two rx_slicer a phase, their inputs at the output common
* mode and a mid threshold, the slice's clock wires and the capture ring's clock inputs
.subckt pin_clock_load CK0 CK1 VDD VSS
vinp inp VSS 0.30
vinn inn VSS 0.32
xs0 inp inn CK0 s0p s0n VDD VSS rx_slicer
xs1 inp inn CK0 s1p s1n VDD VSS rx_slicer
xs2 inp inn CK1 s2p s2n VDD VSS rx_slicer
xs3 inp inn CK1 s3p s3n VDD VSS rx_slicer
cwire_ck0 CK0 VSS 10f
cwire_ck1 CK1 VSS 10f
xring VSS VSS CK0 CK1 VDD VSS ring_inputs
.ends pin_clock_load

* GATE loads of one pin: RSTB of four rx_srlatch and the capture ring's reset inverter
.subckt pin_gate_load GATE VDD VSS
xln a GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=4
xlp a GATE VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=4
xrn r GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrp r GATE VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends pin_gate_load

* The other 15 pins on the clock trunk and GATE: rx_deskew's input inverter with the first delay
* stage it drives, its bleeder's gates, and each pin's GATE loads, every device 15 times (60 for
* the four latches a pin)
.subckt other_pins CKIN GATE VDD VSS
xinp ckb CKIN VDD VDD sg13_lv_pmos w=1u l=0.13u m=15
xinn ckb CKIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=15
xd1p dr1 ckb VDD VDD sg13_lv_pmos w=6u l=0.13u m=15
xd1n dr1 ckb VSS VSS sg13_lv_nmos w=2u l=0.13u m=15
xbt bon CKIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
xbp bon GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=15
xln a GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=60
xlp a GATE VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=60
xrn r GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=15
xrp r GATE VDD VDD sg13_lv_pmos w=1u l=0.13u m=15
.ends other_pins
