* control: the VDDD logic of the macro, made of its leaf blocks
.subckt control a0 a1 a2 a3 a4 din pgm rd tm_en rstb d0 d1 d2 d3 d4 d5 d6 d7
+ slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3
+ pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7 pcg lds ldw
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd vss
xmode pgm rd tm_en rstb a3 a4 prog read pcg lds ldw
+ slsel0 slsel1 slsel2 slsel3 rwsel0 rwsel1 rwsel2 rwsel3 vddd vss mode_decode
xcolumn a0 a1 a2 din prog pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7
+ write0 write1 write2 write3 write4 write5 write6 write7 vddd vss column_decode
xdata din write0 write1 write2 write3 write4 write5 write6 write7 rstb
+ data0 data1 data2 data3 data4 data5 data6 data7 vddd vss data_latch
xtimer read pcg strobe vddd vss read_timer
xoutput d0 d1 d2 d3 d4 d5 d6 d7 strobe rstb tm_en
+ data0 data1 data2 data3 data4 data5 data6 data7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd vss output_latch
.ends control
