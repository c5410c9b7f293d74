* rx_slice first bit after the gate opens, idling phase holding a stale 1
.include bench/fixtures.sp
.param vdd=1.2
.param h1=0.042
.param tck=1.25n
.param ui=625p
.param t1=1.3n

* bit 0 on the first gated edge (edge 0) or the second (edge 1); PAD levels from the DC transfer
.param edge=0
.param pcm=0.15 thp=0.342 thm=0.258

vdd vdd 0 {vdd}

* bias, reference, pad and amplifier
xbias ib0 vref vdd 0 amp_bias

* PAD low through the preamble, bit 0 at VREF, which puts OUTP at CM, between
* Vref-h1 and Vref+h1, then low again
vsrc src 0 pwl(0 0 {t1+edge*ui-0.7*ui} 0 {t1+edge*ui-0.7*ui+100p} {pcm}
+ {t1+edge*ui+0.3*ui} {pcm} {t1+edge*ui+0.3*ui+100p} 0)
rsrc src pad 40
xpad pad vdd 0 dq_pad
xamp pad vref outp outn ib0 vdd 0 pin_amp

* thresholds CM +- h1
vthp thps 0 {thp}
vthm thms 0 {thm}
xth0 thps th0 0 threshold_hold
xth1 thms th1 0 threshold_hold
xth2 thps th2 0 threshold_hold
xth3 thms th3 0 threshold_hold

* Gate opens at 1 ns: RSTB rises, then the clocks start. CK1 idles high, so phase 1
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

* capture ring inputs
xring y0 y1 ck0 ck1 vdd 0 ring_inputs

* stale 1 from the previous burst on both phase-1 slicers
.ic v(xslice.s2p)={vdd} v(xslice.s2n)=0 v(xslice.s3p)={vdd} v(xslice.s3n)=0

.control
setplot const

* same values as the .params above
let h1 = 0.042
let t1 = 1.3e-9
let ui = 625e-12

* CM and the PAD level that gives it
dc vsrc 0 0.6 1m
let vdiff = v(pad) - v(vref)
meas dc pcm when vdiff=0
meas dc cm find v(outp) when vdiff=0
setplot const
let pcm = dc1.pcm
let thp = dc1.cm + h1
let thm = dc1.cm - h1
alterparam pcm = $&pcm
alterparam thp = $&thp
alterparam thm = $&thm

* Each Y is read just before the other phase's next rising edge, where rx_deser stores it.
let ok = vector(2)
let case = 0
dowhile case < 2
  alterparam edge = $&case
  reset
  tran 5p 4n
  let half = v(vdd)[0]/2

  * the stale 1 reaches the phase-1 latches when RSTB rises
  meas tran stale_q2 find v(xslice.q2) at=1.25e-9

  * bit 0 and the bit before it, each on the edge after the other
  let tbit = t1 + case*ui
  meas tran in_bit0 find v(outp) at=$&tbit
  let tcap = t1 + (case + 1)*ui - 20e-12
  if case = 0
    meas tran bit0 find v(y0) at=$&tcap
    let tpre = t1 - 20e-12
    meas tran before find v(y1) at=$&tpre
  else
    meas tran bit0 find v(y1) at=$&tcap
    let tpre = t1 + ui - 20e-12
    meas tran before find v(y0) at=$&tpre
  end
  let ok[case] = 0
  if bit0 > half
    let ok[case] = 1
  end
  let value = (in_bit0 - thm)*1000
  echo "bit0_above_low_mv_edge$&case = $&value"
  let value = (thp - in_bit0)*1000
  echo "bit0_below_high_mv_edge$&case = $&value"
  let value = before/v(vdd)[0]
  echo "history_edge$&case = $&value"
  let case = case + 1
end

let value = ok[0]
echo "first_bit_edge0 = $&value"
let value = ok[1]
echo "first_bit_edge1 = $&value"
let value = ok[0]*ok[1]
echo "first_bit_ok = $&value"
.endc
.end
