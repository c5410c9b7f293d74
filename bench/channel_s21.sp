* channel S21 and pulse response between 40 ohm ports
.include bench/channel.sp

* 625 ps pulse, 100 ps 20-80 % edges (167 ps 0-100 % ramps)
vsrc src 0 dc 0 ac 1 pulse(0 1 1n 166.667p 166.667p 458.333p 1)
rsrc src near 40
xch near far channel
rload far 0 40

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* loss for the plot
ac dec 100 10meg 10g
let s21_db = db(2*v(far))
let s21_deg = 180/pi*cph(2*v(far))
wrdata channel_s21_dec.txt s21_db s21_deg
meas ac s21_db_800m find s21_db at=800meg

* linear grid for the inverse DFT
ac lin 2001 0 20g
let s21_re = real(2*v(far))
let s21_im = imag(2*v(far))
wrdata channel_s21_lin.txt s21_re s21_im

tran 2p 30n 0 2p
wrdata channel_pulse.txt v(far)
meas tran pulse_peak_v max v(far)
.endc
.end
