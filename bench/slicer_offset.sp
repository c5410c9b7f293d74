* rx_slicer input-referred offset by a slow ramp at the mid threshold
.param vdd=1.2
.param vth=0.3
.param tck=1.25n

vdd vdd 0 {vdd}

* threshold through the ladder and tree impedance onto the tapsel hold cap
vthr thsrc 0 {vth}
xrth thsrc th 0 rppd w=1u l=28u b=0
xcth th 0 cap_cmim w=32u l=32u

* data ramp from -40 to +40 mV about the threshold over 100 ns, through the rx_amp load
vin insrc 0 pwl(0 {vth-0.04} 5n {vth-0.04} 105n {vth+0.04})
xrin insrc inp 0 rppd w=2u l=10.25u b=0
camp inp 0 60f

vck cksrc 0 pulse(0 {vdd} 0.5n 50p 50p {tck/2-50p} {tck})
rck cksrc ck 50

xslicer inp th ck outp outn vdd 0 rx_slicer
xlatch outp outn vdd q vdd 0 rx_srlatch

.tran 10p 106n

.control
run
let half = v(vdd)[0]/2
meas tran tflip when v(q)=$&half rise=1
let tin = tflip - 0.3e-9
meas tran vin_at find v(insrc) at=$&tin
meas tran vth_at find v(th) at=$&tin
let offset_mv = (vin_at - vth_at)*1000
echo "offset_mv = $&offset_mv"
.endc
.end
