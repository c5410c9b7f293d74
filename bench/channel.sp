* 15 cm stripline channel, 40 ohm, written by bench/channel_fit.py
* skin 0.6869 Np/sqrt(GHz), tan(delta) 0.02, Rdc 2.0 ohm, 8 sections

.subckt channel_skin A B
rdc A n0 0.125
rs1 n0 n1 0.41259
ls1 n0 n1 3.28329e-09
rs2 n1 n2 0.164197
ls2 n1 n2 3.26659e-10
rs3 n2 n3 0.689975
ls3 n2 n3 3.43165e-10
rs4 n3 n4 1.46531
ls4 n3 n4 1.82196e-10
rs5 n4 n5 2.7523
ls5 n4 n5 8.55551e-11
rs6 n5 B 11.0517
ls6 n5 B 8.58855e-11
.ends channel_skin

* dual of the skin arm, so the ladder stays at 40 ohm
.subckt channel_dielectric A
rd1 A d1 1938.97
cd1 d1 0 4.10411e-12
rd2 A d2 4872.2
cd2 d2 0 4.08324e-13
rd3 A d3 1159.46
cd3 d3 0 4.28957e-13
rd4 A d4 545.96
cd4 d4 0 2.27745e-13
rd5 A d5 290.666
cd5 d5 0 1.06944e-13
rd6 A d6 72.387
cd6 d6 0 1.07357e-13
.ends channel_dielectric

.subckt channel_cell A B
xs1 A m channel_skin
xd m channel_dielectric
xs2 m B channel_skin
.ends channel_cell

.subckt channel NEAR FAR
* DRAM package
ld1 NEAR p1 5e-10
cd1 p1 0 5e-13
ld2 p1 s0 5e-10

* loss ladder
x1 s0 s1 channel_cell
x2 s1 s2 channel_cell
x3 s2 s3 channel_cell
x4 s3 s4 channel_cell
x5 s4 s5 channel_cell
x6 s5 s6 channel_cell
x7 s6 s7 channel_cell
x8 s7 s8 channel_cell

* the line's delay, taken out of the ladder fit
tline s8 0 t1 0 z0=40 td=8.942e-10 rel=10

* flip-chip package
lf1 t1 p2 2.5e-10
cf1 p2 0 2e-13
lf2 p2 FAR 2.5e-10
.ends channel
