* rx_tapsel settling after a full-scale code step, and kickback from a clocked slicer
.param vdd=1.2
.param tck=1.25n
.param tstep=20n

vdd vdd 0 {vdd}

* the lane's bias into the ladder
xbias ib0 ib1 ib2 ib3 vdd 0 bias_gen
rib0 vdd ib0 1k
rib2 vdd ib2 1k
rib3 vdd ib3 1k
xladder ib1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 rx_ladder

* code 0 to 63 at tstep, from register outputs with 100 ps edges
vsel sels 0 pwl(0 0 {tstep} 0 {tstep+100p} {vdd})
rsel sels sel 100
xtapsel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sel sel sel sel sel sel th vdd 0 rx_tapsel

* its slicer, clocked at 800 MHz, data 20 mV above the final threshold through the rx_amp load
vin ins 0 {0.3*vdd/1.2+0.165}
xrin ins inp 0 rppd w=2u l=10.25u b=0
camp inp 0 60f
vck cks 0 pulse(0 {vdd} 0.5n 50p 50p {tck/2-50p} {tck})
rck cks ck 50
xslicer inp th ck outp outn vdd 0 rx_slicer
xlatch outp outn vdd q vdd 0 rx_srlatch

.tran 10p 150n

.control
run
* same value as the .param above
let tstep = 20e-9
meas tran final avg v(th) from=140n to=150n
meas tran ripple pp v(th) from=140n to=150n
meas tran tap63 avg v(t63) from=140n to=150n
let target = final - 0.002
meas tran tcross when v(th)=$&target rise=1 td=$&tstep
let settle_ns = (tcross - tstep)*1e9
let kick_pp_mv = ripple*1000
let error_mv = abs(final - tap63)*1000
echo "settle_2mv_ns = $&settle_ns"
echo "th_kick_pp_mv = $&kick_pp_mv"
echo "th_minus_tap63_mv = $&error_mv"
.endc
.end
