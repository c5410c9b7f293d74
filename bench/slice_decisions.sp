* slice_decisions: PRBS7 through rx_slice, every sample 35 mV beyond the threshold in use
.include bench/fixtures.sp
.param vdd=1.2
.param ui=625p
.param t1=1.3n

vdd vdd 0 {vdd}

* bias and reference
xbias ib0 vref vdd 0 amp_bias

* Data from a 40 ohm driver into the pad. The levels are written by the control section below,
* bit by bit, so that IN lands at its target at every sampling edge.
vdat dats 0 pwl(0 0 1n 0)
rdat dats pad 40
xpad pad vdd 0 dq_pad
xamp pad vref outp outn ib0 vdd 0 pin_amp

* Thresholds at the ends of the span that the ladder must cover (CM +-125 mV). TH0 and TH2 are
* Vref+h1.
vthhi thhis 0 0.425
vthlo thlos 0 0.175
xth0 thhis th0 0 threshold_hold
xth1 thlos th1 0 threshold_hold
xth2 thhis th2 0 threshold_hold
xth3 thlos th3 0 threshold_hold

* Gate opens at 1 ns: RSTB rises, then the clocks start with CK0 at t1. CK1 idles high, so
* phase 1 idles in evaluation.
vrstb rstbs 0 pwl(0 0 1n 0 1.05n {vdd})
rrstb rstbs rstb 200
xpins 0 rstb vdd 0 other_pins  $ trunk at rest

* pin clocks through two inverters, the last one sized as rx_deskew's output
vck0 ck0s 0 pulse(0 {vdd} {t1-25p} 50p 50p {ui-50p} {2*ui})
vck1 ck1s 0 pulse({vdd} 0 {t1-25p} 50p 50p {ui-50p} {2*ui})
xk0ap ck0a ck0s vdd vdd sg13_lv_pmos w=1u l=0.13u
xk0an ck0a ck0s 0 0 sg13_lv_nmos w=0.5u l=0.13u
xk0bp ck0 ck0a vdd vdd sg13_lv_pmos w=4u l=0.13u
xk0bn ck0 ck0a 0 0 sg13_lv_nmos w=2u l=0.13u
xk1ap ck1a ck1s vdd vdd sg13_lv_pmos w=1u l=0.13u
xk1an ck1a ck1s 0 0 sg13_lv_nmos w=0.5u l=0.13u
xk1bp ck1 ck1a vdd vdd sg13_lv_pmos w=4u l=0.13u
xk1bn ck1 ck1a 0 0 sg13_lv_nmos w=2u l=0.13u
cwire_ck0 ck0 0 10f
cwire_ck1 ck1 0 10f

vforce force 0 0
vfval fval 0 0
vrclk rclk 0 0  $ read side idle, the front flops are judged
vhsel hsel 0 0

xslice outp th0 th1 th2 th3 ck0 ck1 rstb force fval y0 y1 vdd 0 rx_slice
xdeser y0 y1 ck0 ck1 rstb rclk hsel hsel q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 rx_deser

.include analog/bias_gen.sp
.include analog/vref_gen.sp
.include analog/rx_term.sp
.include analog/rx_amp.sp
.include analog/rx_deser.sp

.control
option klu method=gear
let ui = 625e-12
let t1 = 1.3e-9
let span = 0.125
let over = 0.035
* A sample may fall short of the overdrive by 3 mV, which only makes the case harder, but
* may pass it by 2 mV at most.
let short = 0.003
let long = 0.002
let lead = 0.55*ui
let edge = 100e-12
let npre = 4
let nprbs = 127
let ntail = 3
let nbits = npre + nprbs + ntail

* bits: low preamble, PRBS7 from seed 1 (x^7 + x^6 + 1), and the PRBS again as a tail
let state = vector(7)*0
let state[0] = 1
let bits = vector(nbits)*0
let k = 0
while k < nprbs + ntail
  let fresh = abs(state[6] - state[5])
  let i = 6
  while i > 0
    let state[i] = state[i-1]
    let i = i - 1
  end
  let state[0] = fresh
  let bits[npre + k] = fresh
  let k = k + 1
end

* DC transfer from the data source to IN, and CM with PAD at VREF
let cm = 0
let thhi = 0
let thlo = 0
let outmin = 0
let outmax = 0
dc vdat -0.3 1 2m
set dcplot = "$curplot"
let vdiff = v(pad) - v(vref)
meas dc cmdc find v(outp) when vdiff=0
let cm = cmdc
let thhi = cm + span
let thlo = cm - span
let outmin = vecmin(v(outp))
let outmax = vecmax(v(outp))
alter @vthhi[dc] = thhi
alter @vthlo[dc] = thlo
setplot const

* Five passes. The first two step the source between the lowest and the highest level. The
* first finds the delays of the clock driver and of the amplifier, so that the later passes
* sample IN half a UI after its transitions. The second measures how IN settles at the sampling
* edges (amplifier and slicer inputs act about as one pole), and the later passes pre-distort
* each level by that response. The amplifier is not linear over 250 mV steps, so the third pass
* sends every 4-bit history once (a de Bruijn sequence after the preamble) and the fourth sends
* the stream less the error that each history left. The tail current of rx_amp drifts with the
* data over tens of ns (about 2 mV on IB at slow, 5 mV at IN), so the fifth pass sends the
* stream again less the error that the fourth left at each bit, and only that pass is judged.
compose calibration values 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0
compose histories values 0 0 0 0 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1 0 0 0
let pulse = vector(4)*0
let pulse[0] = 1
let gain = 1
let shift = 0
let misses = 0
let residual = vector(16)*0
let correction = vector(nbits)*0
let aim = vector(nbits)*0
let pass = 0
while pass < 5
  if pass < 2
    let pattern = calibration
  end
  if pass = 2
    let pattern = histories
  end
  if pass > 2
    let pattern = bits
  end
  let n = length(pattern)

  * IN target of each bit, 35 mV beyond the threshold that the previous bit selects
  let target = vector(n)*0
  let k = 0
  while k < n
    let threshold = thlo
    if k > 0
      if pattern[k-1] > 0.5
        let threshold = thhi
      end
    end
    if pass < 2
      let threshold = thlo
      if pattern[k] > 0.5
        let threshold = thhi
      end
    end
    if pattern[k] > 0.5
      let target[k] = threshold + over
    else
      let target[k] = threshold - over
    end
    let k = k + 1
  end

  * 4-bit history of each bit, the preamble counting as zeros before the first
  let history = vector(n)*0
  let k = 0
  while k < n
    let j = 0
    while j < 4
      if k - j ge 0
        let history[k] = history[k] + pattern[k-j]*2^j
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let aim = target
  if pass = 3
    let k = 0
    while k < n
      let aim[k] = target[k] - residual[history[k]]
      let k = k + 1
    end
  end
  if pass = 4
    let aim = target - correction
  end

  * settled level of each bit, then the source level that gives it at DC
  let settled = vector(n)*0
  let level = vector(n)*0
  setplot $dcplot
  let k = 0
  while k < n
    let want = aim[k] - cm
    let j = 1
    while j < 4
      let back = k - j
      if back < 0
        let back = 0
      end
      let want = want - pulse[j]*settled[back]
      let j = j + 1
    end
    let settled[k] = want/pulse[0]
    if k = 0
      let settled[0] = aim[0] - cm
    end
    let intended = (cm + settled[k] - shift)/gain
    if intended < outmin
      let misses = misses + 1
    end
    if intended > outmax
      let misses = misses + 1
    end
    meas dc source when v(outp)=$&intended
    let level[k] = source
    let k = k + 1
  end

  * source waveform, 100 ps edges centred lead ahead of each clock source edge
  let wave = vector(4*n)*0
  let wave[1] = level[0]
  let k = 1
  while k < n
    let centre = t1 + k*ui - lead
    let wave[4*k-2] = centre - edge/2
    let wave[4*k-1] = level[k-1]
    let wave[4*k] = centre + edge/2
    let wave[4*k+1] = level[k]
    let k = k + 1
  end
  let tend = t1 + n*ui
  let wave[4*n-2] = tend
  let wave[4*n-1] = level[n-1]
  alter @vdat[pwl] = wave
  tran 20p $&tend
  let half = v(vdd)[0]/2

  * IN and the threshold in use at each sampling edge, CK at half swing on the slice's pins
  let sample = vector(n)*0
  let inuse = vector(n)*0
  let edges = vector(n)*0
  let k = 0
  while k < n
    let m = floor(k/2)
    let count = m + 1
    if k - 2*m = 0
      meas tran tk when v(ck0)=$&half rise=$&count
      meas tran thhere find v(th1) at=$&tk
      if k > 0
        if pattern[k-1] > 0.5
          meas tran thhere find v(th0) at=$&tk
        end
      end
    else
      meas tran tk when v(ck1)=$&half rise=$&count
      meas tran thhere find v(th3) at=$&tk
      if pattern[k-1] > 0.5
        meas tran thhere find v(th2) at=$&tk
      end
    end
    meas tran vin find v(outp) at=$&tk
    let sample[k] = vin
    let edges[k] = tk
    let inuse[k] = thhere
    let k = k + 1
  end

  if pass = 0
    * clock driver delay, and IN's mid crossing after the step against the source edge
    let clockdelay = edges[0] - t1
    let middle = (sample[3] + sample[10])/2
    let from = t1 + 3*ui
    meas tran tmiddle when v(outp)=$&middle rise=1 td=$&from
    let ampdelay = tmiddle - (t1 + 4*ui - lead)
    let lead = ui/2 - clockdelay + ampdelay
    let value = clockdelay*1e12
    echo "clock_driver_ps = $&value"
    let value = ampdelay*1e12
    echo "amplifier_delay_ps = $&value"
  end
  if pass = 1
    * response to a step, as a fraction of the settled change, at the first three edges
    let up = sample[10] - sample[3]
    let down = sample[16] - sample[10]
    let j = 0
    let sofar = 0
    while j < 3
      let fraction = ((sample[4+j] - sample[3])/up + (sample[11+j] - sample[10])/down)/2
      let pulse[j] = fraction - sofar
      let sofar = fraction
      let j = j + 1
    end
    let pulse[3] = 1 - sofar
    * settled levels against those intended, for the third pass
    let gain = up/(target[10] - target[3])
    let shift = sample[10] - gain*target[10]
    let value = pulse[0]
    echo "step_first_edge = $&value"
    let value = pulse[1]
    echo "step_second_edge = $&value"
  end
  if pass = 2
    * mean error that each history leaves
    let seen = vector(16)*0
    let k = 4
    while k < n
      let slot = history[k]
      let residual[slot] = residual[slot] + sample[k] - target[k]
      let seen[slot] = seen[slot] + 1
      let k = k + 1
    end
    let j = 0
    while j < 16
      let residual[j] = residual[j]/seen[j]
      let j = j + 1
    end
  end
  if pass = 3
    let correction = sample - aim
  end
  let pass = pass + 1
end
rusage traniter tranpoints trantime

* overdrive of every bit sent, against the threshold in use as it stands at the edge
let lowest = 1
let highest = -1
let k = 0
while k < n
  let beyond = sample[k] - inuse[k]
  if pattern[k] < 0.5
    let beyond = -beyond
  end
  if beyond < lowest
    let lowest = beyond
  end
  if beyond > highest
    let highest = beyond
  end
  if beyond < over - short
    let misses = misses + 1
  end
  if beyond > over + long
    let misses = misses + 1
  end
  let k = k + 1
end

* Decisions as the capture ring's front flops hold them. Each Y is stored on the other phase's
* next rising edge through six gates, and read half a clock period after the store.
let errors = 0
let k = npre
while k < npre + nprbs
  let after = edges[k] + ui/2
  let m = floor(k/2)
  if k - 2*m = 0
    meas tran tstore when v(xdeser.c0t)=$&half rise=1 td=$&after
    let tread = tstore + ui
    meas tran decided find v(xdeser.f0_s) at=$&tread
  else
    meas tran tstore when v(xdeser.c1t)=$&half rise=1 td=$&after
    let tread = tstore + ui
    meas tran decided find v(xdeser.f1_s) at=$&tread
  end
  if tstore > edges[k] + 1.5*ui
    let misses = misses + 1
  end
  let got = 0
  if decided > half
    let got = 1
  end
  let want = bits[k]
  if got <> want
    let errors = errors + 1
  end
  let k = k + 1
end

let lowest_mv = lowest*1000
let highest_mv = highest*1000
let cm_mv = cm*1000
echo "cm_mv = $&cm_mv"
echo "overdrive_min_mv = $&lowest_mv"
echo "overdrive_max_mv = $&highest_mv"
echo "stimulus_misses = $&misses"
echo "decision_errors = $&errors"
let errors = errors + misses
echo "errors = $&errors"
echo "bits = $&nprbs"
.endc
.end
