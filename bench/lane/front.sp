* lane characterisation: DQ pin up to its slice, and the idle strobe path

* one bit from the DRAM bench through the channel, 200 fF at the pad less rx_term's 57 fF
vdrv drive_dq 0 pulse(0 {vddq} {pulse_launch - edge/2} {edge} {edge} {ui - edge} 1u 1)
xdrv_dq drive_dq near_dq dram_drv
xch_dq near_dq pad channel
cpad_dq pad vssd 143f

* the pin up to its slice, clocks stopped and the gate closed, the ring's input gates on Y and the clocks
* Each selector is held at code 0 (L0 and H0 high), since with no line high its TH would float.
xpin pad vref ib0 ib1 vssd vssd vssd vssd vssd vssd
+ vdd_pin vssd vssd vssd vssd vssd vssd vssd vdd_pin vssd vssd vssd vssd vssd vssd vssd
+ vdd_pin vssd vssd vssd vssd vssd vssd vssd vdd_pin vssd vssd vssd vssd vssd vssd vssd
+ vdd_pin vssd vssd vssd vssd vssd vssd vssd vdd_pin vssd vssd vssd vssd vssd vssd vssd
+ vdd_pin vssd vssd vssd vssd vssd vssd vssd vdd_pin vssd vssd vssd vssd vssd vssd vssd
+ vssd vssd vssd y0 y1 ck0 ck1 vdd_pin vssd rx_front
xring y0 y1 ck0 ck1 vdd_pin vssd ring_inputs

* The strobe path idle, for its bias currents and its load on VSS_die (local supply filters and
* device capacitance), which moves the pulses by about 1 mV.
xstrobe padt padc ib2 ib3 vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd
+ vssd vssd vssd vssd vssd vssd vssd vssd ckout gate rclk vdd_strobe vssd strobe
