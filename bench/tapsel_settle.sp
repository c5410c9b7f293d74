* rx_tapsel settling after a full-scale code step, and kickback from a clocked slicer
.include bench/fixtures.sp
.param vdd=1.2
.param tck=1.25n
.param tstep=20n

vdd vdd 0 {vdd}

* the lane's bias into the amplifier and the ladder
xbias ib0 ib1 vref vdd 0 bias_ref
xladder ib1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 rx_ladder

* Code 0 to 63 at tstep, from register outputs with 100 ps edges: L0 and H0 fall as L7 and
* H7 rise, and the other lines stay low.
vsel sels 0 pwl(0 0 {tstep} 0 {tstep+100p} {vdd})
vdesel desels 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} 0)
rl7 sels l7 100
rh7 sels h7 100
rl0 desels l0 100
rh0 desels h0 100
xtapsel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ l0 0 0 0 0 0 0 l7 h0 0 0 0 0 0 0 h7 th vdd 0 rx_tapsel

* its slicer, clocked at 800 MHz, with OUTP of the real rx_amp 20 mV above the final threshold
.param psrc=0.3
vsrc src 0 {psrc}
rsrc src pad 40
xpad pad vdd 0 dq_pad
xamp pad vref inp outn ib0 vdd 0 pin_amp
xothers inp vdd slicer_inputs count=3
vck cks 0 pulse(0 {vdd} 0.5n 50p 50p {tck/2-50p} {tck})
rck cks ck 50
xslicer inp th ck outp outn1 vdd 0 rx_slicer
xlatch outp outn1 vdd q vdd 0 rx_srlatch

.tran 10p 250n

.control
setplot const

* PAD source level that puts OUTP 20 mV above the top tap, where TH ends
op
let toptap = v(t63)
setplot const
let level = op1.toptap + 0.02
dc vsrc 0 0.8 0.5m
meas dc psrc when v(inp)=$&level
setplot const
let value = dc1.psrc
alterparam psrc = $&value
reset
tran 10p 250n
* same value as the .param above
let tstep = 20e-9

* TH settles to the top tap, which the selector loads with no DC current. Settling is
* judged against the tap, and no settle time is printed unless TH has come within
* 1 mV of it by the end, because a crossing taken while TH still moves means nothing.
meas tran final avg v(th) from=240n to=250n
meas tran ripple pp v(th) from=240n to=250n
meas tran tap63 avg v(t63) from=240n to=250n
let target = tap63 - 0.002
meas tran tcross when v(th)=$&target rise=1 td=$&tstep
let settle_ns = (tcross - tstep)*1e9
let kick_pp_mv = ripple*1000
let error_mv = abs(final - tap63)*1000
if error_mv < 1
  echo "settle_2mv_ns = $&settle_ns"
else
  echo "TH is $&error_mv mV from tap63 at the end of the run, so it has not settled"
end
echo "th_kick_pp_mv = $&kick_pp_mv"
echo "th_minus_tap63_mv = $&error_mv"
.endc
.end
