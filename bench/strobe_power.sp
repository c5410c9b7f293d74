* strobe_power: supply current of each strobe cell at 800 MHz, gate open, mid code
.include bench/fixtures.sp

* one quiet feed per cell
vam vdd_am 0 {vdd}
vrs vdd_rs 0 {vdd}
vgt vdd_gt 0 {vdd}
vdl vdd_dl 0 {vdd}
vcb vdd_cb 0 {vdd}
vdv vdd_dv 0 {vdd}
vld vdd_ld 0 {vdd}
vbs vdd_bs 0 {vdd}

* DRAM strobe drivers, 40 ohm to vddq, 100 ps edges
vdt dt 0 pulse(0 {vddq} 1n 100p 100p 525p 1.25n)
vdc dc 0 pulse({vddq} 0 1n 100p 100p 525p 1.25n)
rdt dt padt 40
rdc dc padc 40

* bias of the amplifier and of st_restore
xbias iba ibr vdd_bs 0 bias_pair

* CK800 through 100 ohm, gate held open by LOAD and an all-ones pattern
vck ck_s 0 pulse(0 {vdd} 0.8n 100p 100p 525p 1.25n)
rck ck_s ck800 100

* strobe path as in the parent, C = 8, F = 8
xpadt padt vdd_ld 0 dq_pad
xpadc padc vdd_ld 0 dq_pad
xamp padt padc outp outn iba vdd_am 0 rx_amp
xrestore outp outn ibr dqs vdd_rs 0 st_restore
xgate dqs ck800 vdd_gt vdd_gt vdd_gt vdd_gt vdd_gt vdd_gt vdd_gt vdd_gt vdd_gt gate gated vdd_gt 0 st_gate
xdelay gated 0 0 0 vdd_dl 0 0 0 vdd_dl gate delayed vdd_dl 0 st_delay
xclkbuf delayed gate ckout vdd_cb 0 st_clkbuf
xdiv ck800 divrst rclk vdd_dv 0 st_div

* logic reset of st_div released at 1 ns
vdr divrst_s 0 pwl(0 0 1n 0 1.1n {vdd})
rdr divrst_s divrst 1k

* loads: the 16 pins at deskew mid code, and the RCLK inputs of their capture rings
xpin ckout gate ck0 ck1 vdd_ld 0 trunk_pin
xpins ckout gate vdd_ld 0 other_pins
xrings rclk vdd_ld 0 ring_read_clocks count=16

.control
tran 10p 18n
meas tran iam avg i(vam) from=8n to=18n
meas tran irs avg i(vrs) from=8n to=18n
meas tran igt avg i(vgt) from=8n to=18n
meas tran idl avg i(vdl) from=8n to=18n
meas tran icb avg i(vcb) from=8n to=18n
meas tran idv avg i(vdv) from=8n to=18n
meas tran vsup avg v(vdd_am) from=8n to=18n
let half = vsup/2
meas tran trise when v(ckout)=$&half rise=1 td=12n
meas tran tfall when v(ckout)=$&half fall=1 td=12n
meas tran trise2 when v(ckout)=$&half rise=2 td=12n
let period = trise2 - trise
let high = tfall - trise
if high < 0
  let high = high + period
end
let dcd = abs(high - period/2)*1e12
let amp = -1e6*iam
let restore = -1e6*irs
let gate = -1e6*igt
let delay = -1e6*idl
let clkbuf = -1e6*icb
let div = -1e6*idv
let total = amp + restore + gate + delay + clkbuf + div
let energy = total*1e-6*vsup/(16*1.6e9)*1e12
echo "amp_vdd_ua = $&amp"
echo "restore_vdd_ua = $&restore"
echo "gate_vdd_ua = $&gate"
echo "delay_vdd_ua = $&delay"
echo "clkbuf_vdd_ua = $&clkbuf"
echo "div_vdd_ua = $&div"
echo "strobe_vdd_ua = $&total"
echo "strobe_pj_per_bit_per_pin = $&energy"
echo "ckout_dcd_ps = $&dcd"
.endc
.end
