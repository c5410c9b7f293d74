#!/usr/bin/env bash
# DQ pin 0 through DRAM driver and channel onto rx_term, with bump network and neighbours
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}
stim=${STIM:-$root/build/cmake/bin/stim}
if [ ! -x "$stim" ]; then
    echo "channel_pad: no stim at $stim (build with cmake first)" >&2
    exit 1
fi

"$stim" --out "$out/stim" --tdqsck "$SIGNOFF_TDQSCK" --vddq "$SIGNOFF_VDDQ" --vdd "$SIGNOFF_VDD"
stop=$(awk '$1 == "#" && $2 == "stop_s" { print $3 }' "$out/stim/schedule.txt")
if [ -z "$stop" ]; then
    echo "channel_pad: no stop time in $out/stim/schedule.txt" >&2
    exit 1
fi
vddq=$SIGNOFF_VDDQ
neighbours=$(for ((n = 1; n < 16; n++)); do
    echo "xdrv_n$n neighbour${n}_drive near_n$n dram_drv"
    echo "xch_n$n near_n$n pad_n$n channel"
    echo "cpad_n$n pad_n$n vssd 143f"
    echo "xterm_n$n pad_n$n vdd vssd rx_term"
done)

cat > "$out/channel_pad.sp" <<EOF
* DQ pin 0 through the channel onto rx_term
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/bench/dram.sp
.include $root/bench/channel.sp
.include $root/bench/supply.sp

xvss vssd vss_bumps
xvdd vdd vdd_feed

* read schedule on VSS_die with the 15 neighbours, each through its own channel and rx_term
.include $out/stim/dq.inc
.include $out/stim/neighbours.inc
$neighbours
xdrv drive_dq near dram_drv
xch near pad channel
* pad metal: 200 fF less the 57 fF of rx_term at tt
cpad_metal pad vssd 143f
xterm pad vdd vssd rx_term

* pulse and levels on a quiet ground: a 625 ps pulse at 1 ns, then a step at 11 ns
vpulse drive_p 0 pwl(0 0 0.916667n 0 1.083333n $vddq 1.541667n $vddq 1.708333n 0
+ 10.916667n 0 11.083333n $vddq $stop $vddq)
xdrvp drive_p nearp dram_drv
xchp nearp padp channel
cpad_metalp padp 0 143f
xtermp padp vdd 0 rx_term

.control
tran 2p $stop 0 2p

meas tran pad_low_v find v(padp) at=0.9n
meas tran pad_high_v find v(padp) at=$stop
meas tran pulse_peak_v max v(padp) from=1n to=10n
let slope = deriv(v(padp))
meas tran pulse_half_s when v(padp)=0.5*pulse_peak_v rise=1
meas tran pulse_peak_s when slope=0 fall=1 from=\$&pulse_half_s to=10n
let post_s = pulse_peak_s + 625p
meas tran pulse_post_v find v(padp) at=\$&post_s
let swing = pad_high_v - pad_low_v
let h0 = (pulse_peak_v - pad_low_v)/swing
let h1 = (pulse_post_v - pad_low_v)/swing
let pulse_delay_ps = (pulse_peak_s - 1.3125n)*1e12
echo "h0 = \$&h0"
echo "h1 = \$&h1"
echo "pulse_delay_ps = \$&pulse_delay_ps"

meas tran vss_max max v(vssd) from=5n to=$stop
meas tran vss_min min v(vssd) from=5n to=$stop
let lane_vss_pp_mv = (vss_max - vss_min)*1000
echo "lane_vss_pp_mv = \$&lane_vss_pp_mv"
.endc
.end
EOF

cd "$out"
ngspice -b channel_pad.sp 2>&1 | tee channel_pad.log
