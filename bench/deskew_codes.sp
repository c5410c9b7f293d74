* deskew_codes: rx_deskew over all 32 codes with its real driver and load
.include bench/fixtures.sp

vdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vld vdd_ld 0 {vdd}

* codes, set by the control loop
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0

* gate open before the first edge, so the bleeders set the supplies at DC
vgt gate_s 0 pwl(0 0 0.1n 0 0.2n {vdd})
rgt gate_s gate 100

* output stage of st_delay, then the real st_clkbuf, loaded by this rx_deskew and
* the other 15 pins
vsrc src 0 pulse(0 {vdd} 0.3n 60p 60p 565p 1.25n)
rsrc src drv0 50
xdrv drv0 drv2 vdd_drv 0 delay_output
xbuf drv2 gate ckin vdd_drv 0 st_clkbuf
xpins ckin gate vdd_ld 0 other_pins

xdut ckin code0 code1 code2 code3 code4 gate ck0 ck1 vdd 0 rx_deskew

* the pin's slice and capture ring
xclocks ck0 ck1 vdd_ld 0 pin_clock_load
xresets gate vdd_ld 0 pin_gate_load

.control
option klu
op
let vsupply = v(vdd)
setplot const
let vhigh = op1.vsupply
let half = vhigh / 2
let drise = vector(32)
let dfall = vector(32)
let skew = vector(32)
let supply = vector(32)
destroy all
let code = 0
while code < 32
  let b0 = vhigh * (code - 2 * floor(code / 2))
  let b1 = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vhigh * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = vhigh * floor(code / 16)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4

  * third edges, after the local supply has settled
  tran 2p 5.2n
  meas tran tinr when v(ckin)=$&const.half rise=3
  meas tran tinf when v(ckin)=$&const.half fall=3
  meas tran t0r when v(ck0)=$&const.half rise=3
  meas tran t0f when v(ck0)=$&const.half fall=3
  meas tran t1r when v(ck1)=$&const.half rise=3
  meas tran t1f when v(ck1)=$&const.half fall=3
  meas tran isup avg i(vdd) from=2.05n to=4.55n
  let const.drise[const.code] = (t0r - tinr) * 1e12
  let const.dfall[const.code] = (t0f - tinf) * 1e12
  let const.skew[const.code] = max(abs(t1f - t0r), abs(t1r - t0f)) * 1e12
  let const.supply[const.code] = -isup * 1e6
  setplot const
  destroy all
  let code = code + 1
end

* figures
setplot const
let range = drise[31] - drise[0]
let rangefall = dfall[31] - dfall[0]
let reversals = 0
let stepmax = 0
let k = 1
while k < 32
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
let skewmax = vecmax(skew)
let d0 = drise[0]
let d31 = drise[31]
let i0 = supply[0]
let i31 = supply[31]
echo "delay_code0_ps = $&d0"
echo "delay_code31_ps = $&d31"
echo "range_ps = $&range"
echo "range_fall_ps = $&rangefall"
echo "step_max_ps = $&stepmax"
echo "reversals = $&reversals"
echo "cross_skew_max_ps = $&skewmax"
echo "supply_code0_ua = $&i0"
echo "supply_code31_ua = $&i31"
let k = 0
while k < 32
  let dr = drise[k]
  let df = dfall[k]
  echo "table $&k $&dr $&df"
  let k = k + 1
end
.endc
.end
