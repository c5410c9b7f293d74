* rx_slicer input-referred offset by a slow ramp at the mid threshold, driven by the real rx_amp
.include bench/fixtures.sp
.param vdd=1.2
.param tck=1.25n

* PAD source ends of the ramp and the threshold, found from the DC transfer below
.param pfrom=0.12 pto=0.16
.param vth=0.3

vdd vdd 0 {vdd}

* bias, reference, pad and amplifier
xbias ib0 vref vdd 0 amp_bias
vsrc src 0 pwl(0 {pfrom} 5n {pfrom} 105n {pto})
rsrc src pad 40
xpad pad vdd 0 dq_pad
xamp pad vref inp outn ib0 vdd 0 pin_amp

* the other three slicers of the pin on OUTP
xothers inp vdd slicer_inputs count=3

* threshold at CM
vthr thsrc 0 {vth}
xth thsrc th 0 threshold_hold

vck cksrc 0 pulse(0 {vdd} 0.5n 50p 50p {tck/2-50p} {tck})
rck cksrc ck 50

xslicer inp th ck outp outn1 vdd 0 rx_slicer
xlatch outp outn1 vdd q vdd 0 rx_srlatch

.control
setplot const

* OUTP (inp) against the PAD source, CM where PAD = VREF; ramp from CM - 40 mV to CM + 40 mV
dc vsrc 0 0.6 0.5m
let vdiff = v(pad) - v(vref)
meas dc cm find v(inp) when vdiff=0
let level = cm - 0.04
meas dc pfrom when v(inp)=$&level
let level = cm + 0.04
meas dc pto when v(inp)=$&level
setplot const
let value = dc1.pfrom
alterparam pfrom = $&value
let value = dc1.pto
alterparam pto = $&value
let value = dc1.cm
alterparam vth = $&value
reset

tran 10p 106n
let half = v(vdd)[0]/2
meas tran tflip when v(q)=$&half rise=1
let tin = tflip - 0.3e-9
meas tran src_at find v(src) at=$&tin
meas tran vth_at find v(th) at=$&tin

* the source level at the deciding edge, referred to OUTP through the DC transfer
let value = src_at
setplot dc1
meas dc vin_at find v(inp) at=$&value
setplot const
let value = 1000*(dc1.vin_at - tran1.vth_at)
echo "offset_mv = $&value"
.endc
.end
