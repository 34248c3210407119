* prog: program current into a selected link and leakage in the unselected ones

* supplies
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vlogic vlogic 0 {vddd}
rlogic vlogic vddd 1
* read rail held at its regulated level, no read takes place
vrail vrail 0 2.0
rrail vrail v2v 1

* inputs through 1 kohm, 1 ns edges
vrstb srstb 0 pwl(0 0 50n 0 51n {vddd})
rrstb srstb rstb 1k
vpgm spgm 0 pwl(0 0 200n 0 201n {vddd} 2.2u {vddd} 2.201u 0)
rpgm spgm pgm 1k
vdin sdin 0 {vddd}
rdin sdin din 1k
va0 sa0 0 0
ra0 sa0 a0 1k
va1 sa1 0 0
ra1 sa1 a1 1k
va2 sa2 0 0
ra2 sa2 a2 1k
va3 sa3 0 0
ra3 sa3 a3 1k
va4 sa4 0 0
ra4 sa4 a4 1k
vrd srd 0 0
rrd srd rd 1k
vtm_en stm_en 0 0
rtm_en stm_en tm_en 1k
rd0 vss_in d0 1k
rd1 vss_in d1 1k
rd2 vss_in d2 1k
rd3 vss_in d3 1k
rd4 vss_in d4 1k
rd5 vss_in d5 1k
rd6 vss_in d6 1k
rd7 vss_in d7 1k
vlow vss_in 0 0

* blocks
xcontrol a0 a1 a2 a3 a4 din pgm rd tm_en rstb d0 d1 d2 d3 d4 d5 d6 d7
+ slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3
+ pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7 pcg lds ldw rden
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd 0 control
xmonitor hold vddd vdd 0 vddd_monitor
xrow slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3 hold
+ slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3 v2v vdd vddd 0 row_driver
xpd pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7 hold
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vdd vddd 0 pd_driver
* t_blow long enough that the measured link stays intact
xarray slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 vssa fuse_array
+ r_intact=100 t_blow=1
* estimated resistance of the cells' source rail back to the SL drivers' ground
rvssa vssa 0 0.2

* bit-line precharge and output loads, in place of the read path
xmpcg0 bl0 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg1 bl1 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg2 bl2 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg3 bl3 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg4 bl4 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg5 bl5 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg6 bl6 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg7 bl7 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_lds load_lds lds vddd 0 sg13g2_inv_1
xload_ldw load_ldw ldw vddd 0 sg13g2_inv_1
xload_rden load_rden rden vddd 0 sg13g2_inv_1
xload_dout0 load_dout0 dout0 vddd 0 sg13g2_inv_1
xload_dout1 load_dout1 dout1 vddd 0 sg13g2_inv_1
xload_dout2 load_dout2 dout2 vddd 0 sg13g2_inv_1
xload_dout3 load_dout3 dout3 vddd 0 sg13g2_inv_1
xload_dout4 load_dout4 dout4 vddd 0 sg13g2_inv_1
xload_dout5 load_dout5 dout5 vddd 0 sg13g2_inv_1
xload_dout6 load_dout6 dout6 vddd 0 sg13g2_inv_1
xload_dout7 load_dout7 dout7 vddd 0 sg13g2_inv_1
xload_pfb load_pfb pfb vddd 0 sg13g2_inv_1

.control
tran 2n 2.4u

* selected link, cell (0,0)
let vselected = v(xarray.sl_0) - v(xarray.n_0_0)
meas tran vlink avg vselected from=1.5u to=2.0u
let i_link_ma = vlink / 100 * 1e3

* unselected links, after the SL edges have settled
let unselected = vector(31)
let vdiff = abs(v(xarray.sl_0) - v(xarray.n_0_1))
meas tran vmax01 max vdiff from=1.5u to=2.0u
let unselected[0] = vmax01
let vdiff = abs(v(xarray.sl_0) - v(xarray.n_0_2))
meas tran vmax02 max vdiff from=1.5u to=2.0u
let unselected[1] = vmax02
let vdiff = abs(v(xarray.sl_0) - v(xarray.n_0_3))
meas tran vmax03 max vdiff from=1.5u to=2.0u
let unselected[2] = vmax03
let vdiff = abs(v(xarray.sl_0) - v(xarray.n_0_4))
meas tran vmax04 max vdiff from=1.5u to=2.0u
let unselected[3] = vmax04
let vdiff = abs(v(xarray.sl_0) - v(xarray.n_0_5))
meas tran vmax05 max vdiff from=1.5u to=2.0u
let unselected[4] = vmax05
let vdiff = abs(v(xarray.sl_0) - v(xarray.n_0_6))
meas tran vmax06 max vdiff from=1.5u to=2.0u
let unselected[5] = vmax06
let vdiff = abs(v(xarray.sl_0) - v(xarray.n_0_7))
meas tran vmax07 max vdiff from=1.5u to=2.0u
let unselected[6] = vmax07
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_0))
meas tran vmax10 max vdiff from=1.5u to=2.0u
let unselected[7] = vmax10
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_1))
meas tran vmax11 max vdiff from=1.5u to=2.0u
let unselected[8] = vmax11
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_2))
meas tran vmax12 max vdiff from=1.5u to=2.0u
let unselected[9] = vmax12
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_3))
meas tran vmax13 max vdiff from=1.5u to=2.0u
let unselected[10] = vmax13
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_4))
meas tran vmax14 max vdiff from=1.5u to=2.0u
let unselected[11] = vmax14
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_5))
meas tran vmax15 max vdiff from=1.5u to=2.0u
let unselected[12] = vmax15
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_6))
meas tran vmax16 max vdiff from=1.5u to=2.0u
let unselected[13] = vmax16
let vdiff = abs(v(xarray.sl_1) - v(xarray.n_1_7))
meas tran vmax17 max vdiff from=1.5u to=2.0u
let unselected[14] = vmax17
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_0))
meas tran vmax20 max vdiff from=1.5u to=2.0u
let unselected[15] = vmax20
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_1))
meas tran vmax21 max vdiff from=1.5u to=2.0u
let unselected[16] = vmax21
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_2))
meas tran vmax22 max vdiff from=1.5u to=2.0u
let unselected[17] = vmax22
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_3))
meas tran vmax23 max vdiff from=1.5u to=2.0u
let unselected[18] = vmax23
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_4))
meas tran vmax24 max vdiff from=1.5u to=2.0u
let unselected[19] = vmax24
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_5))
meas tran vmax25 max vdiff from=1.5u to=2.0u
let unselected[20] = vmax25
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_6))
meas tran vmax26 max vdiff from=1.5u to=2.0u
let unselected[21] = vmax26
let vdiff = abs(v(xarray.sl_2) - v(xarray.n_2_7))
meas tran vmax27 max vdiff from=1.5u to=2.0u
let unselected[22] = vmax27
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_0))
meas tran vmax30 max vdiff from=1.5u to=2.0u
let unselected[23] = vmax30
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_1))
meas tran vmax31 max vdiff from=1.5u to=2.0u
let unselected[24] = vmax31
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_2))
meas tran vmax32 max vdiff from=1.5u to=2.0u
let unselected[25] = vmax32
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_3))
meas tran vmax33 max vdiff from=1.5u to=2.0u
let unselected[26] = vmax33
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_4))
meas tran vmax34 max vdiff from=1.5u to=2.0u
let unselected[27] = vmax34
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_5))
meas tran vmax35 max vdiff from=1.5u to=2.0u
let unselected[28] = vmax35
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_6))
meas tran vmax36 max vdiff from=1.5u to=2.0u
let unselected[29] = vmax36
let vdiff = abs(v(xarray.sl_3) - v(xarray.n_3_7))
meas tran vmax37 max vdiff from=1.5u to=2.0u
let unselected[30] = vmax37
let i_unselected_ua = vecmax(unselected) / 100 * 1e6

print i_link_ma
print i_unselected_ua
.endc

.end
