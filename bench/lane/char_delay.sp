* lane characterisation: st_delay against code

.include corner.inc

* an inverter pair as the GATED stage, st_clkbuf as the load
vfeed vdd_strobe 0 {vdd}
vin drive 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
xdrvp din drive vdd_strobe vdd_strobe sg13_lv_pmos w=2u l=0.13u
xdrvn din drive 0 0 sg13_lv_nmos w=1u l=0.13u
xdrv2p in din vdd_strobe vdd_strobe sg13_lv_pmos w=2u l=0.13u
xdrv2n in din 0 0 sg13_lv_nmos w=1u l=0.13u
.param cb0=0 cb1=0 cb2=0 cb3=0 fb0=0 fb1=0 fb2=0 fb3=0
vc0 c0 0 dc {cb0*vdd}
vc1 c1 0 dc {cb1*vdd}
vc2 c2 0 dc {cb2*vdd}
vc3 c3 0 dc {cb3*vdd}
vf0 f0 0 dc {fb0*vdd}
vf1 f1 0 dc {fb1*vdd}
vf2 f2 0 dc {fb2*vdd}
vf3 f3 0 dc {fb3*vdd}
xdelay in c0 c1 c2 c3 f0 f1 f2 f3 vdd_strobe out vdd_strobe 0 st_delay
xtrunk out vdd_strobe trunk vdd_strobe 0 st_clkbuf

* Every coarse code at fine 0, then every fine code at coarse 0, each run stopped once OUT has
* risen. alterparam takes effect only after a reset, and takes one assignment a line.
.control
set wr_singlescale
set wr_vecnames
setplot const
let settled = 0.9 * vdd
let code = 0
while code < 31
  let coarse = code
  let fine = 0
  if code > 15
    let coarse = 0
    let fine = code - 15
  end
  let b0 = coarse % 2
  let b1 = floor(coarse / 2) % 2
  let b2 = floor(coarse / 4) % 2
  let b3 = floor(coarse / 8) % 2
  alterparam cb0 = $&b0
  alterparam cb1 = $&b1
  alterparam cb2 = $&b2
  alterparam cb3 = $&b3
  let b0 = fine % 2
  let b1 = floor(fine / 2) % 2
  let b2 = floor(fine / 4) % 2
  let b3 = floor(fine / 8) % 2
  alterparam fb0 = $&b0
  alterparam fb1 = $&b1
  alterparam fb2 = $&b2
  alterparam fb3 = $&b3
  reset
  save v(in) v(out)
  stop when v(out) > $&const.settled
  tran 5p 3.5n
  rusage time accept
  delete all
  linearize v(in) v(out)
  if const.code < 16
    wrdata table/coarse{$&const.coarse}.txt v(in) v(out)
  else
    wrdata table/fine{$&const.fine}.txt v(in) v(out)
  end
  setplot const
  let code = code + 1
end
.endc
.end
