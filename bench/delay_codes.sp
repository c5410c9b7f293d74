* delay_codes: strobe path over all 256 st_delay codes, DQS pads to CK0 and CK1

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vld vdd_ld 0 {vdd}

* codes from register outputs, 1 kohm and the wire across the strobe block, set by the control loop
vc0 c0_s 0 0
vc1 c1_s 0 0
vc2 c2_s 0 0
vc3 c3_s 0 0
vf0 f0_s 0 0
vf1 f1_s 0 0
vf2 f2_s 0 0
vf3 f3_s 0 0
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rf0 f0_s f0 1k
rf1 f1_s f1 1k
rf2 f2_s f2 1k
rf3 f3_s f3 1k
cwire_c0 c0 0 40f
cwire_c1 c1 0 40f
cwire_c2 c2 0 40f
cwire_c3 c3 0 40f
cwire_f0 f0 0 40f
cwire_f1 f1 0 40f
cwire_f2 f2 0 40f
cwire_f3 f3 0 40f

* DRAM strobe pair: 40 ohm drivers to vddq, 100 ps edges, pad metal of 143 fF beside rx_term,
* PADT rising at 0.3 ns + k x 1.25 ns, running through the whole run
vdt dt 0 pulse(0 {vddq} 0.3n 100p 100p 525p 1.25n)
vdc dc 0 pulse({vddq} 0 0.3n 100p 100p 525p 1.25n)
rdt dt padt 40
rdc dc padc 40
cpadt padt 0 143f
cpadc padc 0 143f
xtt padt vdd 0 rx_term
xtc padc vdd 0 rx_term

xbias ib0 ib1 ib2 ib3 vdd_bias 0 bias_gen
xamp padt padc outp outn ib2 vdd 0 rx_amp
xrestore outp outn ib3 dqs vdd 0 st_restore

* gate open from 0.1 ns on
vgt gate_s 0 pwl(0 0 0.05n 0 0.15n {vdd})
rgt gate_s gate 100

* GATED output stage of st_gate, with the gate as above
xman1 nd dqs nd_x 0 sg13_lv_nmos w=1u l=0.13u
xman2 nd_x gate 0 0 sg13_lv_nmos w=1u l=0.13u
xmap1 nd dqs vdd vdd sg13_lv_pmos w=1u l=0.13u
xmap2 nd gate vdd vdd sg13_lv_pmos w=1u l=0.13u
xmaon gated nd 0 0 sg13_lv_nmos w=1u l=0.13u
xmaop gated nd vdd vdd sg13_lv_pmos w=2u l=0.13u

xdut gated c0 c1 c2 c3 f0 f1 f2 f3 gate delayed vdd 0 st_delay
xclkbuf delayed gate ckout vdd 0 st_clkbuf

* one pin at deskew mid code, and the input stages of the other 15
xdsk ckout 0 0 0 0 vdd gate ck0 ck1 vdd 0 rx_deskew
xo15p o15 ckout vdd_ld vdd_ld sg13_lv_pmos w=15u l=0.13u ng=15
xo15n o15 ckout 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=15
xo15t 0 ckout 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15

* pin clock loads on each phase: the clock inputs of two rx_slicer (ckb and ckd inverters
* with the tail, reset and dummy gates they drive) and the rx_deser clock input
vinp inp 0 0.30
xk0n ckb0 ck0 0 0 sg13_lv_nmos w=16u l=0.13u ng=8
xk0p ckb0 ck0 vdd_ld vdd_ld sg13_lv_pmos w=8u l=0.13u ng=4
xt0 vdd_ld ckb0 vdd_ld vdd_ld sg13_lv_pmos w=32u l=0.13u ng=16
xr0 0 ckb0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=4
xd0n ckd0 ck0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xd0p ckd0 ck0 vdd_ld vdd_ld sg13_lv_pmos w=2u l=0.13u ng=2
xm0 ckd0 inp ckd0 vdd_ld sg13_lv_pmos w=19.2u l=0.13u ng=8
xl0p l0 ck0 vdd_ld vdd_ld sg13_lv_pmos w=2u l=0.13u
xl0n l0 ck0 0 0 sg13_lv_nmos w=1u l=0.13u
xk1n ckb1 ck1 0 0 sg13_lv_nmos w=16u l=0.13u ng=8
xk1p ckb1 ck1 vdd_ld vdd_ld sg13_lv_pmos w=8u l=0.13u ng=4
xt1 vdd_ld ckb1 vdd_ld vdd_ld sg13_lv_pmos w=32u l=0.13u ng=16
xr1 0 ckb1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=4
xd1n ckd1 ck1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xd1p ckd1 ck1 vdd_ld vdd_ld sg13_lv_pmos w=2u l=0.13u ng=2
xm1 ckd1 inp ckd1 vdd_ld sg13_lv_pmos w=19.2u l=0.13u ng=8
xl1p l1 ck1 vdd_ld vdd_ld sg13_lv_pmos w=2u l=0.13u
xl1n l1 ck1 0 0 sg13_lv_nmos w=1u l=0.13u

.control
option klu
op
let vsupply = v(vdd)
setplot const
let vhigh = op1.vsupply
let half = vhigh / 2
destroy all

* Schedule
* The strobe runs without a break, so the local supplies stay at their running level, and a DQS
* pulse carries each code. A fine code changes between two pulses while the fine bank is quiet,
* at a time taken from the delay of the pulse two before. A fine bit that turns off there leaves
* its plate at VSS, and the junction clamps it on the next pulse, so after an even fine code that
* pulse is not measured. A coarse code changes only once the last pulse of the coarse code before
* has left st_delay, in the low half of GATED. The pulses that enter before it may be cut and one
* more lets vl settle, so none of them is measured.
set tend = 560n
stop when time > 7.6n
tran 20p $tend

let period = 1.25e-9
let lead = 0.3e-9
let dpad = 0.8e-9
if const.vhigh > 1.17
  let dpad = 0.6e-9
end
if const.vhigh > 1.23
  let dpad = 0.5e-9
end
let pulse = vector(256)
let pulse[0] = 6

let cc = 0
while cc < 16
  if cc > 0
    let j = pulse[16 * cc - 1]
    let jnext = j + ceil((dpad + 0.85e-9) / period)
    let tchange = lead + jnext * period - 0.1e-9
    delete all
    stop when time > $&tchange
    resume
    let b0 = const.vhigh * (cc - 2 * floor(cc / 2))
    let b1 = const.vhigh * (floor(cc / 2) - 2 * floor(cc / 4))
    let b2 = const.vhigh * (floor(cc / 4) - 2 * floor(cc / 8))
    let b3 = const.vhigh * floor(cc / 8)
    alter vc0 dc = $&b0
    alter vc1 dc = $&b1
    alter vc2 dc = $&b2
    alter vc3 dc = $&b3
    alter vf0 dc = 0
    alter vf1 dc = 0
    alter vf2 dc = 0
    alter vf3 dc = 0
    let pulse[16 * cc] = jnext + 1
  end
  let m = pulse[16 * cc]
  let f = 1
  while f < 16
    let skip = f - 2 * floor(f / 2) eq 0
    let m = m + 1 + skip
    let mchange = m - skip
    let tchange = lead + mchange * period + dpad - 0.5e-9
    delete all
    stop when time > $&tchange
    resume
    let from = lead + (mchange - 2) * period + dpad - 0.35e-9
    meas tran tdone when v(delayed)=$&const.half rise=1 td=$&from
    let dpad = tdone - lead - (mchange - 2) * period
    let b0 = const.vhigh * (f - 2 * floor(f / 2))
    let b1 = const.vhigh * (floor(f / 2) - 2 * floor(f / 4))
    let b2 = const.vhigh * (floor(f / 4) - 2 * floor(f / 8))
    let b3 = const.vhigh * floor(f / 8)
    alter vf0 dc = $&b0
    alter vf1 dc = $&b1
    alter vf2 dc = $&b2
    alter vf3 dc = $&b3
    let pulse[16 * cc + f] = m
    let f = f + 1
  end
  let cc = cc + 1
end
let tlast = lead + pulse[255] * period + dpad + 2.5e-9
delete all
stop when time > $&tlast
resume

* Edges of code k: its GATED pulse, the st_delay output edges found from the delay of
* code k - 1, then CK0 and CK1.
let drise = vector(256)
let dfall = vector(256)
let duty = vector(256)
let lastrise = 0.2e-9
let lastfall = lastrise
let k = 0
while k < 256
  let from = lead + pulse[k] * period - 0.05e-9
  meas tran tinr when v(gated)=$&const.half rise=1 td=$&from
  meas tran tinf when v(gated)=$&const.half fall=1 td=$&tinr
  let from = tinr + lastrise - 0.3e-9
  meas tran toutr when v(delayed)=$&const.half rise=1 td=$&from
  let from = tinf + lastfall - 0.3e-9
  meas tran toutf when v(delayed)=$&const.half fall=1 td=$&from
  let from = toutr + 50e-12
  meas tran tck0 when v(ck0)=$&const.half rise=1 td=$&from
  let from = tck0 + 50e-12
  meas tran tck1 when v(ck1)=$&const.half rise=1 td=$&from
  let lastrise = toutr - tinr
  let lastfall = toutf - tinf
  let drise[k] = lastrise * 1e12
  let dfall[k] = lastfall * 1e12
  let duty[k] = (tck1 - tck0 - 625e-12) * 1e12
  let k = k + 1
end

* figures
let range = drise[255] - drise[0]
let rangefall = dfall[255] - dfall[0]
let reversals = 0
let stepmax = 0
let k = 1
while k < 256
  let sr = drise[k] - drise[k - 1]
  let sf = dfall[k] - dfall[k - 1]
  if sr <= 0 | sf <= 0
    let reversals = reversals + 1
  end
  if sr > stepmax
    let stepmax = sr
  end
  if sf > stepmax
    let stepmax = sf
  end
  let k = k + 1
end
let diffmax = vecmax(abs(drise - dfall))
let dutymax = vecmax(abs(duty))
let dutyhigh = vecmax(duty)
let dutylow = vecmin(duty)

* coarse step and fine full scale at each coarse code
let ratiomin = 10
let ratiomax = 0
let k = 0
while k < 15
  let cstepk = drise[16 * k + 16] - drise[16 * k]
  let ffs = drise[16 * k + 15] - drise[16 * k]
  let ratio = ffs / cstepk
  if ratio < ratiomin
    let ratiomin = ratio
  end
  if ratio > ratiomax
    let ratiomax = ratio
  end
  let k = k + 1
end
let d0 = drise[0]
let d255 = drise[255]
let duty0 = duty[0]
let duty255 = duty[255]
echo "delay_code0_ps = $&d0"
echo "delay_code255_ps = $&d255"
echo "range_ps = $&range"
echo "range_fall_ps = $&rangefall"
echo "reversals = $&reversals"
echo "fine_step_ps = $&stepmax"
echo "fine_ratio_min = $&ratiomin"
echo "fine_ratio_max = $&ratiomax"
echo "rise_fall_diff_max_ps = $&diffmax"
echo "duty_error_max_ps = $&dutymax"
echo "duty_error_highest_ps = $&dutyhigh"
echo "duty_error_lowest_ps = $&dutylow"
echo "duty_error_code0_ps = $&duty0"
echo "duty_error_code255_ps = $&duty255"
let k = 0
while k < 256
  let dr = drise[k]
  let df = dfall[k]
  let du = duty[k]
  echo "table $&k $&dr $&df $&du"
  let k = k + 1
end
.endc
.end
