* rx_slicer input-referred offset by a slow ramp at the mid threshold, driven by the real rx_amp
.param vdd=1.2
.param tck=1.25n

* PAD source ends of the ramp and the threshold, found from the DC transfer below
.param pfrom=0.12 pto=0.16
.param vth=0.3

vdd vdd 0 {vdd}

* bias, reference, pad and amplifier
xbias ib0 ib1 ib2 ib3 vdd 0 bias_gen
rib1 vdd ib1 1k
rib2 vdd ib2 1k
rib3 vdd ib3 1k
xvref vref vdd 0 vref_gen
vsrc src 0 pwl(0 {pfrom} 5n {pfrom} 105n {pto})
rsrc src pad 40
cpad pad 0 140f  $ pad metal beside the ESD
xterm pad vdd 0 rx_term
xamp pad vref inp outn ib0 vdd 0 rx_amp

* the other three slicers of the pin idle on OUTP, and OUTN carries four more
vthd thd 0 {vdd/4}
xi0 inp thd 0 di0p di0n vdd 0 rx_slicer
xi1 inp thd 0 di1p di1n vdd 0 rx_slicer
xi2 inp thd 0 di2p di2n vdd 0 rx_slicer
xd0 outn thd 0 dn0p dn0n vdd 0 rx_slicer
xd1 outn thd 0 dn1p dn1n vdd 0 rx_slicer
xd2 outn thd 0 dn2p dn2n vdd 0 rx_slicer
xd3 outn thd 0 dn3p dn3n vdd 0 rx_slicer

* threshold at CM through the ladder and tree impedance onto the tapsel hold cap
vthr thsrc 0 {vth}
xrth thsrc th 0 rppd w=1u l=28u b=0
xcth th 0 cap_cmim w=32u l=32u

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
