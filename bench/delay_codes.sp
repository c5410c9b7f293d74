* delay_codes: st_delay over all 256 codes with its real driver and load

vdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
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

* 800 MHz strobe through a 50 ohm source and two inverters, the last one sized like the GATED output of st_gate
vsrc src 0 pulse(0 {vdd} 0.1n 60p 60p 565p 1.25n)
rsrc src drv0 50
xd1p drv1 drv0 vdd_drv vdd_drv sg13_lv_pmos w=1u l=0.13u
xd1n drv1 drv0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xd2p in drv1 vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u
xd2n in drv1 0 0 sg13_lv_nmos w=1u l=0.13u

xdut in c0 c1 c2 c3 f0 f1 f2 f3 out vdd 0 st_delay

* first two stages of st_clkbuf as the load
xl1p lo1 out vdd_ld vdd_ld sg13_lv_pmos w=1u l=0.13u
xl1n lo1 out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xl2p lo2 lo1 vdd_ld vdd_ld sg13_lv_pmos w=2.8u l=0.13u ng=2
xl2n lo2 lo1 0 0 sg13_lv_nmos w=1.4u l=0.13u

.control
option klu
op
let vsupply = v(vdd)
setplot const
let vhigh = op1.vsupply
let half = vhigh / 2
destroy all

* Long enough for the second falling edge at code 255. The 20 ps step keeps the
* 256 codes near 8 minutes of CPU and moves a crossing by about 1 % of the delay.
set tstop = 4.8n
set tstep = 20p
if vhigh > 1.23
  set tstop = 3.4n
end
if vhigh > 1.17 & vhigh < 1.23
  set tstop = 4n
end
let drise = vector(256)
let dfall = vector(256)
let code = 0
while code < 256
  let coarse = floor(code / 16)
  let fine = code - 16 * coarse
  let b0 = vhigh * (fine - 2 * floor(fine / 2))
  let b1 = vhigh * (floor(fine / 2) - 2 * floor(fine / 4))
  let b2 = vhigh * (floor(fine / 4) - 2 * floor(fine / 8))
  let b3 = vhigh * floor(fine / 8)
  alter vf0 dc = $&b0
  alter vf1 dc = $&b1
  alter vf2 dc = $&b2
  alter vf3 dc = $&b3
  let b0 = vhigh * (coarse - 2 * floor(coarse / 2))
  let b1 = vhigh * (floor(coarse / 2) - 2 * floor(coarse / 4))
  let b2 = vhigh * (floor(coarse / 4) - 2 * floor(coarse / 8))
  let b3 = vhigh * floor(coarse / 8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3

  * second edge of each sense. On the first edge from rest the floating plates of the
  * unselected fine caps are clamped by their switch junctions, which inflates the delay
  * at low F and cut the fine full scale by 15 % at fast.
  tran $tstep $tstop
  meas tran tinr when v(in)=$&const.half rise=2
  meas tran tinf when v(in)=$&const.half fall=2
  meas tran toutr when v(out)=$&const.half rise=2
  meas tran toutf when v(out)=$&const.half fall=2
  let const.drise[const.code] = (toutr - tinr) * 1e12
  let const.dfall[const.code] = (toutf - tinf) * 1e12
  setplot const
  destroy all
  let code = code + 1
end

* figures
setplot const
let range = drise[255] - drise[0]
let rangefall = dfall[255] - dfall[0]
let reversals = 0
let stepmax = 0
let duty = 0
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
let k = 0
while k < 256
  let dd = abs(drise[k] - dfall[k])
  if dd > duty
    let duty = dd
  end
  let k = k + 1
end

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
echo "delay_code0_ps = $&d0"
echo "delay_code255_ps = $&d255"
echo "range_ps = $&range"
echo "range_fall_ps = $&rangefall"
echo "reversals = $&reversals"
echo "fine_step_ps = $&stepmax"
echo "fine_ratio_min = $&ratiomin"
echo "fine_ratio_max = $&ratiomax"
echo "rise_fall_diff_max_ps = $&duty"
let k = 0
while k < 256
  let dr = drise[k]
  let df = dfall[k]
  echo "table $&k $&dr $&df"
  let k = k + 1
end
.endc
.end
