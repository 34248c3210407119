* control: mode and address decode, data latches, read timer and compare, on VDDD
.subckt control a0 a1 a2 a3 a4 din pgm rd tm_en rstb d0 d1 d2 d3 d4 d5 d6 d7
+ slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3
+ pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7 pcg lds ldw rden
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd vss

* mode decode
* PGM reaches the drivers through gates only, so a reset or a falling PGM ends programming at once.
xprog prog pgm rstb vddd vss sg13g2_and2_2
xpgmb pgmb pgm vddd vss sg13g2_inv_1
xread read rd pgmb rstb vddd vss sg13g2_and3_2
xpcg pcg read vddd vss sg13g2_inv_4
xtmb tmb tm_en vddd vss sg13g2_inv_1
xlds lds read tmb vddd vss sg13g2_and2_2
xldw ldw read tm_en vddd vss sg13g2_and2_2
xrden rden read vddd vss sg13g2_buf_2

* address inverters
xa0b a0b a0 vddd vss sg13g2_inv_1
xa1b a1b a1 vddd vss sg13g2_inv_1
xa2b a2b a2 vddd vss sg13g2_inv_1
xa3b a3b a3 vddd vss sg13g2_inv_1
xa4b a4b a4 vddd vss sg13g2_inv_1

* row decode
xslsel0 slsel0 prog a4b a3b vddd vss sg13g2_and3_1
xslsel1 slsel1 prog a4b a3 vddd vss sg13g2_and3_1
xslsel2 slsel2 prog a4 a3b vddd vss sg13g2_and3_1
xslsel3 slsel3 prog a4 a3 vddd vss sg13g2_and3_1
xrwsel0 rwsel0 read a4b a3b vddd vss sg13g2_and3_1
xrwsel1 rwsel1 read a4b a3 vddd vss sg13g2_and3_1
xrwsel2 rwsel2 read a4 a3b vddd vss sg13g2_and3_1
xrwsel3 rwsel3 read a4 a3 vddd vss sg13g2_and3_1

* column decode
xcol0 col0 a2b a1b a0b vddd vss sg13g2_and3_1
xcol1 col1 a2b a1b a0 vddd vss sg13g2_and3_1
xcol2 col2 a2b a1 a0b vddd vss sg13g2_and3_1
xcol3 col3 a2b a1 a0 vddd vss sg13g2_and3_1
xcol4 col4 a2 a1b a0b vddd vss sg13g2_and3_1
xcol5 col5 a2 a1b a0 vddd vss sg13g2_and3_1
xcol6 col6 a2 a1 a0b vddd vss sg13g2_and3_1
xcol7 col7 a2 a1 a0 vddd vss sg13g2_and3_1

* column select while programming
xpdsel0 pdsel0 prog din col0 vddd vss sg13g2_and3_1
xpdsel1 pdsel1 prog din col1 vddd vss sg13g2_and3_1
xpdsel2 pdsel2 prog din col2 vddd vss sg13g2_and3_1
xpdsel3 pdsel3 prog din col3 vddd vss sg13g2_and3_1
xpdsel4 pdsel4 prog din col4 vddd vss sg13g2_and3_1
xpdsel5 pdsel5 prog din col5 vddd vss sg13g2_and3_1
xpdsel6 pdsel6 prog din col6 vddd vss sg13g2_and3_1
xpdsel7 pdsel7 prog din col7 vddd vss sg13g2_and3_1

* data latches
* Every PGM pulse writes DIN into its column, so a pulse with DIN low clears the bit.
xwrite0 write0 prog col0 vddd vss sg13g2_and2_1
xwrite1 write1 prog col1 vddd vss sg13g2_and2_1
xwrite2 write2 prog col2 vddd vss sg13g2_and2_1
xwrite3 write3 prog col3 vddd vss sg13g2_and2_1
xwrite4 write4 prog col4 vddd vss sg13g2_and2_1
xwrite5 write5 prog col5 vddd vss sg13g2_and2_1
xwrite6 write6 prog col6 vddd vss sg13g2_and2_1
xwrite7 write7 prog col7 vddd vss sg13g2_and2_1
xdata0 data0 din write0 rstb vddd vss sg13g2_dlhrq_1
xdata1 data1 din write1 rstb vddd vss sg13g2_dlhrq_1
xdata2 data2 din write2 rstb vddd vss sg13g2_dlhrq_1
xdata3 data3 din write3 rstb vddd vss sg13g2_dlhrq_1
xdata4 data4 din write4 rstb vddd vss sg13g2_dlhrq_1
xdata5 data5 din write5 rstb vddd vss sg13g2_dlhrq_1
xdata6 data6 din write6 rstb vddd vss sg13g2_dlhrq_1
xdata7 data7 din write7 rstb vddd vss sg13g2_dlhrq_1

* read timer, strobe delay
* The capacitor charges through the resistor and is emptied by pcg within a few ns of RD
* falling, so every read starts its timer from zero. The delay is about 0.73 RC.
xtdrive tdrive read vddd vss sg13g2_buf_1
* 129 kohm x 0.95 pF: strobe 89 ns after RD at typical, 110 ns at ss 2.3 V 85 C
xrdelay tdrive tdelay vss rppd w=0.5u l=20u b=11
xcdelay tdelay vss cap_cmim w=25u l=25u
xmdelay tdelay pcg vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate1 lateb tdelay vddd vss sg13g2_inv_1
xlate2 late lateb vddd vss sg13g2_inv_1

* read timer, strobe width
* 33 kohm x 0.38 pF: 10 ns wide at typical, 12 ns at ss
* Emptied by lateb rather than pcg, so endb can only rise once late has fallen. With pcg
* this capacitor emptied first as RD fell and the latches reopened for about 1 ns.
xrwidth late twidth vss rppd w=0.5u l=10u b=5
xcwidth twidth vss cap_cmim w=16u l=16u
xmwidth twidth lateb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xend1 endb twidth vddd vss sg13g2_inv_1
xstrobe strobe late endb vddd vss sg13g2_and2_2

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

* wire estimates
cwprog prog vss 20f
cwread read vss 20f
cwstrobe strobe vss 15f
cwdin din vss 10f
cwpcg pcg vss 20f
.ends control
