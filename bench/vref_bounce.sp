* vref_bounce: VREF under 16 real amplifiers, a quiet pin and ground bounce
.include bench/dram.sp
.include bench/channel.sp
.include bench/supply.sp
.include bench/vref_bounce_drive.sp

* die supplies: VSS through the bump network, VDD quiet
xvss vssd vss_bumps
xvdd vdd vdd_feed

* one bias_gen a group of four pins, one vref_gen for all
xbias0 ib0 ib1 ib2 ib3 vdd vssd bias_gen
xbias1 ib4 ib5 ib6 ib7 vdd vssd bias_gen
xbias2 ib8 ib9 ib10 ib11 vdd vssd bias_gen
xbias3 ib12 ib13 ib14 ib15 vdd vssd bias_gen
xvref vref vdd vssd vref_gen

* 16 pins: DRAM driver, channel, 200 fF of pad with rx_term, rx_amp with the
* neutralising cap of rx_pin, and on each output the input devices and kickback
* dummies of four slicers
.param wslin=24u wsldum=19.2u
xdrv0 drive0 near0 dram_drv
xch0 near0 pad0 channel
cpad0 pad0 vssd 143f
xterm0 pad0 vdd vssd rx_term
xamp0 pad0 vref outp0 outn0 ib0 vdd vssd rx_amp
xcneut0 outn0 vref cap_cmim w=6.8u l=6.8u
xinp0 vdd outp0 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp0 vdd outp0 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn0 vdd outn0 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn0 vdd outn0 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv1 drive1 near1 dram_drv
xch1 near1 pad1 channel
cpad1 pad1 vssd 143f
xterm1 pad1 vdd vssd rx_term
xamp1 pad1 vref outp1 outn1 ib1 vdd vssd rx_amp
xcneut1 outn1 vref cap_cmim w=6.8u l=6.8u
xinp1 vdd outp1 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp1 vdd outp1 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn1 vdd outn1 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn1 vdd outn1 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv2 drive2 near2 dram_drv
xch2 near2 pad2 channel
cpad2 pad2 vssd 143f
xterm2 pad2 vdd vssd rx_term
xamp2 pad2 vref outp2 outn2 ib2 vdd vssd rx_amp
xcneut2 outn2 vref cap_cmim w=6.8u l=6.8u
xinp2 vdd outp2 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp2 vdd outp2 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn2 vdd outn2 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn2 vdd outn2 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv3 drive3 near3 dram_drv
xch3 near3 pad3 channel
cpad3 pad3 vssd 143f
xterm3 pad3 vdd vssd rx_term
xamp3 pad3 vref outp3 outn3 ib3 vdd vssd rx_amp
xcneut3 outn3 vref cap_cmim w=6.8u l=6.8u
xinp3 vdd outp3 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp3 vdd outp3 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn3 vdd outn3 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn3 vdd outn3 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv4 drive4 near4 dram_drv
xch4 near4 pad4 channel
cpad4 pad4 vssd 143f
xterm4 pad4 vdd vssd rx_term
xamp4 pad4 vref outp4 outn4 ib4 vdd vssd rx_amp
xcneut4 outn4 vref cap_cmim w=6.8u l=6.8u
xinp4 vdd outp4 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp4 vdd outp4 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn4 vdd outn4 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn4 vdd outn4 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv5 drive5 near5 dram_drv
xch5 near5 pad5 channel
cpad5 pad5 vssd 143f
xterm5 pad5 vdd vssd rx_term
xamp5 pad5 vref outp5 outn5 ib5 vdd vssd rx_amp
xcneut5 outn5 vref cap_cmim w=6.8u l=6.8u
xinp5 vdd outp5 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp5 vdd outp5 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn5 vdd outn5 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn5 vdd outn5 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv6 drive6 near6 dram_drv
xch6 near6 pad6 channel
cpad6 pad6 vssd 143f
xterm6 pad6 vdd vssd rx_term
xamp6 pad6 vref outp6 outn6 ib6 vdd vssd rx_amp
xcneut6 outn6 vref cap_cmim w=6.8u l=6.8u
xinp6 vdd outp6 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp6 vdd outp6 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn6 vdd outn6 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn6 vdd outn6 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv7 drive7 near7 dram_drv
xch7 near7 pad7 channel
cpad7 pad7 vssd 143f
xterm7 pad7 vdd vssd rx_term
xamp7 pad7 vref outp7 outn7 ib7 vdd vssd rx_amp
xcneut7 outn7 vref cap_cmim w=6.8u l=6.8u
xinp7 vdd outp7 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp7 vdd outp7 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn7 vdd outn7 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn7 vdd outn7 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv8 drive8 near8 dram_drv
xch8 near8 pad8 channel
cpad8 pad8 vssd 143f
xterm8 pad8 vdd vssd rx_term
xamp8 pad8 vref outp8 outn8 ib8 vdd vssd rx_amp
xcneut8 outn8 vref cap_cmim w=6.8u l=6.8u
xinp8 vdd outp8 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp8 vdd outp8 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn8 vdd outn8 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn8 vdd outn8 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv9 drive9 near9 dram_drv
xch9 near9 pad9 channel
cpad9 pad9 vssd 143f
xterm9 pad9 vdd vssd rx_term
xamp9 pad9 vref outp9 outn9 ib9 vdd vssd rx_amp
xcneut9 outn9 vref cap_cmim w=6.8u l=6.8u
xinp9 vdd outp9 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp9 vdd outp9 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn9 vdd outn9 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn9 vdd outn9 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv10 drive10 near10 dram_drv
xch10 near10 pad10 channel
cpad10 pad10 vssd 143f
xterm10 pad10 vdd vssd rx_term
xamp10 pad10 vref outp10 outn10 ib10 vdd vssd rx_amp
xcneut10 outn10 vref cap_cmim w=6.8u l=6.8u
xinp10 vdd outp10 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp10 vdd outp10 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn10 vdd outn10 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn10 vdd outn10 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv11 drive11 near11 dram_drv
xch11 near11 pad11 channel
cpad11 pad11 vssd 143f
xterm11 pad11 vdd vssd rx_term
xamp11 pad11 vref outp11 outn11 ib11 vdd vssd rx_amp
xcneut11 outn11 vref cap_cmim w=6.8u l=6.8u
xinp11 vdd outp11 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp11 vdd outp11 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn11 vdd outn11 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn11 vdd outn11 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv12 drive12 near12 dram_drv
xch12 near12 pad12 channel
cpad12 pad12 vssd 143f
xterm12 pad12 vdd vssd rx_term
xamp12 pad12 vref outp12 outn12 ib12 vdd vssd rx_amp
xcneut12 outn12 vref cap_cmim w=6.8u l=6.8u
xinp12 vdd outp12 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp12 vdd outp12 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn12 vdd outn12 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn12 vdd outn12 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv13 drive13 near13 dram_drv
xch13 near13 pad13 channel
cpad13 pad13 vssd 143f
xterm13 pad13 vdd vssd rx_term
xamp13 pad13 vref outp13 outn13 ib13 vdd vssd rx_amp
xcneut13 outn13 vref cap_cmim w=6.8u l=6.8u
xinp13 vdd outp13 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp13 vdd outp13 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn13 vdd outn13 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn13 vdd outn13 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv14 drive14 near14 dram_drv
xch14 near14 pad14 channel
cpad14 pad14 vssd 143f
xterm14 pad14 vdd vssd rx_term
xamp14 pad14 vref outp14 outn14 ib14 vdd vssd rx_amp
xcneut14 outn14 vref cap_cmim w=6.8u l=6.8u
xinp14 vdd outp14 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp14 vdd outp14 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn14 vdd outn14 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn14 vdd outn14 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

xdrv15 drive15 near15 dram_drv
xch15 near15 pad15 channel
cpad15 pad15 vssd 143f
xterm15 pad15 vdd vssd rx_term
xamp15 pad15 vref outp15 outn15 ib15 vdd vssd rx_amp
xcneut15 outn15 vref cap_cmim w=6.8u l=6.8u
xinp15 vdd outp15 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmp15 vdd outp15 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8
xinn15 vdd outn15 vdd vdd sg13_lv_pmos w={wslin} l=0.13u ng=12
xdmn15 vdd outn15 vdd vdd sg13_lv_pmos w={wsldum} l=0.13u ng=8

.control
set noaskquit

* pin 0 stays low while pins 1 to 15 send an isolated read after idle, a stream
* and a word of ones; PAD - VREF is read at pin 0 from before the first edge
tran 5p 72.5n 0 10p
let resid = v(pad0) - v(vref)
meas tran resid_max max resid from=5n to=72.5n
meas tran resid_min min resid from=5n to=72.5n
meas tran vref_max max v(vref) from=5n to=72.5n
meas tran vref_min min v(vref) from=5n to=72.5n
meas tran pad_max max v(pad0) from=5n to=72.5n
meas tran pad_min min v(pad0) from=5n to=72.5n
meas tran vss_max max v(vssd) from=5n to=72.5n
meas tran vss_min min v(vssd) from=5n to=72.5n
let resid_pp_mv = 1000*(resid_max - resid_min)
let vref_pp_mv = 1000*(vref_max - vref_min)
let pad_pp_mv = 1000*(pad_max - pad_min)
let vss_pp_mv = 1000*(vss_max - vss_min)
echo "resid_pp_mv = $&resid_pp_mv"
echo "vref_pp_mv = $&vref_pp_mv"
echo "pad_pp_mv = $&pad_pp_mv"
echo "vss_pp_mv = $&vss_pp_mv"
.endc
.end
