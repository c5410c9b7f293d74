* clkbuf_delay: st_clkbuf edge delays into the 16 deskew inputs and the trunk

vdd vdd 0 {vdd}
vcb vdd_cb 0 {vdd}
vld vdd_l 0 {vdd}

* gate open before the first edge, so the bleeder sets the supply at DC
vgt gate_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
rgt gate_s gate 100

* 800 MHz clock through an inverter and the output stage of st_delay (4u/2u) with its 5 fF of wire
vck ck_s 0 pulse(0 {vdd} 0.5n 100p 100p 525p 1.25n)
rck ck_s ck 100
xdan dra ck 0 0 sg13_lv_nmos w=1u l=0.13u
xdap dra ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xdbn in dra 0 0 sg13_lv_nmos w=2u l=0.13u
xdbp in dra vdd vdd sg13_lv_pmos w=4u l=0.13u
cin in 0 5f

xdut in gate ckout vdd_cb 0 st_clkbuf

* one real rx_deskew at mid code and the input stages of the other 15
xdsk ckout 0 0 0 0 vdd_l gate ck0 ck1 vdd_l 0 rx_deskew
xlp ckb_l ckout vdd_l vdd_l sg13_lv_pmos w=15u l=0.13u ng=15
xln ckb_l ckout 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=15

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
