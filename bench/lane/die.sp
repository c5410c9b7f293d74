* lane die supplies, bias and reference

* lane timing
.param ui=625p edge={100p/0.6} pulse_launch=2n strobe_launch={1.5n + 2*ui}

* VSS through the bump network, VDD quiet, one feed a group for the energy figure
xvss vssd vss_bumps
xfeed_pin vdd_pin vdd_feed
xfeed_strobe vdd_strobe vdd_feed
xfeed_bias vdd_bias vdd_feed
xfeed_load vdd_load vdd_feed

* bias and reference
xbias ib0 ib1 ib2 ib3 vdd_bias vssd bias_gen
xvref vref vdd_bias vssd vref_gen
