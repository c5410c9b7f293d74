* VSS bounce with 16 pins stepping together
.include bench/dram.sp
.include bench/channel.sp
.include bench/supply.sp

* pin 0 through its channel, 100 ps 20-80 % drive edge at 1 ns
vdrv drive 0 pwl(0 0 0.916667n 0 1.083333n {vddq})
xdrv drive near dram_drv
xch near far channel
cpad far vssd 200f
rterm far sense 40
vsense sense vssd 0

* the other 15 pins carry the same termination current
fpins 0 vssd vsense 15

xvss vssd vss_bumps

.control
tran 2p 30n 0 2p
meas tran vss_max max v(vssd)
meas tran vss_min min v(vssd)
meas tran vss_final find v(vssd) at=30n
meas tran pin_ma find i(vsense) at=30n
let vss_pp_mv = (vss_max - vss_min)*1000
let vss_final_mv = vss_final*1000
let pin_step_ma = pin_ma*1000
echo "vss_pp_mv = $&vss_pp_mv"
echo "vss_final_mv = $&vss_final_mv"
echo "pin_step_ma = $&pin_step_ma"
.endc
.end
