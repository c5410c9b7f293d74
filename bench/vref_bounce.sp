* vref_gen against PAD under ground bounce
.param vdd=1.2

* quiet supply, bounce on the die ground only
vdd vdd 0 {vdd}
* 80 mVpp square, 100 ps edges, 10 ns period; the first half period is short
* so that the mean of the bounce stays at zero from the start
vbounce vssd 0 pwl(0.000n 0m 0.050n 40m 2.450n 40m 2.550n -40m 7.450n -40m 7.550n 40m 12.450n 40m 12.550n
+ -40m 17.450n -40m 17.550n 40m 22.450n 40m 22.550n -40m 27.450n -40m 27.550n 40m 32.450n
+ 40m 32.550n -40m 37.450n -40m 37.550n 40m 42.450n 40m 42.550n -40m 47.450n -40m 47.550n
+ 40m 52.450n 40m 52.550n -40m 57.450n -40m 57.550n 40m 62.450n 40m 62.550n -40m 67.450n
+ -40m 67.550n 40m 72.450n 40m 72.550n -40m 77.450n -40m 77.550n 40m 82.450n 40m 82.550n
+ -40m 87.450n -40m 87.550n 40m 92.450n 40m 92.550n -40m 97.450n -40m 97.550n 40m 102.450n
+ 40m 102.550n -40m)

* PAD between a 40 ohm line to quiet ground and the termination
vline line 0 {vddq}
rline line pad 40
cpad pad vssd 140f
xterm pad vdd vssd rx_term

xvref vref vdd vssd vref_gen
* sixteen rx_amp INN gates, all taken to the die ground as the worst case
cinn vref vssd 0.5p

.control
set noaskquit
tran 5p 100n 0 10p
let diff = v(pad) - v(vref)
meas tran vref_max max v(vref) from=20n to=100n
meas tran vref_min min v(vref) from=20n to=100n
meas tran pad_max max v(pad) from=20n to=100n
meas tran pad_min min v(pad) from=20n to=100n
meas tran diff_max max diff from=20n to=100n
meas tran diff_min min diff from=20n to=100n
let vref_pp_mv = 1000*(vref_max - vref_min)
let pad_pp_mv = 1000*(pad_max - pad_min)
let resid_pp_mv = 1000*(diff_max - diff_min)
echo "vref_pp_mv = $&vref_pp_mv"
echo "pad_pp_mv = $&pad_pp_mv"
echo "resid_pp_mv = $&resid_pp_mv"
op
let idd_vref_ua = -i(vdd)*1e6
echo "idd_vref_ua = $&idd_vref_ua"
.endc
.end
