* Bench fixtures shared by the lane and the block benches

* An m on a subcircuit instance replaces every m below it in ngspice, so m stands only on device
* lines here, and no fixture is instantiated with m. A count of copies is a parameter instead.

* pad metal and rx_term of one pin
* The kit's bondpad model is empty, so the pad metal is a bench capacitor: 200 fF at the pad
* less the 57 fF of rx_term.
.subckt dq_pad PAD VDD VSS
cpad_metal PAD VSS 143f
xterm PAD VDD VSS rx_term
.ends dq_pad

* load of rx_slicer inputs on an amplifier output: the input device and kickback dummy of each
.subckt slicer_inputs IN VDD count=4
xinput VDD IN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m={count}
xkick VDD IN VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 m={count}
.ends slicer_inputs

* rx_amp of one pin as rx_pin draws it
* OUTP is left to the bench, which loads it with the real slice or with slicer_inputs.
.subckt pin_amp PAD VREF OUTP OUTN IB VDD VSS
xamp PAD VREF OUTP OUTN IB VDD VSS rx_amp
xcneut OUTN VREF cap_cmim w=6.8u l=6.8u  $ 69 fF
xdummies OUTN VDD slicer_inputs
.ends pin_amp

* bias_gen with two sinks in use
.subckt bias_pair IB0 IB1 VDD VSS
xbias IB0 IB1 ib2 ib3 VDD VSS bias_gen
rib2 VDD ib2 1k  $ parked
rib3 VDD ib3 1k
.ends bias_pair

* bias and reference with two sinks in use
.subckt bias_ref IB0 IB1 VREF VDD VSS
xbias IB0 IB1 VDD VSS bias_pair
xvref VREF VDD VSS vref_gen
.ends bias_ref

* bias and reference of one rx_amp
.subckt amp_bias IB VREF VDD VSS
xref IB ib1 VREF VDD VSS bias_ref
rib1 VDD ib1 1k  $ parked
.ends amp_bias

* threshold of one slicer
* One rppd stands for the ladder tap and the rx_tapsel tree in series, onto the hold cap and
* wire of rx_tapsel.
.subckt threshold_hold TAP TH VSS
xrtree TAP TH VSS rppd w=1u l=28u b=0  $ about 7 kohm
xchold TH VSS cap_cmim w=32u l=32u
cwire_th TH VSS 10f
.ends threshold_hold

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

* RCLK loads of capture rings: the read clock inverter of each
.subckt ring_read_clocks RCLK VDD VSS count=15
xrn rb RCLK VSS VSS sg13_lv_nmos w=1u l=0.13u m={count}
xrp rb RCLK VDD VDD sg13_lv_pmos w=2u l=0.13u m={count}
.ends ring_read_clocks

* Clock loads of one rx_slice: two rx_slicer a phase, their inputs at the output common mode and
* a mid threshold, and the slice's clock wires
.subckt slice_clock_load CK0 CK1 VDD VSS
vinp inp VSS 0.30
vinn inn VSS 0.32
xs0 inp inn CK0 s0p s0n VDD VSS rx_slicer
xs1 inp inn CK0 s1p s1n VDD VSS rx_slicer
xs2 inp inn CK1 s2p s2n VDD VSS rx_slicer
xs3 inp inn CK1 s3p s3n VDD VSS rx_slicer
cwire_ck0 CK0 VSS 10f
cwire_ck1 CK1 VSS 10f
.ends slice_clock_load

* clock loads of one pin on CK0 and CK1: the slice and the capture ring's clock inputs
.subckt pin_clock_load CK0 CK1 VDD VSS
xslice CK0 CK1 VDD VSS slice_clock_load
xring VSS VSS CK0 CK1 VDD VSS ring_inputs
.ends pin_clock_load

* GATE loads of one rx_slice: RSTB of its four rx_srlatch
.subckt slice_gate_load GATE VDD VSS
xln a GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=4
xlp a GATE VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=4
.ends slice_gate_load

* GATE loads of one pin: the slice and the capture ring's reset inverter
.subckt pin_gate_load GATE VDD VSS
xslice GATE VDD VSS slice_gate_load
xrn r GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrp r GATE VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends pin_gate_load

* one pin on the clock trunk and GATE at deskew mid code, with its clock and GATE loads
.subckt trunk_pin CKIN GATE CK0 CK1 VDD VSS
xdeskew CKIN VSS VSS VSS VSS VDD GATE CK0 CK1 VDD VSS rx_deskew
xclocks CK0 CK1 VDD VSS pin_clock_load
xgates GATE VDD VSS pin_gate_load
.ends trunk_pin

* The other 15 pins on the clock trunk and GATE: rx_deskew's input inverter with the first delay
* stage it drives, its bleeder's gates and idle plate ties, and each pin's GATE loads, every device
* 15 times (60 for the four latches a pin, 45 for the three ties)
.subckt other_pins CKIN GATE VDD VSS
xinp ckb CKIN VDD VDD sg13_lv_pmos w=1u l=0.13u m=15
xinn ckb CKIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=15
xd1p dr1 ckb VDD VDD sg13_lv_pmos w=6u l=0.13u m=15
xd1n dr1 ckb VSS VSS sg13_lv_nmos w=2u l=0.13u m=15
xbt bon CKIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
xbp bon GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=15
xtp tie GATE VDD VDD sg13_lv_pmos w=0.15u l=0.13u m=45
xln a GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=60
xlp a GATE VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=60
xrn r GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=15
xrp r GATE VDD VDD sg13_lv_pmos w=1u l=0.13u m=15
.ends other_pins

* output stage of st_delay behind a small inverter, with its wire, to drive st_clkbuf
.subckt delay_output IN OUT VDD VSS
xin mid IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip mid IN VDD VDD sg13_lv_pmos w=1u l=0.13u
xon OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u
xop OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u
cwire_out OUT VSS 5f
.ends delay_output

* CK800 from the logic's clock driver into st_div
.subckt ck800_driver IN OUT VDD VSS
xin mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u
xip mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u
xon OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u
xop OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends ck800_driver
