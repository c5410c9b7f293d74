* bias_gen sink current against its pin voltage
.param vdd=1.2

vdd vdd 0 {vdd}
xbias ib0 ib1 ib2 ib3 vdd 0 bias_gen
vpin ib0 0 0.65
vib1 vdd ib1 0
vib2 vdd ib2 0
vib3 vdd ib3 0

.control
set noaskquit
op
let vtop = v(vdd)
dc vpin 0.2 $&vtop 0.01
let ib = -i(vpin)*1e6
meas dc ib_05_ua find ib at=0.5
meas dc ib_065_ua find ib at=0.65
let ib_vdd_ua = ib[length(ib)-1]
echo "ib_vdd_ua = $&ib_vdd_ua"
let low_pct = 100*(ib_05_ua/ib_065_ua - 1)
let high_pct = 100*(ib_vdd_ua/ib_065_ua - 1)
echo "sink_low_pct = $&low_pct"
echo "sink_high_pct = $&high_pct"
let knee = 0.98*ib_065_ua
meas dc pin_knee_v when ib=knee rise=1
.endc
.end
