* LVSTL DRAM driver: 40 ohm Thevenin source and 300 fF pad
.subckt dram_drv DRIVE PAD
rdrv DRIVE PAD 40
cpad PAD 0 300f
.ends dram_drv
