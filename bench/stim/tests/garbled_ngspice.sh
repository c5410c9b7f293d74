#!/bin/sh
# stands in for ngspice and writes garbled results, which test_channel must reject
echo "s21_db_800m = -6.0"
printf 'frequency s21_re s21_im\n0 0.97 0\n1e7 0.9x -0.1\n' > channel_s21_lin.txt
printf 'time v(far)\n0 0\n' > channel_pulse.txt
exit 0
