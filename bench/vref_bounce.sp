* vref_bounce: VREF under 16 real amplifiers, a quiet pin and ground bounce
.include bench/fixtures.sp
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

* 16 pins: DRAM driver, channel, pad with rx_term, rx_amp as in rx_pin, and OUTP loaded by the
* inputs of four slicers
xdrv0 drive0 near0 dram_drv
xch0 near0 pad0 channel
xpad0 pad0 vdd vssd dq_pad
xamp0 pad0 vref outp0 outn0 ib0 vdd vssd pin_amp
xslicers0 outp0 vdd slicer_inputs

xdrv1 drive1 near1 dram_drv
xch1 near1 pad1 channel
xpad1 pad1 vdd vssd dq_pad
xamp1 pad1 vref outp1 outn1 ib1 vdd vssd pin_amp
xslicers1 outp1 vdd slicer_inputs

xdrv2 drive2 near2 dram_drv
xch2 near2 pad2 channel
xpad2 pad2 vdd vssd dq_pad
xamp2 pad2 vref outp2 outn2 ib2 vdd vssd pin_amp
xslicers2 outp2 vdd slicer_inputs

xdrv3 drive3 near3 dram_drv
xch3 near3 pad3 channel
xpad3 pad3 vdd vssd dq_pad
xamp3 pad3 vref outp3 outn3 ib3 vdd vssd pin_amp
xslicers3 outp3 vdd slicer_inputs

xdrv4 drive4 near4 dram_drv
xch4 near4 pad4 channel
xpad4 pad4 vdd vssd dq_pad
xamp4 pad4 vref outp4 outn4 ib4 vdd vssd pin_amp
xslicers4 outp4 vdd slicer_inputs

xdrv5 drive5 near5 dram_drv
xch5 near5 pad5 channel
xpad5 pad5 vdd vssd dq_pad
xamp5 pad5 vref outp5 outn5 ib5 vdd vssd pin_amp
xslicers5 outp5 vdd slicer_inputs

xdrv6 drive6 near6 dram_drv
xch6 near6 pad6 channel
xpad6 pad6 vdd vssd dq_pad
xamp6 pad6 vref outp6 outn6 ib6 vdd vssd pin_amp
xslicers6 outp6 vdd slicer_inputs

xdrv7 drive7 near7 dram_drv
xch7 near7 pad7 channel
xpad7 pad7 vdd vssd dq_pad
xamp7 pad7 vref outp7 outn7 ib7 vdd vssd pin_amp
xslicers7 outp7 vdd slicer_inputs

xdrv8 drive8 near8 dram_drv
xch8 near8 pad8 channel
xpad8 pad8 vdd vssd dq_pad
xamp8 pad8 vref outp8 outn8 ib8 vdd vssd pin_amp
xslicers8 outp8 vdd slicer_inputs

xdrv9 drive9 near9 dram_drv
xch9 near9 pad9 channel
xpad9 pad9 vdd vssd dq_pad
xamp9 pad9 vref outp9 outn9 ib9 vdd vssd pin_amp
xslicers9 outp9 vdd slicer_inputs

xdrv10 drive10 near10 dram_drv
xch10 near10 pad10 channel
xpad10 pad10 vdd vssd dq_pad
xamp10 pad10 vref outp10 outn10 ib10 vdd vssd pin_amp
xslicers10 outp10 vdd slicer_inputs

xdrv11 drive11 near11 dram_drv
xch11 near11 pad11 channel
xpad11 pad11 vdd vssd dq_pad
xamp11 pad11 vref outp11 outn11 ib11 vdd vssd pin_amp
xslicers11 outp11 vdd slicer_inputs

xdrv12 drive12 near12 dram_drv
xch12 near12 pad12 channel
xpad12 pad12 vdd vssd dq_pad
xamp12 pad12 vref outp12 outn12 ib12 vdd vssd pin_amp
xslicers12 outp12 vdd slicer_inputs

xdrv13 drive13 near13 dram_drv
xch13 near13 pad13 channel
xpad13 pad13 vdd vssd dq_pad
xamp13 pad13 vref outp13 outn13 ib13 vdd vssd pin_amp
xslicers13 outp13 vdd slicer_inputs

xdrv14 drive14 near14 dram_drv
xch14 near14 pad14 channel
xpad14 pad14 vdd vssd dq_pad
xamp14 pad14 vref outp14 outn14 ib14 vdd vssd pin_amp
xslicers14 outp14 vdd slicer_inputs

xdrv15 drive15 near15 dram_drv
xch15 near15 pad15 channel
xpad15 pad15 vdd vssd dq_pad
xamp15 pad15 vref outp15 outn15 ib15 vdd vssd pin_amp
xslicers15 outp15 vdd slicer_inputs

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
