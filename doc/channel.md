# Channel, DRAM bench and supply network

## Channel

The channel (bench/channel.sp) runs from the DRAM package through 15 cm of 40 ohm stripline to the flip-chip package. Ground is node 0, the quiet board ground. The line's loss sits in an eight-section ladder and its delay in a lossless T line behind it, because ngspice's lossy line models are unusable here (LTRA stalls, TXL and CPL give no valid AC).

Each ladder section has a series arm of a 0.25 ohm resistor and six parallel R-L branches, which make the resistance rise with frequency like skin loss. The shunt arm is the dual of the series arm (G-C branches with G = R/40² and C = L/40²), so the ladder stays at 40 ohm at every frequency and carries almost no delay. The branch corners are 20, 80 and 320 MHz and 1.28, 5.12 and 20.5 GHz. bench/channel_fit.py fits the branch resistors by least squares to a skin term in √f plus a dielectric term (εr 4.0, tan δ 0.02), then scales the skin term until |S21| of the whole channel is -6.0 dB at 800 MHz. It writes bench/channel.sp, so the netlist is never edited by hand.

| Part | Value |
|---|---|
| DRAM package | 0.5 nH, 0.5 pF, 0.5 nH |
| Line DC resistance | 2 ohm |
| Skin term | 0.687 Np/√GHz |
| Dielectric | εr 4.0, tan δ 0.02 |
| Loss ladder group delay at 800 MHz (packages included) | 106 ps |
| T line | z0 = 40 ohm, td = 894 ps |
| Flip-chip package | 0.25 nH, 0.2 pF, 0.25 nH |

The channel is passive, so its figures hold at every corner. Between 40 ohm ports, bench/channel_s21.sp gives the following (schematic, tt).

| Figure | Value |
|---|---|
| \|S21\| at 100 MHz | -2.19 dB |
| \|S21\| at 800 MHz (s21_db_800m) | -6.00 dB |
| \|S21\| at 1.6 GHz | -8.69 dB |
| \|S21\| at 10 GHz | -25.0 dB |
| Pulse peak for a 1 V, 625 ps pulse | 0.340 V |
| Cursors h-1, h1, h2, h3 (share of peak) | 0.004, 0.138, 0.056, 0.032 |

The CTest case channel.pulse_matches_s21 runs this deck in plain ngspice and compares the transient pulse with the inverse DFT of the AC S21 (10 MHz grid from DC to 20 GHz, the same 40 ohm ports and trapezoid). The peak and cursors -2 to +6 agree to better than 0.01 % of the peak against a 3 % limit. The DC point matters because the low-frequency skin branch moves S21 from 0.976 at DC to 0.93 at 10 MHz, so the linear sweep starts at 0 Hz. doc/channel_loss.png is drawn from the logarithmic sweep of the same deck by plots/channel_plot.py.

Note that the √f skin term gives a long tail rather than a large h1. At PAD, about 15 % of a step arrives more than 2 ns after the edge (bench/channel_step.sp). This is the "other ISI" of the link budget.

## DRAM driver and pad

dram_drv (bench/dram.sp) is the LVSTL driver as a Thevenin source: the drive node carries 0 or vddq, and a 40 ohm resistor (the pull-up or pull-down that is on) feeds the DRAM's 300 fF pad, which is the channel's NEAR end. A driver that is off is modelled as driven low, since LVSTL is terminated to VSS and the line then sits at 0 V either way. DQS_t and DQS_c use the same cell.

At the far end, the 200 fF of pad and ESD is split into rx_term's own capacitance and a bench capacitor for the pad metal (cpad_metal, 143 fF, to VSS_die). bench/channel_pad_cap.sp measures rx_term at 0.15 V and 800 MHz (schematic).

| Corner | rx_term capacitance | rx_term resistance |
|---|---|---|
| tt | 56.8 fF | 40.0 ohm |
| slow | 60.3 fF | 44.2 ohm |
| fast | 53.9 fF | 36.3 ohm |

## VSS bump network and VDD feed

Every termination, receiver and the strobe path return through vss_bumps (bench/supply.sp) from VSS_die (vssd) to board ground. VDD comes from vdd_feed, a {vdd} source behind a 0.05 ohm bump resistance, so the bounce is on VSS only.

| Element of vss_bumps | Value |
|---|---|
| Bump, package and via resistance, in series | 0.1 ohm |
| Bump, package and via inductance, in series | 0.46 nH |
| On-die decap, VSS_die to the quiet reference | 300 pF |
| Decap series resistance | 0.3 ohm |

The decap is placed between VDD and VSS on the die. VDD is held quiet, so its far end is taken as board ground. The network resonates near 430 MHz with a characteristic impedance of 1.24 ohm.

The network is sized so that 16 pins stepping together give 80 mVpp at VSS_die at tt. bench/bump_step.sp drives one pin through the DRAM driver and channel onto 200 fF and a 40 ohm termination to vssd, and a current mirror (a bench F element, gain 15) adds the other 15 pins' identical termination currents. The figure vss_pp_mv is the peak-to-peak of v(vssd) over the run, from 0 V before the step to the end of the ringing.

| Corner | vss_pp_mv | Settled bounce | Pin current |
|---|---|---|---|
| tt | 80.5 | 11.5 mV | 7.13 mA |
| slow | 76.5 | 10.9 mV | 6.78 mA |
| fast | 84.6 | 12.0 mV | 7.49 mA |

Note that a PRBS on 16 pins excites the 430 MHz resonance more than one step does. In bench/channel_pad.sh, pin 0 and the 15 neighbours, each through its own channel, give lane_vss_pp_mv = 85.1 at tt (schematic, from 5 ns to the end of the stream). With the neighbours as current sources shaped by the PAD step, and an isolated read before the stream, it read 111.9 at tt, 106.3 at slow and 117.5 at fast.

## Stimulus generator

bench/stim builds `stim` (build/cmake/bin/stim). Each pin sends its own PRBS7 (seed 1 + 37·pin mod 127 from meas/prbs7.hpp), and all 16 DQ pins follow the same read schedule. A run holds either two isolated BL16 reads or one seamless read that carries a stretch of the stream, so that the lane can cut its stream into segments.

    stim --out DIR [--tdqsck S] [--vddq V] [--vdd V] [--ui S] [--edge S] [--ck-edge S]
         [--seeds S0,...,S15] [--lead TCK] [--end TCK]
         [--isolated [--gap TCK] | [--first N] [--settle N] [--compared N] [--tail N]]

| Option | Default | Meaning |
|---|---|---|
| --out | required | output folder, created if missing |
| --tdqsck | 2e-9 | DRAM launch after a CK800 rising edge (s) |
| --vddq | 0.6 | DRAM drive high level (V) |
| --vdd | 1.2 | CK800 high level (V) |
| --ui | 625e-12 | unit interval (s); tCK is two UI |
| --edge | 100e-12 | 20-80 % edge of DQ, DQS and the neighbours (s) |
| --ck-edge | 50e-12 | 20-80 % edge of CK800 (s) |
| --seeds | 1 + 37·pin mod 127 | 16 comma-separated PRBS7 seeds, pin 0 first |
| --lead | 4 | CK800 edge after which the first read starts |
| --end | 3.5 | tCK from the end of the last read's data to the stop time, at least the 1.5 tCK postamble |
| --isolated | off | two isolated reads instead of the stream |
| --gap | 4 | tCK from the end of the first isolated read's data to the start of the second's |
| --first | the settle count | position in the stream of the first compared bit |
| --settle | 64 | stream bits before the first compared one |
| --compared | 266 | compared stream bits |
| --tail | 0 | stream bits after the compared ones; settle, compared and tail must add up to an even count |

Numbers are plain floating point in SI units (no SPICE suffixes). A missing, unknown or bad argument makes stim print its usage and exit with status 2.

Times are built from tCK = 2·UI. The first read's static preamble starts at P0 = lead·tCK + tDQSCK. Each read has 1 tCK of static preamble (DQS_t low, DQS_c high), 1 tCK of toggling (DQS_t high for one UI, then low), its data from P + 2·tCK (DQS_t high during even bits), and 1.5 tCK of postamble with DQS_t low. Then both strobes are off at 0 V, unless the next read's preamble starts within a tCK of the postamble's end. The DRAM then keeps DQS driven low, as it does between the two isolated reads. DQ is low outside the data bits. The PWL edges are straight ramps of edge/0.6 (167 ps for 100 ps 20-80 %), centred on the 50 % time.

Each isolated read carries the first 16 bits of its pin's PRBS7, as the checker restarts from the seed at every read. A stream run carries the stream's bits from position first − settle to first + compared + tail − 1, so runs with adjoining compared stretches together compare the same bits as one unbroken stream. For example, `--first 16 --settle 16 --compared 44 --tail 10` and `--first 60 --settle 16 --compared 44 --tail 10` compare stream bits 16 to 59 and 60 to 103.

| File | Contents |
|---|---|
| dq.inc | `vdq drive_dq 0 pwl(...)`, pin 0's drive, 0 .. vddq |
| dqs_t.inc | `vdqs_t drive_dqs_t 0 pwl(...)` |
| dqs_c.inc | `vdqs_c drive_dqs_c 0 pwl(...)` |
| ck800.inc | `vck800 drive_ck800 0 pwl(...)`, 0 .. vdd, low at t = 0, rising (50 %) at n·tCK for n ≥ 1 |
| neighbours.inc | `vneighbour1 neighbour1_drive 0 pwl(...)` .. `vneighbour15`, the other pins' drives, 0 .. vddq |
| schedule.txt | one line per DQ bit of pin 0 |

Every file starts with a comment line `generated by bench/stim: stim ...` carrying the command line (`*` in the .inc files, `#` in schedule.txt). The .inc files are netlist fragments with `+` continuation lines (one time and value per line, closed by `+ )`), which ngspice 45 reads with `.include`. The PWL sources hold their last value after the last point. The drive nodes are ideal, so the deck puts dram_drv and a channel (DQ, DQS, neighbours) or its own source resistance (CK800) behind them.

The neighbours were first current sources on VSS_die, shaped by the PAD step response. As voltage sources behind 40 ohm onto their pads, their several thousand PWL points each doubled the lane's time points. Driving each neighbour through its own DRAM model and channel costs nothing measurable, because its few breakpoints fall on the bit boundaries that pin 0 already has.

schedule.txt has two header lines, `# stop_s T` (the transient stop) and `# read_id bit_index t_launch_s value kind`. Each further line holds one bit, for example `2 16 1.45e-08 0 c` (the first compared bit of a stream run at tt with --lead 4 and --settle 16):

| Column | Meaning |
|---|---|
| read_id | 0 and 1 for the isolated reads, 2 for the stream |
| bit_index | bit within its read, or position in the stream, from 0 |
| t_launch_s | start of the bit's UI at the DRAM drive, at the 50 % point of its edge (s) |
| value | 0 or 1 |
| kind | c compared, s settle or tail; every bit of an isolated read is c |

The CTest cases stim.* check the generator on its own output: DQ's bits against meas/prbs7.hpp and the schedule, two isolated reads 4 tCK apart, two stream runs whose compared bits are the unbroken stream's once each, 100 ps 20-80 % edges on bit boundaries, a tDQSCK change moving every launch, CK800 on whole tCK, the preamble, toggling and postamble of both strobes, identical reruns and neighbours that follow their own PRBS7, and ngspice reading all five .inc files. The stim.rejects cases give bad arguments and expect a failure.

## Integration deck

bench/channel_pad.sh is a command bench (cell rx_term). It runs stim into $SIGNOFF_DIR/stim at the corner's tdqsck, vddq and vdd, then one ngspice deck with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Pin 0 runs the stream onto rx_term on vssd with the bump network, and the 15 neighbours run theirs through their own channels and rx_term. A second copy of the pin, on quiet ground, takes a single 625 ps pulse at 1 ns and a step at 11 ns, and gives the levels and cursors. h0 is the pulse peak and h1 the value one UI later, both as shares of pad_high_v - pad_low_v. stim must be built first (build/cmake/bin/stim, or $STIM).

| Figure (schematic) | tt | slow | fast |
|---|---|---|---|
| pad_high_v | 0.2927 | 0.2921 | 0.2919 |
| pad_low_v | 0.0000 | 0.0000 | 0.0000 |
| h0 | 0.697 | 0.696 | 0.697 |
| h1 | 0.096 | 0.096 | 0.096 |
| pulse_delay_ps (peak after the pulse centre) | 1186 | 1186 | 1186 |
| lane_vss_pp_mv | 85.1 | | |

pad_high_v hardly moves over the corners because rx_term's resistance falls as vddq rises (44.2 ohm with 0.57 V at slow, 36.3 ohm with 0.63 V at fast).

## Commands

| Purpose | Command |
|---|---|
| Refit the channel | `python3 bench/channel_fit.py` (numpy) |
| Loss plot | `signoff sim signoff/lichen_dq.toml channel_s21 --corner tt`, then `python3 plots/channel_plot.py build/signoff/lichen_dq.sim.channel_s21/spec/channel_s21/tt/channel_s21_dec.txt doc/channel_loss.png` (matplotlib) |
