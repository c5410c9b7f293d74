* PAD capacitance of rx_term at the mid level, at 800 MHz
vdd vdd 0 {vdd}
vpad pad 0 dc 0.15 ac 1
xterm pad vdd 0 rx_term

.control
ac lin 1 800meg 800meg
let admittance = -i(vpad)
let term_cap_ff = imag(admittance)/(2*pi*800e6)*1e15
let term_ohm = 1/real(admittance)
echo "term_cap_ff = $&term_cap_ff"
echo "term_ohm = $&term_ohm"
.endc
.end
