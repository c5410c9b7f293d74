* deser_codes: rx_deskew and the capture ring at deskew codes 0 and 31, read out on RCLK from st_div
.include bench/fixtures.sp

.param code=0
.param tck0=1n
* clock to Y of the slice at 35 mV of overdrive: the slow value is the one at -40 C, the fast value the
* shortest at any overdrive
.param tcy={vdd < 1.17 ? 532p : (vdd > 1.23 ? 229p : 362p)}

vdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vld vdd_ld 0 {vdd}

* deskew code, all bits equal (0 or 31)
vcode code 0 {code*vdd}

* reset released after 3 ns
vrst rst_s 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_s rstb 200

* output stage of st_delay, then the real st_clkbuf, loaded by this rx_deskew and the
* other 15 pins
vsrc src 0 pulse(0 {vdd} 0.3n 60p 60p 565p 1.25n)
rsrc src drv0 50
xdrv drv0 drv2 vdd_drv 0 delay_output
xbuf drv2 rstb ckin vdd_drv 0 st_clkbuf
xpins ckin rstb vdd_ld 0 other_pins

* CK800 in step with the strobe through a clock driver into st_div, logic reset released at 3.3 ns,
* so RCLK rises about 4.5 ns + k x 5 ns, in the middle of the time each group holds still
vck800 c8s 0 pulse(0 {vdd} 0.3n 60p 60p 565p 1.25n)
rck800 c8s c8_in 100
xck800 c8_in ck800 vdd_drv 0 ck800_driver
vdrs drss 0 pwl(0 0 3.3n 0 3.4n {vdd})
rdrs drss divrst 1k
xdiv ck800 divrst rclk vdd_drv 0 st_div
xrings rclk vdd_drv 0 ring_read_clocks count=15  $ the other 15 rings

* HSEL steps 1 ns after each RCLK edge from 14.5 ns on: groups 0, 1, 2, 0, ...
vhs0 hs0s 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd} 35.5n {vdd} 35.6n 0)
vhs1 hs1s 0 pwl(0 0 20.5n 0 20.6n {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 40.5n {vdd} 40.6n 0)
rhs0 hs0s hsel0 1k
rhs1 hs1s hsel1 1k

vdk vdd_dk 0 {vdd}
xdsk ckin code code code code code rstb ck0 ck1 vdd_dk 0 rx_deskew

* the pin's slice
xclocks ck0 ck1 vdd_ld 0 slice_clock_load
xresets rstb vdd_ld 0 slice_gate_load

* mux outputs: PRBS7, even bits on phase 0 and odd bits on phase 1. Each bit is valid for
* one UI from its own clock edge plus tcy, then turns to its complement, the way a
* re-selected mux output would.
vy0 y0s 0 pwl(
+ 0 {1*vdd} {tck0+0+0*1.25n+tcy-25p} {1*vdd} {tck0+0+0*1.25n+tcy+25p} {0*vdd} {tck0+0+0*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+0*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+1*1.25n+tcy-25p} {1*vdd} {tck0+0+1*1.25n+tcy+25p} {0*vdd} {tck0+0+1*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+1*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+2*1.25n+tcy-25p} {1*vdd} {tck0+0+2*1.25n+tcy+25p} {0*vdd} {tck0+0+2*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+2*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+3*1.25n+tcy-25p} {1*vdd} {tck0+0+3*1.25n+tcy+25p} {1*vdd} {tck0+0+3*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+3*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+4*1.25n+tcy-25p} {0*vdd} {tck0+0+4*1.25n+tcy+25p} {0*vdd} {tck0+0+4*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+4*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+5*1.25n+tcy-25p} {1*vdd} {tck0+0+5*1.25n+tcy+25p} {0*vdd} {tck0+0+5*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+5*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+6*1.25n+tcy-25p} {1*vdd} {tck0+0+6*1.25n+tcy+25p} {1*vdd} {tck0+0+6*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+6*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+7*1.25n+tcy-25p} {0*vdd} {tck0+0+7*1.25n+tcy+25p} {0*vdd} {tck0+0+7*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+7*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+8*1.25n+tcy-25p} {1*vdd} {tck0+0+8*1.25n+tcy+25p} {0*vdd} {tck0+0+8*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+8*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+9*1.25n+tcy-25p} {1*vdd} {tck0+0+9*1.25n+tcy+25p} {1*vdd} {tck0+0+9*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+9*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+10*1.25n+tcy-25p} {0*vdd} {tck0+0+10*1.25n+tcy+25p} {1*vdd} {tck0+0+10*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+10*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+11*1.25n+tcy-25p} {0*vdd} {tck0+0+11*1.25n+tcy+25p} {0*vdd} {tck0+0+11*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+11*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+12*1.25n+tcy-25p} {1*vdd} {tck0+0+12*1.25n+tcy+25p} {1*vdd} {tck0+0+12*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+12*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+13*1.25n+tcy-25p} {0*vdd} {tck0+0+13*1.25n+tcy+25p} {1*vdd} {tck0+0+13*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+13*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+14*1.25n+tcy-25p} {0*vdd} {tck0+0+14*1.25n+tcy+25p} {0*vdd} {tck0+0+14*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+14*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+15*1.25n+tcy-25p} {1*vdd} {tck0+0+15*1.25n+tcy+25p} {1*vdd} {tck0+0+15*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+15*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+16*1.25n+tcy-25p} {0*vdd} {tck0+0+16*1.25n+tcy+25p} {0*vdd} {tck0+0+16*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+16*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+17*1.25n+tcy-25p} {1*vdd} {tck0+0+17*1.25n+tcy+25p} {1*vdd} {tck0+0+17*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+17*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+18*1.25n+tcy-25p} {0*vdd} {tck0+0+18*1.25n+tcy+25p} {1*vdd} {tck0+0+18*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+18*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+19*1.25n+tcy-25p} {0*vdd} {tck0+0+19*1.25n+tcy+25p} {0*vdd} {tck0+0+19*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+19*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+20*1.25n+tcy-25p} {1*vdd} {tck0+0+20*1.25n+tcy+25p} {1*vdd} {tck0+0+20*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+20*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+21*1.25n+tcy-25p} {0*vdd} {tck0+0+21*1.25n+tcy+25p} {1*vdd} {tck0+0+21*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+21*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+22*1.25n+tcy-25p} {0*vdd} {tck0+0+22*1.25n+tcy+25p} {1*vdd} {tck0+0+22*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+22*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+23*1.25n+tcy-25p} {0*vdd} {tck0+0+23*1.25n+tcy+25p} {1*vdd} {tck0+0+23*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+23*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+24*1.25n+tcy-25p} {0*vdd} {tck0+0+24*1.25n+tcy+25p} {0*vdd} {tck0+0+24*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+24*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+25*1.25n+tcy-25p} {1*vdd} {tck0+0+25*1.25n+tcy+25p} {1*vdd} {tck0+0+25*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+25*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+26*1.25n+tcy-25p} {0*vdd} {tck0+0+26*1.25n+tcy+25p} {1*vdd} {tck0+0+26*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+26*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+27*1.25n+tcy-25p} {0*vdd} {tck0+0+27*1.25n+tcy+25p} {0*vdd} {tck0+0+27*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+27*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+28*1.25n+tcy-25p} {1*vdd} {tck0+0+28*1.25n+tcy+25p} {0*vdd} {tck0+0+28*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+28*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+29*1.25n+tcy-25p} {1*vdd} {tck0+0+29*1.25n+tcy+25p} {0*vdd} {tck0+0+29*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+29*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+30*1.25n+tcy-25p} {1*vdd} {tck0+0+30*1.25n+tcy+25p} {1*vdd} {tck0+0+30*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+30*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+31*1.25n+tcy-25p} {0*vdd} {tck0+0+31*1.25n+tcy+25p} {1*vdd} {tck0+0+31*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+31*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+32*1.25n+tcy-25p} {0*vdd} {tck0+0+32*1.25n+tcy+25p} {0*vdd} {tck0+0+32*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+32*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+33*1.25n+tcy-25p} {1*vdd} {tck0+0+33*1.25n+tcy+25p} {1*vdd} {tck0+0+33*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+33*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+34*1.25n+tcy-25p} {0*vdd} {tck0+0+34*1.25n+tcy+25p} {0*vdd} {tck0+0+34*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+34*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+35*1.25n+tcy-25p} {1*vdd} {tck0+0+35*1.25n+tcy+25p} {0*vdd} {tck0+0+35*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+35*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+36*1.25n+tcy-25p} {1*vdd} {tck0+0+36*1.25n+tcy+25p} {1*vdd} {tck0+0+36*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+36*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+37*1.25n+tcy-25p} {0*vdd} {tck0+0+37*1.25n+tcy+25p} {0*vdd} {tck0+0+37*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+37*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+38*1.25n+tcy-25p} {1*vdd} {tck0+0+38*1.25n+tcy+25p} {1*vdd} {tck0+0+38*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+38*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+39*1.25n+tcy-25p} {0*vdd} {tck0+0+39*1.25n+tcy+25p} {1*vdd} {tck0+0+39*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+39*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+40*1.25n+tcy-25p} {0*vdd} {tck0+0+40*1.25n+tcy+25p} {1*vdd} {tck0+0+40*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+40*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+41*1.25n+tcy-25p} {0*vdd} {tck0+0+41*1.25n+tcy+25p} {0*vdd} {tck0+0+41*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+0+41*1.25n+625p+tcy+25p} {1*vdd} {tck0+0+42*1.25n+tcy-25p} {1*vdd} {tck0+0+42*1.25n+tcy+25p} {1*vdd} {tck0+0+42*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+42*1.25n+625p+tcy+25p} {0*vdd} {tck0+0+43*1.25n+tcy-25p} {0*vdd} {tck0+0+43*1.25n+tcy+25p} {1*vdd} {tck0+0+43*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+0+43*1.25n+625p+tcy+25p} {0*vdd}
+ )
ry0 y0s y0 200
vy1 y1s 0 pwl(
+ 0 {1*vdd} {tck0+625p+0*1.25n+tcy-25p} {1*vdd} {tck0+625p+0*1.25n+tcy+25p} {0*vdd} {tck0+625p+0*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+0*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+1*1.25n+tcy-25p} {1*vdd} {tck0+625p+1*1.25n+tcy+25p} {0*vdd} {tck0+625p+1*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+1*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+2*1.25n+tcy-25p} {1*vdd} {tck0+625p+2*1.25n+tcy+25p} {0*vdd} {tck0+625p+2*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+2*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+3*1.25n+tcy-25p} {1*vdd} {tck0+625p+3*1.25n+tcy+25p} {0*vdd} {tck0+625p+3*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+3*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+4*1.25n+tcy-25p} {1*vdd} {tck0+625p+4*1.25n+tcy+25p} {0*vdd} {tck0+625p+4*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+4*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+5*1.25n+tcy-25p} {1*vdd} {tck0+625p+5*1.25n+tcy+25p} {0*vdd} {tck0+625p+5*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+5*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+6*1.25n+tcy-25p} {1*vdd} {tck0+625p+6*1.25n+tcy+25p} {1*vdd} {tck0+625p+6*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+6*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+7*1.25n+tcy-25p} {0*vdd} {tck0+625p+7*1.25n+tcy+25p} {0*vdd} {tck0+625p+7*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+7*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+8*1.25n+tcy-25p} {1*vdd} {tck0+625p+8*1.25n+tcy+25p} {0*vdd} {tck0+625p+8*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+8*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+9*1.25n+tcy-25p} {1*vdd} {tck0+625p+9*1.25n+tcy+25p} {0*vdd} {tck0+625p+9*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+9*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+10*1.25n+tcy-25p} {1*vdd} {tck0+625p+10*1.25n+tcy+25p} {0*vdd} {tck0+625p+10*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+10*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+11*1.25n+tcy-25p} {1*vdd} {tck0+625p+11*1.25n+tcy+25p} {0*vdd} {tck0+625p+11*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+11*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+12*1.25n+tcy-25p} {1*vdd} {tck0+625p+12*1.25n+tcy+25p} {1*vdd} {tck0+625p+12*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+12*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+13*1.25n+tcy-25p} {0*vdd} {tck0+625p+13*1.25n+tcy+25p} {1*vdd} {tck0+625p+13*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+13*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+14*1.25n+tcy-25p} {0*vdd} {tck0+625p+14*1.25n+tcy+25p} {0*vdd} {tck0+625p+14*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+14*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+15*1.25n+tcy-25p} {1*vdd} {tck0+625p+15*1.25n+tcy+25p} {0*vdd} {tck0+625p+15*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+15*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+16*1.25n+tcy-25p} {1*vdd} {tck0+625p+16*1.25n+tcy+25p} {0*vdd} {tck0+625p+16*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+16*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+17*1.25n+tcy-25p} {1*vdd} {tck0+625p+17*1.25n+tcy+25p} {0*vdd} {tck0+625p+17*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+17*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+18*1.25n+tcy-25p} {1*vdd} {tck0+625p+18*1.25n+tcy+25p} {1*vdd} {tck0+625p+18*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+18*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+19*1.25n+tcy-25p} {0*vdd} {tck0+625p+19*1.25n+tcy+25p} {0*vdd} {tck0+625p+19*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+19*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+20*1.25n+tcy-25p} {1*vdd} {tck0+625p+20*1.25n+tcy+25p} {1*vdd} {tck0+625p+20*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+20*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+21*1.25n+tcy-25p} {0*vdd} {tck0+625p+21*1.25n+tcy+25p} {0*vdd} {tck0+625p+21*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+21*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+22*1.25n+tcy-25p} {1*vdd} {tck0+625p+22*1.25n+tcy+25p} {0*vdd} {tck0+625p+22*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+22*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+23*1.25n+tcy-25p} {1*vdd} {tck0+625p+23*1.25n+tcy+25p} {0*vdd} {tck0+625p+23*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+23*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+24*1.25n+tcy-25p} {1*vdd} {tck0+625p+24*1.25n+tcy+25p} {1*vdd} {tck0+625p+24*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+24*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+25*1.25n+tcy-25p} {0*vdd} {tck0+625p+25*1.25n+tcy+25p} {1*vdd} {tck0+625p+25*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+25*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+26*1.25n+tcy-25p} {0*vdd} {tck0+625p+26*1.25n+tcy+25p} {1*vdd} {tck0+625p+26*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+26*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+27*1.25n+tcy-25p} {0*vdd} {tck0+625p+27*1.25n+tcy+25p} {1*vdd} {tck0+625p+27*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+27*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+28*1.25n+tcy-25p} {0*vdd} {tck0+625p+28*1.25n+tcy+25p} {0*vdd} {tck0+625p+28*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+28*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+29*1.25n+tcy-25p} {1*vdd} {tck0+625p+29*1.25n+tcy+25p} {0*vdd} {tck0+625p+29*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+29*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+30*1.25n+tcy-25p} {1*vdd} {tck0+625p+30*1.25n+tcy+25p} {1*vdd} {tck0+625p+30*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+30*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+31*1.25n+tcy-25p} {0*vdd} {tck0+625p+31*1.25n+tcy+25p} {0*vdd} {tck0+625p+31*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+31*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+32*1.25n+tcy-25p} {1*vdd} {tck0+625p+32*1.25n+tcy+25p} {0*vdd} {tck0+625p+32*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+32*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+33*1.25n+tcy-25p} {1*vdd} {tck0+625p+33*1.25n+tcy+25p} {0*vdd} {tck0+625p+33*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+33*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+34*1.25n+tcy-25p} {1*vdd} {tck0+625p+34*1.25n+tcy+25p} {1*vdd} {tck0+625p+34*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+34*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+35*1.25n+tcy-25p} {0*vdd} {tck0+625p+35*1.25n+tcy+25p} {0*vdd} {tck0+625p+35*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+35*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+36*1.25n+tcy-25p} {1*vdd} {tck0+625p+36*1.25n+tcy+25p} {1*vdd} {tck0+625p+36*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+36*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+37*1.25n+tcy-25p} {0*vdd} {tck0+625p+37*1.25n+tcy+25p} {1*vdd} {tck0+625p+37*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+37*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+38*1.25n+tcy-25p} {0*vdd} {tck0+625p+38*1.25n+tcy+25p} {0*vdd} {tck0+625p+38*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+38*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+39*1.25n+tcy-25p} {1*vdd} {tck0+625p+39*1.25n+tcy+25p} {0*vdd} {tck0+625p+39*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+39*1.25n+625p+tcy+25p} {1*vdd} {tck0+625p+40*1.25n+tcy-25p} {1*vdd} {tck0+625p+40*1.25n+tcy+25p} {1*vdd} {tck0+625p+40*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+40*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+41*1.25n+tcy-25p} {0*vdd} {tck0+625p+41*1.25n+tcy+25p} {1*vdd} {tck0+625p+41*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+41*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+42*1.25n+tcy-25p} {0*vdd} {tck0+625p+42*1.25n+tcy+25p} {1*vdd} {tck0+625p+42*1.25n+625p+tcy-25p} {1*vdd}
+ {tck0+625p+42*1.25n+625p+tcy+25p} {0*vdd} {tck0+625p+43*1.25n+tcy-25p} {0*vdd} {tck0+625p+43*1.25n+tcy+25p} {0*vdd} {tck0+625p+43*1.25n+625p+tcy-25p} {0*vdd}
+ {tck0+625p+43*1.25n+625p+tcy+25p} {1*vdd}
+ )
ry1 y1s y1 200
cy0 y0 0 5f
cy1 y1 0 5f

vds vdd_ds 0 {vdd}
xdut y0 y1 ck0 ck1 rstb rclk hsel0 hsel1 q0 q1 q2 q3 q4 q5 q6 q7 vdd_ds 0 rx_deser

* logic inputs on Q
cq0 q0 0 3f
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f
cq4 q4 0 3f
cq5 q5 0 3f
cq6 q6 0 3f
cq7 q7 0 3f

.control
option klu
compose p0 values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1
compose p1 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0
let nwords = 6
let total = 0
foreach cc 0 31
  let cval = $cc / 31
  alterparam code = $&cval
  alterparam tck0 = 1n
  reset

  * locate the first CK0 rising edge in steady state
  tran 10p 4n
  meas tran tfirst when v(ck0)=0.6 rise=2
  let tedge = tfirst - 1.25e-9
  set tedgev = "$&tedge"
  setplot const
  alterparam tck0 = $tedgev
  reset
  tran 10p 45n
  let half = v(vdd)[0] / 2
  meas tran idk avg i(vdk) from=10n to=45n
  meas tran ids avg i(vds) from=10n to=45n
  let idkua = -idk * 1e6
  let idsua = -ids * 1e6
  echo "deskew_supply_ua_code$cc = $&idkua"
  echo "deser_supply_ua_code$cc = $&idsua"

  * Q 1 ns after each RCLK rising edge from 14.5 ns on, the word loaded at that edge
  let q = vector(8 * const.nwords)
  let hold = 1
  let setup = 1
  let j = 0
  while j < const.nwords
    let r = j + 3
    let rn = j + 4
    meas tran trc when v(rclk)=$&half rise=$&r
    meas tran trnext when v(rclk)=$&half rise=$&rn
    let k = 0
    while k < 8
      let tqs = trc + 1e-9
      meas tran qv find v(q$&k) at=$&tqs
      let q[8 * j + k] = qv gt half

      * first change of this bit after the RCLK edge, if within the cycle
      meas tran tq when v(q$&k)=$&half cross=1 td=$&trc
      if tq > trc
        if tq < trnext
          if tq - trc < hold
            let hold = tq - trc
          end
          if trnext - tq < setup
            let setup = trnext - tq
          end
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end

  * best word alignment, then errors
  let best = 1000
  let shift = 0
  let off = 0
  while off < 8
    let err = 0
    let j = 0
    while j < const.nwords
      let i = 0
      while i < 4
        let n = off + 4 * j + i
        let err = err + abs(q[8 * j + 2 * i] - const.p0[n]) + abs(q[8 * j + 2 * i + 1] - const.p1[n])
        let i = i + 1
      end
      let j = j + 1
    end
    if err < best
      let best = err
      let shift = off
    end
    let off = off + 1
  end
  * words as sampled and as sent, oldest bit first
  let j = 0
  while j < const.nwords
    set got = ""
    set sent = ""
    let i = 0
    while i < 8
      let g = q[8 * j + i]
      let n = shift + 4 * j + floor(i / 2)
      if i - 2 * floor(i / 2) = 0
        let e = const.p0[n]
      else
        let e = const.p1[n]
      end
      set got = "$got$&g"
      set sent = "$sent$&e"
      let i = i + 1
    end
    echo "word $&j got $got sent $sent"
    let j = j + 1
  end
  let bitsn = 8 * const.nwords
  let holdps = hold * 1e12
  let setupps = setup * 1e12
  echo "errors_code$cc = $&best"
  echo "bits_code$cc = $&bitsn"
  echo "word_offset_code$cc = $&shift"
  echo "q_hold_after_rclk_ps_code$cc = $&holdps"
  echo "q_setup_before_rclk_ps_code$cc = $&setupps"
  set bestv = "$&best"
  setplot const
  let total = total + $bestv
end
echo "errors = $&total"
.endc
.end
