* PAD step through DRAM driver and channel, 1 V drive
.include bench/dram.sp
.include bench/channel.sp

* 100 ps 20-80 % edge with its 50 % point at 1 ns
vdrv drive 0 pwl(0 0 0.916667n 0 1.083333n 1)
xdrv drive near dram_drv
xch near far channel
cpad far 0 200f
rterm far 0 40

.control
set wr_singlescale
option numdgt=10
tran 1p 41n 0 1p
meas tran pad_final_v find v(far) at=41n

* time from the drive's 50 % point
let from_edge = time - 1n
let pad_v = v(far)
setscale from_edge
wrdata channel_step.txt pad_v
.endc
.end
