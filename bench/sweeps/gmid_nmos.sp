* gm/ID table, sg13_lv_nmos at |VDS| 0.6 V, bulk on source

vd d 0 0.6
vg g 0 0.6

* W 10u in four fingers
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xm2 d g 0 0 sg13_lv_nmos w=10u l=0.2u ng=4
xm3 d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=4
xm4 d g 0 0 sg13_lv_nmos w=10u l=1u ng=4
xm5 d g 0 0 sg13_lv_nmos w=10u l=2u ng=4

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set width=200
save g @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[vth] @n.xm1.nsg13_lv_nmos[vdss] @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[cgg] @n.xm2.nsg13_lv_nmos[vth] @n.xm2.nsg13_lv_nmos[vdss] @n.xm3.nsg13_lv_nmos[ids] @n.xm3.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[cgg] @n.xm3.nsg13_lv_nmos[vth] @n.xm3.nsg13_lv_nmos[vdss] @n.xm4.nsg13_lv_nmos[ids] @n.xm4.nsg13_lv_nmos[gm] @n.xm4.nsg13_lv_nmos[cgg] @n.xm4.nsg13_lv_nmos[vth] @n.xm4.nsg13_lv_nmos[vdss] @n.xm5.nsg13_lv_nmos[ids] @n.xm5.nsg13_lv_nmos[gm] @n.xm5.nsg13_lv_nmos[cgg] @n.xm5.nsg13_lv_nmos[vth] @n.xm5.nsg13_lv_nmos[vdss]
dc vg 0.2 1.2 0.02
let id1 = abs(@n.xm1.nsg13_lv_nmos[ids])
let gmid1 = @n.xm1.nsg13_lv_nmos[gm]/id1
let idw1 = id1/10e-6
let ftghz1 = @n.xm1.nsg13_lv_nmos[gm]/(2*pi*@n.xm1.nsg13_lv_nmos[cgg])*1e-9
let vov1 = abs(v(g)) - abs(@n.xm1.nsg13_lv_nmos[vth])
let id2 = abs(@n.xm2.nsg13_lv_nmos[ids])
let gmid2 = @n.xm2.nsg13_lv_nmos[gm]/id2
let idw2 = id2/10e-6
let ftghz2 = @n.xm2.nsg13_lv_nmos[gm]/(2*pi*@n.xm2.nsg13_lv_nmos[cgg])*1e-9
let vov2 = abs(v(g)) - abs(@n.xm2.nsg13_lv_nmos[vth])
let id3 = abs(@n.xm3.nsg13_lv_nmos[ids])
let gmid3 = @n.xm3.nsg13_lv_nmos[gm]/id3
let idw3 = id3/10e-6
let ftghz3 = @n.xm3.nsg13_lv_nmos[gm]/(2*pi*@n.xm3.nsg13_lv_nmos[cgg])*1e-9
let vov3 = abs(v(g)) - abs(@n.xm3.nsg13_lv_nmos[vth])
let id4 = abs(@n.xm4.nsg13_lv_nmos[ids])
let gmid4 = @n.xm4.nsg13_lv_nmos[gm]/id4
let idw4 = id4/10e-6
let ftghz4 = @n.xm4.nsg13_lv_nmos[gm]/(2*pi*@n.xm4.nsg13_lv_nmos[cgg])*1e-9
let vov4 = abs(v(g)) - abs(@n.xm4.nsg13_lv_nmos[vth])
let id5 = abs(@n.xm5.nsg13_lv_nmos[ids])
let gmid5 = @n.xm5.nsg13_lv_nmos[gm]/id5
let idw5 = id5/10e-6
let ftghz5 = @n.xm5.nsg13_lv_nmos[gm]/(2*pi*@n.xm5.nsg13_lv_nmos[cgg])*1e-9
let vov5 = abs(v(g)) - abs(@n.xm5.nsg13_lv_nmos[vth])
let vgs = abs(v(g))

* ID/W (uA/um) and fT (GHz) at gm/ID 10
meas dc idw_gmid10_l013 find idw1 when gmid1=10 fall=1
meas dc ft_gmid10_l013 find ftghz1 when gmid1=10 fall=1
meas dc idw_gmid10_l02 find idw2 when gmid2=10 fall=1
meas dc ft_gmid10_l02 find ftghz2 when gmid2=10 fall=1
meas dc idw_gmid10_l05 find idw3 when gmid3=10 fall=1
meas dc ft_gmid10_l05 find ftghz3 when gmid3=10 fall=1
meas dc idw_gmid10_l1 find idw4 when gmid4=10 fall=1
meas dc ft_gmid10_l1 find ftghz4 when gmid4=10 fall=1
meas dc idw_gmid10_l2 find idw5 when gmid5=10 fall=1
meas dc ft_gmid10_l2 find ftghz5 when gmid5=10 fall=1

echo "table at L 0.13u: |VGS| (V), gm/ID (1/V), ID/W (uA/um), fT (GHz), |VGS|-|VT| (V)"
print vgs gmid1 idw1 ftghz1 vov1
echo "table at L 0.2u: |VGS| (V), gm/ID (1/V), ID/W (uA/um), fT (GHz), |VGS|-|VT| (V)"
print vgs gmid2 idw2 ftghz2 vov2
echo "table at L 0.5u: |VGS| (V), gm/ID (1/V), ID/W (uA/um), fT (GHz), |VGS|-|VT| (V)"
print vgs gmid3 idw3 ftghz3 vov3
echo "table at L 1u: |VGS| (V), gm/ID (1/V), ID/W (uA/um), fT (GHz), |VGS|-|VT| (V)"
print vgs gmid4 idw4 ftghz4 vov4
echo "table at L 2u: |VGS| (V), gm/ID (1/V), ID/W (uA/um), fT (GHz), |VGS|-|VT| (V)"
print vgs gmid5 idw5 ftghz5 vov5
wrdata gmid_nmos.txt vgs gmid1 idw1 ftghz1 gmid2 idw2 ftghz2 gmid3 idw3 ftghz3 gmid4 idw4 ftghz4 gmid5 idw5 ftghz5
.endc
.end
