* rx_slice first bit after the gate opens, idling phase holding a stale 1
.param vdd=1.2
.param h1=0.042
.param dmid=0.015
.param tck=1.25n
.param ui=625p
.param t1=1.3n

vdd vdd 0 {vdd}

* bias, reference and amplifier, OUTN with its dummy slicer load
xbias ib0 ib1 ib2 ib3 vdd 0 bias_gen
rib1 vdd ib1 1k
rib2 vdd ib2 1k
rib3 vdd ib3 1k
xvref vref vdd 0 vref_gen
xamp pad vref outp outn ib0 vdd 0 rx_amp
xd0 outn thd 0 dn0p dn0n vdd 0 rx_slicer
xd1 outn thd 0 dn1p dn1n vdd 0 rx_slicer
xd2 outn thd 0 dn2p dn2n vdd 0 rx_slicer
xd3 outn thd 0 dn3p dn3n vdd 0 rx_slicer
vthd thd 0 {vdd/4}

* PAD: low preamble at the first two gated edges, then bit 0 at VREF+dmid, which puts
* OUTP between Vref-h1 and Vref+h1
vpad pads 0 pwl(0 0 {t1+2*ui-0.7*ui} 0 {t1+2*ui-0.7*ui+100p} {vdd/8+dmid}
+ {t1+3*ui-0.7*ui} {vdd/8+dmid} {t1+3*ui-0.7*ui+100p} 0)
rpad pads pad 20

* thresholds (Vref = OUTP CM = VDD/4) through the ladder and tree impedance onto the hold caps
vthp thps 0 {vdd/4+h1}
vthm thms 0 {vdd/4-h1}
xrth0 thps th0 0 rppd w=1u l=28u b=0
xrth1 thms th1 0 rppd w=1u l=28u b=0
xrth2 thps th2 0 rppd w=1u l=28u b=0
xrth3 thms th3 0 rppd w=1u l=28u b=0
xcth0 th0 0 cap_cmim w=32u l=32u
xcth1 th1 0 cap_cmim w=32u l=32u
xcth2 th2 0 cap_cmim w=32u l=32u
xcth3 th3 0 cap_cmim w=32u l=32u

* gate opens at 1 ns: RSTB rises, then the clocks start. CK1 idles high, so phase 1
* idles in evaluation holding its last decision.
vrstb rstbs 0 pwl(0 0 1n 0 1.05n {vdd})
rrstb rstbs rstb 200
vck0 ck0s 0 pulse(0 {vdd} {t1-25p} 50p 50p {tck/2-50p} {tck})
vck1 ck1s 0 pulse({vdd} 0 {t1-25p} 50p 50p {tck/2-50p} {tck})
rck0 ck0s ck0 50
rck1 ck1s ck1 50
vforce force 0 0
vfval fval 0 0

.include analog/rx_slice.sp
xslice outp th0 th1 th2 th3 ck0 ck1 rstb force fval y0 y1 vdd 0 rx_slice

* capture load in place of rx_deser
cy0 y0 0 5f
cy1 y1 0 5f

* stale 1 from the previous burst on both phase-1 slicers
.ic v(xslice.s2p)={vdd} v(xslice.s2n)=0 v(xslice.s3p)={vdd} v(xslice.s3n)=0

.tran 2p {t1+4*ui}

.control
run
* same values as the .params above
let t1 = 1.3e-9
let ui = 625e-12
let half = v(vdd)[0]/2

* the stale 1 reaches the phase-1 latches when RSTB rises
meas tran stale_q2 find v(xslice.q2) at=1.25e-9

* bit 0 is decided by phase 0 at the third gated edge and captured at the fourth (CK1 rising)
let tbit = t1 + 2*ui
let tcap = t1 + 3*ui - 20p
meas tran in_bit0 find v(outp) at=$&tbit
meas tran th_low find v(th1) at=$&tbit
meas tran th_high find v(th0) at=$&tbit
meas tran y1_pre find v(y1) at=$&tcap
meas tran y0_bit0 find v(y0) at=$&tcap
let above_low_mv = (in_bit0 - th_low)*1000
let below_high_mv = (th_high - in_bit0)*1000
let first_bit = 0
if y0_bit0 > half
  let first_bit = 1
end
let preamble_fresh = 0
if y1_pre < half
  let preamble_fresh = 1
end
let first_bit_ok = first_bit * preamble_fresh
echo "bit0_above_low_mv = $&above_low_mv"
echo "bit0_below_high_mv = $&below_high_mv"
echo "preamble_y1 = $&preamble_fresh"
echo "first_bit = $&first_bit"
echo "first_bit_ok = $&first_bit_ok"
.endc
.end
