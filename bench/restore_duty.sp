* restore_duty: st_restore duty-cycle error at 800 MHz behind a real rx_amp
.include bench/fixtures.sp

vdd vdd 0 {vdd}
vam vdd_am 0 {vdd}
vrs vdd_rs 0 {vdd}
vgt vdd_gt 0 {vdd}
vbs vdd_bs 0 {vdd}

* DRAM strobe pair: 40 ohm drivers to vddq, 100 ps edges, PADT rising at 0.5 ns
vdt dt 0 pulse(0 {vddq} 0.5n 100p 100p 525p 1.25n)
vdc dc 0 pulse({vddq} 0 0.5n 100p 100p 525p 1.25n)
rdt dt padt 40
rdc dc padc 40
xpadt padt vdd 0 dq_pad
xpadc padc vdd 0 dq_pad

* bias of the amplifier and of st_restore
xbias iba ibr vdd_bs 0 bias_pair

xamp padt padc outp outn iba vdd_am 0 rx_amp
xdut outp outn ibr dqs vdd_rs 0 st_restore

* next stage, the DQS input of st_gate with its clock stopped
xgate dqs ck 0 0 0 0 0 0 0 0 0 gate gated vdd_gt 0 st_gate
vck ck 0 0

.control
tran 5p 12n
meas tran trise when v(dqs)={vdd/2} rise=1 td=7.5n
meas tran tfall when v(dqs)={vdd/2} fall=1 td=7.5n
meas tran trise2 when v(dqs)={vdd/2} rise=2 td=7.5n
meas tran tpad when v(padt)=v(padc) rise=1 td=7.5n
meas tran irs avg i(vrs) from=5n to=10n
let period = trise2 - trise
let thigh = tfall - trise
if thigh < 0
  let thigh = thigh + period
end
let dcd = abs(thigh - period/2)*1e12
let delay = (trise - tpad)*1e12
let current = -irs*1e6
echo "dcd_ps = $&dcd"
echo "pad_to_dqs_ps = $&delay"
echo "restore_vdd_ua = $&current"
.endc
.end
