* VSS bump network and quiet VDD feed of the die

* Bumps, package and board vias of the VSS return in series, with the
* on-die decap to the quiet reference. The decap sits between VDD and VSS
* on the die, and VDD is held quiet, so its far end is taken as board ground.
.subckt vss_bumps VSSD
rbump VSSD b1 0.1
lbump b1 0 0.46n
rdecap VSSD d1 0.3
cdecap d1 0 300p
.ends vss_bumps

.subckt vdd_feed VDDD
vsupply board 0 {vdd}
rbump board VDDD 0.05
.ends vdd_feed
