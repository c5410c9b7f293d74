* rx_slicer resolve time, 35 mV at the highest threshold
.param vdd=1.2
.param vth=0.425
.param dv=0.035
.param tck=1.25n

vdd vdd 0 {vdd}

* threshold through the ladder and tree impedance onto the tapsel hold cap
vthr thsrc 0 {vth}
xrth thsrc th 0 rppd w=1u l=28u b=0
xcth th 0 cap_cmim w=32u l=32u

* data alternating +-35 mV about the threshold, through the rx_amp load resistor and drain capacitance
vin insrc 0 pwl(0 {vth+dv} 1.1n {vth+dv} 1.15n {vth-dv} 2.35n {vth-dv} 2.4n {vth+dv}
+ 3.6n {vth+dv} 3.65n {vth-dv} 4.85n {vth-dv} 4.9n {vth+dv} 6.1n {vth+dv} 6.15n {vth-dv}
+ 7.35n {vth-dv} 7.4n {vth+dv} 8.6n {vth+dv} 8.65n {vth-dv})
xrin insrc inp 0 rppd w=2u l=10.25u b=0
camp inp 0 60f

* clock with 50 ps edges through 50 ohm
vck cksrc 0 pulse(0 {vdd} 0.475n 50p 50p {tck/2-50p} {tck})
rck cksrc ck 50
cwire_ck ck 0 10f

xslicer inp th ck outp outn vdds 0 rx_slicer
vslicer vdd vdds 0
xlatch outp outn vdd q vdd 0 rx_srlatch
cwire_q q 0 5f

* the other three slicers on the same amplifier output: Vref-h1 on this clock, both on the other
vlow thlow 0 {vth-0.085}
xrlow thlow thl 0 rppd w=1u l=28u b=0
xclow thl 0 cap_cmim w=32u l=32u
vckb ckbsrc 0 pulse({vdd} 0 0.475n 50p 50p {tck/2-50p} {tck})
rckb ckbsrc ckb 50
xs1 inp thl ck o1p o1n vdd 0 rx_slicer
xs2 inp th ckb o2p o2n vdd 0 rx_slicer
xs3 inp thl ckb o3p o3n vdd 0 rx_slicer
xl1 o1p o1n vdd q1 vdd 0 rx_srlatch
xl2 o2p o2n vdd q2 vdd 0 rx_srlatch
xl3 o3p o3n vdd q3 vdd 0 rx_srlatch

.tran 2p 9n

.control
run
let half = v(vdd)[0]/2
meas tran ck5 when v(ck)=$&half rise=5
meas tran ck6 when v(ck)=$&half rise=6
meas tran ck7 when v(ck)=$&half rise=7
meas tran outp5 when v(outp)=$&half rise=1 td=5.4n
meas tran outn6 when v(outn)=$&half rise=1 td=6.65n
meas tran outp7 when v(outp)=$&half rise=1 td=7.9n
meas tran th_pp pp v(th) from=5n to=9n
meas tran q_hi find v(q) at=6.3n
meas tran q_lo find v(q) at=7.5n
let rp = (outp5 - ck5)*1e12
let rn = (outn6 - ck6)*1e12
let rp2 = (outp7 - ck7)*1e12
let worst = rp
if rn > worst
  let worst = rn
end
if rp2 > worst
  let worst = rp2
end
let kick = th_pp*1000
let ivdd = -mean(i(vdd))*1e6
meas tran islicer avg i(vslicer) from=3.0n to=8.0n
let slicer_vdd_ua = abs(islicer)*1e6
echo "slicer_vdd_ua = $&slicer_vdd_ua"
echo "resolve_pos_ps = $&rp"
echo "resolve_neg_ps = $&rn"
echo "resolve_ps = $&worst"
echo "th_ripple_mv = $&kick"
echo "q_after_pos = $&q_hi"
echo "q_after_neg = $&q_lo"
.endc
.end
