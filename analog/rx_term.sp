* pad termination and ESD
.subckt rx_term PAD VDD VSS
xesdp VDD PAD VSS diodevdd_2kv
xesdn VDD PAD VSS diodevss_2kv

* 40 ohm at tt: 260 ohm/sq x 2.81u/20u plus two 1.75 ohm heads
xrterm PAD VSS VSS rppd w=20u l=2.81u b=0
.ends rx_term
