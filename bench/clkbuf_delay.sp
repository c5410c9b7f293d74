* clkbuf_delay: st_clkbuf edge delays into the 16 deskew inputs and the trunk
.include bench/fixtures.sp

vdd vdd 0 {vdd}
vcb vdd_cb 0 {vdd}
vld vdd_l 0 {vdd}

* gate open before the first edge, so the bleeder sets the supply at DC
vgt gate_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
rgt gate_s gate 100

* 800 MHz clock through the output stage of st_delay
vck ck_s 0 pulse(0 {vdd} 0.5n 100p 100p 525p 1.25n)
rck ck_s ck 100
xdrv ck in vdd 0 delay_output

xdut in gate ckout vdd_cb 0 st_clkbuf

* the 16 pins at deskew mid code
xpin ckout gate ck0 ck1 vdd_l 0 trunk_pin
xpins ckout gate vdd_l 0 other_pins

.control
tran 5p 10n
meas tran tir when v(in)={vdd/2} rise=1 td=5n
meas tran tor when v(ckout)={vdd/2} rise=1 td=$&tir
meas tran tif when v(in)={vdd/2} fall=1 td=5n
meas tran tof when v(ckout)={vdd/2} fall=1 td=$&tif
meas tran icb avg i(vcb) from=5n to=10n
let rise = (tor - tir)*1e12
let fall = (tof - tif)*1e12
let current = -1e6*icb
echo "clkbuf_rise_ps = $&rise"
echo "clkbuf_fall_ps = $&fall"
echo "clkbuf_vdd_ua = $&current"
.endc
.end
