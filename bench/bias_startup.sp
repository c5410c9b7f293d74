* bias_gen start-up from a supply ramp, sinks into consumer diodes
.param vdd=1.2

* 20 ns supply ramp, then a 30 mV step to see the loop settle
vdd vdd 0 pwl(0 0 20n {vdd} 2u {vdd} 2.01u {vdd+0.03})

xbias ib0 ib1 ib2 ib3 vdd 0 bias_gen

* a consumer diode PMOS on each sink
vi0 vdd d0 0
xmd0 ib0 ib0 d0 d0 sg13_lv_pmos w=12u l=1u ng=2
xmd1 ib1 ib1 vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xmd2 ib2 ib2 vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xmd3 ib3 ib3 vdd vdd sg13_lv_pmos w=12u l=1u ng=2

.control
set noaskquit
tran 1n 4u 0 2n uic
let ib = i(vi0)*1e6
meas tran ib_on_ua avg ib from=1.8u to=2u
meas tran ib_peak_ua max ib from=0 to=2u
meas tran ib_final_ua avg ib from=3.8u to=4u
meas tran ib_step_peak_ua max ib from=2u to=4u
let startup_overshoot_pct = 100*(ib_peak_ua/ib_on_ua - 1)
let step_overshoot_pct = 100*(ib_step_peak_ua - ib_final_ua)/(ib_final_ua - ib_on_ua)
echo "startup_overshoot_pct = $&startup_overshoot_pct"
echo "step_overshoot_pct = $&step_overshoot_pct"
let settle_band = 0.01*ib_on_ua
meas tran t_on when ib=ib_on_ua-settle_band rise=1
let startup_ns = t_on*1e9
echo "startup_ns = $&startup_ns"
.endc
.end
