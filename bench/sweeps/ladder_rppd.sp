* rppd resistance against geometry, for the ladder steps
.param vdd=1.2
vdd vdd 0 {vdd}
vt1 a1 0 0.1
xr1 a1 0 0 rppd w=2u l=0.5u b=0
vt2 a2 0 0.1
xr2 a2 0 0 rppd w=10u l=2.53u b=0
vt3 a3 0 0.1
xr3 a3 0 0 rppd w=2u l=20.7u b=0
vt4 a4 0 0.1
xr4 a4 0 0 rppd w=20u l=5.65u b=0
.control
op
let r_w2_l0p5 = 0.1/abs(i(vt1))
let r_w10_l2p53 = 0.1/abs(i(vt2))
let r_w2_l20p7 = 0.1/abs(i(vt3))
let r_w20_l5p65 = 0.1/abs(i(vt4))
echo "r_w2_l0p5_ohm = $&r_w2_l0p5"
echo "r_w10_l2p53_ohm = $&r_w10_l2p53"
echo "r_w2_l20p7_ohm = $&r_w2_l20p7"
echo "r_w20_l5p65_ohm = $&r_w20_l5p65"
.endc
.end
