* trim: threshold trim search of the four slicers of one pin
.include bench/fixtures.sp
.param vdd=1.2
.param tck=1.25n

* Only decisions are read here, so trtol = 20 may move a threshold by one fine step.
.option klu method=gear trtol=20

vdd vdd 0 {vdd}

* bias into the amplifier and the ladder
xbias ib0 ib1 vref vdd 0 bias_ref
xladder ib1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 rx_ladder

* code registers at code 0, one source a line, set by the search
vsel0_l0 sel0_l0 0 {vdd}
vsel0_l1 sel0_l1 0 0
vsel0_l2 sel0_l2 0 0
vsel0_l3 sel0_l3 0 0
vsel0_l4 sel0_l4 0 0
vsel0_l5 sel0_l5 0 0
vsel0_l6 sel0_l6 0 0
vsel0_l7 sel0_l7 0 0
vsel0_h0 sel0_h0 0 {vdd}
vsel0_h1 sel0_h1 0 0
vsel0_h2 sel0_h2 0 0
vsel0_h3 sel0_h3 0 0
vsel0_h4 sel0_h4 0 0
vsel0_h5 sel0_h5 0 0
vsel0_h6 sel0_h6 0 0
vsel0_h7 sel0_h7 0 0

vsel1_l0 sel1_l0 0 {vdd}
vsel1_l1 sel1_l1 0 0
vsel1_l2 sel1_l2 0 0
vsel1_l3 sel1_l3 0 0
vsel1_l4 sel1_l4 0 0
vsel1_l5 sel1_l5 0 0
vsel1_l6 sel1_l6 0 0
vsel1_l7 sel1_l7 0 0
vsel1_h0 sel1_h0 0 {vdd}
vsel1_h1 sel1_h1 0 0
vsel1_h2 sel1_h2 0 0
vsel1_h3 sel1_h3 0 0
vsel1_h4 sel1_h4 0 0
vsel1_h5 sel1_h5 0 0
vsel1_h6 sel1_h6 0 0
vsel1_h7 sel1_h7 0 0

vsel2_l0 sel2_l0 0 {vdd}
vsel2_l1 sel2_l1 0 0
vsel2_l2 sel2_l2 0 0
vsel2_l3 sel2_l3 0 0
vsel2_l4 sel2_l4 0 0
vsel2_l5 sel2_l5 0 0
vsel2_l6 sel2_l6 0 0
vsel2_l7 sel2_l7 0 0
vsel2_h0 sel2_h0 0 {vdd}
vsel2_h1 sel2_h1 0 0
vsel2_h2 sel2_h2 0 0
vsel2_h3 sel2_h3 0 0
vsel2_h4 sel2_h4 0 0
vsel2_h5 sel2_h5 0 0
vsel2_h6 sel2_h6 0 0
vsel2_h7 sel2_h7 0 0

vsel3_l0 sel3_l0 0 {vdd}
vsel3_l1 sel3_l1 0 0
vsel3_l2 sel3_l2 0 0
vsel3_l3 sel3_l3 0 0
vsel3_l4 sel3_l4 0 0
vsel3_l5 sel3_l5 0 0
vsel3_l6 sel3_l6 0 0
vsel3_l7 sel3_l7 0 0
vsel3_h0 sel3_h0 0 {vdd}
vsel3_h1 sel3_h1 0 0
vsel3_h2 sel3_h2 0 0
vsel3_h3 sel3_h3 0 0
vsel3_h4 sel3_h4 0 0
vsel3_h5 sel3_h5 0 0
vsel3_h6 sel3_h6 0 0
vsel3_h7 sel3_h7 0 0

* tap selectors
xtapsel0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sel0_l0 sel0_l1 sel0_l2 sel0_l3 sel0_l4 sel0_l5 sel0_l6 sel0_l7
+ sel0_h0 sel0_h1 sel0_h2 sel0_h3 sel0_h4 sel0_h5 sel0_h6 sel0_h7 th0 vdd 0 rx_tapsel
xtapsel1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sel1_l0 sel1_l1 sel1_l2 sel1_l3 sel1_l4 sel1_l5 sel1_l6 sel1_l7
+ sel1_h0 sel1_h1 sel1_h2 sel1_h3 sel1_h4 sel1_h5 sel1_h6 sel1_h7 th1 vdd 0 rx_tapsel
xtapsel2
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sel2_l0 sel2_l1 sel2_l2 sel2_l3 sel2_l4 sel2_l5 sel2_l6 sel2_l7
+ sel2_h0 sel2_h1 sel2_h2 sel2_h3 sel2_h4 sel2_h5 sel2_h6 sel2_h7 th2 vdd 0 rx_tapsel
xtapsel3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sel3_l0 sel3_l1 sel3_l2 sel3_l3 sel3_l4 sel3_l5 sel3_l6 sel3_l7
+ sel3_h0 sel3_h1 sel3_h2 sel3_h3 sel3_h4 sel3_h5 sel3_h6 sel3_h7 th3 vdd 0 rx_tapsel

* PAD source, a ramp through each window, rewritten by every pass
vin insrc 0 pwl(0 0.3 1n 0.3)
rsrc insrc pad 40
xpad pad vdd 0 dq_pad
xamp pad vref in outn ib0 vdd 0 pin_amp

* 800 MHz clocks, both low at the operating point
vck0 ck0s 0 pulse(0 {vdd} 275p 50p 50p {tck/2-50p} {tck})
vck1 ck1s 0 pulse(0 {vdd} 900p 50p 50p {tck/2-50p} {tck})
rck0 ck0s ck0 50
rck1 ck1s ck1 50

* latches cleared before the first edge
vrstb rstbs 0 pwl(0 0 100p 0 150p {vdd})
rrstb rstbs rstb 200
vforce force 0 0
vfval fval 0 0

.include analog/rx_slice.sp
xslice in th0 th1 th2 th3 ck0 ck1 rstb force fval y0 y1 vdd 0 rx_slice
* capture ring inputs
xring y0 y1 ck0 ck1 vdd 0 ring_inputs

.save v(vdd) v(insrc) v(in) v(pad) v(vref) v(xslice.q0) v(xslice.q1) v(xslice.q2) v(xslice.q3)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
+ v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23)
+ v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
+ v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39)
+ v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47)
+ v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55)
+ v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)

.control
setplot const

* search settings
let tck = 1.25e-9
let grid = 25e-12
let preroll = 1
let h1 = 0.042
let coarsehalf = 0.030
let coarsecycles = 8
let finehalf = 0.006
let finecycles = 6
let passes = 8

* reset codes, the codes trained at tt with nominal devices
let code = vector(4)
let code[0] = 43
let code[1] = 26
let code[2] = 43
let code[3] = 26

* state, kept in the const plot so that it survives each new analysis
let target = vector(4)
let veff = vector(4)
let found = vector(4)*0
let seen = vector(4)*0
let done = vector(4)*0
let measured = vector(256)*0
let measurederror = vector(256)*0
let visited = vector(256)*0
let unsettled = 0
let finalerr = vector(4)*0
let untrimmed = vector(4)*0
let untrimmedcount = 0
let tap = vector(64)
let srcmid = vector(4)
let supply = 0
let reversals = 0
let pass = 0
let left = 4
let coarse = 0
let half = 0
let cycles = 0
let lowcycles = 0
let highcycles = 0
let lowfrom = 0
let lowto = 0
let highfrom = 0
let highto = 0
let rampstart = 0
let jump = 0
let landed = 0
let settled = 0
let tstop = 0
let value = 0
let level = 0
let group = 0
let member = 0
let k = 0
let i = 0
let n = 0
let first = 0
let count = 0
let skew = 0
let flip = 0
let before = 0
let edge = 0
let at = 0
let late = 0
let sample = 0
let decision = 0
let error = 0
let offset = 0
let current = 0
let best = 0
let bestdistance = 0
let distance = 0

* OUTP against the PAD source, CM where PAD = VREF. Thresholds are referred to
* OUTP through this transfer, so the amplifier's own offset is not counted.
dc vin 0.1 0.5 2m
let vdiff = v(pad) - v(vref)
meas dc cm find v(in) when vdiff=0
meas dc vddop find v(vdd) at=0.3
setplot const
let cm = dc1.cm
let supply = dc1.vddop
let target[0] = cm + h1
let target[1] = cm - h1
let target[2] = cm + h1
let target[3] = cm - h1

dowhile pass < passes & left > 0

  * coarse window until every slicer has been bracketed once
  let coarse = 0
  if seen[0] + seen[1] + seen[2] + seen[3] < 4
    let coarse = 1
  end
  let half = finehalf
  let cycles = finecycles
  if coarse > 0
    let half = coarsehalf
    let cycles = coarsecycles
  end
  let lowcycles = 1
  let highcycles = 1
  if done[1] = 0 | done[3] = 0
    let lowcycles = cycles
  end
  if done[0] = 0 | done[2] = 0
    let highcycles = cycles
  end

  * codes, on line code mod 8 of the first level and line code / 8 of the second
  let k = 0
  dowhile k < 4
    let group = floor(code[k]/8)
    let member = code[k] - 8*group
    let n = 0
    dowhile n < 8
      let level = 0
      if n = member
        let level = supply
      end
      alter vsel{$&k}_l{$&n} = $&level
      let level = 0
      if n = group
        let level = supply
      end
      alter vsel{$&k}_h{$&n} = $&level
      let n = n + 1
    end
    let k = k + 1
  end

  * Window edges as PAD source levels. The ramp runs through the low window
  * (Vref-h1 slicers), jumps, settles for a cycle and runs through the high
  * window (Vref+h1 slicers). The jump waits 300 ps after the last low cycle,
  * so that a slicer still resolving a near-threshold input is not disturbed.
  setplot dc1
  let level = cm - h1 - half
  meas dc srclowfrom when v(in)=$&level
  let level = cm - h1 + half
  meas dc srclowto when v(in)=$&level
  let level = cm + h1 - half
  meas dc srchighfrom when v(in)=$&level
  let level = cm + h1 + half
  meas dc srchighto when v(in)=$&level
  setplot const
  let lowfrom = dc1.srclowfrom
  let lowto = dc1.srclowto
  let highfrom = dc1.srchighfrom
  let highto = dc1.srchighto
  let rampstart = preroll*tck
  let jump = (preroll + lowcycles)*tck + 300e-12
  let landed = jump + 100e-12
  let settled = (preroll + lowcycles + 1)*tck
  let tstop = (preroll + lowcycles + highcycles + 1)*tck
  alter @vin[pwl] = [ 0 $&lowfrom $&rampstart $&lowfrom $&jump $&lowto $&landed $&highfrom $&settled $&highfrom $&tstop $&highto ]

  let tstop = tstop + 1750e-12
  tran 25p $&tstop 0 50p

  * taps from the operating point
  if pass = 0
    let i = 0
    dowhile i < 64
      let tap[i] = v(t{$&i})[0]
      let i = i + 1
    end
  end

  linearize v(insrc) v(xslice.q0) v(xslice.q1) v(xslice.q2) v(xslice.q3)

  * decisions of each slicer over its window, read from its SR latch
  let k = 0
  dowhile k < 4
    let found[k] = 0
    let first = preroll
    let count = lowcycles
    if k = 0 | k = 2
      let first = preroll + lowcycles + 1
      let count = highcycles
    end
    let skew = 0
    if k > 1
      let skew = 625e-12
    end
    if done[k] = 0
      let flip = -1
      let before = 0
      let n = 0
      dowhile n < count
        let edge = 300e-12 + skew + (first + n)*tck
        let at = floor(edge/grid + 0.5)
        let late = floor((edge + 800e-12)/grid + 0.5)
        let sample = v(insrc)[at]
        let decision = v(xslice.q{$&k})[late]
        if decision > supply/2
          if flip < 0
            let flip = n
            if n > 0
              let srcmid[k] = (before + sample)/2
              let found[k] = 1
            end
          end
        else
          if flip > -1
            let reversals = reversals + 1
          end
        end
        let before = sample
        let n = n + 1
      end

      * A threshold outside the window is taken as just beyond the edge it
      * passed, which moves the code at least far enough to bring it inside.
      if found[k] = 0
        let veff[k] = target[k] + half + 0.002
        if flip = 0
          let veff[k] = target[k] - half - 0.002
        end
      end
    end
    let k = k + 1
  end

  * midpoints on the PAD source, referred to OUTP
  let k = 0
  dowhile k < 4
    if done[k] = 0 & found[k] > 0
      let value = srcmid[k]
      setplot dc1
      meas dc vmid find v(in) at=$&value
      setplot const
      let veff[k] = dc1.vmid
    end
    let k = k + 1
  end

  * next code: the tap nearest the target once the measured offset is added
  let k = 0
  dowhile k < 4
    if done[k] = 0
      let error = veff[k] - target[k]
      if pass = 0 & found[k] > 0
        let untrimmed[k] = error
        let untrimmedcount = untrimmedcount + 1
      end
      let current = code[k]
      let offset = veff[k] - tap[current]
      let best = 0
      let bestdistance = 1
      let i = 0
      dowhile i < 64
        let distance = abs(tap[i] + offset - target[k])
        if distance < bestdistance
          let best = i
          let bestdistance = distance
        end
        let i = i + 1
      end
      if found[k] > 0
        let seen[k] = 1
      end
      let code[k] = best
      if found[k] > 0 & coarse = 0
        let measured[64*k + current] = 1
        let measurederror[64*k + current] = error
      end

      * The search points to a code tried already in the fine window, so the slicer is settled
      * on the measured code nearest the target. This also ends a search that cycles over
      * neighbouring codes on noisy decisions, or over two codes whose thresholds both fall
      * outside the window (a tap step near twice the window's half width). A slicer settled
      * with no code inside the window has no measured error and fails the search.
      if coarse = 0
        let visited[64*k + current] = 1
        if visited[64*k + best] > 0
          let done[k] = 1
          let code[k] = current
          let finalerr[k] = 1
          let i = 0
          dowhile i < 64
            if measured[64*k + i] > 0
              if abs(measurederror[64*k + i]) < abs(finalerr[k])
                let code[k] = i
                let finalerr[k] = measurederror[64*k + i]
              end
            end
            let i = i + 1
          end
          if abs(finalerr[k]) > 0.5
            let unsettled = unsettled + 1
          end
        end
      end
    end
    let k = k + 1
  end

  let left = 4 - done[0] - done[1] - done[2] - done[3]
  let pass = pass + 1
end

* results
echo "trim_passes = $&pass"
echo "decision_reversals = $&reversals"
let value = code[0]
echo "code_th0 = $&value"
let value = code[1]
echo "code_th1 = $&value"
let value = code[2]
echo "code_th2 = $&value"
let value = code[3]
echo "code_th3 = $&value"
if untrimmedcount = 4
  let value = 1000*vecmax(abs(untrimmed))
  echo "untrimmed_error_mv = $&value"
end
if left = 0 & unsettled = 0
  let value = 1000*finalerr[0]
  echo "error_th0_mv = $&value"
  let value = 1000*finalerr[1]
  echo "error_th1_mv = $&value"
  let value = 1000*finalerr[2]
  echo "error_th2_mv = $&value"
  let value = 1000*finalerr[3]
  echo "error_th3_mv = $&value"
  let value = 1000*vecmax(abs(finalerr))
  echo "threshold_error_mv = $&value"

  * effective threshold less its tap, with both phases clocked
  let value = code[0]
  let value = 1000*(target[0] + finalerr[0] - tap[value])
  echo "tap_offset_th0_mv = $&value"
  let value = code[1]
  let value = 1000*(target[1] + finalerr[1] - tap[value])
  echo "tap_offset_th1_mv = $&value"
  let value = code[2]
  let value = 1000*(target[2] + finalerr[2] - tap[value])
  echo "tap_offset_th2_mv = $&value"
  let value = code[3]
  let value = 1000*(target[3] + finalerr[3] - tap[value])
  echo "tap_offset_th3_mv = $&value"
else
  echo "trim search did not settle on every slicer"
end
rusage time
.endc
.end
