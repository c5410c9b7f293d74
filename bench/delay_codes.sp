* delay_codes: strobe path over all 256 st_delay codes, DQS pads to CK0 and CK1

vdd vdd 0 {vdd}
vld vdd_ld 0 {vdd}

* codes, set by the control loop
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0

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

* bias_gen sinks
iba iba 0 20u
ibr ibr 0 20u

xamp padt padc outp outn iba vdd 0 rx_amp
xrestore outp outn ibr dqs vdd 0 st_restore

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

* The strobe runs without a break and the codes change while it runs, so every code is
* measured with the local supplies settled at their running level. A code is set in the
* low half of a GATED cycle and the next GATED pulse is measured. An entry change with
* GATED low moves no edge, but a change of chain b's entry can cut a runt out of a pulse
* still in chain a, and the select gates are slow, so a new coarse code skips one pulse. The schedule takes the
* delay of st_delay with 10 % to spare.
let dzero = 0.48e-9
let dcode = 10.2e-12
if vhigh > 1.17
  let dzero = 0.34e-9
  let dcode = 6.9e-12
end
if vhigh > 1.23
  let dzero = 0.26e-9
  let dcode = 5e-12
end
let tset = vector(256)
let tmeas = vector(256)
let tset[0] = 7.85e-9
let tmeas[0] = 9.1e-9
let k = 1
while k < 256
  let tset[k] = tmeas[k - 1] + ceil((1.09e-9 + dzero + (k - 1) * dcode) / 1.25e-9) * 1.25e-9
  let tmeas[k] = tset[k]
  if k - 16 * floor(k / 16) eq 0
    let tmeas[k] = tset[k] + 1.25e-9
  end
  let k = k + 1
end
let tend = tmeas[255] + 3.4e-9 + dzero + 255 * dcode
let tnext = tset[1]
set tend = $&tend
stop when time > $&tnext
tran 20p $tend

* one code at each stop
let code = 1
while code < 256
  let coarse = floor(code / 16)
  let fine = code - 16 * coarse
  let b0 = const.vhigh * (fine - 2 * floor(fine / 2))
  let b1 = const.vhigh * (floor(fine / 2) - 2 * floor(fine / 4))
  let b2 = const.vhigh * (floor(fine / 4) - 2 * floor(fine / 8))
  let b3 = const.vhigh * floor(fine / 8)
  alter vf0 dc = $&b0
  alter vf1 dc = $&b1
  alter vf2 dc = $&b2
  alter vf3 dc = $&b3
  let b0 = const.vhigh * (coarse - 2 * floor(coarse / 2))
  let b1 = const.vhigh * (floor(coarse / 2) - 2 * floor(coarse / 4))
  let b2 = const.vhigh * (floor(coarse / 4) - 2 * floor(coarse / 8))
  let b3 = const.vhigh * floor(coarse / 8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  delete all
  if code < 255
    let tnext = const.tset[code + 1]
    stop when time > $&tnext
  end
  resume
  let code = code + 1
end

* Edges of code k: its GATED pulse, the st_delay output edges found from the delay of
* code k - 1 (neighbouring codes differ by far less than a cycle), then CK0 and CK1.
let drise = vector(256)
let dfall = vector(256)
let duty = vector(256)
let lastrise = 0
let lastfall = 0
let k = 0
while k < 256
  let from = const.tmeas[k]
  meas tran tinr when v(gated)=$&const.half rise=1 td=$&from
  meas tran tinf when v(gated)=$&const.half fall=1 td=$&tinr
  let from = tinr + lastrise - 0.45e-9
  meas tran toutr when v(delayed)=$&const.half rise=1 td=$&from
  let from = tinf + lastfall - 0.45e-9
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
  let cstep = drise[16 * k + 16] - drise[16 * k]
  let ffs = drise[16 * k + 15] - drise[16 * k]
  let ratio = ffs / cstep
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
