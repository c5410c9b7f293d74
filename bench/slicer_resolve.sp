* rx_slicer resolve time, 35 mV at the highest threshold, driven by the real rx_amp
.include bench/fixtures.sp
.param vdd=1.2
.param tck=1.25n

* PAD source levels and thresholds, found from the DC transfer below
.param pcm=0.15 phi=0.22 plo=0.2
.param vth=0.425

vdd vdd 0 {vdd}

* bias, reference, pad and amplifier
xbias ib0 vref vdd 0 amp_bias
vsrc src 0 pwl(0 {pcm} 0.2n {pcm} 0.3n {phi} 1.1n {phi} 1.15n {plo} 2.35n {plo} 2.4n {phi}
+ 3.6n {phi} 3.65n {plo} 4.85n {plo} 4.9n {phi} 6.1n {phi} 6.15n {plo}
+ 7.35n {plo} 7.4n {phi} 8.6n {phi} 8.65n {plo})
rsrc src pad 40
xpad pad vdd 0 dq_pad
xamp pad vref inp outn ib0 vdd 0 pin_amp

* threshold
vthr thsrc 0 {vth}
xth thsrc th 0 threshold_hold

* clock with 50 ps edges through 50 ohm
vck cksrc 0 pulse(0 {vdd} 0.475n 50p 50p {tck/2-50p} {tck})
rck cksrc ck 50
cwire_ck ck 0 10f

xslicer inp th ck outp outn1 vdds 0 rx_slicer
vslicer vdd vdds 0
xlatch outp outn1 vdd q vdd 0 rx_srlatch
cwire_q q 0 5f

* the other three slicers on the same amplifier output: Vref-h1 on this clock, both on the other
vlow thlow 0 {vth-0.085}
xthl thlow thl 0 threshold_hold
vckb ckbsrc 0 pulse({vdd} 0 0.475n 50p 50p {tck/2-50p} {tck})
rckb ckbsrc ckb 50
xs1 inp thl ck o1p o1n vdd 0 rx_slicer
xs2 inp th ckb o2p o2n vdd 0 rx_slicer
xs3 inp thl ckb o3p o3n vdd 0 rx_slicer
xl1 o1p o1n vdd q1 vdd 0 rx_srlatch
xl2 o2p o2n vdd q2 vdd 0 rx_srlatch
xl3 o3p o3n vdd q3 vdd 0 rx_srlatch

.control
setplot const

* same values as the .params above
let span = 0.125
let over = 0.035

* OUTP (inp) against the PAD source; CM where PAD = VREF, threshold CM + 125 mV
dc vsrc 0 0.8 1m
let vdiff = v(pad) - v(vref)
meas dc pcm when vdiff=0
meas dc cm find v(inp) when vdiff=0
let target = cm + span + over
meas dc phi when v(inp)=$&target
let target = cm + span - over
meas dc plo when v(inp)=$&target
let slope = 2*over/(phi - plo)
setplot const
let level = vector(3)
let level[0] = dc1.pcm
let level[1] = dc1.phi
let level[2] = dc1.plo
let slope = dc1.slope
let vth = dc1.cm + span
alterparam vth = $&vth

* Decisions at the 5th, 6th and 7th clock edges: above, below, above.
* The second run corrects each level by the overdrive that the first one saw,
* since OUTP and the hold cap settle slowly after the operating point.
let edge = vector(3)
let edge[0] = 5.5e-9
let edge[1] = 6.75e-9
let edge[2] = 8.0e-9
let od = vector(3)
let resolve = vector(3)
let pass = 0
dowhile pass < 2
  let value = level[0]
  alterparam pcm = $&value
  let value = level[1]
  alterparam phi = $&value
  let value = level[2]
  alterparam plo = $&value
  reset
  tran 2p 9n
  let half = v(vdd)[0]/2

  let k = 0
  dowhile k < 3
    let at = edge[k] - 20e-12
    let from = edge[k] - 100e-12
    meas tran vin find v(inp) at=$&at
    meas tran vref find v(th) at=$&at
    if k = 1
      let od[k] = vref - vin
      meas tran tk trig v(ck) val=$&half rise=1 td=$&from targ v(outn1) val=$&half rise=1 td=$&from
    else
      let od[k] = vin - vref
      meas tran tk trig v(ck) val=$&half rise=1 td=$&from targ v(outp) val=$&half rise=1 td=$&from
    end
    let resolve[k] = tk
    let k = k + 1
  end

  let level[1] = level[1] + (over - (od[0] + od[2])/2)/slope
  let level[2] = level[2] - (over - od[1])/slope
  let pass = pass + 1
end

meas tran th_pp pp v(th) from=5n to=9n
meas tran q_hi find v(q) at=6.3n
meas tran q_lo find v(q) at=7.5n
meas tran islicer avg i(vslicer) from=3.0n to=8.0n
let value = vth
echo "threshold_v = $&value"
let value = 1000*vecmin(od)
echo "overdrive_min_mv = $&value"
let value = 1000*vecmax(od)
echo "overdrive_max_mv = $&value"
let value = abs(islicer)*1e6
echo "slicer_vdd_ua = $&value"
let value = resolve[0]*1e12
echo "resolve_pos_ps = $&value"
let value = resolve[1]*1e12
echo "resolve_neg_ps = $&value"
let value = vecmax(resolve)*1e12
echo "resolve_ps = $&value"
let value = th_pp*1000
echo "th_ripple_mv = $&value"
echo "q_after_pos = $&q_hi"
echo "q_after_neg = $&q_lo"
.endc
.end
