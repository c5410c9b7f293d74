* lane characterisation: rx_deskew against code

.include corner.inc

* st_clkbuf onto the trunk from an inverter chain, the clock from 2 ns once the bleeders have
* set the supplies
vfeed vdd_clk 0 {vdd}
vgate gate_drive 0 pwl(0 0 0.1n 0 0.2n {vdd})
rgate gate_drive gate 100
vsrc src 0 pulse(0 {vdd} 2n 60p 60p 565p 1.25n)
rsrc src drv0 50
xd1p drv1 drv0 vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u
xd1n drv1 drv0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xd2p drv2 drv1 vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u
xd2n drv2 drv1 0 0 sg13_lv_nmos w=2u l=0.13u
xbuf drv2 gate in vdd_clk 0 st_clkbuf

* the pin's rx_deskew with its clock loads, and the other 15 pins on the trunk
vd0 d0 0 dc 0
vd1 d1 0 dc 0
vd2 d2 0 dc 0
vd3 d3 0 dc 0
vd4 d4 0 dc 0
xdeskew in d0 d1 d2 d3 d4 gate ck0 ck1 vdd_clk 0 rx_deskew
xload ck0 ck1 vdd_clk 0 pin_clock_load
xothers in gate vdd_clk 0 other_pins

* The codes are altered in place, since a reset would re-parse the deck and repeat its operating
* point for every code. Steps of up to 10 ps move a code's delay by about 2 ps against 5 ps steps,
* and the table's steps by less than 1 ps.
.control
set wr_singlescale
set wr_vecnames
setplot const
let code = 0
while code < 32
  let v0 = vdd * (code % 2)
  let v1 = vdd * (floor(code / 2) % 2)
  let v2 = vdd * (floor(code / 4) % 2)
  let v3 = vdd * (floor(code / 8) % 2)
  let v4 = vdd * floor(code / 16)
  alter vd0 dc = $&v0
  alter vd1 dc = $&v1
  alter vd2 dc = $&v2
  alter vd3 dc = $&v3
  alter vd4 dc = $&v4
  save v(in) v(ck0)
  tran 10p 3.6n
  rusage time accept
  linearize v(in) v(ck0)
  wrdata table/code{$&const.code}.txt v(in) v(ck0)
  setplot const
  let code = code + 1
end
.endc
.end
