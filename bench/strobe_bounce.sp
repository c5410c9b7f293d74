* strobe_bounce: strobe path to CK0 at mid code with 80 mVpp ground bounce, against the data path
.include bench/fixtures.sp

* quiet supply through the bump, loads on their own feed
vdd vdd_q 0 {vdd}
rbump vdd_q vdd 0.05
vld vdd_lq 0 {vdd}
rbumpl vdd_lq vdd_l 0.05

* VSS_die against the quiet bench ground: the vss_bumps network driven by 16 seeded PRBS7
* termination currents, scaled to 80 mVpp from 2 ns on (bench/strobe_bounce_pwl.py)
* The second run sets the gain to 0 for the clean reference.
vbounce braw 0 pwl(0.00n 0.0m 2.00n -7.5m 2.05n -2.0m 2.10n 5.6m 2.15n 15.2m 2.20n 20.9m 2.25n 26.0m
+ 2.30n 30.3m 2.35n 33.9m 2.40n 36.6m 2.45n 38.6m 2.50n 39.7m 2.55n 40.0m 2.60n 39.5m 2.65n 39.0m
+ 2.70n 39.0m 2.75n 39.0m 2.80n 38.2m 2.85n 36.2m 2.90n 33.7m 2.95n 30.6m 3.00n 27.0m 3.05n 23.1m
+ 3.10n 19.0m 3.15n 14.6m 3.20n 10.2m 3.25n 5.7m 3.30n 0.4m 3.35n -4.9m 3.40n -10.4m 3.45n -15.0m
+ 3.50n -19.3m 3.55n -23.0m 3.60n -26.2m 3.65n -28.9m 3.70n -31.0m 3.75n -32.5m 3.80n -33.4m
+ 3.85n -33.7m 3.90n -33.8m 3.95n -34.0m 4.00n -33.9m 4.05n -33.3m 4.10n -31.9m 4.15n -30.1m
+ 4.20n -27.8m 4.25n -25.3m 4.30n -22.4m 4.35n -19.3m 4.40n -16.1m 4.45n -12.8m 4.50n -9.4m
+ 4.55n -4.5m 4.60n 0.9m 4.65n 6.7m 4.70n 11.2m 4.75n 15.4m 4.80n 19.0m 4.85n 22.1m 4.90n 24.7m
+ 4.95n 26.6m 5.00n 28.0m 5.05n 28.8m 5.10n 29.1m 5.15n 29.4m 5.20n 30.5m 5.25n 31.6m 5.30n 32.0m
+ 5.35n 31.4m 5.40n 30.2m 5.45n 28.5m 5.50n 26.4m 5.55n 23.9m 5.60n 21.1m 5.65n 18.0m 5.70n 14.7m
+ 5.75n 11.2m 5.80n 6.2m 5.85n 0.5m 5.90n -5.6m 5.95n -10.6m 6.00n -15.2m 6.05n -19.3m 6.10n -23.0m
+ 6.15n -26.1m 6.20n -28.7m 6.25n -30.7m 6.30n -32.1m 6.35n -32.9m 6.40n -32.0m 6.45n -28.9m
+ 6.50n -24.3m 6.55n -19.5m 6.60n -15.4m 6.65n -11.1m 6.70n -6.9m 6.75n -2.7m 6.80n 1.4m 6.85n 5.2m
+ 6.90n 8.8m 6.95n 12.1m 7.00n 15.1m 7.05n 15.3m 7.10n 14.2m 7.15n 11.8m 7.20n 10.5m 7.25n 9.2m
+ 7.30n 7.6m 7.35n 6.0m 7.40n 4.3m 7.45n 2.6m 7.50n 0.8m 7.55n -0.9m 7.60n -2.5m 7.65n -4.1m
+ 7.70n -5.6m 7.75n -6.9m 7.80n -8.1m 7.85n -9.1m 7.90n -10.0m 7.95n -10.7m 8.00n -11.2m
+ 8.05n -11.5m 8.10n -11.6m 8.15n -11.5m 8.20n -11.3m 8.25n -10.9m 8.30n -11.2m 8.35n -11.6m
+ 8.40n -12.2m 8.45n -12.2m 8.50n -12.0m 8.55n -11.6m 8.60n -11.1m 8.65n -10.5m 8.70n -9.7m
+ 8.75n -8.8m 8.80n -7.9m 8.85n -6.9m 8.90n -6.6m 8.95n -7.5m 9.00n -8.9m 9.05n -10.1m 9.10n -10.7m
+ 9.15n -11.1m 9.20n -11.4m 9.25n -11.5m 9.30n -11.5m 9.35n -11.3m 9.40n -11.1m 9.45n -10.6m
+ 9.50n -10.1m 9.55n -6.4m 9.60n -1.4m 9.65n 4.8m 9.70n 8.9m 9.75n 12.6m 9.80n 15.9m 9.85n 18.8m
+ 9.90n 21.2m 9.95n 23.0m 10.00n 24.4m 10.05n 25.3m 10.10n 25.7m 10.15n 25.2m 10.20n 23.6m
+ 10.25n 21.4m 10.30n 18.8m 10.35n 16.2m 10.40n 13.4m 10.45n 10.5m 10.50n 7.5m 10.55n 4.4m
+ 10.60n 1.4m 10.65n -1.6m 10.70n -4.4m 10.75n -7.1m 10.80n -9.6m 10.85n -11.8m 10.90n -13.8m
+ 10.95n -15.5m 11.00n -16.8m 11.05n -17.8m 11.10n -18.6m 11.15n -18.9m 11.20n -19.0m 11.25n -18.8m
+ 11.30n -18.2m 11.35n -17.4m 11.40n -16.7m 11.45n -16.4m 11.50n -16.2m 11.55n -15.8m 11.60n -14.8m
+ 11.65n -13.7m 11.70n -12.5m 11.75n -11.1m 11.80n -9.6m 11.85n -8.1m 11.90n -6.5m 11.95n -4.9m
+ 12.00n -3.4m 12.05n -1.1m 12.10n 1.4m 12.15n 4.1m 12.20n 6.1m 12.25n 7.9m 12.30n 9.5m 12.35n 10.8m
+ 12.40n 11.8m 12.45n 12.5m 12.50n 13.0m 12.55n 13.1m 12.60n 13.0m 12.65n 13.0m 12.70n 13.3m
+ 12.75n 13.7m 12.80n 13.8m 12.85n 13.4m 12.90n 12.7m 12.95n 11.9m 13.00n 10.8m 13.05n 9.5m
+ 13.10n 8.1m 13.15n 6.7m 13.20n 5.1m 13.25n 3.5m 13.30n -1.3m 13.35n -7.3m 13.40n -14.3m
+ 13.45n -19.1m 13.50n -23.4m 13.55n -27.1m 13.60n -30.3m 13.65n -32.9m 13.70n -34.9m 13.75n -36.2m
+ 13.80n -36.9m 13.85n -37.0m 13.90n -36.2m 13.95n -34.1m 14.00n -31.3m 14.05n -28.1m 14.10n -24.9m
+ 14.15n -21.4m 14.20n -17.8m 14.25n -14.0m 14.30n -10.2m 14.35n -6.5m 14.40n -2.8m 14.45n 0.7m
+ 14.50n 4.0m 14.55n 7.8m 14.60n 11.6m 14.65n 15.3m 14.70n 18.1m 14.75n 20.5m 14.80n 22.3m
+ 14.85n 23.6m 14.90n 24.4m 14.95n 24.7m 15.00n 24.5m 15.05n 23.8m 15.10n 22.7m 15.15n 20.1m
+ 15.20n 15.4m 15.25n 9.5m 15.30n 3.7m 15.35n -1.2m 15.40n -6.0m 15.45n -10.6m 15.50n -14.8m
+ 15.55n -18.7m 15.60n -22.2m 15.65n -25.2m 15.70n -27.7m 15.75n -29.7m 15.80n -29.6m 15.85n -28.3m
+ 15.90n -26.0m 15.95n -24.2m 16.00n -22.2m 16.05n -19.8m 16.10n -17.3m 16.15n -14.7m 16.20n -11.9m
+ 16.25n -9.2m 16.30n -6.4m 16.35n -3.7m 16.40n 0.4m 16.45n 6.6m 16.50n 13.8m 16.55n 20.4m
+ 16.60n 25.3m 16.65n 29.5m 16.70n 33.1m 16.75n 35.8m 16.80n 37.9m 16.85n 39.1m 16.90n 39.6m
+ 16.95n 39.4m 17.00n 38.4m 17.05n 34.5m 17.10n 29.0m 17.15n 22.2m 17.20n 16.6m 17.25n 10.9m
+ 17.30n 5.1m 17.35n -0.5m 17.40n -5.9m 17.45n -11.0m 17.50n -15.8m 17.55n -20.1m 17.60n -23.9m
+ 17.65n -27.5m 17.70n -31.2m 17.75n -34.5m 17.80n -37.1m 17.85n -38.8m 17.90n -39.7m 17.95n -40.0m
+ 18.00n -39.6m 18.05n -38.6m 18.10n -37.0m 18.15n -34.8m 18.20n -32.2m 18.25n -29.2m 18.30n -22.7m
+ 18.35n -14.7m 18.40n -5.5m 18.45n 1.7m 18.50n 8.6m 18.55n 14.9m 18.60n 20.8m 18.65n 26.0m
+ 18.70n 30.5m 18.75n 34.3m 18.80n 37.3m 18.85n 39.5m 18.90n 39.5m 18.95n 36.3m 19.00n 31.2m
+ 19.05n 25.8m 19.10n 21.1m 19.15n 16.2m 19.20n 11.1m 19.25n 6.0m 19.30n 1.0m 19.35n -3.9m
+ 19.40n -8.5m 19.45n -12.9m 19.50n -16.9m 19.55n -18.2m 19.60n -18.0m 19.65n -16.6m 19.70n -16.2m
+ 19.75n -15.6m 19.80n -14.8m 19.85n -13.8m 19.90n -12.6m 19.95n -11.2m 20.00n -9.7m 20.05n -8.2m
+ 20.10n -6.6m 20.15n -4.9m 20.20n -3.3m 20.25n -1.7m 20.30n -0.1m 20.35n 1.3m 20.40n 2.7m
+ 20.45n 3.9m 20.50n 5.0m 20.55n 5.9m 20.60n 6.7m 20.65n 7.3m 20.70n 7.7m 20.75n 7.9m 20.80n 7.2m
+ 20.85n 6.0m 20.90n 4.4m 20.95n 3.2m 21.00n 1.9m 21.05n 0.6m 21.10n -0.6m 21.15n -1.9m 21.20n -3.0m
+ 21.25n -4.2m 21.30n -5.2m 21.35n -6.1m 21.40n -6.9m 21.45n -7.6m 21.50n -8.1m 21.55n -8.5m
+ 21.60n -8.8m 21.65n -9.0m 21.70n -9.0m 21.75n -8.9m 21.80n -8.6m 21.85n -8.3m 21.90n -7.9m
+ 21.95n -7.3m 22.00n -6.7m 22.05n -5.3m 22.10n -3.5m 22.15n -1.4m 22.20n 0.2m 22.25n 1.7m
+ 22.30n 3.1m 22.35n 4.3m 22.40n 5.4m 22.45n 6.3m 22.50n 7.1m 22.55n 7.6m 22.60n 8.0m 22.65n 7.5m
+ 22.70n 5.7m 22.75n 3.1m 22.80n 0.5m 22.85n -1.5m 22.90n -3.4m 22.95n -5.2m 23.00n -6.9m
+ 23.05n -8.5m 23.10n -9.9m 23.15n -11.0m 23.20n -12.0m 23.25n -12.8m 23.30n -12.6m 23.35n -11.8m
+ 23.40n -10.6m 23.45n -9.7m 23.50n -8.7m 23.55n -7.6m 23.60n -6.5m 23.65n -5.3m 23.70n -4.2m
+ 23.75n -3.0m 23.80n -1.8m 23.85n -0.8m 23.90n 1.3m 23.95n 5.1m 24.00n 9.6m 24.05n 13.8m
+ 24.10n 16.7m 24.15n 19.3m 24.20n 21.3m 24.25n 23.0m 24.30n 24.1m 24.35n 24.8m 24.40n 25.0m
+ 24.45n 24.7m 24.50n 24.0m 24.55n 19.0m 24.60n 12.1m 24.65n 3.6m 24.70n -2.6m 24.75n -8.4m
+ 24.80n -14.0m 24.85n -19.1m 24.90n -23.7m 24.95n -27.7m 25.00n -31.2m 25.05n -34.0m 25.10n -36.1m
+ 25.15n -36.5m 25.20n -34.4m 25.25n -30.9m 25.30n -27.0m 25.35n -23.6m 25.40n -19.9m 25.45n -16.0m
+ 25.50n -12.1m 25.55n -8.1m 25.60n -4.2m 25.65n -0.4m 25.70n 3.2m 25.75n 6.6m 25.80n 7.4m
+ 25.85n 6.9m 25.90n 5.2m 25.95n 4.8m 26.00n 4.2m 26.05n 3.6m 26.10n 2.8m 26.15n 2.0m 26.20n 1.2m
+ 26.25n 0.2m 26.30n -0.7m 26.35n -1.6m 26.40n -2.2m 26.45n -2.2m 26.50n -1.8m 26.55n -1.4m
+ 26.60n -1.4m 26.65n -1.4m 26.70n -1.3m 26.75n -1.4m 26.80n -1.4m 26.85n -1.4m 26.90n -1.5m
+ 26.95n -1.6m 27.00n -1.7m 27.05n -1.0m 27.10n -0.0m 27.15n 1.2m 27.20n 1.9m 27.25n 2.5m
+ 27.30n 3.0m 27.35n 3.4m 27.40n 3.7m 27.45n 3.9m 27.50n 3.9m 27.55n 3.9m 27.60n 3.7m 27.65n 2.8m
+ 27.70n 0.6m 27.75n -2.3m 27.80n -5.0m 27.85n -7.1m 27.90n -9.0m 27.95n -10.7m 28.00n -12.2m
+ 28.05n -13.5m 28.10n -14.5m 28.15n -15.3m 28.20n -15.9m 28.25n -16.2m 28.30n -16.2m 28.35n -16.1m
+ 28.40n -15.7m 28.45n -15.1m 28.50n -14.3m 28.55n -13.3m 28.60n -12.2m 28.65n -11.0m 28.70n -9.7m
+ 28.75n -8.4m 28.80n -7.0m 28.85n -5.6m 28.90n -3.5m 28.95n -0.2m 29.00n 3.5m 29.05n 7.0m
+ 29.10n 9.6m 29.15n 12.0m 29.20n 13.9m 29.25n 15.6m 29.30n 16.8m 29.35n 17.7m 29.40n 18.2m
+ 29.45n 18.3m 29.50n 18.0m 29.55n 17.4m 29.60n 16.5m 29.65n 15.3m 29.70n 13.9m 29.75n 12.2m
+ 29.80n 10.3m 29.85n 8.4m 29.90n 6.3m 29.95n 4.1m)
ebounce vssd 0 braw 0 1

* DRAM strobe and DQ drivers on the quiet ground, 40 ohm to vddq, 100 ps edges; PADT rises at
* 1 ns + k x 1.25 ns and DQ toggles with it (1010)
vdt dt 0 pulse(0 {vddq} 1n 100p 100p 525p 1.25n)
vdc dc 0 pulse({vddq} 0 1n 100p 100p 525p 1.25n)
vdq dq 0 pulse(0 {vddq} 1n 100p 100p 525p 1.25n)
rdt dt padt 40
rdc dc padc 40
rdq dq paddq 40

* bias and reference on the die, as in the lane: IB0 to the DQ amplifier, IB2 and IB3 to the strobe
xbias ibd ibl iba ibr vdd vssd bias_gen
rbl vdd ibl 1k  $ the ladder's sink, parked
xvref vref vdd vssd vref_gen

* logic on the die: CK800 through 100 ohm, gate held open by LOAD and an all-ones pattern
vck ck_s vssd pulse(0 {vdd} 0.8n 100p 100p 525p 1.25n)
rck ck_s ck800 100

* strobe path as in the parent, mid code C = 8, F = 8
xpadt padt vdd vssd dq_pad
xpadc padc vdd vssd dq_pad
xamp padt padc outp outn iba vdd vssd rx_amp
xrestore outp outn ibr dqs vdd vssd st_restore
xgate dqs ck800 vdd vdd vdd vdd vdd vdd vdd vdd vdd gate gated vdd vssd st_gate
xdelay gated vssd vssd vssd vdd vssd vssd vssd vdd gate delayed vdd vssd st_delay
xclkbuf delayed gate ckout vdd vssd st_clkbuf
xdiv ck800 divrst rclk vdd vssd st_div

* st_div held in reset at the operating point, released at 1 ns
vdr divrst_s vssd pwl(0 0 1n 0 1.1n {vdd})
rdr divrst_s divrst 1k

* the 16 pins at deskew mid code, CK0 measured at one of them
xpin ckout gate ck0 ck1 vdd_l vssd trunk_pin
xpins ckout gate vdd_l vssd other_pins
xrings rclk vdd_l vssd ring_read_clocks count=16

* data path of one DQ pin, OUTP loaded by the inputs of four rx_slicer
xpaddq paddq vdd vssd dq_pad
xampd paddq vref doutp doutn ibd vdd vssd pin_amp
xslicers doutp vdd slicer_inputs

.control
let nedge = 14
let run = 1
while run le 2
  tran 10p 28n
  let ckdie = v(ck0) - v(vssd)
  let dly = vector(nedge)
  let ddly = vector(nedge)
  meas tran tpad1 when v(padt)=v(padc) rise=1 td=6n
  let tclkfrom = tpad1 + 1.2e-9
  let k = 1
  while k le nedge
    meas tran tpad when v(padt)=v(padc) rise=$&k td=6n
    meas tran tclk when ckdie={vdd/2} rise=$&k td=$&tclkfrom
    meas tran tdq when v(paddq)=v(vref) rise=$&k td=6n
    meas tran tout when v(doutp)=v(doutn) rise=$&k td=6n
    let dly[k-1] = tclk - tpad
    let ddly[k-1] = tout - tdq
    let k = k + 1
  end
  if run eq 1
    meas tran isup avg i(vdd) from=8n to=28n
    let current = -1e6*isup
    echo "strobe_vdd_ua = $&current"
    alter @ebounce[gain]=0
  end
  let run = run + 1
end
let shift = tran1.dly - dly
let dshift = tran1.ddly - ddly
let relative = shift - dshift
let pp = (vecmax(shift) - vecmin(shift))*1e12
let dpp = (vecmax(dshift) - vecmin(dshift))*1e12
let rpp = (vecmax(relative) - vecmin(relative))*1e12
let rawpp = (vecmax(tran1.dly) - vecmin(tran1.dly))*1e12
let cleanpp = (vecmax(dly) - vecmin(dly))*1e12
let cleandelay = mean(dly)*1e12
echo "shift_pp_ps = $&pp"
echo "data_shift_pp_ps = $&dpp"
echo "strobe_data_shift_pp_ps = $&rpp"
echo "bounced_delay_pp_ps = $&rawpp"
echo "clean_delay_pp_ps = $&cleanpp"
echo "clean_delay_ps = $&cleandelay"
.endc
.end
