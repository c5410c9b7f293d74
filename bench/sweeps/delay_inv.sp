* inverter delay table for the clock-path cells

.param wn1=0.5u wn2=1u wn4=2u

* inverter, PMOS twice the NMOS
.subckt inv a y vdd vss wn=1u
xmp y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

* one row: shaping inverter, device under test, load
.subckt row in out vdd vss wn=1u fo=1 cl=0
xshape in a vdd vss inv wn={wn}
xdut a out vdd vss inv wn={wn}
xload out dummy vdd vss inv wn={wn*fo}
xcl out vss cap_cmim w={sqrt(cl/1.5e-15)*1u+1e-9} l={sqrt(cl/1.5e-15)*1u+1e-9}
.ends

vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 200p 40p 40p 585p 1.25n)
rsrc src in 50

* fan-out rows per size
xa1 in a1 vdd 0 row wn=0.5u fo=1 cl=0
xa2 in a2 vdd 0 row wn=0.5u fo=2 cl=0
xa4 in a4 vdd 0 row wn=0.5u fo=4 cl=0
xb1 in b1 vdd 0 row wn=1u fo=1 cl=0
xb2 in b2 vdd 0 row wn=1u fo=2 cl=0
xb4 in b4 vdd 0 row wn=1u fo=4 cl=0
xc1 in c1 vdd 0 row wn=2u fo=1 cl=0
xc2 in c2 vdd 0 row wn=2u fo=2 cl=0
xc4 in c4 vdd 0 row wn=2u fo=4 cl=0

* extra cap_cmim load per size, FO1 plus about 10 fF and 20 fF
xa10 in a10 vdd 0 row wn=0.5u fo=1 cl=10f
xa20 in a20 vdd 0 row wn=0.5u fo=1 cl=20f
xb10 in b10 vdd 0 row wn=1u fo=1 cl=10f
xb20 in b20 vdd 0 row wn=1u fo=1 cl=20f
xc10 in c10 vdd 0 row wn=2u fo=1 cl=10f
xc20 in c20 vdd 0 row wn=2u fo=1 cl=20f

.tran 1p 2.6n

.control
run
let half = v(vdd)[1] / 2
foreach row a1 a2 a4 b1 b2 b4 c1 c2 c4 a10 a20 b10 b20 c10 c20
  meas tran tf trig v(x{$row}.a) val=$&half rise=2 targ v({$row}) val=$&half fall=2
  meas tran tr trig v(x{$row}.a) val=$&half fall=2 targ v({$row}) val=$&half rise=2
  let tpd = (tf + tr) / 2 * 1e12
  let tpf = tf * 1e12
  let tpr = tr * 1e12
  echo "tpd_$row = $&tpd"
  echo "tpdfall_$row = $&tpf"
  echo "tpdrise_$row = $&tpr"
end
.endc
.end
