* powerup: largest link current while one supply rises 1 ms before the other

* Copy a sees VDD first and copy b sees VDDD first. PGM and DIN follow VDDD high, as from a
* host still in reset, and fall before RSTb is released. Only the blocks that drive SL, PD and
* RWL are simulated, so the read rail is a bench supply that rises with VDD to 2.0 V and the
* bit lines are held by precharge devices on pcg.

* supplies, copy a
vvdd_a vdd_src_a 0 pwl(0 0 10u 0 110u {vdd})
rvdd_a vdd_src_a vdd_a 1
vvddd_a vddd_src_a 0 pwl(0 0 1.01m 0 1.11m {vddd})
rvddd_a vddd_src_a vddd_a 1
vv2v_a v2v_src_a 0 pwl(0 0 10u 0 {1e-05 + 100u * 2.0 / vdd} 2.0)
rv2v_a v2v_src_a v2v_a 1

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
rd0_a low_a d0_a 1k
rd1_a low_a d1_a 1k
rd2_a low_a d2_a 1k
rd3_a low_a d3_a 1k
rd4_a low_a d4_a 1k
rd5_a low_a d5_a 1k
rd6_a low_a d6_a 1k
rd7_a low_a d7_a 1k

* blocks, copy a
xcontrol_a a0_a a1_a a2_a a3_a a4_a din_a pgm_a rd_a tm_en_a rstb_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a
+ slsel0_a slsel1_a slsel2_a slsel3_a prog_a rwsel0_a rwsel1_a rwsel2_a rwsel3_a
+ pdsel0_a pdsel1_a pdsel2_a pdsel3_a pdsel4_a pdsel5_a pdsel6_a pdsel7_a pcg_a lds_a ldw_a rden_a
+ dout0_a dout1_a dout2_a dout3_a dout4_a dout5_a dout6_a dout7_a pfb_a vddd_a 0 control
xmonitor_a hold_a vddd_a vdd_a 0 vddd_monitor
xrow_a slsel0_a slsel1_a slsel2_a slsel3_a prog_a rwsel0_a rwsel1_a rwsel2_a rwsel3_a hold_a
+ slpb0_a slpb1_a slpb2_a slpb3_a slnd0_a slnd1_a slnd2_a slnd3_a rwl0_a rwl1_a rwl2_a rwl3_a v2v_a vdd_a vddd_a 0 row_driver
xpd_a pdsel0_a pdsel1_a pdsel2_a pdsel3_a pdsel4_a pdsel5_a pdsel6_a pdsel7_a hold_a
+ pd0_a pd1_a pd2_a pd3_a pd4_a pd5_a pd6_a pd7_a vdd_a vddd_a 0 pd_driver
xarray_a slpb0_a slpb1_a slpb2_a slpb3_a slnd0_a slnd1_a slnd2_a slnd3_a rwl0_a rwl1_a rwl2_a rwl3_a
+ pd0_a pd1_a pd2_a pd3_a pd4_a pd5_a pd6_a pd7_a bl0_a bl1_a bl2_a bl3_a bl4_a bl5_a bl6_a bl7_a vdd_a 0 fuse_array

* read-path loads, copy a
xmpcg0_a bl0_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg1_a bl1_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg2_a bl2_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg3_a bl3_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg4_a bl4_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg5_a bl5_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg6_a bl6_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg7_a bl7_a pcg_a 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_lds_a load_lds_a lds_a vddd_a 0 sg13g2_inv_1
xload_ldw_a load_ldw_a ldw_a vddd_a 0 sg13g2_inv_1
xload_rden_a load_rden_a rden_a vddd_a 0 sg13g2_inv_1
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
vv2v_b v2v_src_b 0 pwl(0 0 1.01m 0 {0.00101 + 100u * 2.0 / vdd} 2.0)
rv2v_b v2v_src_b v2v_b 1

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
rd0_b low_b d0_b 1k
rd1_b low_b d1_b 1k
rd2_b low_b d2_b 1k
rd3_b low_b d3_b 1k
rd4_b low_b d4_b 1k
rd5_b low_b d5_b 1k
rd6_b low_b d6_b 1k
rd7_b low_b d7_b 1k

* blocks, copy b
xcontrol_b a0_b a1_b a2_b a3_b a4_b din_b pgm_b rd_b tm_en_b rstb_b d0_b d1_b d2_b d3_b d4_b d5_b d6_b d7_b
+ slsel0_b slsel1_b slsel2_b slsel3_b prog_b rwsel0_b rwsel1_b rwsel2_b rwsel3_b
+ pdsel0_b pdsel1_b pdsel2_b pdsel3_b pdsel4_b pdsel5_b pdsel6_b pdsel7_b pcg_b lds_b ldw_b rden_b
+ dout0_b dout1_b dout2_b dout3_b dout4_b dout5_b dout6_b dout7_b pfb_b vddd_b 0 control
xmonitor_b hold_b vddd_b vdd_b 0 vddd_monitor
xrow_b slsel0_b slsel1_b slsel2_b slsel3_b prog_b rwsel0_b rwsel1_b rwsel2_b rwsel3_b hold_b
+ slpb0_b slpb1_b slpb2_b slpb3_b slnd0_b slnd1_b slnd2_b slnd3_b rwl0_b rwl1_b rwl2_b rwl3_b v2v_b vdd_b vddd_b 0 row_driver
xpd_b pdsel0_b pdsel1_b pdsel2_b pdsel3_b pdsel4_b pdsel5_b pdsel6_b pdsel7_b hold_b
+ pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b vdd_b vddd_b 0 pd_driver
xarray_b slpb0_b slpb1_b slpb2_b slpb3_b slnd0_b slnd1_b slnd2_b slnd3_b rwl0_b rwl1_b rwl2_b rwl3_b
+ pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b bl0_b bl1_b bl2_b bl3_b bl4_b bl5_b bl6_b bl7_b vdd_b 0 fuse_array

* read-path loads, copy b
xmpcg0_b bl0_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg1_b bl1_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg2_b bl2_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg3_b bl3_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg4_b bl4_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg5_b bl5_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg6_b bl6_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg7_b bl7_b pcg_b 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_lds_b load_lds_b lds_b vddd_b 0 sg13g2_inv_1
xload_ldw_b load_ldw_b ldw_b vddd_b 0 sg13g2_inv_1
xload_rden_b load_rden_b rden_b vddd_b 0 sg13g2_inv_1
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
save xarray_a.sl_0 xarray_a.n_0_0 xarray_a.n_0_1 xarray_a.n_0_2 xarray_a.n_0_3 xarray_a.n_0_4 xarray_a.n_0_5 xarray_a.n_0_6 xarray_a.n_0_7 xarray_a.sl_1 xarray_a.n_1_0 xarray_a.n_1_1 xarray_a.n_1_2 xarray_a.n_1_3 xarray_a.n_1_4 xarray_a.n_1_5 xarray_a.n_1_6 xarray_a.n_1_7 xarray_a.sl_2 xarray_a.n_2_0 xarray_a.n_2_1 xarray_a.n_2_2 xarray_a.n_2_3 xarray_a.n_2_4 xarray_a.n_2_5 xarray_a.n_2_6 xarray_a.n_2_7 xarray_a.sl_3 xarray_a.n_3_0 xarray_a.n_3_1 xarray_a.n_3_2 xarray_a.n_3_3 xarray_a.n_3_4 xarray_a.n_3_5 xarray_a.n_3_6 xarray_a.n_3_7 xarray_b.sl_0 xarray_b.n_0_0 xarray_b.n_0_1 xarray_b.n_0_2 xarray_b.n_0_3 xarray_b.n_0_4 xarray_b.n_0_5 xarray_b.n_0_6 xarray_b.n_0_7 xarray_b.sl_1 xarray_b.n_1_0 xarray_b.n_1_1 xarray_b.n_1_2 xarray_b.n_1_3 xarray_b.n_1_4 xarray_b.n_1_5 xarray_b.n_1_6 xarray_b.n_1_7 xarray_b.sl_2 xarray_b.n_2_0 xarray_b.n_2_1 xarray_b.n_2_2 xarray_b.n_2_3 xarray_b.n_2_4 xarray_b.n_2_5 xarray_b.n_2_6 xarray_b.n_2_7 xarray_b.sl_3 xarray_b.n_3_0 xarray_b.n_3_1 xarray_b.n_3_2 xarray_b.n_3_3 xarray_b.n_3_4 xarray_b.n_3_5 xarray_b.n_3_6 xarray_b.n_3_7
tran 1u 1.6m

* link currents, 75 ohm links
let peaks = vector(64)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_0))
let peaks[0] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_1))
let peaks[1] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_2))
let peaks[2] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_3))
let peaks[3] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_4))
let peaks[4] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_5))
let peaks[5] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_6))
let peaks[6] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_0) - v(xarray_a.n_0_7))
let peaks[7] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_0))
let peaks[8] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_1))
let peaks[9] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_2))
let peaks[10] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_3))
let peaks[11] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_4))
let peaks[12] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_5))
let peaks[13] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_6))
let peaks[14] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_1) - v(xarray_a.n_1_7))
let peaks[15] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_0))
let peaks[16] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_1))
let peaks[17] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_2))
let peaks[18] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_3))
let peaks[19] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_4))
let peaks[20] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_5))
let peaks[21] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_6))
let peaks[22] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_2) - v(xarray_a.n_2_7))
let peaks[23] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_0))
let peaks[24] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_1))
let peaks[25] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_2))
let peaks[26] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_3))
let peaks[27] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_4))
let peaks[28] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_5))
let peaks[29] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_6))
let peaks[30] = vecmax(vlink)
let vlink = abs(v(xarray_a.sl_3) - v(xarray_a.n_3_7))
let peaks[31] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_0))
let peaks[32] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_1))
let peaks[33] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_2))
let peaks[34] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_3))
let peaks[35] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_4))
let peaks[36] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_5))
let peaks[37] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_6))
let peaks[38] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_0) - v(xarray_b.n_0_7))
let peaks[39] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_0))
let peaks[40] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_1))
let peaks[41] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_2))
let peaks[42] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_3))
let peaks[43] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_4))
let peaks[44] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_5))
let peaks[45] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_6))
let peaks[46] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_1) - v(xarray_b.n_1_7))
let peaks[47] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_0))
let peaks[48] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_1))
let peaks[49] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_2))
let peaks[50] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_3))
let peaks[51] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_4))
let peaks[52] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_5))
let peaks[53] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_6))
let peaks[54] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_2) - v(xarray_b.n_2_7))
let peaks[55] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_0))
let peaks[56] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_1))
let peaks[57] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_2))
let peaks[58] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_3))
let peaks[59] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_4))
let peaks[60] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_5))
let peaks[61] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_6))
let peaks[62] = vecmax(vlink)
let vlink = abs(v(xarray_b.sl_3) - v(xarray_b.n_3_7))
let peaks[63] = vecmax(vlink)
let i_link_max_ua = vecmax(peaks) / 75 * 1e6
print i_link_max_ua
.endc

.end
