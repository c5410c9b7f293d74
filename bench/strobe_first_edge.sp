* strobe_first_edge: first strobe edges after a long idle against a settled stream, pads to CK0 and CK1
.include bench/fixtures.sp

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vld vdd_ld 0 {vdd}

* codes, set by the control loop
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0

* The run starts from the operating point with the gate closed, which is an idle of any length.
* CK800 rises at 0.5 ns + k x 1.25 ns. LOAD falls 150 ps after the CK800 edge at 5.5 ns with the
* pattern 00111111, so the gate opens on the CK800 edge at 8 ns and stays open.
vck ck_s 0 pulse(0 {vdd} 0.5n 100p 100p 525p 1.25n)
rck ck_s ck800 100
vld_s ld_s 0 pwl(0 0 0.6n 0 0.7n {vdd} 5.6n {vdd} 5.7n 0)
rld ld_s load 1k
rgp0 0 gpat0 1k
rgp1 0 gpat1 1k
rgp2 vdd gpat2 1k
rgp3 vdd gpat3 1k
rgp4 vdd gpat4 1k
rgp5 vdd gpat5 1k
rgp6 vdd gpat6 1k
rgp7 vdd gpat7 1k

* DRAM strobe pair: static low, then toggling from PADT rising at 8.6 ns, 40 ohm drivers to
* vddq, 100 ps edges
vdt dt 0 pulse(0 {vddq} 8.6n 100p 100p 525p 1.25n)
vdc dc 0 pulse({vddq} 0 8.6n 100p 100p 525p 1.25n)
rdt dt padt 40
rdc dc padc 40
xpadt padt vdd 0 dq_pad
xpadc padc vdd 0 dq_pad

* strobe path as in the parent
xbias iba ibr vdd_bias 0 bias_pair
xamp padt padc outp outn iba vdd 0 rx_amp
xrestore outp outn ibr dqs vdd 0 st_restore
xgate dqs ck800 gpat0 gpat1 gpat2 gpat3 gpat4 gpat5 gpat6 gpat7 load gate gated vdd 0 st_gate
xdelay gated c0 c1 c2 c3 f0 f1 f2 f3 gate delayed vdd 0 st_delay
xclkbuf delayed gate ckout vdd 0 st_clkbuf

* the 16 pins at deskew mid code, CK0 and CK1 measured at one of them
xpin ckout gate ck0 ck1 vdd_ld 0 trunk_pin
xpins ckout gate vdd_ld 0 other_pins

* the gate is closed at the operating point, as after a long idle
.ic v(xgate.o0)=0

.control
option klu
op
let vsupply = v(vdd)
setplot const
let vhigh = op1.vsupply
let half = vhigh / 2
let worst = 0
destroy all

* codes 0, 128 and 255
foreach code 0 128 255
  let coarse = floor($code / 16)
  let b0 = vhigh * (coarse - 2 * floor(coarse / 2))
  let b1 = vhigh * (floor(coarse / 2) - 2 * floor(coarse / 4))
  let b2 = vhigh * (floor(coarse / 4) - 2 * floor(coarse / 8))
  let b3 = vhigh * floor(coarse / 8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  let fine = $code - 16 * coarse
  let b0 = vhigh * (fine - 2 * floor(fine / 2))
  let b1 = vhigh * (floor(fine / 2) - 2 * floor(fine / 4))
  let b2 = vhigh * (floor(fine / 4) - 2 * floor(fine / 8))
  let b3 = vhigh * floor(fine / 8)
  alter vf0 dc = $&b0
  alter vf1 dc = $&b1
  alter vf2 dc = $&b2
  alter vf3 dc = $&b3
  tran 20p 34n

  * pad crossing to CK0 rising (DQS rising) and to CK1 rising (DQS falling), 16 edges each
  let rise = vector(16)
  let fall = vector(16)
  let k = 1
  while k le 16
    meas tran tpr when v(padt)=v(padc) rise=$&k td=8n
    meas tran tpf when v(padt)=v(padc) fall=$&k td=8n
    meas tran tc0 when v(ck0)=$&const.half rise=$&k td=8n
    meas tran tc1 when v(ck1)=$&const.half rise=$&k td=8n
    let rise[k - 1] = (tc0 - tpr) * 1e12
    let fall[k - 1] = (tc1 - tpf) * 1e12
    let k = k + 1
  end
  meas tran topen when v(gate)=$&const.half rise=1 td=7n
  meas tran tfirst when v(dqs)=$&const.half rise=1 td=8n
  let lead = (tfirst - topen) * 1e12

  * settled delay: the mean of the last four edges of each sense
  let riseset = (rise[12] + rise[13] + rise[14] + rise[15]) / 4
  let fallset = (fall[12] + fall[13] + fall[14] + fall[15]) / 4
  let shift = 0
  let k = 0
  while k < 4
    let dr = abs(rise[k] - riseset)
    let df = abs(fall[k] - fallset)
    let dk = (dr + df + abs(dr - df)) / 2
    let shift = (shift + dk + abs(shift - dk)) / 2
    let k = k + 1
  end
  let first = rise[0] - riseset
  let firstfall = fall[0] - fallset
  echo "first_rise_shift_ps_code$code = $&first"
  echo "first_fall_shift_ps_code$code = $&firstfall"
  echo "first_edges_shift_ps_code$code = $&shift"
  echo "settled_delay_ps_code$code = $&riseset"
  echo "gate_lead_ps_code$code = $&lead"
  let const.worst = (const.worst + shift + abs(const.worst - shift)) / 2
  setplot const
  destroy all
end
echo "first_edge_shift_ps = $&worst"
.endc
.end
