* powerup: largest link current while one supply rises 1 ms before the other

* Copy a sees VDD first and copy b sees VDDD first. PGM and DIN follow VDDD high, as from a
* host still in reset, and fall before RSTb is released.

* supplies, copy a
vvdd_a vdd_src_a 0 pwl(0 0 10u 0 110u {vdd})
rvdd_a vdd_src_a vdd_a 1
vvddd_a vddd_src_a 0 pwl(0 0 1.01m 0 1.11m {vddd})
rvddd_a vddd_src_a vddd_a 1
vvref_a vref_src_a 0 pwl(0 0 10u 0 110u 1.0)
rvref_a vref_src_a vref_a 1k

* host, copy a
vhost_a host_a 0 pwl(0 0 1.01m 0 1.11m {vddd} 1.3m {vddd} 1.301m 0)
vrstb_a rstb_src_a 0 pwl(0 0 1.4m 0 1.401m {vddd})
vlow_a low_a 0 0
rpgm_a host_a pgm_a 1k
rdin_a host_a din_a 1k
rrstb_a rstb_src_a rstb_a 1k
ra0_a low_a a0_a 1k
ra1_a low_a a1_a 1k
ra2_a low_a a2_a 1k
ra3_a low_a a3_a 1k
ra4_a low_a a4_a 1k
rrd_a low_a rd_a 1k
rtm_en_a low_a tm_en_a 1k
rtrim0_a low_a trim0_a 1k
rtrim1_a low_a trim1_a 1k

* macro, copy a
xdut_a vdd_a vddd_a 0 vref_a trim0_a trim1_a a0_a a1_a a2_a a3_a a4_a din_a pgm_a rd_a tm_en_a rstb_a
+ dout0_a dout1_a dout2_a dout3_a dout4_a dout5_a dout6_a dout7_a pfb_a trimlink
xload_dout0_a load_dout0_a dout0_a vddd_a 0 sg13g2_inv_1
xload_dout1_a load_dout1_a dout1_a vddd_a 0 sg13g2_inv_1
xload_dout2_a load_dout2_a dout2_a vddd_a 0 sg13g2_inv_1
xload_dout3_a load_dout3_a dout3_a vddd_a 0 sg13g2_inv_1
xload_dout4_a load_dout4_a dout4_a vddd_a 0 sg13g2_inv_1
xload_dout5_a load_dout5_a dout5_a vddd_a 0 sg13g2_inv_1
xload_dout6_a load_dout6_a dout6_a vddd_a 0 sg13g2_inv_1
xload_dout7_a load_dout7_a dout7_a vddd_a 0 sg13g2_inv_1
xload_pfb_a load_pfb_a pfb_a vddd_a 0 sg13g2_inv_1

* supplies, copy b
vvdd_b vdd_src_b 0 pwl(0 0 1.01m 0 1.11m {vdd})
rvdd_b vdd_src_b vdd_b 1
vvddd_b vddd_src_b 0 pwl(0 0 10u 0 110u {vddd})
rvddd_b vddd_src_b vddd_b 1
vvref_b vref_src_b 0 pwl(0 0 1.01m 0 1.11m 1.0)
rvref_b vref_src_b vref_b 1k

* host, copy b
vhost_b host_b 0 pwl(0 0 10u 0 110u {vddd} 1.3m {vddd} 1.301m 0)
vrstb_b rstb_src_b 0 pwl(0 0 1.4m 0 1.401m {vddd})
vlow_b low_b 0 0
rpgm_b host_b pgm_b 1k
rdin_b host_b din_b 1k
rrstb_b rstb_src_b rstb_b 1k
ra0_b low_b a0_b 1k
ra1_b low_b a1_b 1k
ra2_b low_b a2_b 1k
ra3_b low_b a3_b 1k
ra4_b low_b a4_b 1k
rrd_b low_b rd_b 1k
rtm_en_b low_b tm_en_b 1k
rtrim0_b low_b trim0_b 1k
rtrim1_b low_b trim1_b 1k

* macro, copy b
xdut_b vdd_b vddd_b 0 vref_b trim0_b trim1_b a0_b a1_b a2_b a3_b a4_b din_b pgm_b rd_b tm_en_b rstb_b
+ dout0_b dout1_b dout2_b dout3_b dout4_b dout5_b dout6_b dout7_b pfb_b trimlink
xload_dout0_b load_dout0_b dout0_b vddd_b 0 sg13g2_inv_1
xload_dout1_b load_dout1_b dout1_b vddd_b 0 sg13g2_inv_1
xload_dout2_b load_dout2_b dout2_b vddd_b 0 sg13g2_inv_1
xload_dout3_b load_dout3_b dout3_b vddd_b 0 sg13g2_inv_1
xload_dout4_b load_dout4_b dout4_b vddd_b 0 sg13g2_inv_1
xload_dout5_b load_dout5_b dout5_b vddd_b 0 sg13g2_inv_1
xload_dout6_b load_dout6_b dout6_b vddd_b 0 sg13g2_inv_1
xload_dout7_b load_dout7_b dout7_b vddd_b 0 sg13g2_inv_1
xload_pfb_b load_pfb_b pfb_b vddd_b 0 sg13g2_inv_1

.control
save xdut_a.xarray.sl_0 xdut_a.xarray.n_0_0 xdut_a.xarray.n_0_1 xdut_a.xarray.n_0_2 xdut_a.xarray.n_0_3 xdut_a.xarray.n_0_4 xdut_a.xarray.n_0_5 xdut_a.xarray.n_0_6 xdut_a.xarray.n_0_7 xdut_a.xarray.sl_1 xdut_a.xarray.n_1_0 xdut_a.xarray.n_1_1 xdut_a.xarray.n_1_2 xdut_a.xarray.n_1_3 xdut_a.xarray.n_1_4 xdut_a.xarray.n_1_5 xdut_a.xarray.n_1_6 xdut_a.xarray.n_1_7 xdut_a.xarray.sl_2 xdut_a.xarray.n_2_0 xdut_a.xarray.n_2_1 xdut_a.xarray.n_2_2 xdut_a.xarray.n_2_3 xdut_a.xarray.n_2_4 xdut_a.xarray.n_2_5 xdut_a.xarray.n_2_6 xdut_a.xarray.n_2_7 xdut_a.xarray.sl_3 xdut_a.xarray.n_3_0 xdut_a.xarray.n_3_1 xdut_a.xarray.n_3_2 xdut_a.xarray.n_3_3 xdut_a.xarray.n_3_4 xdut_a.xarray.n_3_5 xdut_a.xarray.n_3_6 xdut_a.xarray.n_3_7 xdut_b.xarray.sl_0 xdut_b.xarray.n_0_0 xdut_b.xarray.n_0_1 xdut_b.xarray.n_0_2 xdut_b.xarray.n_0_3 xdut_b.xarray.n_0_4 xdut_b.xarray.n_0_5 xdut_b.xarray.n_0_6 xdut_b.xarray.n_0_7 xdut_b.xarray.sl_1 xdut_b.xarray.n_1_0 xdut_b.xarray.n_1_1 xdut_b.xarray.n_1_2 xdut_b.xarray.n_1_3 xdut_b.xarray.n_1_4 xdut_b.xarray.n_1_5 xdut_b.xarray.n_1_6 xdut_b.xarray.n_1_7 xdut_b.xarray.sl_2 xdut_b.xarray.n_2_0 xdut_b.xarray.n_2_1 xdut_b.xarray.n_2_2 xdut_b.xarray.n_2_3 xdut_b.xarray.n_2_4 xdut_b.xarray.n_2_5 xdut_b.xarray.n_2_6 xdut_b.xarray.n_2_7 xdut_b.xarray.sl_3 xdut_b.xarray.n_3_0 xdut_b.xarray.n_3_1 xdut_b.xarray.n_3_2 xdut_b.xarray.n_3_3 xdut_b.xarray.n_3_4 xdut_b.xarray.n_3_5 xdut_b.xarray.n_3_6 xdut_b.xarray.n_3_7
tran 200n 1.6m

* link currents, 75 ohm links
let peaks = vector(64)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_0))
let peaks[0] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_1))
let peaks[1] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_2))
let peaks[2] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_3))
let peaks[3] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_4))
let peaks[4] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_5))
let peaks[5] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_6))
let peaks[6] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_0) - v(xdut_a.xarray.n_0_7))
let peaks[7] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_0))
let peaks[8] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_1))
let peaks[9] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_2))
let peaks[10] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_3))
let peaks[11] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_4))
let peaks[12] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_5))
let peaks[13] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_6))
let peaks[14] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_1) - v(xdut_a.xarray.n_1_7))
let peaks[15] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_0))
let peaks[16] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_1))
let peaks[17] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_2))
let peaks[18] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_3))
let peaks[19] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_4))
let peaks[20] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_5))
let peaks[21] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_6))
let peaks[22] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_2) - v(xdut_a.xarray.n_2_7))
let peaks[23] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_0))
let peaks[24] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_1))
let peaks[25] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_2))
let peaks[26] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_3))
let peaks[27] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_4))
let peaks[28] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_5))
let peaks[29] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_6))
let peaks[30] = vecmax(vlink)
let vlink = abs(v(xdut_a.xarray.sl_3) - v(xdut_a.xarray.n_3_7))
let peaks[31] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_0))
let peaks[32] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_1))
let peaks[33] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_2))
let peaks[34] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_3))
let peaks[35] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_4))
let peaks[36] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_5))
let peaks[37] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_6))
let peaks[38] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_0) - v(xdut_b.xarray.n_0_7))
let peaks[39] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_0))
let peaks[40] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_1))
let peaks[41] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_2))
let peaks[42] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_3))
let peaks[43] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_4))
let peaks[44] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_5))
let peaks[45] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_6))
let peaks[46] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_1) - v(xdut_b.xarray.n_1_7))
let peaks[47] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_0))
let peaks[48] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_1))
let peaks[49] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_2))
let peaks[50] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_3))
let peaks[51] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_4))
let peaks[52] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_5))
let peaks[53] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_6))
let peaks[54] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_2) - v(xdut_b.xarray.n_2_7))
let peaks[55] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_0))
let peaks[56] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_1))
let peaks[57] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_2))
let peaks[58] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_3))
let peaks[59] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_4))
let peaks[60] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_5))
let peaks[61] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_6))
let peaks[62] = vecmax(vlink)
let vlink = abs(v(xdut_b.xarray.sl_3) - v(xdut_b.xarray.n_3_7))
let peaks[63] = vecmax(vlink)
let i_link_max_ua = vecmax(peaks) / 75 * 1e6
print i_link_max_ua
.endc

.end
