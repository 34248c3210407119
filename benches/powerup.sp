* powerup: largest link current while one supply rises 1 ms before the other

* Copy a sees VDD first and copy b sees VDDD first. PGM and DIN follow VDDD high, as from a
* host still in reset, and fall before RSTb is released. Only the blocks that drive SL, PD and
* RWL are simulated, so the read rail is a bench supply that rises with VDD to 2.0 V and the
* bit lines are held by precharge devices on pcg.
*
* The supply ramps are written in 2 us segments. Each corner is a breakpoint that keeps the
* time step short while the supplies move, because longer steps there stop the slow corner
* with 'timestep too small'.

* supplies, copy a
vvdd_a vdd_src_a 0 pwl(0 0 10u 0 12u {0.02 * vdd} 14u {0.04 * vdd} 16u {0.06 * vdd} 18u {0.08 * vdd}
+ 20u {0.1 * vdd} 22u {0.12 * vdd} 24u {0.14 * vdd} 26u {0.16 * vdd} 28u {0.18 * vdd} 30u {0.2 * vdd}
+ 32u {0.22 * vdd} 34u {0.24 * vdd} 36u {0.26 * vdd} 38u {0.28 * vdd} 40u {0.3 * vdd} 42u {0.32 * vdd}
+ 44u {0.34 * vdd} 46u {0.36 * vdd} 48u {0.38 * vdd} 50u {0.4 * vdd} 52u {0.42 * vdd} 54u {0.44 * vdd}
+ 56u {0.46 * vdd} 58u {0.48 * vdd} 60u {0.5 * vdd} 62u {0.52 * vdd} 64u {0.54 * vdd} 66u {0.56 * vdd}
+ 68u {0.58 * vdd} 70u {0.6 * vdd} 72u {0.62 * vdd} 74u {0.64 * vdd} 76u {0.66 * vdd} 78u {0.68 * vdd}
+ 80u {0.7 * vdd} 82u {0.72 * vdd} 84u {0.74 * vdd} 86u {0.76 * vdd} 88u {0.78 * vdd} 90u {0.8 * vdd}
+ 92u {0.82 * vdd} 94u {0.84 * vdd} 96u {0.86 * vdd} 98u {0.88 * vdd} 100u {0.9 * vdd} 102u {0.92 * vdd}
+ 104u {0.94 * vdd} 106u {0.96 * vdd} 108u {0.98 * vdd} 110u {1 * vdd})
rvdd_a vdd_src_a vdd_a 1
vvddd_a vddd_src_a 0 pwl(0 0 1010u 0 1012u {0.02 * vddd} 1014u {0.04 * vddd} 1016u {0.06 * vddd} 1018u {0.08 * vddd}
+ 1020u {0.1 * vddd} 1022u {0.12 * vddd} 1024u {0.14 * vddd} 1026u {0.16 * vddd} 1028u {0.18 * vddd} 1030u {0.2 * vddd}
+ 1032u {0.22 * vddd} 1034u {0.24 * vddd} 1036u {0.26 * vddd} 1038u {0.28 * vddd} 1040u {0.3 * vddd} 1042u {0.32 * vddd}
+ 1044u {0.34 * vddd} 1046u {0.36 * vddd} 1048u {0.38 * vddd} 1050u {0.4 * vddd} 1052u {0.42 * vddd} 1054u {0.44 * vddd}
+ 1056u {0.46 * vddd} 1058u {0.48 * vddd} 1060u {0.5 * vddd} 1062u {0.52 * vddd} 1064u {0.54 * vddd} 1066u {0.56 * vddd}
+ 1068u {0.58 * vddd} 1070u {0.6 * vddd} 1072u {0.62 * vddd} 1074u {0.64 * vddd} 1076u {0.66 * vddd} 1078u {0.68 * vddd}
+ 1080u {0.7 * vddd} 1082u {0.72 * vddd} 1084u {0.74 * vddd} 1086u {0.76 * vddd} 1088u {0.78 * vddd} 1090u {0.8 * vddd}
+ 1092u {0.82 * vddd} 1094u {0.84 * vddd} 1096u {0.86 * vddd} 1098u {0.88 * vddd} 1100u {0.9 * vddd} 1102u {0.92 * vddd}
+ 1104u {0.94 * vddd} 1106u {0.96 * vddd} 1108u {0.98 * vddd} 1110u {1 * vddd})
rvddd_a vddd_src_a vddd_a 1
vv2v_a v2v_src_a 0 pwl(0 0 10u 0 {1e-05 + 100u * 2.0 / vdd} 2.0)
rv2v_a v2v_src_a v2v_a 1

* host, copy a
vhost_a host_a 0 pwl(0 0 1.01m 0 1.11m {vddd} 1.3m {vddd} 1.300001m 0)
vrstb_a rstb_src_a 0 pwl(0 0 1.4m 0 1.400001m {vddd})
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
+ pd0_a pd1_a pd2_a pd3_a pd4_a pd5_a pd6_a pd7_a bl0_a bl1_a bl2_a bl3_a bl4_a bl5_a bl6_a bl7_a vdd_a 0 vssa_a fuse_array
* wire estimate, cell source rail to ground
rvssa_a vssa_a 0 0.2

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
vvdd_b vdd_src_b 0 pwl(0 0 1010u 0 1012u {0.02 * vdd} 1014u {0.04 * vdd} 1016u {0.06 * vdd} 1018u {0.08 * vdd}
+ 1020u {0.1 * vdd} 1022u {0.12 * vdd} 1024u {0.14 * vdd} 1026u {0.16 * vdd} 1028u {0.18 * vdd} 1030u {0.2 * vdd}
+ 1032u {0.22 * vdd} 1034u {0.24 * vdd} 1036u {0.26 * vdd} 1038u {0.28 * vdd} 1040u {0.3 * vdd} 1042u {0.32 * vdd}
+ 1044u {0.34 * vdd} 1046u {0.36 * vdd} 1048u {0.38 * vdd} 1050u {0.4 * vdd} 1052u {0.42 * vdd} 1054u {0.44 * vdd}
+ 1056u {0.46 * vdd} 1058u {0.48 * vdd} 1060u {0.5 * vdd} 1062u {0.52 * vdd} 1064u {0.54 * vdd} 1066u {0.56 * vdd}
+ 1068u {0.58 * vdd} 1070u {0.6 * vdd} 1072u {0.62 * vdd} 1074u {0.64 * vdd} 1076u {0.66 * vdd} 1078u {0.68 * vdd}
+ 1080u {0.7 * vdd} 1082u {0.72 * vdd} 1084u {0.74 * vdd} 1086u {0.76 * vdd} 1088u {0.78 * vdd} 1090u {0.8 * vdd}
+ 1092u {0.82 * vdd} 1094u {0.84 * vdd} 1096u {0.86 * vdd} 1098u {0.88 * vdd} 1100u {0.9 * vdd} 1102u {0.92 * vdd}
+ 1104u {0.94 * vdd} 1106u {0.96 * vdd} 1108u {0.98 * vdd} 1110u {1 * vdd})
rvdd_b vdd_src_b vdd_b 1
vvddd_b vddd_src_b 0 pwl(0 0 10u 0 12u {0.02 * vddd} 14u {0.04 * vddd} 16u {0.06 * vddd} 18u {0.08 * vddd}
+ 20u {0.1 * vddd} 22u {0.12 * vddd} 24u {0.14 * vddd} 26u {0.16 * vddd} 28u {0.18 * vddd} 30u {0.2 * vddd}
+ 32u {0.22 * vddd} 34u {0.24 * vddd} 36u {0.26 * vddd} 38u {0.28 * vddd} 40u {0.3 * vddd} 42u {0.32 * vddd}
+ 44u {0.34 * vddd} 46u {0.36 * vddd} 48u {0.38 * vddd} 50u {0.4 * vddd} 52u {0.42 * vddd} 54u {0.44 * vddd}
+ 56u {0.46 * vddd} 58u {0.48 * vddd} 60u {0.5 * vddd} 62u {0.52 * vddd} 64u {0.54 * vddd} 66u {0.56 * vddd}
+ 68u {0.58 * vddd} 70u {0.6 * vddd} 72u {0.62 * vddd} 74u {0.64 * vddd} 76u {0.66 * vddd} 78u {0.68 * vddd}
+ 80u {0.7 * vddd} 82u {0.72 * vddd} 84u {0.74 * vddd} 86u {0.76 * vddd} 88u {0.78 * vddd} 90u {0.8 * vddd}
+ 92u {0.82 * vddd} 94u {0.84 * vddd} 96u {0.86 * vddd} 98u {0.88 * vddd} 100u {0.9 * vddd} 102u {0.92 * vddd}
+ 104u {0.94 * vddd} 106u {0.96 * vddd} 108u {0.98 * vddd} 110u {1 * vddd})
rvddd_b vddd_src_b vddd_b 1
vv2v_b v2v_src_b 0 pwl(0 0 1.01m 0 {0.00101 + 100u * 2.0 / vdd} 2.0)
rv2v_b v2v_src_b v2v_b 1

* host, copy b
vhost_b host_b 0 pwl(0 0 10u 0 110u {vddd} 1.3m {vddd} 1.300001m 0)
vrstb_b rstb_src_b 0 pwl(0 0 1.4m 0 1.400001m {vddd})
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
+ pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b bl0_b bl1_b bl2_b bl3_b bl4_b bl5_b bl6_b bl7_b vdd_b 0 vssa_b fuse_array
* wire estimate, cell source rail to ground
rvssa_b vssa_b 0 0.2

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
* gear integration, as the trapezoidal rule rings on the 1 kohm inputs
option method=gear
tran 10u 1.6m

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
