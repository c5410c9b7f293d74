* rx_slice CK to Y at 35 mV of overdrive, driven by the real rx_amp
.include bench/fixtures.sp
.param vdd=1.2
.param tck=1.25n
.param h1=0.042
.param over=0.035

* PAD source levels, found from the DC transfer below
.param pcm=0.15
.param p1hi=0.2 p1lo=0.16 p0hi=0.14 p0lo=0.1
.param thp=0.342 thm=0.258

vdd vdd 0 {vdd}

* bias, reference, pad and amplifier
xbias ib0 vref vdd 0 amp_bias
vsrc src 0 pwl(0 {pcm} 0.70n {pcm} 0.80n {p1hi} 1.95n {p1hi} 2.05n {p1lo} 3.20n {p1lo}
+ 3.30n {p1hi} 4.45n {p1hi} 4.55n {p1lo} 5.70n {p1lo} 5.80n {p0lo} 6.95n {p0lo} 7.05n {p0hi}
+ 8.20n {p0hi} 8.30n {p0lo} 9.45n {p0lo} 9.55n {p0hi})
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

* 800 MHz clocks with 50 ps edges through 50 ohm
vck0 ck0s 0 pulse(0 {vdd} 0.375n 50p 50p {tck/2-50p} {tck})
vck1 ck1s 0 pulse({vdd} 0 0.375n 50p 50p {tck/2-50p} {tck})
rck0 ck0s ck0 50
rck1 ck1s ck1 50
vrstb rstbs 0 pwl(0 0 0.2n 0 0.25n {vdd})
rrstb rstbs rstb 200

* FORCE holds SEL, so every Y edge comes from data: FVAL high picks the Vref+h1
* slicer for the first four levels and low picks the Vref-h1 slicer for the rest
vforce forces 0 {vdd}
rforce forces force 200
vfval fvals 0 pwl(0 {vdd} 6.2n {vdd} 6.25n 0)
rfval fvals fval 200

.include analog/rx_slice.sp
xslice outp th0 th1 th2 th3 ck0 ck1 rstb force fval y0 y1 vdd 0 rx_slice

* capture ring inputs
xring y0 y1 ck0 ck1 vdd 0 ring_inputs

.control
setplot const

* same values as the .params above
let h1 = 0.042
let over = 0.035
let tck = 1.25e-9

* OUTP against the PAD source, balance where PAD = VREF
dc vsrc 0 0.6 1m
let vdiff = v(pad) - v(vref)
meas dc pcm when vdiff=0
meas dc cm find v(outp) when vdiff=0
let target = cm + h1 + over
meas dc p1hi when v(outp)=$&target
let target = cm + h1 - over
meas dc p1lo when v(outp)=$&target
let target = cm - h1 + over
meas dc p0hi when v(outp)=$&target
let target = cm - h1 - over
meas dc p0lo when v(outp)=$&target
let slope = 2*over/(p1hi - p1lo)
setplot const
let level = vector(5)
let level[0] = dc1.pcm
let level[1] = dc1.p1hi
let level[2] = dc1.p1lo
let level[3] = dc1.p0hi
let level[4] = dc1.p0lo
let slope = dc1.slope
let cm = dc1.cm
let thp = cm + h1
let thm = cm - h1
alterparam thp = $&thp
alterparam thm = $&thm

* Measured edges: rise and fall on the Vref+h1 slicer, fall and rise on the
* Vref-h1 slicer, each level held for one clock period.
let edge = vector(4)
let edge[0] = 0.4e-9 + 3*tck
let edge[1] = 0.4e-9 + 4*tck
let edge[2] = 0.4e-9 + 7*tck
let edge[3] = 0.4e-9 + 8*tck
let sign = vector(4)
let sign[0] = 1
let sign[1] = -1
let sign[2] = -1
let sign[3] = 1
let od = vector(4)
let delay = vector(4)
let kick = vector(4)

* The second run corrects each level by the overdrive that the first one saw.
* OUTP and the hold caps settle slowly after the operating point (bias mirror
* and threshold RC of tens of ns), so the DC levels alone miss by a few mV.
let pass = 0
dowhile pass < 2
  let value = level[0]
  alterparam pcm = $&value
  let value = level[1]
  alterparam p1hi = $&value
  let value = level[2]
  alterparam p1lo = $&value
  let value = level[3]
  alterparam p0hi = $&value
  let value = level[4]
  alterparam p0lo = $&value
  reset
  tran 5p 11.4n
  let half = v(vdd)[0]/2

  let k = 0
  dowhile k < 4
    let at = edge[k] - 20e-12
    let from = edge[k] - 100e-12
    meas tran vin find v(outp) at=$&at
    if k < 2
      meas tran vth find v(th0) at=$&at
    else
      meas tran vth find v(th1) at=$&at
    end
    let od[k] = sign[k]*(vin - vth)
    if sign[k] > 0
      meas tran tk trig v(ck0) val=$&half rise=1 td=$&from targ v(y0) val=$&half rise=1 td=$&from
    else
      meas tran tk trig v(ck0) val=$&half rise=1 td=$&from targ v(y0) val=$&half fall=1 td=$&from
    end
    let delay[k] = tk
    let to = edge[k] + 150e-12
    meas tran kmax max v(outp) from=$&at to=$&to
    meas tran kmin min v(outp) from=$&at to=$&to
    let kick[k] = kmax - vin
    if vin - kmin > kick[k]
      let kick[k] = kmin - vin
    end
    let k = k + 1
  end

  let level[1] = level[1] + (over - od[0])/slope
  let level[2] = level[2] - (over - od[1])/slope
  let level[4] = level[4] - (over - od[2])/slope
  let level[3] = level[3] + (over - od[3])/slope
  let pass = pass + 1
end

let value = cm
echo "outp_cm = $&value"
let value = 1000*vecmin(od)
echo "overdrive_min_mv = $&value"
let value = 1000*vecmax(od)
echo "overdrive_max_mv = $&value"
* largest move of OUTP in the first 150 ps of a decision, both phases clocked
let value = 1000*kick[0]
echo "outp_kick_high_rise_mv = $&value"
let value = 1000*kick[1]
echo "outp_kick_high_fall_mv = $&value"
let value = 1000*kick[2]
echo "outp_kick_low_fall_mv = $&value"
let value = 1000*kick[3]
echo "outp_kick_low_rise_mv = $&value"
let value = delay[0]*1e12
echo "ck_to_y_high_rise_ps = $&value"
let value = delay[1]*1e12
echo "ck_to_y_high_fall_ps = $&value"
let value = delay[3]*1e12
echo "ck_to_y_low_rise_ps = $&value"
let value = delay[2]*1e12
echo "ck_to_y_low_fall_ps = $&value"
let value = vecmax(delay)*1e12
echo "ck_to_y_ps = $&value"
.endc
.end
