* trimlink: 32-bit eFuse OTP macro, top level
.include control.spice
.include row_driver.spice
.subckt trimlink vdd vddd vss vref trim0 trim1 a0 a1 a2 a3 a4 din pgm rd tm_en rstb
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb
+ r_intact=75 r_blown=20k t_blow=0.5u row0=0 row1=0 row2=0 row3=0

* control on VDDD
xcontrol a0 a1 a2 a3 a4 din pgm rd tm_en rstb d0 d1 d2 d3 d4 d5 d6 d7
+ slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3
+ pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7 pcg lds ldw
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd vss control
xmonitor hold vddd vdd vss vddd_monitor

* drivers
xrow slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3 hold
+ slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3 v2v vdd vddd vss row_driver
xpd pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7 hold
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vdd vddd vss pd_driver

* array
xarray slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd vss vss fuse_array
+ r_intact={r_intact} r_blown={r_blown} t_blow={t_blow} row0={row0} row1={row1} row2={row2} row3={row3}

* read path
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7 pcg lds ldw hold pbias v2v vdd vddd vss dout_buffer
xblbias pbias ib_blb v2v vdd vss bl_bias

* read rail and bias
xreg vref v2v trim0 trim1 ib_reg vddd vdd vss v2v_reg
xbias ib_reg ib_blb vdd vss bias
.ends trimlink
