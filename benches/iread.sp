trimlink read current of unblown links over two back-to-back reads, read blocks only

* The figure is the link current, so the output latches, the read timer and the data latches
* take no part. Each sense output is loaded by one latch input's worth of standard cell.
xmode pgm rd tm_en rstb a3 a4 prog read pcg lds ldw
+ slsel0 slsel1 slsel2 slsel3 rwsel0 rwsel1 rwsel2 rwsel3 vddd 0 mode_decode
xwl rwsel0 rwsel1 rwsel2 rwsel3 hold rwl0 rwl1 rwl2 rwl3 v2v vddd 0 wordline_driver
xarray slhigh slhigh slhigh slhigh slhigh slhigh slhigh slhigh rwl0 rwl1 rwl2 rwl3
+ low low low low low low low low bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 0 fuse_array r_intact=50
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7 pcg lds ldw hold pbias v2v vdd vddd 0 dout_buffer
xblbias pbias ib_blb v2v vdd 0 bl_bias
xreg vref v2v trim0 trim1 ib_reg vddd vdd 0 v2v_reg
xbias ib_reg ib_blb vdd 0 bias
xload0 dn0 d0 vddd 0 sg13g2_inv_1
xload1 dn1 d1 vddd 0 sg13g2_inv_1
xload2 dn2 d2 vddd 0 sg13g2_inv_1
xload3 dn3 d3 vddd 0 sg13g2_inv_1
xload4 dn4 d4 vddd 0 sg13g2_inv_1
xload5 dn5 d5 vddd 0 sg13g2_inv_1
xload6 dn6 d6 vddd 0 sg13g2_inv_1
xload7 dn7 d7 vddd 0 sg13g2_inv_1

* supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
vvref vref_src 0 1.0
rvref vref_src vref 1k

* levels of the blocks left out: no SL or PD selected, hold low
vlow low_src 0 0
rlow low_src low 1k
rhold low_src hold 1k
vslhigh slhigh_src 0 {vdd}
rslhigh slhigh_src slhigh 1k

* host inputs: row 0, unprogrammed, normal read twice
* The 50 ohm links are the low end of the intact range, where the load sees the most headroom.
ra3 low a3 1k
ra4 low a4 1k
rpgm low pgm 1k
rtm low tm_en 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
vrstb rstb_src 0 {vddd}
rrstb rstb_src rstb 1k
vrd rd_src 0 pwl(0 0 1u 0 1.001u {vddd} 1.301u {vddd} 1.302u 0 1.332u 0 1.333u {vddd} 1.633u {vddd} 1.634u 0)
rrd rd_src rd 1k

.nodeset v(v2v)=2.0 v(pbias)={vdd - 1.0} v(xreg.gate)={vdd - 0.8}
* The 1e12 ohm shunt on every node adds 1 pA/V, far below device leakage, and helps the
* operating point of a mismatch sample at -40 C.
.option method=gear rshunt=1e12 abstol=1e-10 klu

.tran 1n 2.5u 0 5n
.save v(xarray.sl_0) v(xarray.n_0_0) v(xarray.n_0_1) v(xarray.n_0_2) v(xarray.n_0_3) v(xarray.n_0_4) v(xarray.n_0_5) v(xarray.n_0_6) v(xarray.n_0_7)
.control
run
let i_link_ua = vecmax(abs(v(xarray.n_0_0) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xarray.n_0_1) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xarray.n_0_2) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xarray.n_0_3) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xarray.n_0_4) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xarray.n_0_5) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xarray.n_0_6) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xarray.n_0_7) - v(xarray.sl_0))) / 50 * 1e6
print i_link_ua
.endc
.end
