* div_reset: st_div on CK800 through a clock driver, logic reset released and applied while the clock runs

vdd vdd 0 {vdd}
vcb vdd_cb 0 {vdd}
vdv vdd_dv 0 {vdd}

* 800 MHz clock, rising edges at 1 ns + k x 1.25 ns, running through the reset
vck ck_s 0 pulse(0 {vdd} 1n 100p 100p 525p 1.25n)
rck ck_s ck 200

* logic reset: released at 4.3 ns and applied again at 18.1 ns, both in the clock's low half
vrst rst_s 0 pwl(0 0 4.3n 0 4.4n {vdd} 18.1n {vdd} 18.2n 0)
rrst rst_s rstb 1k

* CK800 driver
xd1p ck_1 ck vdd_cb vdd_cb sg13_lv_pmos w=2u l=0.13u
xd1n ck_1 ck 0 0 sg13_lv_nmos w=1u l=0.13u
xd2p ckin ck_1 vdd_cb vdd_cb sg13_lv_pmos w=4u l=0.13u
xd2n ckin ck_1 0 0 sg13_lv_nmos w=2u l=0.13u
cwire_ckin ckin 0 20f
xdut ckin rstb rclk vdd_dv 0 st_div

* read clock inputs of 16 capture rings and the logic's clock buffer
crclk rclk 0 60f

.control
tran 5p 21n
meas tran trel when v(rstb)={vdd/2} rise=1
meas tran tck1 when v(ckin)={vdd/2} rise=1 td=trel
meas tran tck2 when v(ckin)={vdd/2} rise=2 td=trel
meas tran tr1 when v(rclk)={vdd/2} rise=1
meas tran tr2 when v(rclk)={vdd/2} rise=2
meas tran tr3 when v(rclk)={vdd/2} rise=3
meas tran tf1 when v(rclk)={vdd/2} fall=1
meas tran vheld max v(rclk) from=0 to=4.3n
meas tran vclosed max v(rclk) from=18.6n to=21n
meas tran icb avg i(vcb) from=tr1 to=tr3
meas tran idv avg i(vdv) from=tr1 to=tr3
let period = (tr3 - tr1)/2*1e9
let high = (tf1 - tr1)*1e9
let ok = (tr1 gt tck1) * (tr1 lt tck2) * (vheld lt 0.1) * (vclosed lt 0.1)
let held = vheld*1e3
let closed = vclosed*1e3
let latency = (tr1 - tck1)*1e12
let buf = -icb*1e6
let div = -idv*1e6
echo "rclk_period_ns = $&period"
echo "rclk_high_ns = $&high"
echo "first_edge_ok = $&ok"
echo "first_edge_latency_ps = $&latency"
echo "rclk_reset_max_mv = $&held"
echo "rclk_closed_max_mv = $&closed"
echo "driver_vdd_ua = $&buf"
echo "div_vdd_ua = $&div"
.endc
.end
