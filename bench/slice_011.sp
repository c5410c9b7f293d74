* rx_slice and rx_deser with 0-1-1 patterns whose middle bits lie between the thresholds
.include bench/fixtures.sp
.param vdd=1.2
.param h1=0.042
.param dmid=0.015
.param phigh=0.3
.param tck=1.25n
.param ui=625p
.param t1=1.3n

vdd vdd 0 {vdd}

* bias, reference and amplifier
xbias ib0 vref vdd 0 amp_bias
xamp pad vref outp outn ib0 vdd 0 pin_amp

* PAD: 0, {phigh}, or VREF +-dmid for a bit that follows the opposite bit, so that
* at OUTP it lies between Vref-h1 and Vref+h1
vpad pads 0 pwl(0 0 {t1+0*ui-0.7*ui} 0 {t1+0*ui-0.7*ui+100p} 0 {t1+1*ui-0.7*ui} 0 
+ {t1+1*ui-0.7*ui+100p} 0 {t1+2*ui-0.7*ui} 0 {t1+2*ui-0.7*ui+100p} {vdd/8+dmid} 
+ {t1+3*ui-0.7*ui} {vdd/8+dmid} {t1+3*ui-0.7*ui+100p} {phigh} {t1+4*ui-0.7*ui} {phigh} 
+ {t1+4*ui-0.7*ui+100p} {vdd/8-dmid} {t1+5*ui-0.7*ui} {vdd/8-dmid} {t1+5*ui-0.7*ui+100p} 0 
+ {t1+6*ui-0.7*ui} 0 {t1+6*ui-0.7*ui+100p} 0 {t1+7*ui-0.7*ui} 0 
+ {t1+7*ui-0.7*ui+100p} {vdd/8+dmid} {t1+8*ui-0.7*ui} {vdd/8+dmid} 
+ {t1+8*ui-0.7*ui+100p} {phigh} {t1+9*ui-0.7*ui} {phigh} {t1+9*ui-0.7*ui+100p} {phigh} 
+ {t1+10*ui-0.7*ui} {phigh} {t1+10*ui-0.7*ui+100p} {vdd/8-dmid} {t1+11*ui-0.7*ui} {vdd/8-dmid} 
+ {t1+11*ui-0.7*ui+100p} {vdd/8+dmid} {t1+12*ui-0.7*ui} {vdd/8+dmid} 
+ {t1+12*ui-0.7*ui+100p} {phigh} {t1+13*ui-0.7*ui} {phigh} {t1+13*ui-0.7*ui+100p} {vdd/8-dmid} 
+ {t1+14*ui-0.7*ui} {vdd/8-dmid} {t1+14*ui-0.7*ui+100p} 0 {t1+15*ui-0.7*ui} 0 
+ {t1+15*ui-0.7*ui+100p} {vdd/8+dmid} {t1+16*ui-0.7*ui} {vdd/8+dmid} 
+ {t1+16*ui-0.7*ui+100p} {phigh} {t1+17*ui-0.7*ui} {phigh} {t1+17*ui-0.7*ui+100p} {vdd/8-dmid} 
+ {t1+18*ui-0.7*ui} {vdd/8-dmid} {t1+18*ui-0.7*ui+100p} {vdd/8+dmid} 
+ {t1+19*ui-0.7*ui} {vdd/8+dmid} {t1+19*ui-0.7*ui+100p} {phigh})
rpad pads pad 20  $ the 40 ohm driver and the 40 ohm termination as one source

* thresholds, Vref = OUTP CM = VDD/4
vthp thps 0 {vdd/4+h1}
vthm thms 0 {vdd/4-h1}
xth0 thps th0 0 threshold_hold
xth1 thms th1 0 threshold_hold
xth2 thps th2 0 threshold_hold
xth3 thms th3 0 threshold_hold

* clocks with 50 ps edges through 50 ohm, gate opening at 1 ns
vck0 ck0s 0 pulse(0 {vdd} {t1-25p} 50p 50p {tck/2-50p} {tck})
vck1 ck1s 0 pulse({vdd} 0 {t1-25p} 50p 50p {tck/2-50p} {tck})
rck0 ck0s ck0 50
rck1 ck1s ck1 50
vrstb rstbs 0 pwl(0 0 1n 0 1.05n {vdd})
rrstb rstbs rstb 200
vrclk rclks 0 pulse(0 {vdd} {t1+0.3n} 50p 50p {2*tck-50p} {4*tck})
rrclk rclks rclk 50
vforce force 0 0
vfval fval 0 0

.include analog/rx_slice.sp
xslice outp th0 th1 th2 th3 ck0 ck1 rstb force fval y0 y1 vdds 0 rx_slice
vslice vdd vdds 0
vhsel hsel 0 0
xdeser y0 y1 ck0 ck1 rstb rclk hsel hsel q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 rx_deser

.tran 2p {t1+22*ui}

.control
run
* same values as the .params above
let t1 = 1.3e-9
let ui = 625e-12
let half = v(vdd)[0]/2
compose expected values 0 0 1 1 0 0 0 1 1 1 0 1 1 0 0 1 1 0 1 1
let nbits = length(expected)

* bit k is sampled by CK0 (k even) or CK1 (k odd) at t1 + k ui and stored at ring position k,
* the store of pair k/2 on its phase, read at the end of the run (the pattern has 20 bits)
let errors = 0
let tend = t1 + 21.5*ui
let k = 0
foreach node x0_0b x0_1b x1_0b x1_1b x2_0b x2_1b x3_0b x3_1b x4_0b x4_1b x5_0b x5_1b x6_0b x6_1b x7_0b x7_1b x8_0b x8_1b x9_0b x9_1b
  meas tran captured find v(xdeser.$node) at=$&tend
  let bit = 0
  if captured > half
    let bit = 1
  end
  if bit <> expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end

* CK to Y on transitions that come from the data, not from a new SEL
let tk = t1 + 2*ui - 50p
meas tran cky_rise0 trig v(ck0) val=$&half rise=1 td=$&tk targ v(y0) val=$&half rise=1 td=$&tk
let tk = t1 + 7*ui - 50p
meas tran cky_rise1 trig v(ck1) val=$&half rise=1 td=$&tk targ v(y1) val=$&half rise=1 td=$&tk
let tk = t1 + 10*ui - 50p
meas tran cky_fall0 trig v(ck0) val=$&half rise=1 td=$&tk targ v(y0) val=$&half fall=1 td=$&tk
let tk = t1 + 5*ui - 50p
meas tran cky_fall1 trig v(ck1) val=$&half rise=1 td=$&tk targ v(y1) val=$&half fall=1 td=$&tk
let ck_to_y = cky_rise0
if cky_rise1 > ck_to_y
  let ck_to_y = cky_rise1
end
if cky_fall0 > ck_to_y
  let ck_to_y = cky_fall0
end
if cky_fall1 > ck_to_y
  let ck_to_y = cky_fall1
end
let ck_to_y_ps = ck_to_y*1e12
* supply current of the four slicers, latches and muxes over the data bits
let tfrom = t1
let tto = t1 + 20*ui
meas tran islice avg i(vslice) from=$&tfrom to=$&tto
let slice_vdd_ua = abs(islice)*1e6
echo "slice_vdd_ua = $&slice_vdd_ua"
echo "errors = $&errors"
echo "bits = $&nbits"
echo "ck_to_y_ps = $&ck_to_y_ps"
.endc
.end
