* output_latch: output latches, DOUT drivers and the verify compare, on VDDD
.subckt output_latch d0 d1 d2 d3 d4 d5 d6 d7 strobe rstb tm_en
+ data0 data1 data2 data3 data4 data5 data6 data7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd vss

* output latches
xq0 q0 d0 strobe rstb vddd vss sg13g2_dlhrq_1
xq1 q1 d1 strobe rstb vddd vss sg13g2_dlhrq_1
xq2 q2 d2 strobe rstb vddd vss sg13g2_dlhrq_1
xq3 q3 d3 strobe rstb vddd vss sg13g2_dlhrq_1
xq4 q4 d4 strobe rstb vddd vss sg13g2_dlhrq_1
xq5 q5 d5 strobe rstb vddd vss sg13g2_dlhrq_1
xq6 q6 d6 strobe rstb vddd vss sg13g2_dlhrq_1
xq7 q7 d7 strobe rstb vddd vss sg13g2_dlhrq_1
xdout0 dout0 q0 vddd vss sg13g2_buf_2
xdout1 dout1 q1 vddd vss sg13g2_buf_2
xdout2 dout2 q2 vddd vss sg13g2_buf_2
xdout3 dout3 q3 vddd vss sg13g2_buf_2
xdout4 dout4 q4 vddd vss sg13g2_buf_2
xdout5 dout5 q5 vddd vss sg13g2_buf_2
xdout6 dout6 q6 vddd vss sg13g2_buf_2
xdout7 dout7 q7 vddd vss sg13g2_buf_2

* compare
xeq0 eq0 q0 data0 vddd vss sg13g2_xnor2_1
xeq1 eq1 q1 data1 vddd vss sg13g2_xnor2_1
xeq2 eq2 q2 data2 vddd vss sg13g2_xnor2_1
xeq3 eq3 q3 data3 vddd vss sg13g2_xnor2_1
xeq4 eq4 q4 data4 vddd vss sg13g2_xnor2_1
xeq5 eq5 q5 data5 vddd vss sg13g2_xnor2_1
xeq6 eq6 q6 data6 vddd vss sg13g2_xnor2_1
xeq7 eq7 q7 data7 vddd vss sg13g2_xnor2_1
xlow lowb eq0 eq1 eq2 eq3 vddd vss sg13g2_nand4_1
xhigh highb eq4 eq5 eq6 eq7 vddd vss sg13g2_nand4_1
xmatch match lowb highb vddd vss sg13g2_nor2_1
xpass pass match tm_en vddd vss sg13g2_and2_1
xpfb pfb pass vddd vss sg13g2_buf_2

.ends output_latch
