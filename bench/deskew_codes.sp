* deskew_codes: rx_deskew over all 32 codes with its real driver and load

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

* st_delay output stage stand-in, then the real st_clkbuf, loaded by this rx_deskew and
* the input stages of the other 15
vsrc src 0 pulse(0 {vdd} 0.3n 60p 60p 565p 1.25n)
rsrc src drv0 50
xd1p drv1 drv0 vdd_drv vdd_drv sg13_lv_pmos w=1u l=0.13u
xd1n drv1 drv0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xd2p drv2 drv1 vdd_drv vdd_drv sg13_lv_pmos w=4u l=0.13u
xd2n drv2 drv1 0 0 sg13_lv_nmos w=2u l=0.13u
xbuf drv2 gate ckin vdd_drv 0 st_clkbuf
xo15p o15 ckin vdd_ld vdd_ld sg13_lv_pmos w=15u l=0.13u ng=3
xo15n o15 ckin 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=3
xo15t 0 ckin 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=3

xdut ckin code0 code1 code2 code3 code4 gate ck0 ck1 vdd 0 rx_deskew

* next stage: two rx_slicer per phase and the rx_deser clock input (its first inverter)
vinp inp 0 0.30
vinn inn 0 0.32
xs0 inp inn ck0 s0p s0n vdd_ld 0 rx_slicer
xs1 inp inn ck0 s1p s1n vdd_ld 0 rx_slicer
xs2 inp inn ck1 s2p s2n vdd_ld 0 rx_slicer
xs3 inp inn ck1 s3p s3n vdd_ld 0 rx_slicer
xl0p l0 ck0 vdd_ld vdd_ld sg13_lv_pmos w=4u l=0.13u
xl0n l0 ck0 0 0 sg13_lv_nmos w=2u l=0.13u
xl1p l1 ck1 vdd_ld vdd_ld sg13_lv_pmos w=4u l=0.13u
xl1n l1 ck1 0 0 sg13_lv_nmos w=2u l=0.13u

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
