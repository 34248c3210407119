* column_decode: column select and data-latch writes while programming, on VDDD
.subckt column_decode a0 a1 a2 din prog pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7
+ write0 write1 write2 write3 write4 write5 write6 write7 vddd vss

* column address
xa0b a0b a0 vddd vss sg13g2_inv_1
xa1b a1b a1 vddd vss sg13g2_inv_1
xa2b a2b a2 vddd vss sg13g2_inv_1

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

* data-latch writes
* Every PGM pulse writes DIN into its column, so a pulse with DIN low clears the bit.
xwrite0 write0 prog col0 vddd vss sg13g2_and2_1
xwrite1 write1 prog col1 vddd vss sg13g2_and2_1
xwrite2 write2 prog col2 vddd vss sg13g2_and2_1
xwrite3 write3 prog col3 vddd vss sg13g2_and2_1
xwrite4 write4 prog col4 vddd vss sg13g2_and2_1
xwrite5 write5 prog col5 vddd vss sg13g2_and2_1
xwrite6 write6 prog col6 vddd vss sg13g2_and2_1
xwrite7 write7 prog col7 vddd vss sg13g2_and2_1

* wire estimates
cwdin din vss 10f

.ends column_decode
