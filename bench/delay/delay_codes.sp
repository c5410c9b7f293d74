* delay_codes: strobe path over the st_delay codes of coarse_first to coarse_last, DQS pads to CK0 and CK1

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

* one pin at deskew mid code with its clock and gate loads, and the other 15 pins on the trunk
xdsk ckout 0 0 0 0 vdd gate ck0 ck1 vdd 0 rx_deskew
xpin_clocks ck0 ck1 vdd_ld 0 pin_clock_load
xpin_gate gate vdd_ld 0 pin_gate_load
xothers ckout gate vdd_ld 0 other_pins

.control
option klu
op
let vsupply = v(vdd)
setplot const
let vhigh = op1.vsupply
let half = vhigh / 2
destroy all

* run-in code
* A deck that starts above coarse code 0 first runs the strobe at the last code of the coarse code
* before, so that its first coarse change starts from the supplies and fine plates that the walk
* from code 0 leaves there.
let first = const.coarse_first
let last = const.coarse_last
if first > 0
  let cc = first - 1
  let b0 = vhigh * (cc - 2 * floor(cc / 2))
  let b1 = vhigh * (floor(cc / 2) - 2 * floor(cc / 4))
  let b2 = vhigh * (floor(cc / 4) - 2 * floor(cc / 8))
  let b3 = vhigh * floor(cc / 8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vf0 dc = $&vhigh
  alter vf1 dc = $&vhigh
  alter vf2 dc = $&vhigh
  alter vf3 dc = $&vhigh
end

* Schedule
* The strobe runs without a break, so the local supplies stay at their running level, and a DQS
* pulse carries each code. A fine code changes between two pulses while the fine bank is quiet,
* at a time taken from the delay of the pulse two before. A fine bit that turns off there leaves
* its plate at VSS, and the junction clamps it on the next pulse, so after an even fine code that
* pulse is not measured. A coarse code changes only once the last pulse of the coarse code before
* has left st_delay, in the low half of GATED. The pulses that enter before it may be cut and one
* more lets vl settle, so none of them is measured.
set tend = 560n
if first > 0
  stop when time > 5.3n
else
  stop when time > 7.6n
end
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

* The run-in pulse stands for the last pulse of the coarse code before. Its delay is taken from
* pulse 0 on, since at the top codes the line holds more than one pulse.
let runin = 16
let runindelay = 0
if first > 0
  meas tran tfirst when v(delayed)=$&const.half rise=1
  let dpad = tfirst - lead
  let tchange = lead + (runin - 2) * period + dpad + 0.35e-9
  delete all
  stop when time > $&tchange
  resume
  let edge = runin - 1
  meas tran tdone when v(delayed)=$&const.half rise=$&edge
  let dpad = tdone - lead - (runin - 2) * period
  let runindelay = dpad
  let pulse[16 * first - 1] = runin
end

let cc = first
while cc <= last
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
let tlast = lead + pulse[16 * last + 15] * period + dpad + 2.5e-9
delete all
stop when time > $&tlast
resume

* Edges of code k: its GATED pulse, the st_delay output edges found from the delay of
* code k - 1, then CK0 and CK1. The run-in pulse is found from its own delay and is not written.
let kfirst = 16 * first
let klast = 16 * last + 15
let count = klast - kfirst + 1
let codes = vector(count)
let drise = vector(count)
let dfall = vector(count)
let duty = vector(count)
let lastrise = 0.2e-9
let k = kfirst
if first > 0
  let k = kfirst - 1
  let from = lead + pulse[k] * period - 0.05e-9
  meas tran tinr when v(gated)=$&const.half rise=1 td=$&from
  let lastrise = runindelay - (tinr - lead - pulse[k] * period)
end
let lastfall = lastrise
while k <= klast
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
  if k >= kfirst
    let n = k - kfirst
    let codes[n] = k
    let drise[n] = lastrise
    let dfall[n] = lastfall
    let duty[n] = tck1 - tck0 - 625e-12
  end
  let k = k + 1
end

* table of the codes, in seconds
setplot new
let code = tran1.codes
let rise = tran1.drise
let fall = tran1.dfall
let duty = tran1.duty
setscale code
set wr_singlescale
set wr_vecnames
wrdata delays.txt rise fall duty
.endc
.end
