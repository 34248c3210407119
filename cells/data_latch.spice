* data_latch: the byte to verify, one latch a column, on VDDD
.subckt data_latch din write0 write1 write2 write3 write4 write5 write6 write7 rstb
+ data0 data1 data2 data3 data4 data5 data6 data7 vddd vss

xdata0 data0 din write0 rstb vddd vss sg13g2_dlhrq_1
xdata1 data1 din write1 rstb vddd vss sg13g2_dlhrq_1
xdata2 data2 din write2 rstb vddd vss sg13g2_dlhrq_1
xdata3 data3 din write3 rstb vddd vss sg13g2_dlhrq_1
xdata4 data4 din write4 rstb vddd vss sg13g2_dlhrq_1
xdata5 data5 din write5 rstb vddd vss sg13g2_dlhrq_1
xdata6 data6 din write6 rstb vddd vss sg13g2_dlhrq_1
xdata7 data7 din write7 rstb vddd vss sg13g2_dlhrq_1

.ends data_latch
