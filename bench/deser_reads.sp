* deser_reads: two BL16 reads through rx_amp, rx_slice, rx_deskew and the capture ring, read out on RCLK
.include bench/fixtures.sp
.param h1=0.042
.param ui=625p
.param t0=1n
.param t1=16.5n
.param tdrop=15n
* DQ source levels, found from the DC transfer below: read 2 puts OUTP 50 mV beyond the threshold in
* use, so its Y edges come late, and middle bits of read 1 put OUTP halfway between the thresholds.
.param phi=0.4 plo=0.2 pmid=0.3
* PAD to OUTP delay less CKIN to CK0, found by the first run below
.param tdly=0.7n

* supplies: the slice and ring on their own feed for the idle current
vdd vdd 0 {vdd}
vsl vdd_sl 0 {vdd}
vdk vdd_dk 0 {vdd}
vdv vdd_dv 0 {vdd}

* bias and reference
xbias ib0 vref vdd 0 amp_bias

* DQ from a 40 ohm driver: preamble low, 16 PRBS7 bits a read, postamble low. Read 1 swings to vddq
* except bits 2, 7 and 10, each a middle 1 after a 0, which the Vref+h1 slicer reads as 0. The 1 that
* follows re-selects that slicer, so Y changes as early after its store as it ever does.
vpad pads 0 pwl(0 0 {t0+0.5*ui+tdly-50p} 0 {t0+0.5*ui+tdly+50p} {vddq}
+ {t0+1.5*ui+tdly-50p} {vddq} {t0+1.5*ui+tdly+50p} 0 {t0+2.5*ui+tdly-50p} 0 {t0+2.5*ui+tdly+50p} {pmid}
+ {t0+3.5*ui+tdly-50p} {pmid} {t0+3.5*ui+tdly+50p} {vddq}
+ {t0+4.5*ui+tdly-50p} {vddq} {t0+4.5*ui+tdly+50p} 0 {t0+5.5*ui+tdly-50p} 0 {t0+5.5*ui+tdly+50p} {vddq}
+ {t0+6.5*ui+tdly-50p} {vddq} {t0+6.5*ui+tdly+50p} 0 {t0+7.5*ui+tdly-50p} 0 {t0+7.5*ui+tdly+50p} {pmid}
+ {t0+8.5*ui+tdly-50p} {pmid} {t0+8.5*ui+tdly+50p} {vddq}
+ {t0+9.5*ui+tdly-50p} {vddq} {t0+9.5*ui+tdly+50p} 0 {t0+10.5*ui+tdly-50p} 0 {t0+10.5*ui+tdly+50p} {pmid}
+ {t0+11.5*ui+tdly-50p} {pmid} {t0+11.5*ui+tdly+50p} {vddq}
+ {t0+14.5*ui+tdly-50p} {vddq} {t0+14.5*ui+tdly+50p} 0
+ {t0+15.5*ui+tdly-50p} 0 {t0+15.5*ui+tdly+50p} {vddq}
+ {t0+16.5*ui+tdly-50p} {vddq} {t0+16.5*ui+tdly+50p} 0 {t1-2*ui} 0 {t1-2*ui+100p} {plo}
+ {t1+1.5*ui+tdly-50p} {plo} {t1+1.5*ui+tdly+50p} {phi}
+ {t1+3.5*ui+tdly-50p} {phi} {t1+3.5*ui+tdly+50p} {plo}
+ {t1+5.5*ui+tdly-50p} {plo} {t1+5.5*ui+tdly+50p} {phi}
+ {t1+8.5*ui+tdly-50p} {phi} {t1+8.5*ui+tdly+50p} {plo}
+ {t1+9.5*ui+tdly-50p} {plo} {t1+9.5*ui+tdly+50p} {phi}
+ {t1+10.5*ui+tdly-50p} {phi} {t1+10.5*ui+tdly+50p} {plo}
+ {t1+11.5*ui+tdly-50p} {plo} {t1+11.5*ui+tdly+50p} {phi}
+ {t1+12.5*ui+tdly-50p} {phi} {t1+12.5*ui+tdly+50p} {plo}
+ {t1+14.5*ui+tdly-50p} {plo} {t1+14.5*ui+tdly+50p} {phi}
+ {t1+16.5*ui+tdly-50p} {phi} {t1+16.5*ui+tdly+50p} {plo} {t1+20*ui} {plo} {t1+20*ui+100p} 0)
rpad pads pad 40
xpad pad vdd 0 dq_pad
xamp pad vref outp outn ib0 vdd 0 pin_amp

* thresholds CM +- h1
vthp thps 0 {vdd/4+h1}
vthm thms 0 {vdd/4-h1}
xth0 thps th0 0 threshold_hold
xth1 thms th1 0 threshold_hold
xth2 thps th2 0 threshold_hold
xth3 thms th3 0 threshold_hold

* Gate: opens at 0.5 ns, closes at 13.7 ns with the strobe resting high, opens again at 16.2 ns
* after the strobe has dropped low, and closes at 29 ns. Each closing comes about 0.7 ns after the
* last CK1 edge of the read at slow, once the ring has stored bit 15.
vgate gates 0 pwl(0 0 0.5n 0 0.6n {vdd} 13.7n {vdd} 13.8n 0 16.2n 0 16.3n {vdd} 29n {vdd} 29.1n 0)
rgate gates gate 200

* strobe: edge k of a read at t0 + k ui or t1 + k ui. Read 1 ends high after a postamble edge and
* drops at tdrop while the gate is closed. Read 2 ends low.
vck cks 0 pwl(0 0 {t0+0*ui-30p} 0 {t0+0*ui+30p} {vdd} {t0+1*ui-30p} {vdd} {t0+1*ui+30p} 0
+ {t0+2*ui-30p} 0 {t0+2*ui+30p} {vdd} {t0+3*ui-30p} {vdd} {t0+3*ui+30p} 0
+ {t0+4*ui-30p} 0 {t0+4*ui+30p} {vdd} {t0+5*ui-30p} {vdd} {t0+5*ui+30p} 0
+ {t0+6*ui-30p} 0 {t0+6*ui+30p} {vdd} {t0+7*ui-30p} {vdd} {t0+7*ui+30p} 0
+ {t0+8*ui-30p} 0 {t0+8*ui+30p} {vdd} {t0+9*ui-30p} {vdd} {t0+9*ui+30p} 0
+ {t0+10*ui-30p} 0 {t0+10*ui+30p} {vdd} {t0+11*ui-30p} {vdd} {t0+11*ui+30p} 0
+ {t0+12*ui-30p} 0 {t0+12*ui+30p} {vdd} {t0+13*ui-30p} {vdd} {t0+13*ui+30p} 0
+ {t0+14*ui-30p} 0 {t0+14*ui+30p} {vdd} {t0+15*ui-30p} {vdd} {t0+15*ui+30p} 0
+ {t0+16*ui-30p} 0 {t0+16*ui+30p} {vdd} {t0+17*ui-30p} {vdd} {t0+17*ui+30p} 0
+ {t0+18*ui-30p} 0 {t0+18*ui+30p} {vdd} {tdrop-30p} {vdd} {tdrop+30p} 0
+ {t1+0*ui-30p} 0 {t1+0*ui+30p} {vdd} {t1+1*ui-30p} {vdd} {t1+1*ui+30p} 0
+ {t1+2*ui-30p} 0 {t1+2*ui+30p} {vdd} {t1+3*ui-30p} {vdd} {t1+3*ui+30p} 0
+ {t1+4*ui-30p} 0 {t1+4*ui+30p} {vdd} {t1+5*ui-30p} {vdd} {t1+5*ui+30p} 0
+ {t1+6*ui-30p} 0 {t1+6*ui+30p} {vdd} {t1+7*ui-30p} {vdd} {t1+7*ui+30p} 0
+ {t1+8*ui-30p} 0 {t1+8*ui+30p} {vdd} {t1+9*ui-30p} {vdd} {t1+9*ui+30p} 0
+ {t1+10*ui-30p} 0 {t1+10*ui+30p} {vdd} {t1+11*ui-30p} {vdd} {t1+11*ui+30p} 0
+ {t1+12*ui-30p} 0 {t1+12*ui+30p} {vdd} {t1+13*ui-30p} {vdd} {t1+13*ui+30p} 0
+ {t1+14*ui-30p} 0 {t1+14*ui+30p} {vdd} {t1+15*ui-30p} {vdd} {t1+15*ui+30p} 0
+ {t1+16*ui-30p} 0 {t1+16*ui+30p} {vdd} {t1+17*ui-30p} {vdd} {t1+17*ui+30p} 0)
rck cks ck_in 50
xdrv ck_in ck_2 vdd 0 delay_output
xbuf ck_2 gate trunk vdd 0 st_clkbuf
xpins trunk gate vdd 0 other_pins

* pin clocks at deskew mid code
vcode code 0 {vdd}
xdsk trunk 0 0 0 0 code gate ck0 ck1 vdd_dk 0 rx_deskew

* CK800 through a clock driver into st_div, logic reset released at 2.2 ns, so RCLK rises
* about 3.8 ns + k x 5 ns
vck800 c8s 0 pulse(0 {vdd} 2.05n 60p 60p 565p 1.25n)
rck800 c8s c8_in 100
xck800 c8_in ck800 vdd_dv 0 ck800_driver
vdrs drss 0 pwl(0 0 2.2n 0 2.3n {vdd})
rdrs drss divrst 1k
xdiv ck800 divrst rclk vdd_dv 0 st_div
xrings rclk vdd_dv 0 ring_read_clocks count=15  $ the other 15 rings

* HSEL from the logic 0.8 ns after each RCLK edge: groups 0, 1 and 2 of each read
vhs0 hs0s 0 pwl(0 0 9.6n 0 9.7n {vdd} 14.6n {vdd} 14.7n 0 24.6n 0 24.7n {vdd} 29.6n {vdd} 29.7n 0)
vhs1 hs1s 0 pwl(0 0 14.6n 0 14.7n {vdd} 19.6n {vdd} 19.7n 0 29.6n 0 29.7n {vdd})
rhs0 hs0s hsel0 1k
rhs1 hs1s hsel1 1k
vforce force 0 0
vfval fval 0 0

.include analog/rx_slice.sp
xslice outp th0 th1 th2 th3 ck0 ck1 gate force fval y0 y1 vdd_sl 0 rx_slice
xring y0 y1 ck0 ck1 gate rclk hsel0 hsel1 q0 q1 q2 q3 q4 q5 q6 q7 vdd_sl 0 rx_deser

* logic inputs on Q
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

.control
option klu method=gear
let ui = 625e-12
let h1 = 0.042
let over = 0.05

* source levels from OUTP against the DQ source
dc vpad 0.05 0.6 5m
let centre = v(vdd)[0]/4
meas dc pmid when v(outp)=$&centre
let target = centre + h1 + over
meas dc phi when v(outp)=$&target
let target = centre - h1 - over
meas dc plo when v(outp)=$&target
set pmidv = "$&pmid"
set phiv = "$&phi"
set plov = "$&plo"
setplot const
alterparam pmid = $pmidv
alterparam phi = $phiv
alterparam plo = $plov
reset

* CK0 behind CKIN at the first edge of read 1, and the data placed half a UI ahead of it
tran 20p 2.4n
let half = v(vdd)[0]/2
meas tran tck when v(ck0)=$&half rise=1
let tdly = tck - 1e-9 - 80e-12
set tdlyv = "$&tdly"
setplot const
alterparam tdly = $tdlyv
reset

* The last group is read 1 ns after an RCLK edge near 34 ns, so the run goes on to 36 ns.
tran 100p 36n
rusage traniter tranpoints trantime
let half = v(vdd)[0]/2

* Q after each RCLK edge against the sent bits. Position 0 of a read holds its preamble bit and
* positions 1 to 16 hold bits 0 to 15, so group g at RCLK edge 3r + g + 2 carries bits 8g - 1 to 8g + 6.
compose sent values 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1
let errors = 0
let bits = 0
let r = 0
while r < 2
  let g = 0
  while g < 3
    let edge = 3*r + g + 2
    meas tran tedge when v(rclk)=$&half rise=$&edge
    let tq = tedge + 1e-9
    let b = 0
    while b < 8
      let pos = 8*g + b
      if pos ge 1
        if pos le 16
          meas tran qv find v(q$&b) at=$&tq
          let got = qv gt half
          let want = sent[16*r + pos - 1]
          let errors = errors + abs(got - want)
          let bits = bits + 1
        end
      end
      let b = b + 1
    end
    let g = g + 1
  end
  let r = r + 1
end

* Front flop margins on every store of a data bit (decisions 1 to 16 of each read). Setup is
* the storing edge less the last change of the flop's input inside the UI before it, hold is the
* next change less the edge.
let setup = 1
let hold = 1
let r = 0
while r < 2
  let tgate = 0.6e-9 + r*15.7e-9
  meas tran tk0 when v(ck0)=$&half rise=1 td=$&tgate
  let phase = 0
  while phase < 2
    let j = 2
    while j < 10
      if phase = 0
        meas tran tstore when v(xring.c0t)=$&half rise=$&j td=$&tk0
      else
        meas tran tstore when v(xring.c1t)=$&half rise=$&j td=$&tk0
      end
      let from = tstore - ui
      let n = 1
      while n < 4
        let tc = 1
        if phase = 0
          meas tran tc when v(xring.f0_y)=$&half cross=$&n td=$&from
        else
          meas tran tc when v(xring.f1_y)=$&half cross=$&n td=$&from
        end
        if tc lt tstore
          if tstore - tc lt setup
            let setup = tstore - tc
          end
        else
          if tc - tstore lt hold
            let hold = tc - tstore
          end
          let n = 4
        end
        let n = n + 1
      end
      let j = j + 1
    end
    let phase = phase + 1
  end
  let r = r + 1
end

* static supply current of the slice and ring with the gate closed, once the slicers have settled and
* between RCLK edges: strobe resting high between the reads, and after read 2. The average over one
* RCLK cycle after read 2 adds the read port's switching.
meas tran igap avg i(vsl) from=15n to=15.4n
meas tran iidle avg i(vsl) from=32.4n to=33.6n
meas tran icycle avg i(vsl) from=29.8n to=34.8n
let gap_ua = -igap*1e6
let idle_ua = -iidle*1e6
let cycle_ua = -icycle*1e6
* worst by magnitude, since a window that is not yet static can average negative
let worst_ua = abs(idle_ua)
if abs(gap_ua) gt worst_ua
  let worst_ua = abs(gap_ua)
end
let setup_ps = setup*1e12
let hold_ps = hold*1e12
echo "errors = $&errors"
echo "bits = $&bits"
echo "capture_setup_ps = $&setup_ps"
echo "capture_hold_ps = $&hold_ps"
echo "idle_gap_ua = $&gap_ua"
echo "idle_after_ua = $&idle_ua"
echo "idle_ua = $&worst_ua"
echo "closed_rclk_cycle_ua = $&cycle_ua"
.endc
.end
