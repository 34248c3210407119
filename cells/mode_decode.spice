* mode_decode: mode decode and row select, on VDDD
.subckt mode_decode pgm rd tm_en rstb a3 a4 prog read pcg lds ldw
+ slsel0 slsel1 slsel2 slsel3 rwsel0 rwsel1 rwsel2 rwsel3 vddd vss

* mode decode
* PGM reaches the drivers through gates only, so a reset or a falling PGM ends programming at once.
xprog prog pgm rstb vddd vss sg13g2_and2_2
xpgmb pgmb pgm vddd vss sg13g2_inv_1
xread read rd pgmb rstb vddd vss sg13g2_and3_2
* A weak driver, because the gate edge of the precharge NMOS kicks every bit line and
* drives a sub-nanosecond peak through an intact link at the end of a read.
xpcg pcg read vddd vss sg13g2_inv_1
xtmb tmb tm_en vddd vss sg13g2_inv_1
xlds lds read tmb vddd vss sg13g2_and2_2
xldw ldw read tm_en vddd vss sg13g2_and2_2

* row address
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

* wire estimates
cwprog prog vss 20f
cwread read vss 20f
cwpcg pcg vss 20f

.ends mode_decode
