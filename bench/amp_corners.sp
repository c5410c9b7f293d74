* rx_amp with its bias, reference, termination and slicer load
.include bench/fixtures.sp
.param vdd=1.2

* separate supplies to split the current
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vdds vdds 0 {vdd}
vsink vsink 0 {vdd}
vddx vddx 0 {vdd}

* bias and reference
xbias ib0 ib1 ib2 ib3 vddb 0 bias_gen
vib1 vsink ib1 0
vib2 vsink ib2 0
vib3 vsink ib3 0
xvref vref vddr 0 vref_gen

* pad through a 40 ohm source
vsrc src 0 0.3 ac 1
rsrc src pad 40
xpad pad vddx 0 dq_pad

* vinn reads the current into INN for its capacitance
vib0 ibamp ib0 0
vinn vref inn 0 ac 0
xdut pad inn outp outn ibamp vdda 0 rx_amp
xcneut outn inn cap_cmim w=6.8u l=6.8u  $ as in rx_pin

* four slicers on OUTP, CK low, INN at the CM threshold, and the OUTN dummies of rx_pin
vth th 0 {0.3*vdd/1.2}
xslp0 outp th 0 sp0p sp0n vdds 0 rx_slicer
xslp1 outp th 0 sp1p sp1n vdds 0 rx_slicer
xslp2 outp th 0 sp2p sp2n vdds 0 rx_slicer
xslp3 outp th 0 sp3p sp3n vdds 0 rx_slicer
xdummies outn vdds slicer_inputs

* one load unit alone, for its value at the corner
vunit unit 0 1
xrunit unit 0 0 rppd w=2u l=10.25u b=0

* replicas of the pair and tail for their saturation voltage (sizes as in rx_amp)
.param wpair=132u ngpair=22 wtail=396u ngtail=66
epg rpg 0 pad 0 1
epn rnn 0 vref 0 1
ets rts 0 xdut.tail 0 1
eop rop 0 outp 0 1
eon ron 0 outn 0 1
eib rib 0 ib0 0 1
xrepp ron rpg rts vddx sg13_lv_pmos w={wpair} l=0.13u ng={ngpair}
xrepn rop rnn rts vddx sg13_lv_pmos w={wpair} l=0.13u ng={ngpair}
xrept rts rib vddx vddx sg13_lv_pmos w={wtail} l=1u ng={ngtail}

.control
set noaskquit

* DC transfer: balance where PAD = VREF
dc vsrc 0 0.7 0.002
let vdiff = v(pad) - v(vref)
let gainv = deriv(v(outp))/deriv(v(pad))
meas dc vsrc_bal when vdiff=0
meas dc outp_cm find v(outp) when vdiff=0
meas dc outn_cm find v(outn) when vdiff=0
meas dc gain find gainv when vdiff=0
meas dc vref_v find v(vref) when vdiff=0

* operating point at balance
alter vsrc dc = vsrc_bal
op

* error split: reference loop, sink and tail mirror against the ideal ratios
* (tail 33 times the sink, each load 2/3 of a unit)
let tailratio = 33
let runitscale = 2/3
let ib_ua = i(vib0)*1e6
let runit = -1/i(vunit)
let iref = (v(vddb) - v(xbias.sense))/(20*runit)
let ref_drop_v = v(vddb) - v(xbias.sense)
let loop_err_mv = 1000*(v(xbias.sense) - v(xbias.ref))
let sink_err_pct = 100*(i(vib0)/iref - 1)
let tail_err_pct = 100*((v(outp)+v(outn))/(runit*runitscale)/(tailratio*i(vib0)) - 1)
echo "runit = $&runit"
echo "ref_drop_v = $&ref_drop_v"
echo "loop_err_mv = $&loop_err_mv"
echo "sink_err_pct = $&sink_err_pct"
echo "tail_err_pct = $&tail_err_pct"

* supply currents
let idd_ua = -i(vdda)*1e6
let idd_bias_ua = -i(vddb)*1e6
echo "idd_ua = $&idd_ua"
echo "idd_bias_ua = $&idd_bias_ua"
let idd_vref_ua = -i(vddr)*1e6
echo "idd_vref_ua = $&idd_vref_ua"
echo "ib_ua = $&ib_ua"

* bandwidth of OUTP against PAD with the slicer load
ac dec 40 1e6 20e9
let hout = abs(v(outp)/v(pad))
let hdc = hout[0]
let h3 = hdc/sqrt(2)
meas ac bw_hz when hout=h3 fall=1

* INN capacitance at 100 MHz, at balance, PAD low and PAD high
alter @vsrc[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 100e6 100e6
let inn_cap_bal_ff = 1e15*imag(i(vinn)/v(inn))/(2*pi*100e6)
echo "inn_cap_bal_ff = $&inn_cap_bal_ff"
alter vsrc dc = 0
ac lin 1 100e6 100e6
let inn_cap_low_ff = 1e15*imag(i(vinn)/v(inn))/(2*pi*100e6)
echo "inn_cap_low_ff = $&inn_cap_low_ff"
alter vsrc dc = 0.6
ac lin 1 100e6 100e6
let inn_cap_high_ff = 1e15*imag(i(vinn)/v(inn))/(2*pi*100e6)
echo "inn_cap_high_ff = $&inn_cap_high_ff"

* long 1: PAD 0.28 V
let vsrc_one = 0.28*(40+40)/40
alter vsrc dc = vsrc_one
op
let satn = (@n.xrepn.nsg13_lv_pmos[vds] - @n.xrepn.nsg13_lv_pmos[vdss])
let satp = (@n.xrepp.nsg13_lv_pmos[vds] - @n.xrepp.nsg13_lv_pmos[vdss])
let satt = (@n.xrept.nsg13_lv_pmos[vds] - @n.xrept.nsg13_lv_pmos[vdss])
let sat_margin_mv = 1000*min(satn, satp)
let tail_margin_mv = 1000*satt
echo "sat_margin_mv = $&sat_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
