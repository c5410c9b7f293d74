* rx_ladder taps on a V/R bias current
.include bench/fixtures.sp
.param vdd=1.2

vdd vdd 0 {vdd}

* the lane's bias: IB0 feeds rx_amp, IB1 the ladder
xbias ib0 ib vref vdd 0 bias_ref
vib ib ibl 0
cwire_ib ibl 0 20f

xladder ibl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vddl 0 rx_ladder
vladder vdd vddl 0

* rx_amp with both inputs on VREF, so OUTP sits at the common mode the taps must span
xamp vref vref outp outn ib0 vdd 0 rx_amp

.control
op
let cm = v(outp)
let lsbmax = 0
let k = 1
dowhile k < 64
  let km = k - 1
  let step = v(t{$&k}) - v(t{$&km})
  if step > lsbmax
    let lsbmax = step
  end
  let k = k + 1
end
let lsb_max_mv = lsbmax*1000
let span_low_mv = (cm - v(t0))*1000
let span_high_mv = (v(t63) - cm)*1000
let ladder_ua = abs(i(vladder))*1e6
echo "cm_v = $&cm"
echo "tap0_v = $&v(t0)"
echo "tap63_v = $&v(t63)"
echo "lsb_max_mv = $&lsb_max_mv"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
let ib_ua = abs(i(vib))*1e6
echo "ib_ua = $&ib_ua"
echo "ladder_vdd_ua = $&ladder_ua"
.endc
.end
