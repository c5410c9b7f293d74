* gate_steps: st_gate pattern steps on both CK800 edges and a clean GATED
.include bench/fixtures.sp

vdd vdd 0 {vdd}
vgt vdd_gt 0 {vdd}
vdl vdd_dl 0 {vdd}
vpn vdd_pn 0 {vdd}

* CK800, rising edges at 0.5 ns + k x 1.25 ns
vck ck_s 0 pulse(0 {vdd} 0.5n 100p 100p 525p 1.25n)
rck ck_s ck800 100

* LOAD high for one 200 MHz cycle in every two, 150 ps after a CK800 rising edge
vld ld_s 0 pulse(0 {vdd} 0.65n 100p 100p 4.9n 10n)
rld ld_s load 1k

* One trial every 10 ns from 10 ns, pattern k zeros, four ones, zeros (k = 1, 2, 3).
* The gate should open k + 1 CK800 edges after the falling edge at T + 6.125 ns.
* DQS holds low until 350 ps after that, toggles two cycles and is low again at the close.
vgp0 gp0_s 0 pwl(0.000n 0)
rgp0 gp0_s gpat0 1k
vgp1 gp1_s 0 pwl(0.000n 0 10.300n 0 10.400n {vdd} 20.300n {vdd} 20.400n 0)
rgp1 gp1_s gpat1 1k
vgp2 gp2_s 0 pwl(0.000n 0 10.300n 0 10.400n {vdd} 30.300n {vdd} 30.400n 0)
rgp2 gp2_s gpat2 1k
vgp3 gp3_s 0 pwl(0.000n 0 10.300n 0 10.400n {vdd})
rgp3 gp3_s gpat3 1k
vgp4 gp4_s 0 pwl(0.000n 0 10.300n 0 10.400n {vdd})
rgp4 gp4_s gpat4 1k
vgp5 gp5_s 0 pwl(0.000n 0 20.300n 0 20.400n {vdd})
rgp5 gp5_s gpat5 1k
vgp6 gp6_s 0 pwl(0.000n 0 30.300n 0 30.400n {vdd})
rgp6 gp6_s gpat6 1k
vgp7 gp7_s 0 pwl(0.000n 0)
rgp7 gp7_s gpat7 1k
* DQS also toggles twice while the gate is closed before each trial, and GATED must not pass
* those pulses, so six pulses are expected.
vdqs dqs_s 0 pwl(0.000n 0 13.000n 0 13.100n {vdd} 13.625n {vdd} 13.725n 0 14.250n 0 14.350n {vdd} 14.875n {vdd} 14.975n 0
+ 17.725n 0 17.825n {vdd} 18.350n {vdd} 18.450n 0 18.975n 0 19.075n {vdd} 19.600n {vdd} 19.700n 0
+ 23.000n 0 23.100n {vdd} 23.625n {vdd} 23.725n 0 24.250n 0 24.350n {vdd} 24.875n {vdd} 24.975n 0
+ 28.350n 0 28.450n {vdd} 28.975n {vdd} 29.075n 0 29.600n 0 29.700n {vdd} 30.225n {vdd} 30.325n 0
+ 33.000n 0 33.100n {vdd} 33.625n {vdd} 33.725n 0 34.250n 0 34.350n {vdd} 34.875n {vdd} 34.975n 0
+ 38.975n 0 39.075n {vdd} 39.600n {vdd} 39.700n 0 40.225n 0 40.325n {vdd} 40.850n {vdd} 40.950n 0)
rdqs dqs_s dqs 2k

xdut dqs ck800 gpat0 gpat1 gpat2 gpat3 gpat4 gpat5 gpat6 gpat7 load gate gated vdd_gt 0 st_gate

* next stages: st_delay at mid code and st_clkbuf on GATED
xdl gated 0 0 0 vdd_dl 0 0 0 vdd_dl gate dly vdd_dl 0 st_delay
xcb dly gate ckout vdd_dl 0 st_clkbuf

* the 16 pins on the trunk and GATE at deskew mid code
xpin ckout gate ck0 ck1 vdd_pn 0 trunk_pin
xpins ckout gate vdd_pn 0 other_pins

.control
tran 10p 45n
meas tran topen0 when v(gate)={vdd/2} rise=1 td=16.2n
meas tran topen1 when v(gate)={vdd/2} rise=1 td=26.2n
meas tran topen2 when v(gate)={vdd/2} rise=1 td=36.2n
meas tran tedge when v(ck800)={vdd/2} fall=1 td=17.2n
meas tran tg when v(xdut.g)={vdd/2} rise=1 td=16.2n
meas tran igt avg i(vgt) from=10n to=40n
let s1 = (topen1 - 10n - topen0)*1e12
let s2 = (topen2 - 20n - topen1 + 10n)*1e12
let step = (s1 + s2)/2
let smin = (s1 + s2 - abs(s1 - s2))/2
let smax = (s1 + s2 + abs(s1 - s2))/2
let tcq = (tg - tedge)*1e12
let tport = (topen0 - tedge)*1e12
let current = -1e6*igt

* GATED pulses at 20 % of VDD; a glitch is one narrower than 400 ps
let hi = v(gated) gt {0.2*vdd}
let n = length(hi)
let i = 1
let pulses = 0
let glitches = 0
let tup = 0
while i lt n
  if hi[i] gt hi[i-1]
    let tup = time[i]
  end
  if hi[i] lt hi[i-1]
    let pulses = pulses + 1
    if (time[i] - tup) lt 400p
      let glitches = glitches + 1
    end
  end
  let i = i + 1
end

echo "gate_step_ps = $&step"
echo "gate_step_min_ps = $&smin"
echo "gate_step_max_ps = $&smax"
echo "gate_flop_tcq_ps = $&tcq"
echo "gate_port_tcq_ps = $&tport"
echo "gated_pulses = $&pulses"
echo "gated_glitches = $&glitches"
echo "gate_vdd_ua = $&current"
.endc
.end
